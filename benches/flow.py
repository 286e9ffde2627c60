"""The logic's place and route: dll_ctrl through the OpenROAD flow (ORFS) on sky130hd, from the
RTL to a routed, filled block, and its timing read on the routed layout with parasitics.

Bench `flow` (no corner: the script times its own slow and fast corners, 5 % derate, in one run):
    python3 benches/flow.py [--out DIR] [--png FILE] [--read-only]
Run folder: $SIGNOFF_DIR when set (signoff runs it), else --out (default build/dev/flow/run); the
flow's WORK_HOME (logs/, objects/, reports/, results/) is emptied there first and filled afresh
(--read-only reads a finished run there instead, while working on the readers). Threads:
NUM_CORES = $FLOW_CORES (default 2). Cost: 964 CPU s (9.5 minutes on two threads), of which
detailed routing 644 s and global routing 190 s, most of it pin access (development run in
build/dev/flow/run on the tree of commit aed42b9; the same flow on a busier machine: 1,166 CPU s).

Steps:
0. The constraints on the synthesised logic (constraints_check: OpenSTA's check_setup and every
   slack finite, dec's among them, with dec's arrival from the retimer), in seconds, before the
   flow.
1. ORFS (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, its default target: synthesis
   to the final report): rtl/*.sv without the simulation-only checker (logic_power.rtl_files())
   read by ORFS's slang frontend (SYNTH_HDL_FRONTEND = slang), constraints flow/dll_ctrl.sdc
   (with its 5 % derate), CORNERS = slow fast (ss_100C_1v60, ff_n40C_1v95), the repair after the
   clock tree in flow/post_cts.tcl. A non-zero exit, or a result or report missing, fails.
2. Routing's leftovers, from the flow's own reports: DRC violations of the detailed router
   (reports/.../5_route_drc.rpt, one "violation type:" entry each; its last iteration's count in
   logs/.../5_2_route.log must agree) and antenna violations left after it (the last check_antennas
   of 5_2_route.log: nets and pins; its report drt_antennas.log must exist).
3. The routed block's timing (OpenROAD, one session: both corners' Liberty, results/.../6_final.odb,
   flow/dll_ctrl.sdc read with the tree built and the clock propagated, then dec's arrival from the
   retimer (flow/retimer_dec.sdc: the block is judged against it, whatever dll_ctrl.sdc's own rule
   for dec made the flow repair), 6_final.spef from the flow's OpenRCX): check_setup must print
   nothing (every input with its delay, every endpoint constrained); the worst setup (and recovery)
   and hold (and removal) slack at each corner with the derate; the paths from dec (its hold against
   the tree, and the buffers that pad it); then, with the derate set to 1, the clock-to-output
   delays from clk_log's port: upd from the falling edge (its rise, which code_reg waits for) and
   the codes csel, fcode, fsub from the rising edge, latest at each corner (and at tt, tt_025C_1v80,
   for the loop bench at tt) and earliest at fast (logic_timing's report reader and summary).
   logic_delay_moved_ps: the most that upd's delay at tt, ss or ff lies from
   logic_timing.LOGIC_DELAY, the delay the loop benches give the logic's outputs (the loop's latency
   is to be measured again when it is over 100 ps).
4. Cells and area from the flow's final report (6_report.log): cells = every instance but the
   fill and tap cells; cell_area_um2 = report_design_area's standard cell area (no fill, taps
   included); area_um2 = the core area (the rows the cells stand in), die_area_um2 beside it.
5. A picture of the routed block (KLayout, met1-met5 of 6_final.gds) in the run folder,
   logic_layout.png, and at --png FILE when given (doc/logic_layout.png).

Figures (`name = value`; ns, um2):
  setup_slack_ns, hold_slack_ns       worst over slow and fast (setup_slack_slow_ns ... beside)
  dec_hold_slack_ns                   worst hold of the paths from dec (fast)
  dec_path_buffers, dec_hold_buffers  buffers between dec's port and its first gate (the port's
      buffer counted), and those of them that hold repair inserted (named hold*)
  hold_buffers                        every buffer that hold repair inserted (named hold*)
  route_violations                    DRC + antenna (nets) left by detailed routing
  upd_tt_ns, upd_ss_ns, upd_ff_ns, codes_tt_ns, codes_ss_ns, codes_ff_ns   latest clk_log-to-
      port delays at typical (tt), slow (ss) and fast (ff), derate 1; upd_min_ff_ns,
      codes_min_ff_ns, the earliest at fast; logic_delay_moved_ps
  cells, cell_area_um2, area_um2, die_area_um2
  cpu_s                               CPU seconds of every child process (user + system)
A figure that cannot be read fails the script (exit 1, the reason on stderr): never a zero.
"""
import argparse
import math
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_power as lp  # noqa: E402  (RTL list, tool runner)
import logic_timing as lt  # noqa: E402  (report_checks reader, summary of a corner's paths)
import spicerun  # noqa: E402  (cpu_children)

