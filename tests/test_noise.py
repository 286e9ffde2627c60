"""Bench noise's arithmetic (no ngspice): the sum with a known answer, the worst and the order of
unequal parts taken both ways, and a missing or garbled .noise or kick output failing."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise  # noqa: E402
import spicerun  # noqa: E402


def _flat_part(h, a, b=0.0, s=10e-12):
    """A node whose h is flat at h over [t_c - END_BEFORE s, t_c + END_AFTER s] but for the
    trapezoid's ramps to the ends: kicks at OFFSETS, density a (white), b (flicker)."""
    taus = [o * s for o in noise.OFFSETS]
    return {"t_c": 0.0, "s": s, "taus": taus, "h": [h] * len(taus),
            "devices": {"nfet": ([a] * len(taus), [b] * len(taus))}}


def _flat_integral(s):
    """Integral of a unit plateau over the kicks with linear ramps to the ends."""
    x = [-noise.END_BEFORE * s] + [o * s for o in noise.OFFSETS] + [noise.END_AFTER * s]
    y = [0] + [1] * len(noise.OFFSETS) + [0]
    return float(np.trapezoid(y, x))


def test_white_sum_known_answer():
    h, a, s = 2e3, 1e-24, 10e-12   # 2 ps/fC, 1e-24 A^2/Hz one-sided
    res = noise.jitter_sum({"x": _flat_part(h, a, s=s)}, {"x": 3})
    want = 3 * h ** 2 * a / 2 * _flat_integral(s)
    assert res["white"]["x"] == pytest.approx(want, rel=1e-12)
    assert res["flicker"]["x"] == 0.0
    assert res["by_device"]["nfet"] == pytest.approx(want, rel=1e-12)


def test_flicker_sum_known_answer():
    h, b, s = 1e3, 4e-16, 20e-12
    res = noise.jitter_sum({"x": _flat_part(h, 0.0, b, s=s)}, {"x": 1}, f_ref=800e6, f_lo=10e6)
    g = h * math.sqrt(b) * _flat_integral(s)
    assert res["flicker"]["x"] == pytest.approx(g ** 2 * math.log(400e6 / 10e6), rel=1e-12)
    with pytest.raises(ValueError):
        noise.jitter_sum({"x": _flat_part(h, 0.0, b, s=s)}, {"x": 1}, f_ref=800e6, f_lo=500e6)


def test_split_white_flicker():
    a, b = 3e-24, 2e-20
    s = lambda f: a + b / f  # noqa: E731
    got = noise.split_white_flicker(s(noise.F_LO_N), s(noise.F_HI_N))
    assert got[0] == pytest.approx(a, rel=1e-9)
    assert got[1] == pytest.approx(b, rel=1e-9)


def test_worst_both_orders():
    assert noise.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert noise.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert noise.worst({"a": 2.0, "b": 1.0}) == ("a", 2.0)
    with pytest.raises(ValueError):
        noise.worst({})


def test_sum_independent_of_order():
    p1, p2 = _flat_part(1e3, 1e-24), _flat_part(3e3, 5e-24)
    r1 = noise.jitter_sum({"a": p1, "b": p2}, {"a": 1, "b": 2})
    r2 = noise.jitter_sum({"b": p2, "a": p1}, {"b": 2, "a": 1})
    assert r1["white"] == r2["white"]
    assert r1["white"]["b"] > r1["white"]["a"]


def test_parse_noise_ok_and_failures():
    text = "x\nnz 0_0 1e-20 2e-24\nnz 0_1 3e-20 4e-24\n"
    got = noise.parse_noise(text, ["0_0", "0_1"])
    assert got["0_1"] == (3e-20, 4e-24)
    with pytest.raises(measure.MeasureError):
        noise.parse_noise(text, ["0_0", "0_1", "1_0"])           # missing
    with pytest.raises(measure.MeasureError):
        noise.parse_noise("nz 0_0 1e-20\n", ["0_0"])            # garbled
    with pytest.raises(measure.MeasureError):
        noise.parse_noise("nz 0_0 abc 2e-24\n", ["0_0"])        # garbled
    with pytest.raises(measure.MeasureError):
        noise.parse_noise("nz 0_0 0 2e-24\n", ["0_0"])          # not positive
    with pytest.raises(measure.MeasureError):
        noise.parse_noise(text + "nz 0_0 1e-20 2e-24\n", ["0_0", "0_1"])  # twice


