"""Known-answer tests of the loop's transistor-run measurements (benches/trun.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import trun  # noqa: E402

PS = 1e-12
T = 1.25e-9


def loop_trace(preset, flip, lat, slots, step=3.0, hyst=0.0):
    """A bang-bang loop at K = 1 on a line of `step` ps a code: the preset code's skew is
    (preset - flip) * step, decisions d_k = the detector's answer to era k - lat - 1, its turns at
    -hyst/2 and +hyst/2 ps (between them it keeps its last answer: model/loop.py; with hyst 0,
    d_k = [era < 0]). Returns (decisions, codes with the preset first, era skews in s)."""
    codes = [preset]
    eras = [(preset - flip) * step * PS]
    dec, state = [], None
    for k in range(slots):
        e = eras[max(k - lat, 0)] / PS
        turn = 0.0 if state is None else (hyst / 2 if state else -hyst / 2)
        d = 1 if e < turn else 0
        state = d
        dec.append(d)
        codes.append(codes[-1] + (1 if d else -1))
        eras.append((codes[-1] - flip) * step * PS)
    return dec, codes, np.array(eras)


@pytest.mark.parametrize("lat", [2, 3])
def test_latency_known(lat):
    dec, codes, eras = loop_trace(30, 32.4, lat, 10)
    assert trun.latency(dec, eras, 0.0) == (lat, [])


def test_latency_sees_delta():
    # the detector flips where skew + delta = 0: the same skews with a delta of one step move
    # the flip by one code; the trace made with the shifted flip point fits only with delta
    dec, codes, eras = loop_trace(30, 32.4, 2, 10)
    shifted = eras - 3.0 * PS
    assert trun.latency(dec, shifted, 3.0 * PS) == (2, [])
    with pytest.raises(measure.MeasureError):
        trun.latency(dec, shifted, 0.0)


def test_latency_disturbed_decision():
    # a decision that answers a disturbed far-leaf edge (an early edge at a code change) instead
    # of its era's settled skew fits as disturbed, and only where such an edge is there
    dec, codes, eras = loop_trace(29, 30.6, 2, 7)
    k = 5                                   # answers era index 3, settled skew > 0: decision 0
    assert dec[k] == 0
    dec[k] = 1
    edges = [np.array([x]) for x in eras]
    with pytest.raises(measure.MeasureError):
        trun.latency(dec, eras, 0.0, edges=edges, outlier=6 * PS)
    edges[3] = np.array([-132 * PS, eras[3], eras[3]])
    assert trun.latency(dec, eras, 0.0, edges=edges, outlier=6 * PS) == (2, [k])


def test_latency_needs_both_answers():
    # decisions that never change sign cannot fix L
    dec, codes, eras = loop_trace(10, 32.4, 2, 6)
    assert set(dec) == {1}
    with pytest.raises(measure.MeasureError):
        trun.latency(dec, eras, 0.0)


@pytest.mark.parametrize("lat", [2, 3])
def test_flip_skew_known(lat):
    dec, codes, eras = loop_trace(30, 32.4, lat, 10)
    skew, lo, hi = trun.flip_skew(dec, codes, eras, lat)
    assert (lo, hi) == (32, 33)
    # codes 32 and 33 read -1.2 and +1.8 ps: the mean is +0.3 ps
    assert skew == pytest.approx(0.3 * PS, abs=1e-15)


def test_flip_skew_none_without_both_decisions():
    # a run whose decisions never change sign gives no static skew
    dec, codes, eras = loop_trace(10, 32.4, 2, 6)
    assert trun.flip_skew(dec, codes, eras, 2) is None
    assert trun.flip_skew([0, 0, 0], [40, 39, 38, 37], np.array([3, 2, 1, 0]) * PS, 2) is None


def test_count_n_and_lost_edge():
    rx = np.arange(20) * T
    leaf = rx + 2 * T - 5 * PS
    assert trun.count_n(rx, leaf, T) == 2
    assert trun.count_n(rx, rx + T + 7 * PS, T) == 1
    lost = np.delete(leaf, 10)
    with pytest.raises(measure.MeasureError):
        trun.count_n(rx, lost, T)


def test_era_skews():
    t = np.arange(12) * T
    s = np.array([9, -5, -5, -5, 7, -2, -2, -2, 8, 1, 1, 1]) * PS
    got, every = trun.era_skews(t, s, [4 * T - 1e-12, 8 * T - 1e-12])
    assert every[1][0] == pytest.approx(7 * PS) and len(every[1]) == 4
    # era -1 keeps its first edge (no change at its start), later eras drop theirs
    assert got[1] == pytest.approx(-2 * PS) and got[2] == pytest.approx(1 * PS)
    assert got[0] == pytest.approx(-5 * PS)


def test_mean_power_known():
    t = np.linspace(0, 20 * T, 20001)
    i = -np.full_like(t, 5e-3)          # 5 mA delivered by the source
    rx = np.arange(1, 19) * T
    assert trun.mean_power(t, i, 1.8, rx, T, skip=2) == pytest.approx(9e-3, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        trun.mean_power(t, i, 1.8, rx[:3], T, skip=2)


def _signoff_env(monkeypatch, tmp_path, corner, vdd):
    """The variables that signoff sets for a bench, so that deck() can write its preamble."""
    for k, v in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                 ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", corner), ("SIGNOFF_VDD", vdd)):
        monkeypatch.setenv(k, v)


def test_deck_resets_code_reg(monkeypatch, tmp_path):
    """The deck takes code_reg out of the logic's reset (no .ic), with an input event at once."""
    _signoff_env(monkeypatch, tmp_path, "tt", "1.8")
    text, _ = trun.deck("x.vvp", 1.8, T, 40, 5, 20, 0.8e-9)
    assert ".ic" not in text
    # the logic's outputs reach the buffers 0.8 ns after clk_log: d_cosim's delay less half the
    # dac_bridge's edge
    model = [x for x in text.splitlines() if x.startswith(".model rtl d_cosim")][0]
    assert "delay=7.7500e-10" in model
    core = [x for x in text.splitlines() if x.startswith("Xcore")][0]
    assert " upd_in rstn dec " in core
    rst = [x for x in text.splitlines() if x.startswith("Vrst")][0]
    assert rst.startswith("Vrst rstn 0 PWL(0 {vdd}")