FLOW_HOME = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
CONFIG = os.path.join(lp.ROOT, "flow", "config.mk")
SDC = os.path.join(lp.ROOT, "flow", "dll_ctrl.sdc")
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = {"slow": lt.liberty(lt.CORNERS["ss"]), "fast": lt.liberty(lt.CORNERS["ff"])}
TAG = {"slow": "ss", "fast": "ff", "typ": "tt"}
TYPICAL = lt.liberty(lt.CORNERS["tt"])   # the clock-to-output delays at tt too (loop bench at tt)
LYP = os.path.join(FLOW_HOME, "platforms", PLATFORM, f"{PLATFORM}.lyp")
FLOW_TIMEOUT_S = 4 * 3600          # a guard against a hung tool only
PNG_PX = 480
SHOWN_LAYERS = ((68, 20), (69, 20), (70, 20), (71, 20), (72, 20))   # met1-met5 drawing
NOT_CELLS = ("Fill cell", "Tap cell")
# The kit's non-inverting buffers and delay cells (a Tcl regexp on the master's name)
BUFFERS = r"{__(buf|clkbuf|dlygate4sd[0-9]|dlymetal6s[0-9]s|clkdlybuf4s[0-9]+)_[0-9]+$}"


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or cannot be read."""


def cores():
    """NUM_CORES for the flow: $FLOW_CORES, default 2."""
    raw = os.environ.get("FLOW_CORES", "2")
    if not re.fullmatch(r"[1-9]\d*", raw.strip()):
        raise FlowError(f"FLOW_CORES={raw!r}: expected a positive whole number")
    return int(raw)


def dirs(work):
    """{kind: folder} of the flow's results, reports and logs in WORK_HOME `work`."""
    return {k: os.path.join(work, k, PLATFORM, lp.TOP, VARIANT)
            for k in ("results", "reports", "logs")}


def need(path, empty_ok=False):
    """`path`, which must be a file, and not empty unless empty_ok."""
    if not os.path.isfile(path) or (os.path.getsize(path) == 0 and not empty_ok):
        raise FlowError(f"the flow left no {path}")
    return path


def read(path, empty_ok=False):
    with open(need(path, empty_ok)) as fh:
        return fh.read()


# ---------------------------------------------------------------- the flow

def run_flow(work, n_cores, timeout_s=FLOW_TIMEOUT_S, params=None):
    """ORFS from synthesis to the final report in WORK_HOME `work` (emptied first). params:
    {name: int} overrides of dll_ctrl's parameters (VERILOG_TOP_PARAMS: slang's -G), as a run of
    the logic gave them (the loop bench's power: the logic its transistor run had)."""
    for k in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, k), ignore_errors=True)
    if not os.path.isfile(os.path.join(FLOW_HOME, "Makefile")):
        raise FlowError(f"no ORFS at FLOW_HOME={FLOW_HOME}")
    try:
        rtl = lp.rtl_files()
    except lp.PowerError as exc:
        raise FlowError(str(exc)) from exc
    cmd = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={n_cores}",
           "VERILOG_FILES=" + " ".join(rtl)]
    if params:
        cmd.append("VERILOG_TOP_PARAMS=" + " ".join(f"{k} {int(v)}" for k, v in sorted(params.items())))
    try:
        lp._run(cmd, work, os.path.join(work, "flow.log"), timeout_s)
    except lp.PowerError as exc:
        raise FlowError(str(exc)) from exc


