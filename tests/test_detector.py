"""Known answers for the detector mismatch bench (benches/detector.py), without ngspice: the turn
found in made-up decision sequences (tests/cases/detector/sweeps.json, one with no turn in the
window among them), the offset and hysteresis from two turns, the sweep's plan and placing
arithmetic, the reading of a made-up log and of corner headers (tests/cases/detector), the deck's
form, the far leaf's parts read from the project's blocks, and a whole sweep read from synthetic
piecewise-linear waveforms in ngspice's wrdata layout."""
import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import detector  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402

CASES = os.path.join(HERE, "cases", "detector")
ROOT = os.path.join(HERE, "..")
PS = 1e-12
VDD = 1.8


def _cases():
    with open(os.path.join(CASES, "sweeps.json")) as fh:
        return json.load(fh)["cases"]


@pytest.mark.parametrize("case", _cases(), ids=lambda c: c["name"])
def test_turn_on_made_up_sweeps(case):
    s = np.array(case["skews_ps"]) * PS
    w = case["half_window_ps"] * PS
    want = case["expect"]
    if "error" in want:
        with pytest.raises(measure.MeasureError, match=want["error"]):
            detector.turn(s, case["decisions"], w)
    else:
        f = detector.turn(s, case["decisions"], w)
        assert f["flip"] / PS == pytest.approx(want["turn_ps"], abs=1e-9)
        assert f["changes"] == want["changes"]


def test_turn_in_a_window_off_zero():
    # the window centred at -20 ps: a sweep of -25 .. -15 ps spans it, one of -5 .. +5 does not
    s = (np.arange(-5, 6) - 20.0) * PS
    d = [1] * 6 + [0] * 5
    assert detector.turn(s, d, 5 * PS, centre=-20 * PS)["flip"] / PS == pytest.approx(-19.5)
    with pytest.raises(measure.MeasureError, match="not the window"):
        detector.turn(s + 20 * PS, d, 5 * PS, centre=-20 * PS)


def test_offset_and_hysteresis_from_two_turns():
    c = detector.combine(0.5 * PS, -0.5 * PS)
    assert c["offset"] / PS == pytest.approx(0.0) and c["hyst"] / PS == pytest.approx(1.0)
    c = detector.combine(-2.0 * PS, -3.0 * PS)
    assert c["offset"] / PS == pytest.approx(-2.5)          # leaf early at the turn: negative
    assert detector.combine(0.5 * PS, 0.5 * PS)["hyst"] == pytest.approx(0.0)
    # turns crossed by up to one step pass (1 ps grid); by more, fail
    assert detector.combine(0.0, 1.0 * PS)["hyst"] / PS == pytest.approx(-1.0)
    with pytest.raises(measure.MeasureError, match="cross"):
        detector.combine(0.0, 1.5 * PS)


def test_plan_sweeps_up_and_back_down():
    p = detector.Plan()
    w = round(detector.HALF_WINDOW / PS)
    up = list(range(-w, w + 1))
    down = list(range(w - 1, -w - 1, -1))
    assert np.round(p.skews / PS).tolist() == [-w] * detector.WARM + up + down + [-w]
    assert p.n_edges == detector.WARM + 4 * w + 2
    assert p.tstep == pytest.approx(1 / detector.FREQ / 200)
    idx = p.sweeps()
    assert np.round(p.used[idx["up"]] / PS).tolist() == up
    assert np.round(p.used[idx["down"]] / PS).tolist() == [w] + down   # the top in both
    assert p.first_used == detector.WARM and p.last_used == p.n_edges - 2
    # leaf edge k at T_FIRST + k T + skew k
    assert np.diff(p.leaf_t) == pytest.approx(p.period + np.diff(p.skews), abs=1e-18)
    with pytest.raises(ValueError):
        detector.Plan(half_window=7.5 * PS)
    with pytest.raises(ValueError):
        detector.Plan(freq=8e3)


