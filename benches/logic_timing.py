"""The logic's clock-to-output delays into code_reg at each corner, from OpenSTA on the synthesised
logic with an estimated clock tree.

The loop's runs give the RTL's outputs (d_cosim) the delay that the built logic will have from its
clock's source (clk_log at the logic's clock input) to its output ports: LOGIC_DELAY below, one
figure a corner, read by the loop benches.

Steps (python3 benches/logic_timing.py [--out DIR]; `make logic-timing`; about 25 s CPU):
1. Synthesis of rtl/ with the product's parameters, by benches/logic_power.py's synthesise() (the
   same Yosys script as the power bench: typical Liberty, synth -flatten -noabc, dfflibmap, abc).
2. The estimated clock tree written into the mapped netlist and the estimated wires put on its
   nets, by logic_power's block_estimate(), insert_clock_tree() and wire_tcl(): the flops counted
   from the netlist (those whose clock pin is on clk_log), a kit clkbuf_16 at the clock's entry
   driving one clkbuf_4 for every 16 flops; the block's area is the cells' area at 50 %
   utilisation; wires by the shortest-tree length over a net's pins with the per-um capacitance
   of the OpenROAD platform's sky130hd setRC.tcl (met1 for signals, 0.172 fF/um; met3 for the
   clock, 0.215 fF/um: values correlated against extracted routed designs, so coupling to
   neighbours is in them; the kit's technology LEF, sky130_fd_sc_hd__nom.tlef, gives met1 at
   0.085 fF/um to substrate alone). Wire resistance is left out: the root net's 562 um of met3 is
   88 ohm, which adds at most 9 ps (Elmore, R (C_wire / 2 + C_pins) with 0.12 pF of wire and
   0.04 pF of pins), a leaf net 1 ps, an output's 160 um of met1 (140 ohm, 16 fF) 2 ps.
3. OpenSTA at each corner's Liberty with the clock propagated through the tree (the clock's
   transition at the logic's input CLK_SOURCE_TRANSITION_NS, an estimate of div8's output stage
   driving the wire to the logic), every output loaded by a kit buf_2 A pin (dll_core drives
   every code line through one, in the transistor netlist) and its net's wire: its fan-out's
   estimate, half the block's side to the block's edge and 50 um beyond (logic_power.port_wire_um).
   For every output bit, the latest (max) and earliest (min) path from the clock's source: the
   codes csel, fcode, fsub from the rising edge; upd from the falling edge (its rise: tg_n's
   flop) and from the rising edge (its fall: tg_p's flop). Each figure is the path's arrival less
   its launching edge's time, so the clock tree is in it; its parts are printed: the tree (source
   to the flop's clock pin), the flop's clock to Q, and the gates and output load after it.
4. dec's input delay for flow/dll_ctrl.sdc, a Liberty estimate until the retimer's clock to Q is
   measured on transistors: the kit dfxtp_1 (the retimer's second flop) at ss into dec as
   synthesised (max) and at ff into a port buffer and the wire outside the block (min).
5. flow/dll_ctrl.sdc, then dec's arrival from the retimer (flow/retimer_dec.sdc), read by OpenSTA
   on the netlist (sdc_check): nothing from check_setup, no tool warning, finite slacks, printed.

Corners (the kit's sky130_fd_sc_hd Liberty files):
- tt: tt_025C_1v80, the corner itself.
- ss: the project's ss corner is ss devices at 1.71 V and 125 C; the kit has no such Liberty.
  ss_100C_1v60 is taken: it is not faster than that corner on either count. Its supply is lower
  (1.60 V against 1.71 V: slower), and its temperature lower (100 C against 125 C), which in
  these files is no faster either: every pair of the kit's files that differ in temperature alone
  has the hotter one faster at these supplies (the logic's upd path: ss at 1.60 V, 2.99 ns at
  -40 C against 2.56 ns at 100 C; tt at 1.80 V, 1.449 ns at 25 C against 1.419 ns at 100 C).
  ss_n40C_1v76 is not taken: its supply is higher (faster) and its temperature lower (slower),
  so it can lie on either side; upd on it (2.24 ns) is faster than the bound that the files give
  for the ss corner (upd at 1.71 V and -40 C, log-linear in supply between ss_n40C_1v60 and
  ss_n40C_1v76: 2.45 ns; 125 C is no slower than that). The run checks each of these relations
  and fails where the files do not show them.
- ff: the project's ff corner is ff devices at 1.89 V and -40 C; ff_n40C_1v95 is the nearest
  file not slower: the same temperature and 60 mV more supply (the run checks that ff_n40C_1v76
  is slower, and prints upd interpolated to 1.89 V between the two).

Why upd's path sets cosim_delay_ns: code_reg starts a write when upd rises (its request is upd
AND NOT done), and the codes change at the rising edge, half a logic cycle (5 ns at 100 MHz)
before upd rises at the falling edge: the codes are still long before upd, and upd's rise is the
latest event of an update, the one that sets when the write lands and so the loop's latency. Its
delay from the clock's source (tree, tg_n's clock to Q, the XOR, the output's load) is
cosim_delay_ns, which d_cosim gives every output. upd's fall (from the rising edge, through
tg_p) only clears code_reg's done latch for the next update, half a cycle ahead: it is printed
(upd_fall_ns), not used.

Figures (`name = number`; ns): for each corner C of tt, ss, ff
  logic_timing.upd_ns.C, logic_timing.upd_min_ns.C          upd from the falling edge
  logic_timing.upd_fall_ns.C, logic_timing.upd_fall_min_ns.C upd from the rising edge
  logic_timing.csel_ns.C, logic_timing.csel_min_ns.C, and the same for fcode and fsub (max and
      min over the bits)
  logic_timing.tree_ns.C, logic_timing.tree_min_ns.C         source to a flop's clock pin (over
      the reported paths)
  logic_timing.upd_tree_ns.C, logic_timing.upd_clk_to_q_ns.C, logic_timing.upd_gates_ns.C  parts
      of upd's latest path (the gates: the XOR with the output's load)
  cosim_delay_ns.C                                            upd_ns.C
  logic_timing.upd_port_buffered_ns.C    upd_ns with a kit buf_4 between the XOR and the port, as
      the flow's port buffering would put it (printed, not used: the flow's own timing, with its
      sizing, replaces the whole estimate)
  logic_timing.dec_load_pf.C, logic_timing.dec_cq_ns.C, logic_timing.dec_slew_ns.C   the retimer's
      dfxtp_1 (clocked at the root of clk_log) into dec as synthesised: its clock to Q and Q's
      transition, the later and slower of rise and fall (the input delay's maximum in
      flow/dll_ctrl.sdc, at ss)
  logic_timing.dec_buffered_load_pf.C, logic_timing.dec_cq_min_ns.C, logic_timing.dec_slew_min_ns.C
      the same into one port buffer's input and EXT_WIRE_UM of wire, the earlier and faster (the
      minimum, at ff)
  logic_timing.{setup,hold,recovery,removal,dec_setup,dec_hold}_slack_ns.C   worst slacks with
      flow/dll_ctrl.sdc and flow/retimer_dec.sdc on the netlist with the estimated tree and
      wires (clk_log's paths; the reset's recovery and removal; the paths from dec), and the
      same with _ideal: the synthesised netlist with an ideal clock and no wire. The
      synthesised netlist is neither
      sized nor buffered (its reset net drives about 300 pins from one dfrtp_1): its setup and
      recovery slacks show what the flow's repair has to make up, not the logic's final timing.
and the corner checks: logic_timing.upd_ns.LIB for the other Liberty files named above,
logic_timing.ss_bound_ns (upd at 1.71 V, -40 C) and logic_timing.ff_est_ns (1.89 V, -40 C).
Any error or warning from a tool, a report it cannot parse, or a missing output path fails.
"""
import argparse
import math
import os
import re
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_power as lp  # noqa: E402  (synthesis, tree and wire estimate, tool runner)