# ---------------------------------------------------------------- routing's reports

def parse_drc_report(text):
    """Violations in the detailed router's DRC report (5_route_drc.rpt): one "violation type:"
    line each, followed by its sources and box. An empty report is no violation; a line that is
    none of these fails."""
    n, pending = 0, False
    for ln in text.splitlines():
        s = ln.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            if not s[len("violation type:"):].strip():
                raise FlowError(f"DRC report: {s!r} names no rule")
            n += 1
            pending = True
        elif pending and re.match(r"^(srcs:|congestion information:|bbox = \()", s):
            continue
        else:
            raise FlowError(f"DRC report: unparsed line {s!r}")
    return n


def parse_route_log(text):
    """From the detailed routing log (5_2_route.log): (DRC violations after the router's last
    iteration, antenna net violations, antenna pin violations), the antenna figures from the last
    check_antennas (after the router, as the flow runs it last). Fails where the router did not
    complete or no check is there."""
    mark = "[INFO DRT-0198] Complete detail routing."
    if mark not in text:
        raise FlowError("detailed routing did not complete (no DRT-0198 in its log)")
    head, tail = text.rsplit(mark, 1)

    def last(part, tag, pattern, what):
        lines = [ln.strip() for ln in part.splitlines() if ln.startswith(f"[INFO {tag}]")]
        m = re.fullmatch(pattern, lines[-1]) if lines else None
        if not m:
            raise FlowError(f"routing log: no {what}" + (f": {lines[-1]!r}" if lines else ""))
        return int(m.group(1))

    drc = last(head, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
               "violation count from the router's last iteration")
    nets = last(tail, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.",
                "antenna check of nets after the router")
    pins = last(tail, "ANT-0001", r"\[INFO ANT-0001\] Found (\d+) pin violations\.",
                "antenna check of pins after the router")
    return drc, nets, pins


def route_violations(d):
    """{drc, antenna_nets, antenna_pins, route_violations} from the flow's routing reports."""
    drc = parse_drc_report(read(os.path.join(d["reports"], "5_route_drc.rpt"), empty_ok=True))
    need(os.path.join(d["reports"], "drt_antennas.log"), empty_ok=True)
    log_drc, nets, pins = parse_route_log(read(os.path.join(d["logs"], "5_2_route.log")))
    if log_drc != drc:
        raise FlowError(f"the router's log counts {log_drc} DRC violations, its report {drc}")
    return {"drc_violations": drc, "antenna_nets": nets, "antenna_pins": pins,
            "route_violations": drc + nets}


# ---------------------------------------------------------------- cells and area

