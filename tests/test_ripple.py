"""The ripple bench's measurement on made-up edge trains and supply waves, its lock file and its
deck (no ngspice)."""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import ripple  # noqa: E402
import spicerun  # noqa: E402

VDD = 1.8
T = 1 / ripple.FREQ
LOCK = {"coarse": 29, "fine": 28, "f_cal": 19, "n_periods": 2, "coarse_step_ps": 62.0,
        "table_skew_ps": -3.8}


# ---- dj on edge trains ----

def test_dj_known_peak_to_peak():
    k = np.arange(40)
    pad = 1e-9 + k * T
    wobble = 20e-12 * np.sin(2 * np.pi * k / 30)
    leaf = pad + 2 * T + wobble
    pp, mean, d = ripple.dj(pad, leaf, np.arange(5, 35))
    assert pp == pytest.approx(np.ptp(wobble[5:35]), abs=1e-15)
    assert 39e-12 < pp < 40.01e-12          # 2 x 20 ps, sampled at 30 points a period
    assert mean == pytest.approx(2 * T, abs=1e-13)
    assert d.size == 30


@pytest.mark.parametrize("order", [1, -1])
def test_dj_unequal_excursions_both_orders(order):
    """+30 ps once and -10 ps once (and the reverse order): p-p 40 ps either way, not 2 x 30 or
    2 x 10, and the mean follows the sign."""
    pad = 1e-9 + np.arange(10) * T
    x = np.zeros(10)
    x[3], x[7] = 30e-12 * order, -10e-12 * order
    pp, mean, _ = ripple.dj(pad, pad + 2 * T + x, np.arange(10))
    assert pp == pytest.approx(40e-12, abs=1e-16)
    assert mean - 2 * T == pytest.approx(order * 2e-12, abs=1e-16)


def test_dj_swapped_edges_fail():
    pad = 1e-9 + np.arange(10) * T
    leaf = pad + 100e-12
    with pytest.raises(measure.MeasureError):
        ripple.dj(leaf, pad, np.arange(10))      # reference and leaf swapped: negative delays


def test_dj_window_past_the_edges_fails():
    pad = 1e-9 + np.arange(10) * T
    with pytest.raises(measure.MeasureError):
        ripple.dj(pad, pad + 2 * T, np.arange(5, 15))
    with pytest.raises(measure.MeasureError):
        ripple.dj(pad, pad + 2 * T, np.array([3]))


def test_paired_extra_edge_fails():
    pad = 1e-9 + np.arange(10) * T
    leaf = np.insert(pad + 0.9 * T, 4, pad[4] + 0.5 * T)     # an extra leaf edge: later ones pair late
    with pytest.raises(measure.MeasureError):
        ripple.paired(pad, leaf)


def test_dj_lost_edge_fails():
    pad = 1e-9 + np.arange(12) * T
    leaf = np.delete(pad + 2 * T, 6)             # one leaf edge lost: later ones pair a period late
    with pytest.raises(measure.MeasureError, match="lost or extra"):
        ripple.dj(pad, leaf, np.arange(11))


# ---- supply ----

def test_fourier_pp_of_a_sine_on_uneven_steps():
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0, 120e-9], rng.uniform(0, 120e-9, 20000)]))
    v = VDD + 0.015 * np.sin(2 * np.pi * 20e6 * (t - 13e-9)) + 0.004 * np.sin(2 * np.pi * 600e6 * t)
    pp = ripple.fourier_pp(t, v, 20e-9, 50e-9, 20e6)
    assert pp == pytest.approx(0.030, rel=2e-3)
    assert ripple.fourier_pp(t, v, 20e-9, 50e-9, 600e6) == pytest.approx(0.008, rel=5e-3)
    with pytest.raises(measure.MeasureError):
        ripple.fourier_pp(t, v, 100e-9, 50e-9, 20e6)


def test_ripple_amplitude_and_plan():
    c = ripple.DEC_M * ripple.DEC_W * ripple.DEC_L * ripple.DEC_F_PER_UM2
    assert 195e-12 < c < 205e-12
    assert ripple.ripple_amplitude() == pytest.approx(0.015, rel=1e-3)
    assert ripple.ripple_amplitude() > 0.015
    assert ripple.n_ripple() == 30
    first, t_r, t_end = ripple.plan(LOCK)
    d = 2 * T - 3.8e-12
    # the quiet window's last far-leaf edge lands before the ripple, the ripple window fits
    assert first + (ripple.K_QUIET + ripple.N_QUIET - 1) * T + d < t_r
    k_m = math.ceil((t_r + ripple.RC_SETTLE - first) / T)
    assert first + (k_m + 29) * T + d < t_end