# The delay from clk_log at the logic's input to upd at its output port, per corner, in seconds:
# the clock tree, tg_n's clock to Q, the XOR, the output's buffer and load, on the logic routed
# by the OpenROAD flow (benches/flow.py, bench flow: upd_tt_ns, upd_ss_ns, upd_ff_ns, derate 1,
# the routed clock tree with its clock gates and the extracted wires), development run of the
# flow bench (build/dev/flow/cts3) on the tree of the commit that gated the registers' clocks
# and set the clock tree's buffers (design review G1, G3). The estimate before it (the
# synthesised netlist with an estimated tree and wires, this script's cosim_delay_ns at commit
# c069b32) read 1.449 / 2.564 / 1.000 ns; the routed, gated logic is 277 / 593 / 156 ps later
# (its tree balances the gated flops behind their clock gates), more than 100 ps, so the loop's
# latency was measured again (bench loop at ss and bench loop600 at ss, with 3.170 ns at ss from
# the flow's run before the tree's buffers were set: L = 2 in both). The flow bench prints
# logic_delay_moved_ps against these figures.
LOGIC_DELAY = {"tt": 1.7262e-9, "ss": 3.1571e-9, "ff": 1.1558e-9}

LIB_DIR = os.path.join(lp.HD, "lib")
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
CHECK_LIBS = ("ss_n40C_1v60", "ss_n40C_1v76", "tt_100C_1v80", "ff_n40C_1v76")
SS_REAL = (1.71, 125.0)      # the project's ss corner: supply (V), temperature (C)
FF_REAL = (1.89, -40.0)
CLK_SOURCE_TRANSITION_NS = lp.CLK_SOURCE_TRANSITION_NS
PERIOD_NS = 10.0             # clk_log: f_ref / 8 at 800 MHz
CODES = ("csel", "fcode", "fsub")
UPD = "upd"
DEC = "dec"
RETIMER_FF = "sky130_fd_sc_hd__dfxtp_1"


