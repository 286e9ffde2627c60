"""The carry bench's landings and its analysis on made-up waveforms (no ngspice)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import carry  # noqa: E402
import cellbench as cb  # noqa: E402
import linebench as lb  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402


@pytest.mark.parametrize("fcal", [18, 21, 28])
def test_each_move_at_eight_phases(fcal):
    land = carry.cycle(fcal)
    assert len(land) == 40
    for kind in carry.KINDS:
        ks = [k for k, (kd, _) in enumerate(land) if kd == kind]
        assert len(ks) == 8
        # the strobe's phase steps by T/8 a landing: landing k at phase k mod 8
        assert sorted(k % 8 for k in ks) == list(range(8))
    assert land[-1][1] == carry.start_code()
    prev = carry.start_code()
    for kind, code in land:
        dc, df = code[0] - prev[0], code[1] - prev[1]
        want = {"fine": (0, None), "carry": (1, -(fcal - 1)), "borrow": (-1, fcal - 1),
                "coarse_up": (1, 0), "coarse_down": (-1, 0)}[kind]
        assert dc == want[0]
        if kind == "fine":
            assert {prev[1], code[1]} == {31, 32}
        else:
            assert df == want[1]
        assert 0 <= code[1] <= 63
        prev = code


TAP_STEP = 70e-12        # the made-up taps: tap c rises 0.1 ns + (c - 20) * 70 ps after the reference


def _waves(landings, delay_of, vdd=1.8, runt_at=None, split_at=None, set_delay=150e-12, late_set=None):
    """A reference, node 1's clock, the token and the far leaf as sampled square waves: the
    token of landing k 1.2 T after its upd rise; the first ck1 rise after it carries the write,
    whose far-leaf rising edge keeps the old delay, and the next ones have delay_of(new code).
    runt_at: a time where the leaf gets a runt; split_at: a landing whose change reaches the
    leaf one edge late and first at half way. The taps and selects of the codes used: on a
    coarse move the new select rises set_delay after the upper of the two taps rises on the
    carrying edge (late_set: (landing, delay) in its place for one landing), the old one falls
    100 ps after it."""
    period = 1 / carry.FREQ
    first = carry.START + period / 4 + lb.RISE / 2
    sch = carry.schedule(period, landings)
    n = int(sch[-1][0] / period) + 12
    ref = first + period * np.arange(n)
    ck1 = ref + 0.3e-9
    tk = np.array([first + a + 1.2 * period for a, _, _, _ in sch])
    carrier = [int(np.searchsorted(ck1, x)) for x in tk]
    delay = []
    for i in range(n):
        c, k_last = carry.start_code(), None
        for k, ci in enumerate(carrier):
            if i > ci:
                c, k_last = landings[k][1], k
        dl = delay_of(c)
        if split_at is not None and k_last == split_at and i == carrier[split_at] + 1:
            prev = landings[split_at - 1][1] if split_at else carry.start_code()
            dl = (delay_of(prev) + delay_of(c)) / 2 + 8e-12
        delay.append(dl)
    lr = ref + np.array(delay)
    t = np.arange(0, ref[-1] + period, 1e-12)

    def square(rises, width):
        v = np.zeros_like(t)
        for a in rises:
            v[(t >= a) & (t < a + width)] = vdd
        return v
    # node 4's write pulse: node 4's clock half a period from the carrying edge's arrival there
    wc4 = ck1[carrier] + 0.3e-9
    d = {"time": t, "rx": square(ref, period / 2), "ck1": square(ck1, period / 2),
         "tk": square(tk, period / 2), "leaf": square(lr, period / 2), "wc4": square(wc4, period / 2)}
    names = carry.probe_names(landings)
    for n in names[len(carry.PROBES):]:
        c = int(n[3:])
        if n.startswith("tap"):
            d[n] = square(ref + 0.1e-9 + (c - 20) * TAP_STEP, period / 2)
        else:
            d[n] = np.full_like(t, vdd if c == carry.start_code()[0] else 0.0)
    prev = carry.start_code()
    for k, (_, code) in enumerate(landings):
        if code[0] != prev[0]:
            up = max(code[0], prev[0])
            dl = late_set[1] if late_set and late_set[0] == k else set_delay
            x = ref[carrier[k]] + 0.1e-9 + (up - 20) * TAP_STEP + dl
            d[f"sel{code[0]}"][t >= x] = vdd
            d[f"sel{prev[0]}"][t >= x + 100e-12] = 0.0
        prev = code
    if runt_at is not None:
        d["leaf"][(t >= runt_at) & (t < runt_at + 0.3 * period)] = 0.0
    return d


def _line(c):
    # a coarse step of F fine steps (F = 21): a carry moves the edge by one fine step
    return 0.5e-9 + (c[0] - carry.COARSE) * 21 * 3e-12 + c[1] * 3e-12


def test_analyse_clean_landings():
    land = carry.cycle(21)
    fig = carry.analyse(_waves(land, _line), 1.8, land, 3e-12)
    assert fig["glitches"] == 0 and fig["split_edges"] == 0
    assert fig["landings"] == 40 and fig["edges_per_move"] == 1
    # a coarse move down of 63 ps shortens one high phase to T/2 - 63 ps
    assert fig["phase_min_t"] == pytest.approx(0.5 - 63e-12 * carry.FREQ, abs=0.002)
    assert fig["phase_min_coarse_down_t"] == pytest.approx(fig["phase_min_t"])
    assert fig["phase_min_fine_t"] > 0.49
    # the set on a move up: 150 ps after the upper tap rises, 70 ps after the lower one, whose
    # high phase is T/2: a margin of T/2 - 220 ps
    assert fig["set_margin_ps"] == pytest.approx(625 - 220, abs=2)


def _first_up(land):
    prev = carry.start_code()
    for k, (_, code) in enumerate(land):
        if code[0] == prev[0] + 1:
            return k
        prev = code


def test_set_margin_least_and_late():
    land = carry.cycle(21)
    k = _first_up(land)
    # one move up set 300 ps later: the least margin is that one's, 105 ps
    fig = carry.analyse(_waves(land, _line, late_set=(k, 450e-12)), 1.8, land, 3e-12)
    assert fig["set_margin_ps"] == pytest.approx(625 - 520, abs=2)
    # set after the lower tap fell (but before the upper one): a negative margin, not the next
    # period's fall
    fig = carry.analyse(_waves(land, _line, late_set=(k, 600e-12)), 1.8, land, 3e-12)
    assert fig["set_margin_ps"] == pytest.approx(625 - 670, abs=2)
    # a move down set late: its own figure; its lower tap (the new select's) rises 70 ps before
    # the upper, from which the set is timed: a margin of T/2 - 70 ps - the set's delay
    assert fig["set_margin_down_ps"] == pytest.approx(625 - 70 - 150, abs=2)
    kd = next(i for i, (kd, _) in enumerate(land) if kd == "coarse_down")
    fig = carry.analyse(_waves(land, _line, late_set=(kd, 450e-12)), 1.8, land, 3e-12)
    assert fig["set_margin_ps"] == pytest.approx(405, abs=2)
    assert fig["set_margin_down_ps"] == pytest.approx(625 - 70 - 450, abs=2)


def test_set_margin_fails_on_garbled_selects():
    land = carry.cycle(21)
    d = _waves(land, _line)
    # a select that never moves: moves up landed but not seen on the selects
    d["sel22"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        carry.analyse(d, 1.8, land, 3e-12)
    d = _waves(land, _line)
    for k in [k for k in d if k.startswith("sel")]:
        del d[k]
    with pytest.raises(measure.MeasureError):
        carry.analyse(d, 1.8, land, 3e-12)
    d = _waves(land, _line)
    del d["tap21"]
    with pytest.raises(measure.MeasureError):
        carry.analyse(d, 1.8, land, 3e-12)


def test_probe_names():
    land = carry.cycle(21)
    assert carry.probe_names(land) == carry.PROBES + ["tap20", "tap21", "tap22", "sel20", "sel21", "sel22"]
    start, land = carry.sweep_landings("walk", 21)
    assert carry.probe_names(land, start)[len(carry.PROBES):] == ["tap21", "tap22", "tap23", "sel21", "sel22", "sel23"]


def test_analyse_counts_a_runt():
    land = carry.cycle(21)
    period = 1 / carry.FREQ
    first = carry.START + period / 4 + lb.RISE / 2
    when = first + carry.schedule(period, land)[7][0] + 1.6 * period
    fig = carry.analyse(_waves(land, _line, runt_at=when), 1.8, land, 3e-12)
    assert fig["glitches"] >= 1
    assert fig["phase_min_t"] < 0.40


def test_analyse_counts_a_split_landing():
    land = carry.cycle(21)
    # landing 2 (a coarse move down): one edge half way (and 8 ps on), inside old..new: the
    # change takes two edges
    fig = carry.analyse(_waves(land, _line, split_at=2), 1.8, land, 3e-12)
    assert fig["edges_per_move"] == 2
    # landing 1 (a carry, net one fine step): half way + 8 ps lies outside old..new by > a step
    fig = carry.analyse(_waves(land, _line, split_at=1), 1.8, land, 3e-12)
    assert fig["split_edges"] == 1 and fig["edge_out_ps"] > 3


def test_analyse_fails_when_the_codes_move_during_a_write():
    land = carry.cycle(21)
    d = _waves(land, _line)
    period = 1 / carry.FREQ
    first = carry.START + period / 4 + lb.RISE / 2
    t_code = first + carry.schedule(period, land)[5][2]
    # landing 4's write on node 4 still on when landing 5's codes move
    d["wc4"][(d["time"] > t_code - 0.2e-9) & (d["time"] < t_code + 0.1e-9)] = 1.8
    with pytest.raises(measure.MeasureError):
        carry.analyse(d, 1.8, land, 3e-12)


def test_analyse_fails_without_a_token_each():
    land = carry.cycle(21)
    d = _waves(land, _line)
    d["tk"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        carry.analyse(d, 1.8, land, 3e-12)


def test_analyse_fails_without_edges():
    land = carry.cycle(21)
    t = np.arange(0, 10e-9, 1e-12)
    z = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        carry.analyse({"time": t, "rx": z, "ck1": z, "tk": z, "leaf": z, "wc4": z}, 1.8, land, 3e-12)


def _shorten_high(d, k, to_t):
    """The far leaf's k-th high phase cut to to_t periods (its fall moved early; no edge added)."""
    period = 1 / carry.FREQ
    r = measure.crossings(d["time"], d["leaf"], 0.9, "rise")[k]
    d["leaf"][(d["time"] >= r + to_t * period) & (d["time"] < r + 0.5 * period)] = 0.0