# ---- the whole analysis on made-up waveforms ----

def _waves(lock=LOCK, sens=1.0, skew=-4e-12, lose_leaf=None, amp=0.015, noise_ps=0.0):
    """Square waves for pad, rx_out and leaf3 and a supply with the bench's sine: the far-leaf
    delay follows the supply over its flight with the sensitivity `sens` ((dD/D)/(dV/V))."""
    first, t_r, t_end = ripple.plan(lock)
    t = np.arange(0, t_end, T / 200)
    vp = VDD + np.where(t >= t_r, amp * np.sin(2 * np.pi * ripple.RIPPLE_FREQ * (t - t_r)), 0.0)
    n = int((t_end - first) / T) + 1
    pad = first + np.arange(n) * T
    rx = pad + 150e-12
    d0 = lock["n_periods"] * T + skew
    dv = np.interp(pad + (150e-12 + d0) / 2, t, vp) - VDD
    rng = np.random.default_rng(3)
    leaf = rx + d0 * (1 - sens * dv / VDD) + noise_ps * 1e-12 * rng.standard_normal(n)
    if lose_leaf is not None:
        leaf = np.delete(leaf, lose_leaf)

    def square(edges, r=60e-12):
        # straight 60 ps edges, so that crossings on the T/200 grid interpolate to the edge times
        pts = [(0.0, 0.0)]
        for e in edges:
            pts += [(e - r / 2, 0.0), (e + r / 2, VDD), (e + T / 2 - r / 2, VDD), (e + T / 2 + r / 2, 0.0)]
        pts.append((t[-1] + T, 0.0))
        x, y = zip(*pts)
        return np.interp(t, x, y)

    return {"time": t, "pad": square(pad), "rx_out": square(rx), "leaf3": square(leaf), "vpwr": vp}


def test_analyse_sine_ripple():
    fig = ripple.analyse(_waves(), VDD, LOCK)
    d = 2 * T + 150e-12 - 4e-12
    want = d * 0.030 / VDD            # sens 1: D x 30 mV / 1.8 V peak to peak
    assert fig["dj_pp_ps"] == pytest.approx(want * 1e12, rel=0.05)
    assert fig["dj_pp_quiet_ps"] < 2 * T / 200 * 1e12
    assert fig["supply_ripple_pp_mv"] == pytest.approx(30, rel=0.01)
    assert fig["skew_mean_ps"] == pytest.approx(-4, abs=1.5)
    # the delay grows as the supply falls: negative
    assert fig["sens_dd_per_dv"] == pytest.approx(-1.0 * (2 * T - 4e-12) / d, rel=0.08)
    assert fig["path_delay_ns"] == pytest.approx(d * 1e9, rel=1e-3)
    assert fig["coarse"] == 29 and fig["n_periods"] == 2


def test_analyse_twice_the_sensitivity_doubles_dj():
    a = ripple.analyse(_waves(sens=1.0), VDD, LOCK)["dj_pp_ps"]
    b = ripple.analyse(_waves(sens=2.0), VDD, LOCK)["dj_pp_ps"]
    assert b / a == pytest.approx(2.0, rel=0.05)


def test_analyse_far_off_code_fails():
    with pytest.raises(measure.MeasureError, match="coarse step"):
        ripple.analyse(_waves(skew=70e-12), VDD, LOCK)
    with pytest.raises(measure.MeasureError):
        # a lock one period off: the skew wraps to the same place, the period count does not
        ripple.analyse(_waves(lock=dict(LOCK, n_periods=3)), VDD, LOCK)


def test_analyse_wrong_ripple_fails():
    with pytest.raises(measure.MeasureError, match="mV p-p"):
        ripple.analyse(_waves(amp=0.0075), VDD, LOCK)


def test_analyse_lost_edge_fails():
    with pytest.raises(measure.MeasureError):
        ripple.analyse(_waves(lose_leaf=20), VDD, LOCK)


def test_analyse_missing_vector_fails():
    d = _waves()
    del d["vpwr"]
    with pytest.raises(KeyError):
        ripple.analyse(d, VDD, LOCK)