class TimingError(RuntimeError):
    """The logic's delays could not be found."""


def liberty(name):
    return os.path.join(LIB_DIR, f"sky130_fd_sc_hd__{name}.lib")


STA_SCRIPT = r"""# written by benches/logic_timing.py
read_liberty {lib}
read_verilog {netlist}
link_design {top}
{wires}
create_clock -name {clock} -period {period} [get_ports {clock}]
set_propagated_clock [all_clocks]
set_input_transition {src_tr} [get_ports {clock}]
set data_in {{}}
foreach port [all_inputs] {{
  if {{[get_full_name $port] ne "{clock}"}} {{ lappend data_in $port }}
}}
set_driving_cell -lib_cell {drv_cell} -pin {drv_pin} $data_in
set_load [get_property [lindex [get_lib_pins */{load_pin}] 0] capacitance] [all_outputs]
set_output_delay 0 -clock {clock} [all_outputs]
sta::redirect_string_begin
report_net -digits 6 {dec}
set dec_report [sta::redirect_string_end]
set cap [regexp -inline -line {{Total capacitance: \S*?([0-9.eE+]+)$}} $dec_report]
puts "dec_pf [lindex $cap 1]"
puts "load_pin_pf [get_property [lindex [get_lib_pins */{load_pin}] 0] capacitance]"
set codes [get_ports {{{codes}}}]
set upd [get_ports {upd}]
set n [expr {{[llength $codes] + 1}}]
foreach kind {{max min}} {{
  puts "begin $kind rise"
  report_checks -path_delay $kind -rise_from [get_clocks {clock}] -to [concat $codes $upd] \
    -group_path_count $n -endpoint_path_count 1 -format full_clock_expanded -digits 4
  puts "end $kind rise"
  puts "begin $kind fall"
  report_checks -path_delay $kind -fall_from [get_clocks {clock}] -to $upd \
    -group_path_count 1 -endpoint_path_count 1 -format full_clock_expanded -digits 4
  puts "end $kind fall"
}}
"""

Path = namedtuple("Path", "kind start end edge launch_ns tree_ns clk_to_q_ns gates_ns total_ns")

_NUM = r"-?\d+(?:\.\d+)?"
_LINE = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+(?:([\^v])\s+)?(\S.*?)\s*$")