def parse_cell_usage(text):
    """{row: (count, area)} of report_cell_usage's "Cell type report" in the final report's log,
    and the standard cell area of report_design_area: (rows, design_area_um2)."""
    m = re.search(r"^Cell type report:\s+Count\s+Area\s*\n((?:  \S.*\n)+)", text, re.M)
    if not m:
        raise FlowError("final report: no cell type report")
    rows = {}
    for ln in m.group(1).splitlines():
        mm = re.fullmatch(r"  (\S.*?)\s+(\d+)\s+([0-9.]+)\s*", ln)
        if not mm or mm.group(1) in rows:
            raise FlowError(f"final report: cell type row {ln.strip()!r}")
        rows[mm.group(1)] = (int(mm.group(2)), float(mm.group(3)))
    if "Total" not in rows or sum(c for k, (c, _) in rows.items() if k != "Total") \
            != rows["Total"][0]:
        raise FlowError("final report: the cell type rows do not add up to their total")
    a = re.findall(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.\s*$", text, re.M)
    if len(a) != 1:
        raise FlowError(f"final report: {len(a)} design area lines, expected one")
    return rows, float(a[0][0])


def cell_figures(rows, design_area):
    cells = rows["Total"][0] - sum(rows[k][0] for k in NOT_CELLS if k in rows)
    if cells <= 0 or design_area <= 0:
        raise FlowError(f"final report: {cells} cells, {design_area} um2")
    return {"cells": cells, "cell_area_um2": design_area}


# ---------------------------------------------------------------- timing of the routed block

STA_SCRIPT = r"""# written by benches/flow.py: the routed dll_ctrl, both corners, its parasitics
define_corners slow fast typ
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_liberty -corner typ {typ}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_sdc {retimer_dec}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach {{name rect}} [list core [$block getCoreArea] die [$block getDieArea]] {{
  puts "area $name [expr {{double([$rect dx]) / $dbu}}] [expr {{double([$rect dy]) / $dbu}}]"
}}
proc worst {{name corner paths}} {{
  set p [lindex $paths 0]
  if {{$p eq ""}} {{
    puts "slack $name $corner none -"
  }} else {{
    puts "slack $name $corner [get_property $p slack] [get_full_name [get_property $p endpoint]]"
  }}
}}
foreach corner {{slow fast}} {{
  foreach {{name kind}} {{setup max hold min}} {{
    worst $name $corner [find_timing_paths -path_delay $kind -corner $corner -sort_by_slack]
    worst dec_$name $corner [find_timing_paths -from [get_ports {dec}] -path_delay $kind \
      -corner $corner -sort_by_slack]
  }}
}}
# dec's buffers: from its port along buffer cells to the first other cell
proc dec_buffers {{net}} {{
  foreach it [$net getITerms] {{
    if {{![$it isInputSignal]}} {{ continue }}
    set inst [$it getInst]
    set master [[$inst getMaster] getName]
    if {{[regexp {buffers} $master]}} {{
      puts "dec_buffer [$inst getName] $master"
      foreach o [$inst getITerms] {{
        if {{[$o isOutputSignal] && [$o getNet] ne "NULL"}} {{ dec_buffers [$o getNet] }}
      }}
    }} else {{
      puts "dec_sink [$inst getName] $master"
    }}
  }}
}}
dec_buffers [[$block findBTerm {dec}] getNet]
set n 0
foreach inst [$block getInsts] {{
  if {{[string match hold* [$inst getName]]}} {{ incr n }}
}}
puts "hold_buffers $n"
set_timing_derate -late 1.0
set_timing_derate -early 1.0
set codes [get_ports {{{codes}}}]
set upd [get_ports {upd}]
set n [expr {{[llength $codes] + 1}}]
foreach corner {{slow fast typ}} {{
  puts "begin corner $corner"
  foreach kind {{max min}} {{
    puts "begin $kind rise"
    report_checks -corner $corner -path_delay $kind -rise_from [get_clocks {clock}] \
      -to [concat $codes $upd] -group_path_count $n -endpoint_path_count 1 \
      -format full_clock_expanded -digits 4
    puts "end $kind rise"
    puts "begin $kind fall"
    report_checks -corner $corner -path_delay $kind -fall_from [get_clocks {clock}] -to $upd \
      -group_path_count 1 -endpoint_path_count 1 -format full_clock_expanded -digits 4
    puts "end $kind fall"
  }}
  puts "end corner $corner"
}}
"""
SLACKS = ("setup", "hold", "dec_setup", "dec_hold")


def parse_sta(text):
    """The STA script's output: {"slack": {(name, corner): (ns, endpoint)}, "area": {core, die:
    um2}, "dec_buffers": [(inst, master)], "dec_sinks": [...], "corners": {corner: report text}}.
    Fails on a tool error or warning, anything check_setup printed, a slack missing, repeated or
    not finite, or a line it does not know before the paths."""
    bad = [ln.strip() for ln in text.splitlines()
           if re.match(r"^\s*(\[?ERROR|Error|\[?WARNING|Warning)\b", ln)]
    if bad:
        raise FlowError("OpenROAD on the routed block: " + "; ".join(bad[:5]))
    m = re.search(r"^begin check_setup\n(.*?)^end check_setup$", text, re.M | re.S)
    if not m:
        raise FlowError("STA: no check_setup section")
    if m.group(1).strip():
        raise FlowError("check_setup on the routed block: " + m.group(1).strip()[:400])
    head = text[m.end():].split("\nbegin corner ")[0]
    out = {"slack": {}, "area": {}, "dec_buffers": [], "dec_sinks": []}
    for ln in head.splitlines():
        s = ln.strip()
        if not s:
            continue
        mm = re.fullmatch(r"slack (\w+) (slow|fast) (\S+) (\S+)", s)
        ma = re.fullmatch(r"area (core|die) (\S+) (\S+)", s)
        mb = re.fullmatch(r"dec_(buffer|sink) (\S+) (\S+)", s)
        mh = re.fullmatch(r"hold_buffers (\d+)", s)
        if mm and mm.group(1) in SLACKS and (mm.group(1), mm.group(2)) not in out["slack"]:
            if mm.group(3) == "none":
                raise FlowError(f"STA: no {mm.group(1)} path at {mm.group(2)} (a port or "
                                "register without its check)")
            val = _float(mm.group(3))
            if not math.isfinite(val):
                raise FlowError(f"STA: {s}")
            out["slack"][(mm.group(1), mm.group(2))] = (val, mm.group(4))
        elif ma and ma.group(1) not in out["area"]:
            w, h = _float(ma.group(2)), _float(ma.group(3))
            if not (w > 0 and h > 0):
                raise FlowError(f"STA: {s}")
            out["area"][ma.group(1)] = w * h
        elif mb:
            out["dec_buffers" if mb.group(1) == "buffer" else "dec_sinks"].append(
                (mb.group(2), mb.group(3)))
        elif mh and "hold_buffers" not in out:
            out["hold_buffers"] = int(mh.group(1))
        else:
            raise FlowError(f"STA: unparsed line {s!r}")
    missing = [k for k in ((n, c) for n in SLACKS for c in CORNERS) if k not in out["slack"]]
    if missing or sorted(out["area"]) != ["core", "die"] or "hold_buffers" not in out:
        raise FlowError(f"STA: no slack for {missing}, or no core and die area, or no count of "
                        "hold buffers")
    if not out["dec_sinks"]:
        raise FlowError("STA: dec drives no gate")
    out["corners"] = {}
    for mc in re.finditer(r"^begin corner (slow|fast|typ)\n(.*?)^end corner \1$", text, re.M | re.S):
        if mc.group(1) in out["corners"]:
            raise FlowError(f"STA: corner {mc.group(1)} twice")
        out["corners"][mc.group(1)] = mc.group(2)
    if sorted(out["corners"]) != sorted(list(CORNERS) + ["typ"]):
        raise FlowError("STA: clock-to-output paths missing for a corner")
    return out


def _float(s):
    try:
        return float(s)
    except ValueError:
        return float("nan")


def unwrap(text):
    """report_checks text with a long start- or endpoint's "(... clocked by ...)" brought back
    onto its name's line (OpenSTA breaks it after a long name)."""
    return re.sub(r"^(Startpoint|Endpoint): (\S+)\n\s+\(", r"\1: \2 (", text, flags=re.M)


def timing_figures(sta, widths):
    """The timing figures of parse_sta's result; widths {port: bits} of the code outputs."""
    sl = sta["slack"]
    fig = {}
    for name in ("setup", "hold"):
        for c in CORNERS:
            fig[f"{name}_slack_{c}_ns"] = sl[(name, c)][0]
        fig[f"{name}_slack_ns"] = min(sl[(name, c)][0] for c in CORNERS)
    fig["dec_setup_slack_ns"] = min(sl[("dec_setup", c)][0] for c in CORNERS)
    fig["dec_hold_slack_ns"] = min(sl[("dec_hold", c)][0] for c in CORNERS)
    fig["dec_path_buffers"] = len(sta["dec_buffers"])
    fig["dec_hold_buffers"] = sum(1 for inst, _ in sta["dec_buffers"] if inst.startswith("hold"))
    fig["hold_buffers"] = sta["hold_buffers"]
    for c, body in sta["corners"].items():
        try:
            paths = []
            for part in lt.sections(unwrap(body)).values():
                paths += lt.parse_paths(part)
            s = lt.summarise(paths, widths)
        except lt.TimingError as exc:
            raise FlowError(f"clock-to-output paths at {c}: {exc}") from exc
        t = TAG[c]
        fig[f"upd_{t}_ns"] = s["upd_ns"]
        fig[f"codes_{t}_ns"] = max(s[f"{p}_ns"] for p in lt.CODES)
        if c == "fast":
            fig["upd_min_ff_ns"] = s["upd_min_ns"]
            fig["codes_min_ff_ns"] = min(s[f"{p}_min_ns"] for p in lt.CODES)
    fig["logic_delay_moved_ps"] = max(abs(fig[f"upd_{t}_ns"] * 1e-9 - lt.LOGIC_DELAY[t])
                                      for t in ("tt", "ss", "ff")) * 1e12
    fig["area_um2"] = sta["area"]["core"]
    fig["die_area_um2"] = sta["area"]["die"]
    return fig


def run_sta(d, out_dir, timeout_s=600):
    res = d["results"]
    tcl = os.path.join(out_dir, "routed_sta.tcl")
    with open(tcl, "w") as fh:
        fh.write(STA_SCRIPT.format(
            slow=CORNERS["slow"], fast=CORNERS["fast"], typ=TYPICAL, odb=need(os.path.join(res, "6_final.odb")),
            sdc=SDC, retimer_dec=need(lt.RETIMER_DEC), spef=need(os.path.join(res, "6_final.spef")),
            dec=lt.DEC, buffers=BUFFERS,
            codes=" ".join(f"{c}*" for c in lt.CODES), upd=lt.UPD, clock=lp.CLOCK))
    try:
        text = lp._run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", tcl],
                       out_dir, os.path.join(out_dir, "routed_sta.log"), timeout_s)
    except lp.PowerError as exc:
        raise FlowError(str(exc)) from exc
    return parse_sta(text)