def test_start_phases_not_counted():
    land = carry.cycle(21)
    d = _waves(land, _line)
    # the clock's start: the first far-leaf high phase 0.35 T, before any landing
    _shorten_high(d, 0, 0.35)
    fig = carry.analyse(d, 1.8, land, 3e-12)
    assert fig["glitches"] == 0
    assert fig["start_phase_min_t"] == pytest.approx(0.35, abs=0.003)
    assert fig["phase_min_t"] == pytest.approx(0.5 - 63e-12 * carry.FREQ, abs=0.002)
    # the same phase after the first landing's old edge counts
    d = _waves(land, _line)
    _shorten_high(d, 12, 0.35)
    fig = carry.analyse(d, 1.8, land, 3e-12)
    assert fig["glitches"] == 1 and fig["phase_min_t"] == pytest.approx(0.35, abs=0.003)
    assert fig["start_phase_min_t"] > 0.49


def test_parse_args_modes():
    assert carry.parse_args([]) == ("", None, None, None)
    assert carry.parse_args(["check"])[0] == "check"
    assert carry.parse_args(["check", "tied"])[0] == "check_tied"
    assert carry.parse_args(["sweep", "low", "--fcal", "17", "--step", "4.65"]) == ("sweep", "low", 17, pytest.approx(4.65e-12))
    with pytest.raises(ValueError):
        carry.parse_args(["check", "whole"])
    with pytest.raises(ValueError):
        carry.parse_args(["--fcal"])


def test_analyse_fails_when_not_settled_before_the_clock():
    land = carry.cycle(21)
    d = _waves(land, _line)
    # node 1's clock pulses 1 ns before the source's first edge: the start did not settle
    m = (d["time"] > carry.START - 1.0e-9) & (d["time"] < carry.START - 0.8e-9)
    d["ck1"][m] = 1.8
    with pytest.raises(measure.MeasureError):
        carry.analyse(d, 1.8, land, 3e-12)
    # the same pulse 2 ns before is inside the settling time: measured
    d = _waves(land, _line)
    m = (d["time"] > carry.START - 2.0e-9) & (d["time"] < carry.START - 1.8e-9)
    d["ck1"][m] = 1.8
    assert carry.analyse(d, 1.8, land, 3e-12)["glitches"] == 0
