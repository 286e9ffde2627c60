"""Tests of the flow bench (benches/flow.py): its readers of the router's DRC report and log, of the
final report's cell usage and of its own STA script's output, on small texts in the reports'
formats with known answers, and its failures on a missing or garbled report. The flow itself
(ORFS, 10-20 CPU-minutes) runs with `python3 benches/flow.py`.
"""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402
import logic_power as lp  # noqa: E402
import logic_timing as lt  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return "".join(ln for ln in fh if not ln.startswith("#"))


# ---------------------------------------------------------------- routing

def test_drc_report_known_answer():
    assert flow.parse_drc_report(case("route_drc.rpt")) == 3
    assert flow.parse_drc_report("") == 0


@pytest.mark.parametrize("old, new", [
    ("violation type: Short", "violation type:"),
    ("\tsrcs:", "\tsources:"),
    ("bbox = (", "box = ("),
], ids=["no_rule", "unknown_line", "bad_box"])
def test_drc_report_garbled_fails(old, new):
    text = case("route_drc.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(text.replace(old, new, 1))


def test_route_log_known_answer():
    assert flow.parse_route_log(case("route_tail.log")) == (2, 1, 3)


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.", "[ERROR DRT-0001] routing stopped."),
    ("[INFO ANT-0002] Found 1 net violations.\n", ""),
    ("[INFO ANT-0001] Found 3 pin violations.\n", ""),
    ("Number of violations = 2.", "Number of violations = two."),
    ("Found 1 net violations.", "Found one net violations."),
], ids=["not_complete", "no_net_check", "no_pin_check", "garbled_count", "garbled_antenna"])
def test_route_log_garbled_fails(old, new):
    text = case("route_tail.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text.replace(old, new, 1))


def test_route_log_counts_the_last_iteration():
    text = case("route_tail.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.parse_route_log(text) == (0, 1, 3)


def _work(tmp_path, drc, log):
    d = flow.dirs(str(tmp_path))
    for k in d.values():
        os.makedirs(k)
    if drc is not None:
        with open(os.path.join(d["reports"], "5_route_drc.rpt"), "w") as fh:
            fh.write(drc)
    with open(os.path.join(d["reports"], "drt_antennas.log"), "w") as fh:
        fh.write("")
    if log is not None:
        with open(os.path.join(d["logs"], "5_2_route.log"), "w") as fh:
            fh.write(log)
    return d


def test_route_violations_adds_drc_and_antenna_nets(tmp_path):
    log = case("route_tail.log").replace("Number of violations = 2.", "Number of violations = 3.")
    r = flow.route_violations(_work(tmp_path, case("route_drc.rpt"), log))
    assert r == {"drc_violations": 3, "antenna_nets": 1, "antenna_pins": 3,
                 "route_violations": 4}


def test_route_violations_report_and_log_disagree_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="counts 2"):
        flow.route_violations(_work(tmp_path, case("route_drc.rpt"), case("route_tail.log")))


@pytest.mark.parametrize("which", ["5_route_drc.rpt", "5_2_route.log", "drt_antennas.log"])
def test_route_violations_missing_report_fails(tmp_path, which):
    d = _work(tmp_path, "", case("route_tail.log").replace("violations = 2.", "violations = 0."))
    assert flow.route_violations(d)["route_violations"] == 1
    os.remove(os.path.join(d["logs" if which.endswith("route.log") else "reports"], which))
    with pytest.raises(flow.FlowError, match="left no"):
        flow.route_violations(d)


# ---------------------------------------------------------------- cells and area

def test_cell_usage_known_answer():
    rows, area = flow.parse_cell_usage(case("report_tail.log"))
    assert rows["Total"] == (7270, 46753.59)
    assert rows["Fill cell"] == (3935, 20713.62)
    assert area == 26040.0
    assert flow.cell_figures(rows, area) == {"cells": 7270 - 3935 - 607, "cell_area_um2": 26040.0}


@pytest.mark.parametrize("old, new", [
    ("133     504.23", "134     504.23"),
    ("Design area 26040 um^2 56% utilization.\n", ""),
    ("Cell type report:", "Cell report:"),
    ("  Tap cell                                607     759.48",
     "  Tap cell                                six     759.48"),
], ids=["not_adding_up", "no_area", "no_table", "garbled_row"])
def test_cell_usage_garbled_fails(old, new):
    text = case("report_tail.log")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.parse_cell_usage(text.replace(old, new, 1))


def test_cell_usage_two_areas_fails():
    text = case("report_tail.log")
    with pytest.raises(flow.FlowError):
        flow.parse_cell_usage(text + "Design area 26041 um^2 56% utilization.\n")


# ---------------------------------------------------------------- the routed block's timing
# The clock-to-output reports are written here, path by path, in OpenSTA's report_checks
# format (-format full_clock_expanded, default fields), a long startpoint broken onto two lines
# as OpenSTA prints it.
WIDTHS = {"csel": 2, "fcode": 1, "fsub": 1}


def path(kind, start, falling, end, edge, launch, tree, cq, gates):
    t1, t2, t3 = launch + tree, launch + tree + cq, launch + tree + cq + gates
    trig = "falling" if falling else "rising"
    return "\n".join([
        f"Startpoint: {start}",
        f"            ({trig} edge-triggered flip-flop clocked by clk_log)",
        f"Endpoint: {end} (output port clocked by clk_log)",
        "Path Group: clk_log",
        f"Path Type: {kind}",
        "Corner: slow",
        "",
        "    Delay      Time   Description",
        "-------------------------------------------------------------",
        f"{launch:9.4f} {launch:9.4f}   clock clk_log ({edge} edge)",
        f"{0:9.4f} {launch:9.4f}   clock source latency",
        f"{0:9.4f} {launch:9.4f} ^ clk_log (in)",
        f"{tree:9.4f} {t1:9.4f} ^ clkbuf_0_clk_log/X (sky130_fd_sc_hd__clkbuf_16)",
        f"{0:9.4f} {t1:9.4f} ^ {start}/{'CLK_N' if falling else 'CLK'} (sky130_fd_sc_hd__dfrtp_1)",
        f"{cq:9.4f} {t2:9.4f} ^ {start}/Q (sky130_fd_sc_hd__dfrtp_1)",
        f"{gates:9.4f} {t3:9.4f} ^ output9/X (sky130_fd_sc_hd__buf_2)",
        f"{0:9.4f} {t3:9.4f} ^ {end} (out)",
        f"          {t3:9.4f}   data arrival time",
        "",
        f"{launch + 10:9.4f} {launch + 10:9.4f}   clock clk_log (rise edge)",
        f"          {launch + 10:9.4f}   data required time",
        "-------------------------------------------------------------",
        "             1.0000   slack (MET)",
        "", ""])


def corner_text(scale):
    """One corner's four sections; every delay times `scale`. At scale 1 the known answers are:
    upd from the falling edge 0.4 + 0.8 + 0.3 = 1.5 (max) and 0.4 + 0.8 = 1.2 (min); the latest
    code csel[1], 0.4 + 0.9 + 0.7 = 2.0; the earliest fsub, 0.4 + 0.5 + 0.0 = 0.9."""
    s = scale
    gates = {"max": {"csel[0]": 0.5, "csel[1]": 0.7, "fcode": 0.2, "fsub": 0.1},
             "min": {"csel[0]": 0.25, "csel[1]": 0.35, "fcode": 0.1, "fsub": 0.0}}
    out = []
    for kind in ("max", "min"):
        out.append(f"begin {kind} rise")
        for end, g in gates[kind].items():
            cq = 0.9 if (end, kind) == ("csel[1]", "max") else 0.5
            out.append(path(kind, f"u_carry.{end}$_DFFE_PN0P_", False, end, "rise", 0.0,
                            0.4 * s, cq * s, g * s))
        out.append(path(kind, "tg_p$_DFF_PN0_", False, "upd", "rise", 0.0, 0.4 * s, 0.7 * s,
                        0.3 * s))
        out.append(f"end {kind} rise")
        out.append(f"begin {kind} fall")
        out.append(path(kind, "tg_n$_DFF_NN0_", True, "upd", "fall", 5.0, 0.4 * s, 0.8 * s,
                        (0.3 if kind == "max" else 0.0) * s))
        out.append(f"end {kind} fall")
    return "\n".join(out) + "\n"


def sta_text():
    return (case("routed_sta_head.txt") + "begin corner slow\n" + corner_text(2.0)
            + "end corner slow\nbegin corner fast\n" + corner_text(1.0) + "end corner fast\n"
            + "begin corner typ\n" + corner_text(1.5) + "end corner typ\n")


def test_sta_known_answer():
    sta = flow.parse_sta(sta_text())
    fig = flow.timing_figures(sta, WIDTHS)
    assert fig["setup_slack_ns"] == 0.2123 and fig["setup_slack_fast_ns"] == 2.8967
    assert fig["hold_slack_ns"] == 0.0412 and fig["hold_slack_slow_ns"] == 0.3100
    assert fig["dec_hold_slack_ns"] == 0.1178 and fig["dec_setup_slack_ns"] == 1.4410
    assert fig["dec_path_buffers"] == 3 and fig["dec_hold_buffers"] == 1
    assert fig["hold_buffers"] == 21
    assert fig["upd_ff_ns"] == pytest.approx(1.5, abs=1e-9)
    assert fig["upd_ss_ns"] == pytest.approx(3.0, abs=1e-9)
    assert fig["upd_tt_ns"] == pytest.approx(2.25, abs=1e-9)
    assert fig["codes_tt_ns"] == pytest.approx(3.0, abs=1e-9)
    assert fig["upd_min_ff_ns"] == pytest.approx(1.2, abs=1e-9)
    assert fig["codes_ff_ns"] == pytest.approx(2.0, abs=1e-9)
    assert fig["codes_ss_ns"] == pytest.approx(4.0, abs=1e-9)
    assert fig["codes_min_ff_ns"] == pytest.approx(0.9, abs=1e-9)
    assert fig["area_um2"] == pytest.approx(217.58 * 214.88)
    assert fig["die_area_um2"] == pytest.approx(225.825 ** 2)
    assert [i for i, _ in sta["dec_sinks"]] == ["_3680_", "_2019_"]


@pytest.mark.parametrize("old, new", [
    ("begin check_setup\n", "begin check_setup\nWarning: There is 1 input port missing "
                            "set_input_delay.\n  dec\n"),
    ("slack hold fast 0.0412", "slack hold fast inf"),
    ("slack dec_hold fast 0.1178 u_track.s_q[0]$_DFFE_PN0P_/D\n", ""),
    ("area die 225.825 225.825\n", ""),
    ("dec_sink _3680_ sky130_fd_sc_hd__nand2_1\ndec_sink _2019_ sky130_fd_sc_hd__o32ai_4\n", ""),
    ("area core", "[WARNING STA-1234] something\narea core"),
    ("end corner fast\n", ""),
    ("end corner typ\n", ""),
    ("slack setup slow", "slack setup slow 0.1 x\nslack setup slow"),
    ("area core", "bogus line\narea core"),
    ("slack dec_hold fast 0.1178 u_track.s_q[0]$_DFFE_PN0P_/D", "slack dec_hold fast none -"),
    ("hold_buffers 21\n", ""),
], ids=["check_setup", "not_finite", "missing_slack", "no_die", "no_sink", "tool_warning",
        "no_fast_paths", "no_typical_paths", "repeated_slack", "unknown_line", "no_path", "no_hold_count"])
def test_sta_garbled_fails(old, new):
    text = sta_text()
    assert old in text, old
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text.replace(old, new, 1))