def test_placing_arithmetic_puts_the_planned_skews_at_the_nodes():
    p = detector.Plan()
    d_rx, d_leaf, feed, feed_fb = 210 * PS, 105 * PS, 293 * PS, 301 * PS
    place = {"rx": detector.T_FIRST + d_rx, "leaf": p.leaf_t[0] + d_leaf,
             "ref": detector.T_FIRST + d_rx + feed, "fb": p.leaf_t[0] + d_leaf + feed_fb}
    centre = p.centre(place)
    assert centre / PS == pytest.approx(detector.PD_CENTRE / PS - 8.0)
    td = p.clock_td(place)
    rx = td + detector.RISE / 2 + np.arange(p.n_edges) * p.period + d_rx
    leaf = p.leaf_t + d_leaf
    assert (leaf - rx) / PS == pytest.approx((centre + p.skews) / PS, abs=1e-6)
    # the sweep's transient ends STOP_AFTER after the last edge reaches ref_pd
    assert p.t_end(td, place["ref"]) == pytest.approx(rx[-1] + feed + detector.STOP_AFTER,
                                                      abs=1e-18)


# the plan that the made-up log and the synthetic sweeps were laid out for (a 7 ps window, the
# centre 1.5 ps below the feeders'), fixed here so that their known answers stay put
OLD_PLAN = {"half_window": 7 * PS, "pd_centre": -1.5 * PS}


def test_placement_read_from_a_log():
    log = open(os.path.join(CASES, "sweep.log")).read()
    p = detector.Plan(**OLD_PLAN)
    place, centre, td = detector.placement(log, p)
    assert place["ref"] == pytest.approx(1.10333e-9)
    # feeders' difference (fb - leaf) - (ref - rx) = 313.000 - 292.497 ps
    assert centre / PS == pytest.approx(-1.5 - 20.503, abs=1e-6)
    assert td == pytest.approx(4.79197e-10, abs=1e-16)
    # a centre, clock or end that the control block got wrong, or a run cut short, fails
    for old, new in (("centre = -2.2", "centre = -2.3"), ("clock_td = 4.79", "clock_td = 4.78"),
                     ("t_stop = 3.866", "t_stop = 3.867"), ("sweep_done = 1", "")):
        assert old in log
        with pytest.raises(measure.MeasureError):
            detector.placement(log.replace(old, new), p)
    far = log.replace("place_fb            =  1.004027e-09", "place_fb = 1.3e-09")
    far = far.replace("place_fb = 1.004027000000e-09", "place_fb = 1.3e-09")
    with pytest.raises(measure.MeasureError, match="centre"):
        detector.placement(far, p)


