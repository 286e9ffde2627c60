"""Tests of the logic-power bench (benches/logic_power.py): its report and VCD readers, the replay
bench and the output comparison on inputs with known answers, and the development run with and
without dll_cosim's +vcd plusarg. The whole chain (development run, Yosys, replay, OpenSTA, about 7
s CPU) runs with `make logic-power`.
"""
import os
import re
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


def test_vcd_header_alone_gives_the_parameters(tmp_path):
    """span=False (vvp_params: a design run to its end at time 0) reads the parameters of a VCD
    without a time span; a garbled one still fails."""
    text = ("$timescale 1ns $end\n$scope module top $end\n$var wire 1 ! clk_log $end\n"
            "$var parameter 6 % C_RST $end\n$upscope $end\n$enddefinitions $end\n"
            "$dumpall b11101 % $end\n#0\n0!\n")
    p = tmp_path / "head.vcd"
    p.write_text(text)
    assert lp.read_vcd(str(p), "top", span=False).params == {"C_RST": 29}
    with pytest.raises(lp.PowerError):
        lp.read_vcd(str(p), "top")
    p.write_text(text.replace("b11101", "b1x101"))
    with pytest.raises(lp.PowerError):
        lp.read_vcd(str(p), "top", span=False)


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


# ---------------------------------------------------------------- wiring and clock tree estimate

SET_RC = """# per-um values
set_layer_rc -layer li1 -capacitance 1.5e-04 -resistance 7.0e-02
set_layer_rc -layer met1 -capacitance 2.0E-04 -resistance 1.0e-03
set_layer_rc -layer met3 -capacitance 3.0E-04 -resistance 2.0e-04
set_layer_rc -via via -resistance 4.5E-3
set_wire_rc -signal -layer met1
set_wire_rc -clock -layer met3
"""


def test_set_rc_known_answer(tmp_path):
    p = tmp_path / "setRC.tcl"
    p.write_text(SET_RC)
    assert lp.read_set_rc(str(p)) == {"signal": ("met1", 2.0e-4, 1.0e-3),
                                      "clock": ("met3", 3.0e-4, 2.0e-4)}


@pytest.mark.parametrize("old,new", [
    ("set_wire_rc -clock -layer met3\n", ""),
    ("set_wire_rc -clock -layer met3", "set_wire_rc -clock -layer met4"),     # no RC for it
    ("-capacitance 2.0E-04", "-capacitance 2.0E+01"),                         # 20 pF/um
    ("-capacitance 2.0E-04", "-capacitance x"),
    ("set_wire_rc -signal -layer met1\n", "set_wire_rc -signal -layer met1\n" * 2),
], ids=["no_clock_layer", "layer_without_rc", "absurd", "garbled", "twice"])
def test_set_rc_bad_fails(tmp_path, old, new):
    p = tmp_path / "setRC.tcl"
    p.write_text(SET_RC.replace(old, new, 1))
    with pytest.raises(lp.PowerError):
        lp.read_set_rc(str(p))
    with pytest.raises(lp.PowerError):
        lp.read_set_rc(str(tmp_path / "none.tcl"))


LIB = """library (x) {
    cell ("c_a") {
        leakage_power () { value : 1.0; }
        area : 1.5;
        pin ("A") { capacitance : 0.002; }
    }
    cell ("c_b") {
        area : 20.0;
    }
}
"""


def test_liberty_areas(tmp_path):
    p = tmp_path / "x.lib"
    p.write_text(LIB)
    assert lp.liberty_areas(str(p)) == {"c_a": 1.5, "c_b": 20.0}
    p.write_text(LIB.replace("        area : 20.0;\n", ""))
    with pytest.raises(lp.PowerError):
        lp.liberty_areas(str(p))
    p.write_text(LIB.replace("area : 20.0;", "area : 20.0;\n area : 3.0;"))
    with pytest.raises(lp.PowerError):
        lp.liberty_areas(str(p))


NETLIST = r"""module dll_ctrl(clk_log, a, y);
  input clk_log;
  wire clk_log;
  input a;
  output y;
  wire n1;
  wire n2;
  wire \u_x.clk_log ;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk_log),
    .D(a),
    .Q(n1),
    .RESET_B(a)
  );
  sky130_fd_sc_hd__dfrtn_1 _2_ (
    .CLK_N(clk_log),
    .D(n1),
    .Q(n2),
    .RESET_B(a)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(clk_log),
    .D(n2),
    .Q(y),
    .RESET_B(a)
  );
  sky130_fd_sc_hd__nand2_1 _4_ (
    .A(n1),
    .B(n2),
    .Y(n3)
  );
  assign \u_x.clk_log  = clk_log;
endmodule
"""
AREAS = {"sky130_fd_sc_hd__dfrtp_1": 25.0, "sky130_fd_sc_hd__dfrtn_1": 25.0,
         "sky130_fd_sc_hd__nand2_1": 3.75}
RC = {"signal": ("met1", 2.0e-4, 1e-3), "clock": ("met3", 3.0e-4, 2e-4)}


