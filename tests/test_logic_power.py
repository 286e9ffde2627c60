"""Tests of the logic-power bench (benches/logic_power.py): its report and VCD readers, the replay
bench and the output comparison on inputs with known answers, and the development run with and
without dll_cosim's +vcd plusarg. The whole chain (development run, Yosys, replay, OpenSTA, about 7
s CPU) runs with `make logic-power`.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_power as lp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic_power")


def report_text():
    with open(os.path.join(CASES, "report_power.txt")) as fh:
        return "".join(ln for ln in fh if not ln.startswith("#"))


# ---------------------------------------------------------------- report_power

def test_report_known_answer():
    r = lp.parse_report_power(report_text())
    assert r["Total"] == {"internal": 1.351677e-03, "switching": 1.308451e-04,
                          "leakage": 7.389988e-09, "total": 1.482529e-03}
    assert r["Sequential"]["total"] == 1.307187e-03
    assert r["Sequential"]["internal"] == 1.270735e-03
    assert r["Combinational"]["switching"] == 9.439750e-05
    assert r["Clock"]["total"] == 0.0


def _edit(old, new, count=1):
    text = report_text()
    assert text.count(old) >= 1, old
    return text.replace(old, new, count)


@pytest.mark.parametrize("text", [
    "",
    _edit("Sequential           1.270735e-03 3.644778e-05 4.131410e-09 1.307187e-03  88.2%\n", ""),
    _edit("Total                1.351677e-03", "Totals               1.351677e-03"),
    # a part twice as large: the row no longer adds up
    _edit("8.094192e-05 9.439750e-05", "1.618838e-04 9.439750e-05"),
    # the same error in the part and the row's total: the groups no longer add up to Total
    _edit("8.094192e-05 9.439750e-05 3.258576e-09 1.753427e-04",
          "1.618838e-04 9.439750e-05 3.258576e-09 2.562846e-04"),
    _edit("3.644778e-05", "nan"),
    _edit("3.644778e-05", "3.644778e-05x"),
    _edit("Pad ", "Pad2 "),
    report_text() + "Warning: something\n",
    report_text() + "Pad " + " 0.000000e+00" * 4 + "   0.0%\n",
    _edit("Group                    Internal    Switching      Leakage        Total\n", ""),
], ids=["empty", "row_missing", "total_missing", "part_doubled", "group_doubled", "nan",
        "garbled_number", "unknown_group", "extra_line", "row_twice", "header_missing"])
def test_report_bad_fails(text):
    with pytest.raises(lp.PowerError):
        lp.parse_report_power(text)


# ---------------------------------------------------------------- VCD

def test_vcd_known_answer():
    v = lp.read_vcd(os.path.join(CASES, "known.vcd"), "top/u")
    assert v.scale == 1e-9 and (v.t_first, v.t_last) == (0, 20)
    assert set(v.vars) == {"clk_log", "b", "s"}          # `outside` is above the scope
    assert v.params == {"P": 5}
    width, b = v.vars["b"]
    assert width == 4
    # short values extend on the left: b1 is 0001 (not 1000 or 1111), bx is xxxx
    assert b == [(0, "xxxx"), (5, "0001"), (10, "0010"), (15, "1101"), (20, "zzzz")]
    assert v.vars["clk_log"][1] == [(0, "0"), (5, "1"), (10, "0"), (15, "1"), (20, "0")]
    assert lp.value_at(b, 4) == "xxxx"
    assert lp.value_at(b, 12) == "0010"
    assert lp.value_at(b, 15) == "1101"
    assert lp.value_at(b, -1) is None
    assert lp.value_at(v.vars["s"][1], 19) == "1"


def _known_with(tmp_path, old, new):
    with open(os.path.join(CASES, "known.vcd")) as fh:
        text = fh.read()
    assert old in text, old
    p = tmp_path / "bad.vcd"
    p.write_text(text.replace(old, new, 1))
    return str(p)


@pytest.mark.parametrize("old,new", [
    ("b10 #", "b10 $"),                       # value for an undeclared identifier
    ("$enddefinitions $end", ""),             # no end of the declarations
    ("#15", "#3"),                            # time goes back
    ("$timescale 1ns $end", "$timescale 3ns $end"),
    ("b1101 #", "b11010 #"),                  # five bits for a 4-bit variable
    ("b1101 #", "b1201 #"),
    ("#10", "#1x0"),
    ("$var wire 4 # b [3:0] $end", "$var wire 4 # b [2:0] $end"),
    ("$dumpall b101 % $end", "$dumpall b1x1 % $end"),    # unknown parameter value
    ("#20\n", "#20\n$bogus\n"),
], ids=["unknown_id", "no_enddefinitions", "time_back", "timescale", "too_wide", "bad_digit",
        "bad_time", "range_width", "param_x", "unknown_command"])
def test_vcd_garbled_fails(tmp_path, old, new):
    with pytest.raises(lp.PowerError):
        lp.read_vcd(_known_with(tmp_path, old, new), "top/u")


def test_vcd_missing_or_wrong_scope_fails(tmp_path):
    with pytest.raises(lp.PowerError):
        lp.read_vcd(str(tmp_path / "none.vcd"), "top/u")
    with pytest.raises(lp.PowerError):
        lp.read_vcd(os.path.join(CASES, "known.vcd"), "top/w")
    with pytest.raises(lp.PowerError):
        lp.read_vcd(os.path.join(CASES, "known.vcd"), "u")          # not from the top
    p = tmp_path / "short.vcd"
    p.write_text("$timescale 1ns $end\n$scope module top $end\n$var wire 1 ! clk_log $end\n"
                 "$upscope $end\n$enddefinitions $end\n#0\n0!\n")
    with pytest.raises(lp.PowerError):
        lp.read_vcd(str(p), "top")                                   # no time span


# ---------------------------------------------------------------- replay and comparison

def vcd(vars_, scale=1e-12, t_last=20000):
    return lp.Vcd(scale, 0, t_last, vars_, {})


PORTS = {"clk_log": ("input", 1), "dec": ("input", 1), "addr": ("input", 2),
         "upd": ("output", 1)}


def run_vcd():
    return vcd({"clk_log": (1, [(0, "0"), (5000, "1"), (10000, "0"), (15000, "1")]),
                "dec": (1, [(0, "0"), (5000, "1"), (7000, "0")]),
                "addr": (2, [(0, "00"), (10000, "10")]),
                "upd": (1, [(0, "0"), (15000, "1")])})


def test_replay_bench_order_and_shift():
    text = lp.replay_bench(run_vcd(), PORTS, "/tmp/r.vcd")
    body = [ln.strip() for ln in text.splitlines()]
    start = body.index("$dumpvars(2, dut);") + 1
    # the clock first at each time; its first value is no edge, so the other inputs start at 0
    # too; an input that moved at a clock edge comes 1 ps after it; a vector keeps its bit order
    assert body[start:] == [
        "clk_log = 1'b0;", "addr = 2'b00;", "dec = 1'b0;",
        "#5000;", "clk_log = 1'b1;", "#1;", "dec = 1'b1;",
        "#1999;", "dec = 1'b0;",
        "#3000;", "clk_log = 1'b0;", "#1;", "addr = 2'b10;",
        "#4999;", "clk_log = 1'b1;",
        "#5000;", "$finish;", "end", "endmodule"]
    assert "dll_ctrl dut (.addr(addr), .clk_log(clk_log), .dec(dec), .upd(upd));" in body


def test_replay_bench_port_mismatch_fails():
    v = run_vcd()
    with pytest.raises(lp.PowerError):
        lp.replay_bench(v, dict(PORTS, we=("input", 1)), "/tmp/r.vcd")     # not in the VCD
    with pytest.raises(lp.PowerError):
        lp.replay_bench(v, dict(PORTS, addr=("input", 3)), "/tmp/r.vcd")   # width differs
    with pytest.raises(lp.PowerError):
        lp.replay_bench(vcd(dict(v.vars, dec=(1, [(0, "0"), (5500, "1")])), scale=1e-15),
                        PORTS, "/tmp/r.vcd")                               # 5.5 ps


def test_compare_outputs():
    rtl = run_vcd()
    # the gate run: its output 1 ns later (clock to Q), in ns
    gate = lp.Vcd(1e-9, 0, 20, {"upd": (1, [(0, "0"), (16, "1")])}, {})
    # samples 2.5 ns after the edges at 5, 10, 15 ns
    assert lp.compare_outputs(rtl, gate, PORTS, 10.0) == 3
    late = lp.Vcd(1e-9, 0, 20, {"upd": (1, [(0, "0"), (18, "1")])}, {})
    with pytest.raises(lp.PowerError):
        lp.compare_outputs(rtl, late, PORTS, 10.0)
    early = lp.Vcd(1e-9, 0, 20, {"upd": (1, [(0, "0"), (11, "1")])}, {})
    with pytest.raises(lp.PowerError):
        lp.compare_outputs(rtl, early, PORTS, 10.0)
    # a bit the RTL leaves unknown is not compared
    rtl_x = vcd(dict(rtl.vars, upd=(1, [(0, "x"), (15000, "1")])))
    assert lp.compare_outputs(rtl_x, gate, PORTS, 10.0) == 1
    with pytest.raises(lp.PowerError):
        lp.compare_outputs(rtl, lp.Vcd(1e-9, 0, 20, {}, {}), PORTS, 10.0)     # output missing
    wide = lp.Vcd(1e-9, 0, 20, {"upd": (2, [(0, "00"), (16, "01")])}, {})
    with pytest.raises(lp.PowerError):
        lp.compare_outputs(rtl, wide, PORTS, 10.0)                            # width differs


# ---------------------------------------------------------------- the plusarg of dll_cosim

def test_dev_run_dumps_only_when_asked(tmp_path):
    vcd, scope = lp.dev_vcd(str(tmp_path), cycles=60)
    v = lp.read_vcd(vcd, scope)
    # dll_cosim's defaults reach dll_ctrl: C0 = 8, F0 = 32, FCAL = 23, CTRL_RST = EN | TRACK_ONLY (0x81)
    assert {k: v.params[k] for k in ("C_RST", "F_RST", "FCAL_RST", "CTRL_RST")} == \
        {"C_RST": 8, "F_RST": 32, "FCAL_RST": 23, "CTRL_RST": 0x81}
    assert v.scale == 1e-12 and v.t_last == 600000
    clk = v.vars["clk_log"][1]
    assert len(clk) == 121 and clk[1] == (5000, "1") and clk[2] == (10000, "0")
    vvp = str(tmp_path / "dev_activity.vvp")
    for args, written in (([], []), (["+vcd"], ["dll_logic.vcd"])):
        run = tmp_path / ("run" + "".join(args))
        run.mkdir()
        subprocess.run(["vvp", "-N", vvp] + args, cwd=run, check=True, capture_output=True)
        assert sorted(p.name for p in run.glob("*.vcd")) == written