def test_mismatch_read_from_header_and_log():
    sample = open(os.path.join(CASES, "header_sample.spice")).read()
    nominal = open(os.path.join(CASES, "header_nominal.spice")).read()
    log = open(os.path.join(CASES, "sweep.log")).read()
    dv = detector.parse_delvto(log)
    assert dv["m.xpd.xn4a.msky130_fd_pr__nfet_01v8"] == pytest.approx(1.494243e-2)
    assert detector.header_mismatch(sample) == (7, 1)
    assert detector.header_mismatch(nominal) == (1, 0)        # signoff's nominal header: seed, no switch
    seed, mm, diffs = detector.check_mismatch(sample, "7", dv)
    assert (seed, mm) == (7, 1)
    assert diffs[0] / 1e-3 == pytest.approx(18.75943, abs=1e-4)
    equal = {k: 0.01 for k in dv}
    assert detector.check_mismatch(nominal, None, equal)[:2] == (None, 0)
    assert detector.check_mismatch(nominal, "", equal)[:2] == (None, 0)  # SIGNOFF_SEED empty
    with pytest.raises(spicerun.BenchError):                  # no seed given, switch on
        detector.check_mismatch(nominal.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), "", equal)
    with pytest.raises(spicerun.BenchError):
        detector.check_mismatch(sample, "8", dv)              # another sample's seed
    with pytest.raises(spicerun.BenchError):
        detector.check_mismatch(nominal, "7", dv)             # a sample without mismatch
    with pytest.raises(spicerun.BenchError):
        detector.check_mismatch(sample.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"), "7", dv)
    with pytest.raises(spicerun.BenchError):
        detector.check_mismatch(sample, "7", equal)           # the draws did not reach devices
    with pytest.raises(spicerun.BenchError):
        detector.check_mismatch(nominal, None, dv)            # nominal run, devices differ
    with pytest.raises(spicerun.BenchError):
        detector.check_mismatch(sample, None, dv)             # header draws, no seed given
    missing = {k: v for k, v in dv.items() if "xffb" not in k}
    with pytest.raises(measure.MeasureError):
        detector.check_mismatch(sample, "7", missing)
    with pytest.raises(spicerun.BenchError):
        detector.header_mismatch(sample + ".option seed=9\n")


def test_far_leaf_parts_from_the_blocks():
    spine = open(os.path.join(ROOT, "spice", "spine.spice")).read()
    core = open(os.path.join(ROOT, "spice", "dll_core.spice")).read()
    cells = detector.read_cells(spine, core)
    assert cells["buffer"] == "sky130_fd_sc_hd__clkbuf_16"
    assert cells["stub"] == "wire_stub"
    assert cells["load"] == ("sky130_fd_pr__cap_mim_m3_1", 7.07, 7.07)
    with pytest.raises(netlist.NetlistError):
        detector.read_cells(spine.replace("Xleaf3", "Xleafx"), core)
    with pytest.raises(netlist.NetlistError):
        detector.read_cells(spine, core.replace("Xcl3", "Xclx"))
    with pytest.raises(netlist.NetlistError):
        detector.read_cells("* nothing\n", core)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for k, v in {"SIGNOFF_HEADER": os.path.join(CASES, "header_nominal.spice"),
                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                 "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, v)
    return tmp_path


CELLS = {"buffer": "sky130_fd_sc_hd__clkbuf_16", "stub": "wire_stub",
         "load": ("sky130_fd_pr__cap_mim_m3_1", 7.07, 7.07)}


def test_deck(signoff_env):
    p = detector.Plan()
    text = detector.deck("detector", "bench", p, VDD, detector.LEAF_IN_EDGE["tt"], CELLS)
    lines = text.splitlines()
    step = f"{1 / detector.FREQ / 200:.4e}"
    trans = [x for x in lines if x.startswith("tran ")]
    assert len(trans) == 2 and all(x.split()[1] == step and x.split()[4] == step for x in trans)
    assert trans[1].split()[2] == "$tstop"
    assert "set num_threads=1" in lines and ".option method=trap klu bypass=1" in lines
    assert sum(x.startswith("alter @vclk[pulse]") for x in lines) == 1
    assert sum(x.startswith("meas tran place_") for x in lines) == 4
    assert "wrdata detector.dat v(rx_out) v(leaf3) v(ref_pd) v(fb_pd) v(pd_out)" in lines
    for inst in ("Xrx pad rx_out vpwr vss rx", "Xfref rx_out ref_pd vpwr vss feed",
                 "Xffb leaf3 fb_pd vpwr vss feed", "Xpd ref_pd fb_pd pd_out vpwr vss pd",
                 "Xlb er vss vss vpwr vpwr lb sky130_fd_sc_hd__clkbuf_16",
                 "Xls lb leaf3 wire_stub", "Xll leaf3 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07",
                 "Crxl rx_out vss 5.1000e-15"):
        assert inst in lines
    pwl = [x for x in lines if x.startswith("Vleaf er 0 PWL(")][0]
    t = [float(v) for v in pwl[pwl.index("(") + 1:pwl.index(")")].split()[0::2]]
    assert np.all(np.diff(t) > 0) and len(t) == 1 + 4 * p.n_edges
    full = detector.deck("check_full", "full", p, VDD, detector.LEAF_IN_EDGE["tt"], CELLS,
                         ["xsp.er"])
    assert "Xsp fine_out leaf0 leaf1 leaf2 leaf3 vpwr vss spine" in full
    assert "Xdiv rx_out clk_log vpwr vss div8" in full and "v(xsp.er)" in full
    with pytest.raises(ValueError):
        detector.deck("x", "other", p, VDD, detector.LEAF_IN_EDGE["tt"], CELLS)


def test_leaf_source_ramps():
    txt = detector.pwl_clock([1e-9, 2.25e-9], 100e-12, 50e-12, 0.625e-9, 1.8)
    pts = np.array(txt.split(), dtype=float).reshape(-1, 2)
    assert pts[1:3].ravel() == pytest.approx([0.95e-9, 0, 1.05e-9, 1.8])
    assert pts[3:5, 0] == pytest.approx([1.6e-9, 1.65e-9])
    with pytest.raises(ValueError):
        detector.pwl_clock([1e-9, 1.2e-9], 100e-12, 50e-12, 0.625e-9, 1.8)   # overlapping
    assert detector.ramp_0_100(60e-12) == pytest.approx(100e-12)


# ---- a whole sweep from synthetic waveforms -----------------------------------------------------

D_RX, D_LEAF = 210 * PS, 105 * PS
FEED, FEED_FB = 293 * PS, 296 * PS      # the feeders differ by 3 ps
GRID = 2.5e-12


def _ramps(grid, rises, high, ramp=60e-12):
    v = np.zeros_like(grid)
    for r in rises:
        for edge, sign in ((r, 1), (r + high, -1)):
            v += sign * VDD * np.clip((grid - (edge - ramp / 2)) / ramp, 0, 1)
    return v


def synthetic(tmp_path, thr=0.3 * PS, hyst=0.6 * PS, stuck_at=None, drop_leaf=None,
              sense=1, early_glitch=False, step_fault=None):
    """wrdata file of a sweep as the plan lays it out, pd taking [fb - ref < thr +- hyst/2]
    (+ after a 1), its output moving 150 ps after each ref_pd edge. Returns (path, plan, td,
    centre)."""
    p = detector.Plan(**OLD_PLAN)
    place = {"rx": detector.T_FIRST + D_RX, "leaf": p.leaf_t[0] + D_LEAF,
             "ref": detector.T_FIRST + D_RX + FEED, "fb": p.leaf_t[0] + D_LEAF + FEED_FB}
    centre, td = p.centre(place), p.clock_td(place)
    T = p.period
    rx = td + detector.RISE / 2 + np.arange(p.n_edges) * T + D_RX
    leaf = p.leaf_t + D_LEAF
    if step_fault is not None:
        leaf[step_fault:] += 0.6 * PS
    ref, fb = rx + FEED, leaf + FEED_FB
    state, changes = 1, []
    for k in range(p.n_edges):
        turn = thr + (hyst / 2 if state == 1 else -hyst / 2)
        d = int(fb[k] - ref[k] < turn)
        d = d if sense == 1 else 1 - d
        changes.append((ref[k] + 150e-12, d))
        state = d
    if drop_leaf is not None:
        leaf, fb = np.delete(leaf, drop_leaf), np.delete(fb, drop_leaf)
    grid = np.arange(0, p.t_end(td, place["ref"]) + GRID / 2, GRID)
    out = np.zeros_like(grid)
    last = 0
    for t, d in changes:
        out += (d - last) * VDD * np.clip((grid - t) / 30e-12, 0, 1)
        last = d
    if stuck_at is not None:
        k = p.first_used + stuck_at + 1
        out[(grid > ref[k] - 100e-12) & (grid < ref[k] + 100e-12)] = VDD / 2
    cols = [_ramps(grid, x, T / 2) for x in (rx, leaf, ref, fb)] + [out]
    if early_glitch:
        cols[2] = cols[2] + _ramps(grid, [td - 100e-12], 40e-12, 20e-12)
    path = tmp_path / "detector.dat"
    with open(path, "w") as fh:
        for i, t in enumerate(grid):
            fh.write(" ".join(f"{t:.6e} {c[i]:.6e}" for c in cols) + "\n")
    return str(path), p, td, centre


def test_sweep_known_answer(tmp_path):
    path, p, td, centre = synthetic(tmp_path)
    assert centre / PS == pytest.approx(-1.5 - 3.0)
    res, _ = detector.analyse(path, VDD, p, td, centre)
    assert res["skews"] / PS == pytest.approx((centre + p.used) / PS, abs=1e-3)
    # skews on the grid centre + n ps = -4.5 + n; pd turns at fb - ref = 0.6 (state 1) and 0.0
    # (state 0), i.e. at skews -2.4 and -3.0: between -2.5 / -1.5 and -3.5 / -2.5
    assert res["turn_up"] / PS == pytest.approx(-2.0, abs=1e-3)
    assert res["turn_down"] / PS == pytest.approx(-3.0, abs=1e-3)
    assert res["offset"] / PS == pytest.approx(-2.5, abs=1e-3)
    assert res["hyst"] / PS == pytest.approx(1.0, abs=1e-3)
    assert res["rise_rx"] / PS == pytest.approx(36.0, abs=0.05)    # 20-80 % of a 60 ps ramp
    assert res["fall_leaf"] / PS == pytest.approx(36.0, abs=0.05)


@pytest.mark.parametrize("fault, match", [
    ({"thr": 20 * PS}, "no clean turn inside the window"),    # the turn beyond the window's top
    ({"thr": -20 * PS}, "no clean turn inside the window"),   # ... and below its bottom
    ({"stuck_at": 6}, "not resolved"),                  # pd_out mid-supply when read
    ({"drop_leaf": 12}, "rising edges"),                # a far-leaf edge lost
    ({"sense": -1}, "no clean turn inside the window"),       # pd's sense swapped
    ({"early_glitch": True}, "settling"),               # ref_pd moves as the sources start
    ({"step_fault": 9}, "moved"),                       # the leaf moves 1.6 ps in one cycle
])
def test_sweep_faults_fail(tmp_path, fault, match):
    path, p, td, centre = synthetic(tmp_path, **fault)
    with pytest.raises(measure.MeasureError, match=match):
        detector.analyse(path, VDD, p, td, centre)


def test_sweep_missing_or_short_file_fails(tmp_path):
    path, p, td, centre = synthetic(tmp_path)
    with pytest.raises(measure.MeasureError):
        detector.analyse(str(tmp_path / "none.dat"), VDD, p, td, centre)
    lines = open(path).read().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError):
        detector.analyse(str(tmp_path / "short.dat"), VDD, p, td, centre)


def test_config_and_usage(capsys):
    assert detector.main(["config"]) == 0
    out = capsys.readouterr().out
    assert 'include = "signoff/deskew.toml"' in out
    # the checked case only: signoff/deskew.toml, which it includes, holds bench detector (a
    # second bench of that name makes signoff refuse the configuration)
    assert 'name = "detector_check"\ncommand = "python3 benches/detector.py check"' in out
    assert 'name = "detector"\n' not in out
    toml = open(os.path.join(ROOT, "signoff", "deskew.toml")).read()
    assert 'name = "detector"\ncommand = "python3 benches/detector.py"' in toml
    with pytest.raises(ValueError):
        detector.main(["bogus"])


def _devices(text, block):
    """{instance: (model, {param: value})} of the MOSFETs in one subcircuit."""
    out = {}
    for _, line in netlist.subckts(text)[block]:
        tok = line.split()
        pos = [x for x in tok[1:] if "=" not in x]
        if pos and netlist.KIT_FET.match(pos[-1]):
            out[tok[0].upper()] = (pos[-1], dict(x.lower().split("=", 1) for x in tok[1:]
                                                  if "=" in x), pos[:-1])
    return out


def test_spine_dummies_are_the_feeders_first_stages():
    # the spine's dummy feeder inputs on leaf0..leaf2 are feed's XN1 XP1 XN2 XP2, device for device
    feed = _devices(open(os.path.join(ROOT, "spice", "feed.spice")).read(), "feed")
    spine = _devices(open(os.path.join(ROOT, "spice", "spine.spice")).read(), "spine")
    assert len(feed) == 8
    for i in range(3):
        for dev in ("N1", "P1", "N2", "P2"):
            model, par, _ = spine[f"XD{i}{dev}"]
            assert (model, par) == feed[f"X{dev}"][:2], f"spine XD{i}{dev} differs from feed X{dev}"
        # stage 1's gate on leaf i, stage 2's gate on stage 1's output
        assert spine[f"XD{i}N1"][2][1] == f"leaf{i}" == spine[f"XD{i}P1"][2][1]
        assert spine[f"XD{i}N2"][2][1] == spine[f"XD{i}N1"][2][0]
    # the input device pair that the bench's mismatch check reads is feed's stage-1 NMOS
    assert all(".xn1." in b for _, b in detector.MM_PAIRS[1:]) and "XN1" in feed