def test_read_wrdata_garbled_fails(tmp_path):
    p = tmp_path / "ripple.dat"
    p.write_text("0 1.8 0 0 0 0 0 1.8\n1e-12 1.8 1e-12 x 1e-12 0 1e-12 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(p), ripple.PROBES)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), ripple.PROBES)


# ---- the lock file ----

def test_committed_lock_file_reads():
    rows = ripple.read_lock()
    assert {"tt", "ss"} <= set(rows)
    for r in rows.values():
        assert 0 <= r["coarse"] <= 63 and 0 <= r["fine"] <= 63
        assert abs(r["table_skew_ps"]) < r["coarse_step_ps"]


def test_lock_file_garbled_or_missing_fails(tmp_path):
    head = "# written by `python3 benches/ripple.py lock MODEL_DIR LABEL` from a run\n"
    cases = ["", "tt 29 28 19 2 62.0 -3.8\n", head + "tt 29 28 19 2 62.0\n",
             head + "tt 29 x 19 2 62.0 -3.8\n", head + "tt 70 28 19 2 62.0 -3.8\n",
             head + "tt 29 28 19 2 62.0 -3.8\ntt 29 28 19 2 62.0 -3.8\n", head]
    for k, text in enumerate(cases):
        p = tmp_path / f"lock{k}.txt"
        p.write_text(text)
        with pytest.raises(spicerun.BenchError):
            ripple.read_lock(str(p))
    with pytest.raises(spicerun.BenchError):
        ripple.read_lock(str(tmp_path / "none.txt"))


def _model_dir(tmp_path, corner="tt", coarse=29, fine=28, freq=600.0, vdd=1.8):
    d = tmp_path / "model" / corner
    (d / "lock_time").mkdir(parents=True)
    (d / "lock_time" / "result.json").write_text(json.dumps({"figures": {
        "coarse": coarse, "fine": fine, "f_cal": 19, "n_periods": 2, "vdd": vdd}}))
    cps = [1435.0 + 62.0 * c for c in range(64)]
    fps = [3.3 * f for f in range(64)]
    (d / "table600.json").write_text(json.dumps({"freq_mhz": freq, "tables": [
        {"vdd": vdd, "coarse_ps": cps, "fine_ps": fps}]}))
    return tmp_path / "model"


def test_lock_generator_round_trip(tmp_path):
    text = ripple.lock_text(str(_model_dir(tmp_path)), "a test run")
    p = tmp_path / "lock.txt"
    p.write_text(text)
    r = ripple.read_lock(str(p))["tt"]
    assert (r["coarse"], r["fine"], r["n_periods"]) == (29, 28, 2)
    assert r["coarse_step_ps"] == pytest.approx(62.0, abs=0.05)
    assert r["table_skew_ps"] == pytest.approx(1435.0 + 62 * 29 + 3.3 * 28 - 2e12 / 600e6, abs=0.05)


def test_lock_generator_fails_on_other_frequency_or_empty(tmp_path):
    with pytest.raises(spicerun.BenchError):
        ripple.lock_text(str(_model_dir(tmp_path, freq=800.0)), "x")
    (tmp_path / "empty").mkdir()
    with pytest.raises(spicerun.BenchError):
        ripple.lock_text(str(tmp_path / "empty"), "x")


# ---- the deck ----

def test_deck(monkeypatch, tmp_path):
    hdr = tmp_path / "header.spice"
    hdr.write_text(".param vdd=1.8\n")
    for k, v in {"SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, v)
    text = ripple.deck(LOCK, str(tmp_path / "core_idle.spice"), 1.8)
    step = T / 200
    assert f"tran {step:.4e}" in text and f"0 {step:.4e} uic" in text
    assert "set num_threads=1" in text
    assert "Vc29 csel29_in 0 1.8" in text and "Vc28 csel28_in 0 0" in text
    # fine 28 = 0b011100
    for b, lv in enumerate([0, 0, 1, 1, 1, 0]):
        assert f"Vf{b} fc{b}_in 0 {1.8 if lv else 0}" in text
    assert "Vupd upd_in 0 0" in text
    assert "Rrail vrail vpwr 1.0" in text and "m=111" in text
    # the reference's source is not on the rippled node
    assert "Vclk src 0 PULSE" in text and "Rsrc src pad 50" in text
