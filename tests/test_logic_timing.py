"""Tests of the logic-timing bench (benches/logic_timing.py): its report_checks reader on a known
report, the worst-picking of its figures, its checks of the Liberty choice, and its committed
table. The whole run (Yosys and OpenSTA at seven Liberty files, about 25 s CPU) is
`make logic-timing`.
"""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_timing as lt  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic_power")


def report_text():
    with open(os.path.join(CASES, "report_checks.txt")) as fh:
        return "".join(ln for ln in fh if not ln.startswith("#"))


def test_paths_known_answer():
    upd, fc = lt.parse_paths(report_text())
    assert (upd.kind, upd.start, upd.end, upd.edge) == ("max", "_3142_", "upd", "fall")
    assert upd.launch_ns == 5.0
    assert upd.tree_ns == pytest.approx(0.8409, abs=1e-9)          # 5.8409 - 5
    assert upd.clk_to_q_ns == pytest.approx(0.8775, abs=1e-9)      # 6.7184 - 5.8409
    assert upd.gates_ns == pytest.approx(0.8453, abs=1e-9)         # 7.5637 - 6.7184
    assert upd.total_ns == pytest.approx(2.5637, abs=1e-9)
    assert (fc.end, fc.edge, fc.launch_ns) == ("fcode[5]", "rise", 0.0)
    assert fc.tree_ns == pytest.approx(0.9049, abs=1e-9)
    assert fc.clk_to_q_ns == pytest.approx(2.0260, abs=1e-9)
    assert fc.gates_ns == pytest.approx(0.0, abs=1e-9)
    assert fc.total_ns == pytest.approx(2.9309, abs=1e-9)


def _edit(old, new):
    text = report_text()
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text", [
    _edit("             7.5637   data arrival time\n", ""),
    _edit("   0.8453    7.5637 ^ _2919_/X", "   0.4453    7.5637 ^ _2919_/X"),     # does not add up
    _edit("   0.8776    6.7184 ^ _3142_/Q", "   0.8776    6.7184 ^ _3143_/Q"),     # no flop output
    _edit("(falling edge-triggered flip-flop clocked by clk_log)",
          "(input port clocked by clk_log)"),
    _edit("Endpoint: upd (output port", "Endpoint: _3000_/D (rising edge-triggered flip-flop"),
    _edit("   0.8453    7.5637 ^ _2919_/X", "   0.8453    7.5637 ^ _2919_/X extra\nbogus"),
    _edit("   5.0000    5.0000   clock clk_log (fall edge)\n", ""),
    _edit("   0.0000    7.5637 ^ upd (out)\n", ""),
    "Warning: something\n" + report_text(),
    _edit("Path Type: max", "Path Type: maximal"),
], ids=["no_arrival", "not_adding_up", "no_q", "start_not_flop", "end_not_port",
        "garbled_line", "no_edge", "no_port_line", "text_before", "bad_type"])
def test_paths_garbled_fails(text):
    with pytest.raises(lt.TimingError):
        lt.parse_paths(text)


def test_sections():
    body = "begin max rise\nA\nend max rise\nbegin max fall\nB\nend max fall\n" \
           "begin min rise\nC\nend min rise\nbegin min fall\nD\nend min fall\n"
    s = lt.sections(body)
    assert s[("max", "fall")] == "B\n" and s[("min", "rise")] == "C\n"
    with pytest.raises(lt.TimingError):
        lt.sections(body.replace("begin min fall\nD\nend min fall\n", ""))
    with pytest.raises(lt.TimingError):
        lt.sections(body + "begin max rise\nA\nend max rise\n")


def P(kind, end, edge, total, tree=0.5):
    launch = 5.0 if edge == "fall" else 0.0
    return lt.Path(kind, "_1_", end, edge, launch, tree, 0.3, total - tree - 0.3, total)


def paths(a, b):
    """A full set of paths with csel[0] = a and csel[1] = b (max and min alike)."""
    out = []
    for kind in ("max", "min"):
        out += [P(kind, "csel[0]", "rise", a), P(kind, "csel[1]", "rise", b),
                P(kind, "fsub", "rise", 1.1), P(kind, "upd", "rise", 1.4, tree=0.6),
                P(kind, "upd", "fall", 1.3 if kind == "max" else 1.0, tree=0.55)]
    return out


@pytest.mark.parametrize("a,b", [(1.0, 2.0), (2.0, 1.0)])
def test_summarise_picks_worst_both_orders(a, b):
    f = lt.summarise(paths(a, b), {"csel": 2, "fsub": 1})
    assert f["csel_ns"] == 2.0 and f["csel_min_ns"] == 1.0
    # upd: its rise from the falling edge is the cosim delay, not its fall from the rising edge
    assert f["upd_ns"] == 1.3 and f["upd_min_ns"] == 1.0 and f["upd_fall_ns"] == 1.4
    assert f["cosim_delay_ns"] == 1.3
    assert f["upd_tree_ns"] == 0.55 and f["upd_clk_to_q_ns"] == 0.3
    assert f["upd_gates_ns"] == pytest.approx(0.45)
    assert f["tree_ns"] == 0.6 and f["tree_min_ns"] == 0.5


def test_summarise_missing_fails():
    ps = paths(1.0, 2.0)
    with pytest.raises(lt.TimingError):            # a bit without its path
        lt.summarise([p for p in ps if p.end != "csel[1]"], {"csel": 2, "fsub": 1})
    with pytest.raises(lt.TimingError):            # upd's rise from the falling edge missing
        lt.summarise([p for p in ps if not (p.end == "upd" and p.edge == "fall")],
                     {"csel": 2, "fsub": 1})
    with pytest.raises(lt.TimingError):            # a path twice
        lt.summarise(ps + [ps[0]], {"csel": 2, "fsub": 1})