def test_sta_missing_code_path_fails():
    text = sta_text()
    first = text.index("Startpoint: u_carry.csel[1]")
    end = text.index("Startpoint:", first + 1)
    sta = flow.parse_sta(text[:first] + text[end:])
    with pytest.raises(flow.FlowError, match="csel"):
        flow.timing_figures(sta, WIDTHS)


def test_unwrap_joins_a_long_startpoint():
    text = "Startpoint: a_long_name\n            (rising edge-triggered flip-flop clocked by c)\n"
    assert flow.unwrap(text) == "Startpoint: a_long_name (rising edge-triggered flip-flop " \
                                "clocked by c)\n"


# ---------------------------------------------------------------- set-up and failures

def test_cores(monkeypatch):
    monkeypatch.delenv("FLOW_CORES", raising=False)
    assert flow.cores() == 2
    monkeypatch.setenv("FLOW_CORES", "6")
    assert flow.cores() == 6
    for bad in ("0", "two", "-1", ""):
        monkeypatch.setenv("FLOW_CORES", bad)
        with pytest.raises(flow.FlowError):
            flow.cores()


def test_no_run_folder_reports_fail(tmp_path, capsys, monkeypatch):
    """A run folder without the flow's results: exit 1, the reason on stderr, no figure."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main(["--read-only", "--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert "6_final.odb" in err and " = " not in out


def test_no_orfs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOW_HOME", str(tmp_path / "none"))
    with pytest.raises(flow.FlowError, match="no ORFS"):
        flow.run_flow(str(tmp_path), 1)


def _make_vars(*names):
    """Variables of flow/config.mk as make reads them (PDK_ROOT from the environment)."""
    mk = "include " + os.path.abspath(flow.CONFIG) + "\n" + "".join(
        f"$(info {n}=$({n}))\n" for n in names) + "all: ;\n"
    r = subprocess.run(["make", "--no-print-directory", "-f", "-"], input=mk, text=True,
                       capture_output=True, cwd=ROOT, check=True,
                       env=dict(os.environ, PDK_ROOT=lp.spicerun.PDK_ROOT))
    return dict(ln.split("=", 1) for ln in r.stdout.splitlines() if "=" in ln)


def test_config_reads_the_benches_rtl_and_liberty():
    v = _make_vars("VERILOG_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES", "DESIGN_NAME", "SDC_FILE",
                   "DLL_CTRL_SDC", "POST_CTS_TCL", "CORNERS")
    assert [os.path.realpath(f) for f in v["VERILOG_FILES"].split()] == \
        [os.path.realpath(f) for f in lp.rtl_files()]
    assert v["SLOW_LIB_FILES"] == lt.liberty(lt.CORNERS["ss"])
    assert v["FAST_LIB_FILES"] == lt.liberty(lt.CORNERS["ff"])
    assert v["DESIGN_NAME"] == lp.TOP and v["CORNERS"] == "slow fast"
    assert os.path.realpath(v["SDC_FILE"]) == os.path.realpath(flow.SDC)
    assert v["DLL_CTRL_SDC"] == v["SDC_FILE"]
    assert os.path.isfile(v["POST_CTS_TCL"])


def _dec_delays(path):
    """{"max": ns, "min": ns} of the set_input_delay lines on dec in an SDC file."""
    got = {}
    for m in re.finditer(r"^set_input_delay -clock clk_log -(max|min) (\S+) \[get_ports dec\]$",
                         open(path).read(), re.M):
        assert m.group(1) not in got
        got[m.group(1)] = float(m.group(2))
    return got


def test_flow_rule_for_dec_covers_the_retimers_arrival():
    """The flow repairs dec's hold by dll_ctrl.sdc's rule; the benches judge the logic against
    the retimer's arrival. The rule must be there and no looser than that arrival."""
    rule, arrival = _dec_delays(flow.SDC), _dec_delays(lt.RETIMER_DEC)
    assert sorted(arrival) == ["max", "min"]
    assert sorted(rule) == ["max", "min"], "dll_ctrl.sdc has no input delay rule for dec"
    assert rule["max"] >= arrival["max"] and rule["min"] <= arrival["min"]