def parse_paths(text):
    """The paths of OpenSTA report_checks -format full_clock_expanded (default fields).

    For each path: its type (max, min), startpoint (a flop instance), endpoint (an output
    port), launching edge (rise, fall) and, from its data arrival: launch_ns (the edge's time),
    tree_ns (the edge to the flop's clock pin, the first line of the startpoint's instance),
    clk_to_q_ns (that pin to the next line of the same instance), gates_ns (from there to the
    port) and total_ns (arrival less the edge's time). Fails on a path that lacks any of these,
    a startpoint that is not a flop, an endpoint that is not an output port, a time that goes
    back, or a line it does not know in the arrival part."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if blocks and not blocks[0].startswith("Startpoint: "):
        head = blocks.pop(0)
        if head.strip() and not re.fullmatch(r"(No paths found\.\s*)+", head.strip()):
            raise TimingError(f"report_checks: text before the first path: {head.strip()[:80]!r}")
    paths = []
    for b in blocks:
        lines = b.splitlines()
        m = re.match(r"^Startpoint: (\S+) \((rising|falling) edge-triggered flip-flop clocked by "
                     r"(\S+)\)$", lines[0])
        if not m:
            raise TimingError(f"report_checks: startpoint not a flop: {lines[0]!r}")
        start = m.group(1)
        e = re.search(r"^Endpoint: (\S+) \(output port clocked by \S+\)$", b, re.M)
        k = re.search(r"^Path Type: (max|min)$", b, re.M)
        if not e or not k:
            raise TimingError(f"report_checks: path from {start}: no output endpoint or type")
        end, kind = e.group(1), k.group(1)
        rows, seen_table, done = [], False, False
        for ln in lines[1:]:
            s = ln.strip()
            if re.fullmatch(r"-+", s):
                if seen_table:
                    break
                seen_table = True
                continue
            if not seen_table:
                continue
            if s.endswith("data arrival time"):
                done = True
                arrival = float(s.split()[0])
                break
            mm = _LINE.match(ln)
            if not mm:
                raise TimingError(f"report_checks: path to {end}: unparsed line {s!r}")
            rows.append((float(mm.group(1)), float(mm.group(2)), mm.group(4)))
        if not done:
            raise TimingError(f"report_checks: path to {end}: no data arrival time")
        ce = [r for r in rows if re.fullmatch(r"clock \S+ \((rise|fall) edge\)", r[2])]
        if len(ce) != 1 or rows[0] is not ce[0]:
            raise TimingError(f"report_checks: path to {end}: no single launching edge first")
        edge = "rise" if "(rise edge)" in ce[0][2] else "fall"
        launch = ce[0][1]
        times = [r[1] for r in rows]
        if any(b2 < a - 1e-9 for a, b2 in zip(times, times[1:])) or \
                any(abs(r[1] - r0[1] - r[0]) > 2e-4 for r0, r in zip(rows, rows[1:])):
            raise TimingError(f"report_checks: path to {end}: times do not add up")
        own = [i for i, r in enumerate(rows) if r[2].startswith(start + "/")]
        if len(own) != 2 or own[1] != own[0] + 1:
            raise TimingError(f"report_checks: path to {end}: no clock pin and output of {start}")
        ck, q = rows[own[0]][1], rows[own[1]][1]
        if not re.match(rf"^{re.escape(end)} \(out\)$", rows[-1][2]) or \
                abs(rows[-1][1] - arrival) > 2e-4:
            raise TimingError(f"report_checks: path to {end}: does not end at the port")
        paths.append(Path(kind, start, end, edge, launch, ck - launch, q - ck, arrival - q,
                          arrival - launch))
    return paths


def sections(text):
    """{(kind, edge): body} of the script's begin/end markers; fails on a missing or repeated
    one."""
    out = {}
    for m in re.finditer(r"^begin (max|min) (rise|fall)\n(.*?)^end \1 \2$", text, re.M | re.S):
        key = (m.group(1), m.group(2))
        if key in out:
            raise TimingError(f"report {key} twice")
        out[key] = m.group(3)
    want = [(k, e) for k in ("max", "min") for e in ("rise", "fall")]
    if sorted(out) != sorted(want):
        raise TimingError(f"reports missing: {sorted(set(want) - set(out))}")
    return out


def _port(end):
    return re.sub(r"\[\d+\]$", "", end)


def summarise(paths, widths):
    """The figures of one corner from its paths (all four reports): {name: ns}. widths: {port:
    bits} of the code outputs; every bit must have its max and min path from the rising edge,
    and upd its four (max and min, rise and fall)."""
    fig, got = {}, {}
    for p in paths:
        got.setdefault((p.kind, p.edge, p.end), []).append(p)
    for key, ps in got.items():
        if len(ps) != 1:
            raise TimingError(f"{len(ps)} paths for {key}")
    for port, w in widths.items():
        bits = [port] if w == 1 else [f"{port}[{i}]" for i in range(w)]
        for kind in ("max", "min"):
            missing = [b for b in bits if (kind, "rise", b) not in got]
            if missing:
                raise TimingError(f"no {kind} path from the rising edge to {missing[:3]}")
            vals = [got[(kind, "rise", b)][0].total_ns for b in bits]
            fig[f"{port}_ns" if kind == "max" else f"{port}_min_ns"] = \
                max(vals) if kind == "max" else min(vals)
    for kind in ("max", "min"):
        for edge, name in (("fall", UPD), ("rise", UPD + "_fall")):
            if (kind, edge, UPD) not in got:
                raise TimingError(f"no {kind} path from the {edge} edge to {UPD}")
            fig[f"{name}_ns" if kind == "max" else f"{name}_min_ns"] = \
                got[(kind, edge, UPD)][0].total_ns
    late = got[("max", "fall", UPD)][0]
    fig["upd_tree_ns"], fig["upd_clk_to_q_ns"], fig["upd_gates_ns"] = \
        late.tree_ns, late.clk_to_q_ns, late.gates_ns
    fig["tree_ns"] = max(p.tree_ns for p in paths)
    fig["tree_min_ns"] = min(p.tree_ns for p in paths)
    fig["cosim_delay_ns"] = fig["upd_ns"]
    return fig


def corner_run(netlist, block, lib_name, widths, out_dir, tag="", timeout_s=300):
    """OpenSTA on the netlist with its tree at one Liberty; returns (figures, report text)."""
    lib = liberty(lib_name)
    out_dir = os.path.abspath(out_dir)
    if not os.path.isfile(lib):
        raise TimingError(f"kit Liberty missing: {lib}")
    tcl = os.path.join(out_dir, f"timing_{lib_name}{tag}.tcl")
    with open(tcl, "w") as fh:
        fh.write(STA_SCRIPT.format(
            lib=lib, netlist=netlist, top=lp.TOP, wires=lp.wire_tcl(block), clock=lp.CLOCK,
            period=PERIOD_NS, src_tr=CLK_SOURCE_TRANSITION_NS, drv_cell=lp.DRIVING_CELL[0],
            drv_pin=lp.DRIVING_CELL[1], load_pin=lp.LOAD_PIN,
            codes=" ".join(f"{c}*" for c in CODES), upd=UPD, dec=DEC))
    try:
        text = lp._run(["sta", "-no_init", "-no_splash", "-exit", tcl], out_dir,
                       os.path.join(out_dir, f"timing_{lib_name}{tag}.log"), timeout_s)
    except lp.PowerError as exc:
        raise TimingError(str(exc)) from exc
    bad = [ln.strip() for ln in text.splitlines() if re.match(r"^\s*(Error|Warning)\b", ln)]
    if bad:
        raise TimingError("OpenSTA: " + "; ".join(bad[:5]))
    paths = []
    for body in sections(text).values():
        paths += parse_paths(body)
    fig = summarise(paths, widths)
    fig["dec_load_pf"] = _figure(text, "dec_pf")
    fig["load_pin_pf"] = _figure(text, "load_pin_pf")
    return fig, text


def _figure(text, key):
    m = re.findall(rf"^{key} (\S+)$", text, re.M)
    try:
        val = float(m[0]) if len(m) == 1 else float("nan")
    except ValueError:
        val = float("nan")
    if not (math.isfinite(val) and val > 0):
        raise TimingError(f"OpenSTA printed {len(m)} lines of {key!r} ({m[:2]}), expected one "
                          "positive number")
    return val


RFF_NETLIST = """// written by benches/logic_timing.py: the retimer's second flop driving dec
module retimer_ff (clk, d, q);
  input clk, d;
  output q;
  {cell} ff (.CLK(clk), .D(d), .Q(q));