def test_kick_output_failures(tmp_path):
    plan = [(8, "x", 0.0, 1e-15), (9, "x", 1e-12, 1e-15)]
    delays = np.array([2.0e-9] * 12)
    delays[8] += 1e-12
    h, base, spread = noise.sensitivities(delays, plan, {"x": 0})
    assert h[0] == pytest.approx(1e3)
    assert h[1] == pytest.approx(0.0, abs=1e-3)
    # a slow drift of the kick-free delays is taken out by the straight reference line
    drift = delays + np.arange(12) * 0.01e-12
    h2, _, spread2 = noise.sensitivities(drift, plan, {"x": 0})
    assert h2[0] == pytest.approx(1e3, rel=1e-6)
    assert spread2 == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        noise.sensitivities(delays[:9], plan, {"x": 0})        # kicked edge missing
    with pytest.raises(measure.MeasureError):
        noise.sensitivities(delays[:10], plan, {"x": 0}, first_ref=8)   # no kick-free cycles
    # a missing or garbled kick waveform file fails
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"), ["pad", "leaf3"])
    bad = tmp_path / "kicks.dat"
    bad.write_text("0 0 0\n1 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(bad), ["pad", "leaf3"])


def test_leaf_delays_needs_one_edge_a_cycle():
    t = np.linspace(0, 20e-9, 20001)
    period = 1 / noise.FREQ
    # a far leaf that never moves
    d = {"time": t, "leaf3": np.zeros_like(t)}
    with pytest.raises(measure.MeasureError):
        noise.leaf_delays(d, 1.8, 3, 2, period)


def test_lock_file(tmp_path):
    p = tmp_path / "lock.txt"
    p.write_text("# written by `python3 benches/noise.py lock X Y`\n# corner n_periods coarse fine\n"
                 "tt 2 15 40\n")
    assert noise.read_lock(str(p))["tt"] == {"n_periods": 2, "coarse": 15, "fine": 40}
    p.write_text("tt 2 15 40\n")
    with pytest.raises(spicerun.BenchError):
        noise.read_lock(str(p))
    p.write_text("# written by `python3 benches/noise.py lock X Y`\ntt 2 15\n")
    with pytest.raises(spicerun.BenchError):
        noise.read_lock(str(p))
    with pytest.raises(spicerun.BenchError):
        noise.read_lock(str(tmp_path / "missing.txt"))
    assert set(noise.read_lock()) == {"tt", "ss", "ff"}


# the kicked nodes' drivers as the bench types them in, against the block files: (block file,
# drain node, gate node) of each class whose driver is a project device pair
DRIVERS = {"rx_a": ("rx", "a", "in"), "rx_b": ("rx", "b", "a"), "coarse_m": ("coarse_line", "m", "a"),
           "coarse_y": ("coarse_line", "y", "m"), "fine_r": ("fine_line", "r2", "n2"),
           "fine_n": ("fine_line", "n3", "r2")}


def test_kicked_drivers_match_the_block_files():
    nodes = noise.kicked_nodes(20)
    for cls, (block, drain, gate) in DRIVERS.items():
        text = open(os.path.join(spicerun.ROOT, "spice", f"{block}.spice")).read()
        found = set()
        for ln in text.splitlines():
            w = ln.split()
            if len(w) >= 7 and w[0].startswith("X") and w[1] == drain and w[2] == gate:
                size = {k: float(v) for k, v in (t.split("=") for t in w[6:] if "=" in t)}
                found.add((w[5], size["w"], size["l"]))
        want = {(model, wd, ln_) for model, wd, ln_, m in nodes[cls][4]}
        assert want <= found, f"{cls}: the bench's drivers {want} are not in {block}.spice {found}"