def code_widths(netlist):
    try:
        ports = lp.netlist_ports(netlist)
    except lp.PowerError as exc:
        raise FlowError(str(exc)) from exc
    widths = {}
    for c in lt.CODES:
        if c not in ports or ports[c][0] != "output":
            raise FlowError(f"no output {c} in {netlist}")
        widths[c] = ports[c][1]
    return widths


# ---------------------------------------------------------------- picture

PNG_SCRIPT = r"""# written by benches/flow.py: met1-met5 of the routed block
import pya
SHOW = {shown}
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.load_layer_props(lyp)
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.max_hier()
it = lv.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in SHOW
    it.next()
cv = lv.active_cellview()
box = cv.cell.dbbox()
lv.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
lv.save_image(png, {px}, {px})
"""


def picture(d, out_dir, timeout_s=300):
    gds = need(os.path.join(d["results"], "6_final.gds"))
    png = os.path.join(out_dir, "logic_layout.png")
    py = os.path.join(out_dir, "layout_png.py")
    with open(py, "w") as fh:
        fh.write(PNG_SCRIPT.format(shown=set(SHOWN_LAYERS), px=PNG_PX))
    if os.path.exists(png):
        os.remove(png)
    try:
        lp._run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"lyp={need(LYP)}",
                 "-rd", f"png={png}", "-r", py], out_dir, os.path.join(out_dir, "layout_png.log"),
                timeout_s)
    except lp.PowerError as exc:
        raise FlowError(str(exc)) from exc
    need(png)
    return png