endmodule
"""

RFF_SCRIPT = r"""# written by benches/logic_timing.py
read_liberty {lib}
read_verilog {netlist}
link_design retimer_ff
create_clock -name clk -period {period} [get_ports clk]
set_input_transition {src_tr} [get_ports clk]
set_load {load} [get_ports q]
set_output_delay 0 -clock clk [get_ports q]
puts "q_slew_max [get_property [get_pins ff/Q] slew_max]"
puts "q_slew_min [get_property [get_pins ff/Q] slew_min]"
foreach kind {{max min}} {{
  foreach e {{rise fall}} {{
    puts "begin $kind $e"
    report_checks -path_delay $kind -${{e}}_to [get_ports q] -format full_clock_expanded -digits 4
    puts "end $kind $e"
  }}
}}
"""


def retimer_clk_to_q(lib_name, load_pf, out_dir, timeout_s=120):
    """The kit dfxtp_1's clock to Q from the Liberty `lib_name` with load_pf on Q, its clock at
    CLK_SOURCE_TRANSITION_NS (the retimer's second flop is clocked at the root of clk_log):
    {max_ns, min_ns (over Q's rise and fall), slew_max_ns, slew_min_ns}."""
    out_dir = os.path.abspath(out_dir)
    tag = f"{lib_name}_{load_pf * 1e3:.2f}fF"
    net = os.path.join(out_dir, "retimer_ff.v")
    with open(net, "w") as fh:
        fh.write(RFF_NETLIST.format(cell=RETIMER_FF))
    tcl = os.path.join(out_dir, f"retimer_ff_{tag}.tcl")
    with open(tcl, "w") as fh:
        fh.write(RFF_SCRIPT.format(lib=liberty(lib_name), netlist=net, period=PERIOD_NS,
                                   src_tr=CLK_SOURCE_TRANSITION_NS, load=f"{load_pf:.6g}"))
    try:
        text = lp._run(["sta", "-no_init", "-no_splash", "-exit", tcl], out_dir,
                       os.path.join(out_dir, f"retimer_ff_{tag}.log"), timeout_s)
    except lp.PowerError as exc:
        raise TimingError(str(exc)) from exc
    bad = [ln.strip() for ln in text.splitlines() if re.match(r"^\s*(Error|Warning)\b", ln)]
    if bad:
        raise TimingError("OpenSTA: " + "; ".join(bad[:5]))
    cq = {}
    for (kind, edge), body in sections(text).items():
        ps = parse_paths(body)
        if len(ps) != 1 or ps[0].tree_ns != 0.0:
            raise TimingError(f"retimer flop: {len(ps)} paths for {kind} {edge}")
        cq[(kind, edge)] = ps[0].clk_to_q_ns
    return {"max_ns": max(cq[("max", e)] for e in ("rise", "fall")),
            "min_ns": min(cq[("min", e)] for e in ("rise", "fall")),
            "slew_max_ns": _figure(text, "q_slew_max"), "slew_min_ns": _figure(text, "q_slew_min")}


SDC = os.path.join(lp.ROOT, "flow", "dll_ctrl.sdc")
# dec's arrival from the retimer, read after SDC: the logic is timed against it whatever SDC's own
# rule for dec (which steers the flow's hold repair) says
RETIMER_DEC = os.path.join(lp.ROOT, "flow", "retimer_dec.sdc")

SDC_SCRIPT = r"""# written by benches/logic_timing.py: flow/dll_ctrl.sdc, flow/retimer_dec.sdc on the netlist
read_liberty {lib}
read_verilog {netlist}
link_design {top}
{wires}
read_sdc {sdc}
read_sdc {retimer_dec}
{propagate}
check_setup -verbose
foreach {{name group kind}} {{setup {clock} max hold {clock} min recovery asynchronous max
                          removal asynchronous min}} {{
  set p [lindex [find_timing_paths -path_delay $kind -path_group $group -sort_by_slack] 0]
  puts "slack $name [get_property $p slack] [get_full_name [get_property $p endpoint]]"
}}
foreach {{name kind}} {{dec_setup max dec_hold min}} {{
  set p [lindex [find_timing_paths -path_delay $kind -from [get_ports {dec}] -sort_by_slack] 0]
  puts "slack $name [get_property $p slack] [get_full_name [get_property $p endpoint]]"
}}
puts "begin paths"
report_checks -path_delay min_max -group_path_count 3 -digits 4
puts "end paths"
"""
SDC_SLACKS = ("setup", "hold", "recovery", "removal", "dec_setup", "dec_hold")


def sdc_check(netlist, lib_name, out_dir, block=None, timeout_s=300):
    """OpenSTA reads flow/dll_ctrl.sdc, then dec's arrival from the retimer (flow/retimer_dec.sdc),
    on the netlist at one Liberty: with `block`, the netlist
    is the one with the estimated tree (clock propagated) and wires, else the synthesised one
    (ideal clock, no wire). check_setup must print nothing (no unconstrained endpoint, no port
    without its delay, no loop), and no tool error or warning may appear. Returns {name: (slack
    in ns, endpoint)} for the worst setup and hold of clk_log's paths, the worst recovery and
    removal (the reset), and the worst setup and hold of the paths from dec."""
    out_dir, netlist = os.path.abspath(out_dir), os.path.abspath(netlist)
    for f in (SDC, RETIMER_DEC):
        if not os.path.isfile(f):
            raise TimingError(f"no constraints file {f}")
    tag = lib_name + ("_tree" if block else "")
    tcl = os.path.join(out_dir, f"sdc_{tag}.tcl")
    with open(tcl, "w") as fh:
        fh.write(SDC_SCRIPT.format(
            lib=liberty(lib_name), netlist=netlist, top=lp.TOP, sdc=SDC, retimer_dec=RETIMER_DEC,
            dec=DEC,
            clock=lp.CLOCK, wires=lp.wire_tcl(block) if block else "",
            propagate="set_propagated_clock [all_clocks]" if block else ""))
    try:
        text = lp._run(["sta", "-no_init", "-no_splash", "-exit", tcl], out_dir,
                       os.path.join(out_dir, f"sdc_{tag}.log"), timeout_s)
    except lp.PowerError as exc:
        raise TimingError(str(exc)) from exc
    return parse_sdc_check(text)


def parse_sdc_check(text):
    """The slacks of sdc_check's script output; fails on any line before the paths it does not
    know (check_setup's findings, a tool's warning), a slack missing, repeated or not finite."""
    head = text.split("\nbegin paths\n")[0]
    out = {}
    for ln in head.splitlines():
        s = ln.strip()
        if not s or re.match(r"^(wire_nets \d+|data_wire_pf \S+)$", s):
            continue
        m = re.match(r"^slack (\w+) (\S+) (\S+)$", s)
        if not m or m.group(1) not in SDC_SLACKS or m.group(1) in out:
            raise TimingError(f"OpenSTA on {os.path.basename(SDC)}: {s}")
        try:
            val = float(m.group(2))
        except ValueError:
            val = float("nan")
        if not math.isfinite(val):
            raise TimingError(f"OpenSTA on {os.path.basename(SDC)}: {s}")
        out[m.group(1)] = (val, m.group(3))
    missing = [k for k in SDC_SLACKS if k not in out]
    if missing or "\nbegin paths\n" not in text:
        raise TimingError(f"OpenSTA on {os.path.basename(SDC)}: no slack for {missing}")
    return out


def loglin(x, x0, y0, x1, y1):
    """y at x on the line through (x0, log y0) and (x1, log y1)."""
    return math.exp(math.log(y0) + (math.log(y1) - math.log(y0)) * (x - x0) / (x1 - x0))


def corner_checks(upd):
    """The choice of the ss and ff Liberty files, from upd's latest path on each file {name: ns}
    (see the module's text). Fails where the kit's files do not show what the choice rests on:
    hotter no slower at 1.60 V (ss) and at 1.80 V (tt), a lower supply slower (ss at -40 C, ff
    at -40 C). Returns (ss_bound, ff_est): upd at 1.71 V and -40 C, log-linear in supply between
    ss_n40C_1v60 and ss_n40C_1v76 (the ss corner at 125 C is no slower than that), and at
    1.89 V and -40 C between ff_n40C_1v76 and ff_n40C_1v95."""
    checks = [("ss_n40C_1v60", "ss_100C_1v60", "hotter is no slower at 1.60 V"),
              ("tt_025C_1v80", "tt_100C_1v80", "hotter is no slower at 1.80 V"),
              ("ss_n40C_1v60", "ss_n40C_1v76", "a lower supply is slower (ss)"),
              ("ff_n40C_1v76", "ff_n40C_1v95", "a lower supply is slower (ff)")]
    for slow, fast, why in checks:
        if upd[slow] < upd[fast]:
            raise TimingError(f"the Liberty files do not show that {why}: {slow} "
                              f"{upd[slow]:.4f} ns, {fast} {upd[fast]:.4f} ns")
    ss_bound = loglin(SS_REAL[0], 1.60, upd["ss_n40C_1v60"], 1.76, upd["ss_n40C_1v76"])
    ff_est = loglin(FF_REAL[0], 1.76, upd["ff_n40C_1v76"], 1.95, upd["ff_n40C_1v95"])
    if upd[CORNERS["ss"]] < ss_bound or upd[CORNERS["ff"]] > ff_est:
        raise TimingError("a chosen Liberty is on the wrong side of its corner")
    return ss_bound, ff_est


PORT_BUFFER = ("sky130_fd_sc_hd__buf_4", "A", "X")   # the platform's buffer for ports


def buffer_port(netlist_text, port):
    """The netlist with a PORT_BUFFER between the output `port` and the cell that drives it (as
    the flow's port buffering does): fails where no single cell output drives the port."""
    pin = rf"^(\s*)\.(\w+)\({port}\)(,?\s*)$"
    drv = re.findall(pin, netlist_text, re.M)
    if len(drv) != 1 or not re.search(rf"^\s*output {port};$", netlist_text, re.M):
        raise TimingError(f"{port}: {len(drv)} cell pins on it, expected one driver")
    inner = f"{port}_pb"
    if inner in netlist_text:
        raise TimingError(f"the netlist already has {inner}")
    text = re.sub(pin, rf"\1.\2({inner})\3", netlist_text, flags=re.M)
    text = re.sub(rf"^(\s*output {port};\n)", rf"\1  wire {inner};\n", text, count=1,
                  flags=re.M)
    cell, a, x = PORT_BUFFER
    end = text.rfind("endmodule")
    return text[:end] + f"  {cell} {port}_port_buf (.{a}({inner}), .{x}({port}));\n" + text[end:]


def logic_timing(out_dir):
    """Synthesis, tree, and OpenSTA at every corner and check file; returns (figures {name:
    value}, block)."""
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    try:
        netlist = lp.synthesise(out_dir)
        text = open(netlist).read()
        block = lp.block_estimate(text, lp.liberty_areas(), lp.read_set_rc())
        cts = os.path.join(out_dir, f"{lp.TOP}_tree.v")
        with open(cts, "w") as fh:
            fh.write(lp.insert_clock_tree(text, block))
        cts_pb = os.path.join(out_dir, f"{lp.TOP}_tree_upd_buffered.v")
        with open(cts_pb, "w") as fh:
            fh.write(buffer_port(open(cts).read(), UPD))
        ports = lp.netlist_ports(netlist)
    except lp.PowerError as exc:
        raise TimingError(str(exc)) from exc
    widths = {}
    for c in CODES:
        if c not in ports or ports[c][0] != "output":
            raise TimingError(f"no output {c} in the netlist")
        widths[c] = ports[c][1]
    figs, upd = {}, {}
    for corner, name in CORNERS.items():
        f, _ = corner_run(cts, block, name, widths, out_dir)
        upd[name] = f["upd_ns"]
        # upd as it would be with the flow's port buffer (not used: the flow's own timing will
        # give it)
        f["upd_port_buffered_ns"] = corner_run(cts_pb, block, name, widths, out_dir,
                                               tag="_upd_buffered")[0]["upd_ns"]
        # dec: the retimer's flop into the synthesised net (the largest load it can see), and
        # into one port buffer and the wire outside the block (the flow buffers its ports)
        f["dec_buffered_load_pf"] = f["load_pin_pf"] + lp.EXT_WIRE_UM * block.signal_pf_um
        full = retimer_clk_to_q(name, f["dec_load_pf"], out_dir)
        buffered = retimer_clk_to_q(name, f["dec_buffered_load_pf"], out_dir)
        f["dec_cq_ns"], f["dec_slew_ns"] = full["max_ns"], full["slew_max_ns"]
        f["dec_cq_min_ns"], f["dec_slew_min_ns"] = buffered["min_ns"], buffered["slew_min_ns"]
        del f["load_pin_pf"]
        for tag, chk in (("", sdc_check(cts, name, out_dir, block)),
                         ("_ideal", sdc_check(netlist, name, out_dir))):
            for k, (val, _) in chk.items():
                f[f"{k}_slack{tag}_ns"] = val
        for k, val in f.items():
            figs[("cosim_delay_ns" if k == "cosim_delay_ns" else f"logic_timing.{k}")
                 + f".{corner}"] = val
    for name in CHECK_LIBS:
        f, _ = corner_run(cts, block, name, widths, out_dir)
        upd[name] = f["upd_ns"]
        figs[f"logic_timing.upd_ns.{name}"] = f["upd_ns"]
    figs["logic_timing.ss_bound_ns"], figs["logic_timing.ff_est_ns"] = corner_checks(upd)
    return figs, block


def main(argv=None):
    ap = argparse.ArgumentParser(description="The logic's clock-to-output delays (OpenSTA).")
    ap.add_argument("--out", default=os.path.join(lp.ROOT, "build", "logic_timing"))
    a = ap.parse_args(argv)
    cpu0 = lp._cpu()
    try:
        figs, b = logic_timing(a.out)
    except TimingError as exc:
        print(f"logic_timing: {exc}", file=sys.stderr)
        return 1
    print(f"# block: {b.cells} cells, {b.cell_area_um2:.0f} um2 of cells, {b.area_um2:.0f} um2 at "
          f"{lp.UTILISATION:.0%} ({b.side_um:.0f} um square); {b.flops} flops; tree "
          f"{lp.TREE_ROOT[0]} -> {b.leaves} x {lp.TREE_LEAF[0]}, root net {b.root_wire_um:.0f} um "
          f"and leaf nets {b.leaf_wire_um:.0f} um of {b.clock_layer} at "
          f"{b.clock_pf_um * 1e3:.4f} fF/um; signal wires on {b.signal_layer} at "
          f"{b.signal_pf_um * 1e3:.4f} fF/um, a port's net {lp.port_wire_um(b):.0f} um more")
    print(f"# Liberty: " + ", ".join(f"{c} {n}" for c, n in CORNERS.items()))
    print(f"logic_timing.flops = {b.flops}")
    print(f"logic_timing.tree_leaves = {b.leaves}")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    print(f"logic_timing.cpu_s = {lp._cpu() - cpu0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