UPD = {"tt_025C_1v80": 1.449, "tt_100C_1v80": 1.419, "ss_100C_1v60": 2.564,
       "ss_n40C_1v60": 2.987, "ss_n40C_1v76": 2.244, "ff_n40C_1v76": 1.181,
       "ff_n40C_1v95": 1.000}


def test_corner_checks():
    ss, ff = lt.corner_checks(UPD)
    # log-linear in supply: 2.244 (2.987 / 2.244) ** ((1.76 - 1.71) / 0.16) = 2.454
    assert ss == pytest.approx(2.454, abs=0.002)
    assert 1.0 < ff < 1.181
    for bad in ({"tt_100C_1v80": 1.5},                 # hotter slower at 1.80 V
                {"ss_100C_1v60": 3.1},                 # hotter slower at 1.60 V
                {"ff_n40C_1v95": 1.2},                 # the higher supply slower
                {"ss_100C_1v60": 2.40}):               # ss file faster than the bound
        with pytest.raises(lt.TimingError):
            lt.corner_checks(dict(UPD, **bad))


def test_logic_delay_table():
    assert set(lt.LOGIC_DELAY) == {"tt", "ss", "ff"}
    d = lt.LOGIC_DELAY
    assert all(isinstance(v, float) for v in d.values())
    # seconds, from the clock's source: more than a flop's clock to Q, less than half a cycle
    assert 0.3e-9 < d["ff"] < d["tt"] < d["ss"] < lt.PERIOD_NS * 1e-9 / 2


# ---------------------------------------------------------------- the constraints file

SDC_OUT = """wire_nets 2204
slack setup -3.2017 _2959_/D
slack hold -0.1946 _2961_/D
slack recovery -6.5947 _3142_/RESET_B
slack removal 5.2989 _2933_/RESET_B
slack dec_setup -0.1445 _3163_/D
slack dec_hold -0.1946 _2961_/D
begin paths
Startpoint: ...
end paths
"""


def test_sdc_output_known_answer():
    r = lt.parse_sdc_check(SDC_OUT)
    assert r["setup"] == (-3.2017, "_2959_/D") and r["removal"] == (5.2989, "_2933_/RESET_B")
    assert r["dec_hold"] == (-0.1946, "_2961_/D")
    assert set(r) == set(lt.SDC_SLACKS)


@pytest.mark.parametrize("old,new", [
    ("wire_nets 2204\n", "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n"),
    ("slack hold -0.1946 _2961_/D\n", ""),
    ("slack hold -0.1946", "slack hold nan"),
    ("slack hold -0.1946", "slack hold INF"),
    ("slack hold -0.1946 _2961_/D\n", "slack hold -0.1946 _2961_/D\nslack hold -0.2 _1_/D\n"),
    ("begin paths\n", ""),
], ids=["check_setup_finding", "missing", "nan", "inf", "twice", "no_paths"])
def test_sdc_output_garbled_fails(old, new):
    with pytest.raises(lt.TimingError):
        lt.parse_sdc_check(SDC_OUT.replace(old, new, 1))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("synth")
    return lt.lp.synthesise(str(out)), out


def test_sdc_reads_on_the_synthesised_netlist(netlist):
    """OpenSTA reads flow/dll_ctrl.sdc on the synthesised logic (Yosys, about 5 s) with nothing
    from check_setup and every slack finite."""
    path, out = netlist
    r = lt.sdc_check(path, "tt_025C_1v80", str(out))
    assert set(r) == set(lt.SDC_SLACKS)
    # a path from dec is constrained at both ends (its delays are in the file)
    assert -10 < r["dec_setup"][0] < 10 and -10 < r["dec_hold"][0] < 10


def test_sdc_with_an_error_fails(netlist, tmp_path, monkeypatch):
    path, out = netlist
    with open(lt.SDC) as fh:
        text = fh.read()
    bad = tmp_path / "bad.sdc"
    bad.write_text(text.replace("[get_ports dec]", "[get_ports deq]", 1))    # no such port
    monkeypatch.setattr(lt, "SDC", str(bad))
    with pytest.raises(lt.TimingError):
        lt.sdc_check(path, "tt_025C_1v80", str(out))
    bad.write_text(text.replace("set_input_delay -clock clk_log -max 1.0 $regs_in\n", "")
                   .replace("set_input_delay -clock clk_log -min 0.0 $regs_in\n", ""))
    with pytest.raises(lt.TimingError):                    # ports without an input delay
        lt.sdc_check(path, "tt_025C_1v80", str(out))
    monkeypatch.setattr(lt, "SDC", str(tmp_path / "none.sdc"))
    with pytest.raises(lt.TimingError):
        lt.sdc_check(path, "tt_025C_1v80", str(out))


def test_buffer_port():
    net = ("module m(a, upd);\n  input a;\n  output upd;\n  wire upd;\n"
           "  sky130_fd_sc_hd__xor2_1 _1_ (\n    .A(a),\n    .B(a),\n    .X(upd)\n  );\n"
           "endmodule\n")
    text = lt.buffer_port(net, "upd")
    assert "    .X(upd_pb)\n" in text
    assert text.index("wire upd_pb;") < text.index(".X(upd_pb)")
    assert "  sky130_fd_sc_hd__buf_4 upd_port_buf (.A(upd_pb), .X(upd));\nendmodule" in text
    with pytest.raises(lt.TimingError):                       # two cell pins on the port
        lt.buffer_port(net.replace("    .B(a),", "    .B(upd),"), "upd")
    with pytest.raises(lt.TimingError):                       # not an output
        lt.buffer_port(net.replace("output upd;", "input upd;"), "upd")