# ---------------------------------------------------------------- the bench

def constraints_check(out_dir):
    """Before the flow: flow/dll_ctrl.sdc on the logic synthesised as the power and timing
    benches synthesise it (logic_timing.sdc_check at ss: check_setup prints nothing, every slack
    finite, dec's setup and hold among them against the retimer's arrival), so that a port left
    without its delay fails in seconds, not after routing. A dropped rule for dec is not caught
    here (the retimer's arrival stands in for it): the routed block's dec hold shows it."""
    pre = os.path.join(out_dir, "sdc_check")
    os.makedirs(pre, exist_ok=True)
    try:
        lt.sdc_check(lp.synthesise(pre), lt.CORNERS["ss"], pre)
    except (lp.PowerError, lt.TimingError) as exc:
        raise FlowError(f"constraints before the flow: {exc}") from exc


def flow(out_dir, png=None, run=True):
    """The flow in `out_dir` (run=False: read a finished run there), its figures {name: value}."""
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    if run:
        constraints_check(out_dir)
        run_flow(out_dir, cores())
    d = dirs(out_dir)
    for f in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.v"):
        need(os.path.join(d["results"], f))
    fig = route_violations(d)
    rows, design_area = parse_cell_usage(read(os.path.join(d["logs"], "6_report.log")))
    fig.update(cell_figures(rows, design_area))
    sta = run_sta(d, out_dir)
    fig.update(timing_figures(sta, code_widths(os.path.join(d["results"], "6_final.v"))))
    made = picture(d, out_dir)
    if png:
        shutil.copyfile(made, png)
    return fig, sta, rows