@pytest.mark.parametrize("lat", [2, 3])
def test_latency_with_hysteresis(lat):
    # code 32 sits 0.12 ps early, inside turns at -0.5 / +0.5 ps: the detector answers it by its
    # state, late after late answers; only the check that knows the turns fixes L alone
    dec, codes, eras = loop_trace(29, 32.04, lat, 24, hyst=1.0)
    assert 32 in codes[3:]
    assert trun.latency(dec, eras, 0.0, hyst=1.0 * PS) == (lat, [])
    with pytest.raises(measure.MeasureError):
        trun.latency(dec, eras, 0.0, hyst=0.0, band=0.1 * PS)


def test_detector_answer():
    h, b = 1.0 * PS, 0.3 * PS
    assert measure.detector_answer(-2 * PS, h, b, 0) == 1
    assert measure.detector_answer(2 * PS, h, b, 1) == 0
    assert measure.detector_answer(0.0, h, b, 1) == 1          # between the turns: the state
    assert measure.detector_answer(0.0, h, b, 0) == 0
    assert measure.detector_answer(0.0, h, b, None) is None    # ... unknown without one
    assert measure.detector_answer(0.6 * PS, h, b, 1) is None  # near a turn: not judged
    assert measure.detector_answer(-0.1 * PS, 0.0, b, 1) is None


def test_cosim_delay_takes_half_the_dac_edge():
    assert trun.cosim_delay(0.8e-9) == pytest.approx(0.8e-9 - trun.DAC_EDGE / 2)
    assert trun.cosim_delay(1.2e-9) > trun.cosim_delay(0.8e-9)
    for bad in (0.0, trun.DAC_EDGE / 2, float("nan")):
        with pytest.raises(ValueError):
            trun.cosim_delay(bad)


def lp_delay_ss():
    import logic_timing
    return logic_timing.LOGIC_DELAY["ss"]


def test_deck_starts_the_clock_after_the_reset_code_stands(monkeypatch, tmp_path):
    # the slowest corner's logic delay (ss) leaves the reset code CODE_SETUP before the clock
    _signoff_env(monkeypatch, tmp_path, "ss", "1.71")
    text, _ = trun.deck("x.vvp", 1.71, 1.25e-9, 40, 5, 20, lp_delay_ss())
    assert "PULSE(0 {vdd} 4.3125" in text
    late = trun.CLOCK_START - trun.CODE_SETUP + trun.DAC_EDGE
    with pytest.raises(ValueError):
        trun.deck("x.vvp", 1.71, 1.25e-9, 40, 5, 20, late)