def test_block_estimate_known_answer():
    b = lp.block_estimate(NETLIST, AREAS, RC)
    assert (b.cells, b.flops, b.leaves) == (4, 3, 1)
    assert b.cell_area_um2 == 78.75 and b.area_um2 == 157.5          # 50 % utilisation
    assert b.pitch_um == pytest.approx((157.5 / 4) ** 0.5)
    assert b.root_wire_um == pytest.approx(0.7 * (2 * 157.5) ** 0.5)
    assert b.leaf_wire_um == pytest.approx(0.7 * (17 * 157.5) ** 0.5)
    assert (b.signal_pf_um, b.clock_pf_um) == (2.0e-4, 3.0e-4)
    with pytest.raises(lp.PowerError):                 # a cell without an area
        lp.block_estimate(NETLIST, {k: v for k, v in AREAS.items() if "nand" not in k}, RC)
    with pytest.raises(lp.PowerError):                 # no flop on clk_log
        lp.block_estimate(NETLIST.replace("(clk_log)", "(a)"), AREAS, RC)


def test_data_wire_known_answer():
    b = lp.Block(*([None] * len(lp.Block._fields)))._replace(pitch_um=4.0, area_um2=10000.0)
    assert lp.data_wire_um(0, b) == 0.0
    assert lp.data_wire_um(1, b) == pytest.approx(0.7 * 2 * 3 * 4.0)          # 16.8 um
    assert lp.data_wire_um(4, b) == pytest.approx(0.7 * 5 * 3 * 4.0)          # 42 um
    # a net over the whole block at most: 0.7 sqrt(101 x 10000) = 703.5 < 0.7 x 101 x 12
    assert lp.data_wire_um(100, b) == pytest.approx(0.7 * (101 * 10000) ** 0.5)
    b2 = b._replace(side_um=100.0)
    assert lp.port_wire_um(b2) == 50.0 + lp.EXT_WIRE_UM


def test_insert_clock_tree(monkeypatch):
    monkeypatch.setattr(lp, "TREE_FANOUT", 2)
    b = lp.block_estimate(NETLIST, AREAS, RC)
    assert b.leaves == 2
    text = lp.insert_clock_tree(NETLIST, b)
    # flops round robin on the leaves; clk_log only into the root buffer
    assert ".CLK(ck_leaf[0])" in text and ".CLK_N(ck_leaf[1])" in text
    assert text.count("ck_leaf[0])") == 3 and text.count("ck_leaf[1])") == 2
    assert "(clk_log)" not in text.replace(".A(clk_log)", "")
    assert "sky130_fd_sc_hd__clkbuf_16 ck_root_buf (.A(clk_log), .X(ck_root));" in text
    assert "sky130_fd_sc_hd__clkbuf_4 ck_leaf_buf_1 (.A(ck_root), .X(ck_leaf[1]));" in text
    # the tree's nets are declared before their first use
    assert text.index("wire [1:0] ck_leaf;") < text.index(".CLK(ck_leaf[0])")
    assert text.index("ck_root_buf") < text.index("endmodule")


@pytest.mark.parametrize("old,new", [
    (".D(n2),\n    .Q(y)", ".D(clk_log),\n    .Q(y)"),                      # clk_log as data
    ("  assign \\u_x.clk_log  = clk_log;\n",
     "  assign \\u_x.clk_log  = clk_log;\n  assign n3 = \\u_x.clk_log ;\n"),  # its alias used
    ("endmodule\n", "endmodule\nmodule other;\nendmodule\n"),
    ("  wire n2;\n", "  wire n2;\n  wire ck_root;\n"),                          # name taken
], ids=["clock_as_data", "alias_used", "two_modules", "name_taken"])
def test_insert_clock_tree_fails(old, new):
    b = lp.block_estimate(NETLIST, AREAS, RC)
    bad = NETLIST.replace(old, new, 1)
    assert bad != NETLIST
    with pytest.raises(lp.PowerError):
        lp.insert_clock_tree(bad, b)
    with pytest.raises(lp.PowerError):              # flops counted on another netlist
        lp.insert_clock_tree(NETLIST, b._replace(flops=4))


def test_wire_tcl_values():
    b = lp.block_estimate(NETLIST, AREAS, RC)
    tcl = lp.wire_tcl(b, max_fanout=4)
    assert f"set_load {b.root_wire_um * 3.0e-4:.6g} [get_nets ck_root]" in tcl
    assert f"set_load {b.leaf_wire_um * 3.0e-4:.6g} [get_nets {{{{ck_leaf[0]}}}}]" in tcl
    table = [float(x) for x in re.search(r"set wire_pf \{([^}]*)\}", tcl).group(1).split()]
    assert table == pytest.approx([lp.data_wire_um(k, b) * 2.0e-4 for k in range(5)], rel=1e-5)
    assert f"set port_pf {lp.port_wire_um(b) * 2.0e-4:.6g}" in tcl
    assert "data_wires 1" in tcl