ORDER = ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "setup_slack_fast_ns",
         "hold_slack_slow_ns", "hold_slack_fast_ns", "dec_setup_slack_ns", "dec_hold_slack_ns",
         "dec_path_buffers", "dec_hold_buffers", "hold_buffers", "route_violations", "drc_violations",
         "antenna_nets", "antenna_pins", "upd_tt_ns", "upd_ss_ns", "upd_ff_ns", "codes_tt_ns",
         "codes_ss_ns", "codes_ff_ns",
         "upd_min_ff_ns", "codes_min_ff_ns", "logic_delay_moved_ps", "cells", "cell_area_um2", "area_um2",
         "die_area_um2")


def main(argv=None):
    ap = argparse.ArgumentParser(description="The logic through the OpenROAD flow (sky130hd).")
    ap.add_argument("--out", default=os.path.join(lp.ROOT, "build", "dev", "flow", "run"))
    ap.add_argument("--png", help="copy the routed block's picture here")
    ap.add_argument("--read-only", action="store_true",
                    help="read a finished run in the run folder without running the flow")
    a = ap.parse_args(argv)
    out = os.environ.get("SIGNOFF_DIR") or a.out
    try:
        fig, sta, rows = flow(out, a.png, run=not a.read_only)
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        return 1
    print(f"# ORFS {PLATFORM}, corners slow {os.path.basename(CORNERS['slow'])}, fast "
          f"{os.path.basename(CORNERS['fast'])}, 5 % derate from {os.path.relpath(SDC, lp.ROOT)}, "
          f"dec's arrival from {os.path.relpath(lt.RETIMER_DEC, lp.ROOT)}; run folder {out}")
    for (name, c), (val, end) in sorted(sta["slack"].items()):
        print(f"# worst {name} at {c}: {val:.4f} ns at {end}")
    print("# dec's buffers: " + (", ".join(f"{i} ({m})" for i, m in sta["dec_buffers"]) or "none")
          + "; its first gates: " + ", ".join(f"{i} ({m})" for i, m in sta["dec_sinks"]))
    print("# cell types: " + ", ".join(f"{k} {c}" for k, (c, _) in rows.items()))
    for k in ORDER:
        v = fig[k]
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")
    print(f"cpu_s = {spicerun.cpu_children():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
