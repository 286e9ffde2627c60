"""The logic's power: dll_ctrl synthesised to the kit's sky130_fd_sc_hd cells at typical (tt, 25 C,
1.80 V) with Yosys, and OpenSTA's report_power at the activity of a run of the logic.

For row power the loop bench adds this to the core's supply power from its transistor run at tt:
its RTL run (tb/dll_cosim.sv in d_cosim) writes a VCD of the logic, dll_logic.vcd in its working
folder, when "+vcd" is among its sim_args (scope dll_cosim/u_dll). On its own:
    python3 benches/logic_power.py --vcd FILE --scope dll_cosim/u_dll [--period 10] [--out DIR]
    python3 benches/logic_power.py --dev [--out DIR]     (the development activity, below)

Steps of logic_power():
1. read_vcd(): from the run's VCD, the ports of dll_ctrl's instance (their value changes) and the
   parameters the run gave it (Icarus writes them at the start of the file).
2. Synthesis (Yosys, about 4.5 s CPU) with those parameters: read_slang -D SYNTHESIS of rtl/*.sv
   without dll_kind_chk (simulation only), synth -flatten -noabc (one technology mapping, as the
   flow's synthesis does), dfflibmap and abc on the tt Liberty without the kit's low-power-flow
   and probe cells, opt_clean, write_verilog. A latch fails the run: Yosys asserts that synth
   left none, and OpenSTA must find no level-sensitive register in the mapped netlist.
3. The block's wires and clock tree, estimated until the routed netlist (block_estimate(),
   insert_clock_tree(), wire_tcl()):
   - the block: the cells' Liberty area at UTILISATION (50 %), taken square: 32,246 um2, 180 um
     a side, for the product's 1,793 cells (16,123 um2 of cells);
   - wire capacitance per um from the OpenROAD platform of sky130hd ($FLOW_HOME/platforms/
     sky130hd/setRC.tcl, the values its flow estimates wires with, correlated against extracted
     routed designs so that coupling to neighbours is in them): signal wires on met1 at
     0.172 fF/um, the clock on met3 at 0.215 fF/um. (The kit's technology LEF, libs.ref/
     sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, gives met1 at 0.085 fF/um to substrate
     alone; the Liberty's wire-load model "Small", used before, 0.014 fF/um.)
   - a data net of fan-out k (its input pins and output ports): the shortest tree over its k + 1
     cells, each among NEIGHBOURS = 9 placed cells (0.7 (k + 1) 3 pitch, pitch 4.24 um: 17.8 um
     at k = 1, 8.9 um more a load), at most a tree over as many points over the whole block; a
     port's net half the block's side and EXT_WIRE_UM (50 um) more, to the block's edge and
     beyond. 12.7 pF over the product's 1,818 data nets (the other names Yosys keeps for them
     carry none).
   - the clock tree, written into the netlist: the flops counted from it (299), a kit
     clkbuf_16 at the clock's entry driving one clkbuf_4 for every TREE_FANOUT = 16 flops (19),
     each at the middle of its cluster; the root's net spans the block (0.7 sqrt(20 area), 562
     um), a leaf's its cluster (0.7 sqrt(17 area / 19), 119 um), both on met3.
4. Replay (Icarus, under 1 s CPU): the mapped netlist with its tree and the kit's functional
   cell models (flops 1 ns clock to Q, gates without delay), driven by the input ports' changes
   from the VCD; an input that changed at a clk_log edge is applied 1 ps later, as the RTL's flops
   take the value from before the edge. Every output bit must equal the RTL run's a quarter period
   after each clk_log edge: the netlist does in this run what the RTL did.
5. Power (OpenSTA, two runs of about 1.5 s CPU): read_vcd of the replay's VCD annotates every pin
   of every cell, the tree's too (a pin left unannotated fails), so no activity is propagated.
   (An RTL VCD names only the ports as pins, since the flattened netlist keeps RTL names on nets,
   not pins; OpenSTA then derives every other net from its cell's inputs taken as independent,
   which puts more than one transition a clock cycle on nets that a zero-delay run changes at
   most once.)
   - clk_log: a clock at the period given (10 ns: f_ref / 8 at 800 MHz), propagated through the
     tree from CLK_SOURCE_TRANSITION_NS at the logic's input. OpenSTA takes a clock pin's activity
     from the clock's definition (2 transitions a period, duty 0.5), not from the VCD; the run
     checks this on the root buffer's input and on a flop's clock pin, and read_vcd's warning that
     the VCD's clock period differs from the definition is printed, not failed.
   - inputs driven by a kit flip-flop (set_driving_cell dfxtp_1, pin Q): dec comes from the
     retimer's second flop, the register port from a bus's flops. Outputs loaded by the A input
     of a kit buf_2 (dll_core drives every code line through one; lock, lol and rdata are given
     the same) beside their nets' wires.
   - the activity is averaged over the VCD's span, from its first to its last time stamp, as
     read_vcd takes it: a run that holds the clock still before it starts counts that time too
     (the loop run's settling).
   - OpenSTA counts no power on clk_log's own net (its driver is outside the netlist; it reaches
     only the root buffer's input): clock_net_mw = C V^2 f, with C the net's capacitance (the
     larger of its rise and fall values), is returned beside OpenSTA's total, and logic_mw is
     their sum.
   - its parts: clock_tree_mw, OpenSTA's Clock group (the tree's buffers: their internal power
     and the switching of the tree's nets, their wires and the flops' clock pins) and
     clock_net_mw; data_wire_mw, the total less that of a second run whose data nets carry no
     wire; cells_mw, the rest (the flops' and gates' internal power, switching of their pins,
     leakage).
report_power is printed with -digits 6 and read by parse_report_power; a missing, repeated or
unparsed line fails, as does any error from a tool.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402  (ROOT, PDK_ROOT, cpu_children)

ROOT = spicerun.ROOT
HD = os.path.join(spicerun.PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = os.path.join(HD, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_MODELS = [os.path.join(HD, "verilog/primitives.v"),
               os.path.join(HD, "verilog/sky130_fd_sc_hd.v")]
VDD = 1.80                   # the Liberty's corner (tt_025C_1v80)
TOP = "dll_ctrl"
CLOCK = "clk_log"
SIM_ONLY = {"dll_kind_chk.sv"}
DONT_USE = "-dont_use *lpflow* -dont_use *probe*"
CLK_SOURCE_TRANSITION_NS = 0.15   # clk_log at the logic's input: div8's output stage driving the
#                                   wire to the logic (estimate)
DRIVING_CELL = ("sky130_fd_sc_hd__dfxtp_1", "Q")
LOAD_PIN = "sky130_fd_sc_hd__buf_2/A"
REPLAY = "logic_power_replay"
DEV_TB = os.path.join(ROOT, "tests", "cases", "logic_power", "dev_activity.sv")
DEV_SCOPE = "dev_activity/u_cosim/u_dll"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
PARTS = ("internal", "switching", "leakage", "total")


class PowerError(RuntimeError):
    """The logic's power could not be found from the inputs given."""


def _cpu():
    """CPU seconds of this process and its finished children."""
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime + spicerun.cpu_children()


def _run(cmd, cwd, log, timeout_s):
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    try:
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout_s,
                              env=env)
    except subprocess.TimeoutExpired as exc:
        raise PowerError(f"{cmd[0]} ran past {timeout_s} s") from exc
    except OSError as exc:
        raise PowerError(f"cannot run {cmd[0]}: {exc}") from exc
    text = proc.stdout + proc.stderr
    with open(log, "w") as fh:
        fh.write(text)
    if proc.returncode != 0:
        raise PowerError(f"{cmd[0]} failed (exit {proc.returncode}), see {log}:\n" + text[-1500:])
    return text


# ---------------------------------------------------------------- VCD

Vcd = namedtuple("Vcd", "scale t_first t_last vars params")
# vars: {name: (width, [(time, value)])}, value a string of 0 1 x z, msb first, full width;
# params: {name: int}. Times in units of scale (seconds).
_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path, scope, span=True):
    """The variables declared directly in `scope` of a VCD (instance path, '/' between levels):
    their value changes, and the values of its parameters that the file gives before its first
    time stamp (Icarus writes them there, in a $dumpall). A vector's value shorter than its width is
    extended on the left, with x or z where it starts with one, else with 0.

    Fails on a missing or garbled file, a scope that holds no variable, a value for an undeclared
    identifier, a time that goes back, or (with span) no time span.
    """
    try:
        tokens = open(path).read().split()
    except OSError as exc:
        raise PowerError(f"cannot read VCD {path}: {exc}") from exc
    want = [s for s in scope.split("/") if s]
    if not want:
        raise PowerError("empty VCD scope")
    n = len(tokens)

    def statement(k):
        end = k
        while end < n and tokens[end] != "$end":
            end += 1
        if end == n:
            raise PowerError(f"{path}: {tokens[k - 1]} without $end")
        return tokens[k:end], end + 1

    stack, known, ids, pids, widths, scale = [], set(), {}, {}, {}, None
    i = 0
    while True:                                   # declarations
        if i == n:
            raise PowerError(f"{path}: no $enddefinitions")
        tok = tokens[i]
        body, nxt = statement(i + 1)
        if tok == "$timescale":
            m = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(body))
            if not m:
                raise PowerError(f"{path}: timescale {' '.join(body)!r}")
            scale = int(m.group(1)) * _UNITS[m.group(2)]
        elif tok == "$scope":
            if len(body) != 2:
                raise PowerError(f"{path}: bad $scope {' '.join(body)}")
            stack.append(body[1])
        elif tok == "$upscope":
            if not stack:
                raise PowerError(f"{path}: $upscope at the top")
            stack.pop()
        elif tok == "$var":
            if len(body) not in (4, 5) or not body[1].isdigit() or int(body[1]) < 1:
                raise PowerError(f"{path}: bad $var {' '.join(body)}")
            kind, width, code, name = body[0], int(body[1]), body[2], body[3]
            known.add(code)
            if stack == want:
                if len(body) == 5:
                    m = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", body[4])
                    if not m or abs(int(m.group(1)) - int(m.group(2) or m.group(1))) + 1 != width:
                        raise PowerError(f"{path}: range {body[4]} of a {width}-bit {name}")
                if kind == "parameter":
                    pids[code] = name
                elif kind in ("wire", "reg", "logic"):
                    ids.setdefault(code, []).append(name)
                widths[name] = width
        elif tok == "$enddefinitions":
            i = nxt
            break
        elif tok not in ("$date", "$version", "$comment"):
            raise PowerError(f"{path}: unknown declaration {tok}")
        i = nxt
    if scale is None:
        raise PowerError(f"{path}: no $timescale")
    if not ids:
        raise PowerError(f"{path}: no variable in scope {scope}")

    changes = {name: [] for names in ids.values() for name in names}
    params = {}
    t, t_first = None, None

    def value(code, raw, where):
        if code not in known:
            raise PowerError(f"{path}: value for undeclared identifier {code}")
        names = ids.get(code) or ([pids[code]] if code in pids and where is params else [])
        for name in names:
            w = widths[name]
            v = raw.lower()
            if len(v) < w:
                v = (v[0] if v[0] in "xz" else "0") * (w - len(v)) + v
            if len(v) != w or v.strip("01xz"):
                raise PowerError(f"{path}: value {raw!r} for the {w}-bit {name}")
            if where is params:
                if v.strip("01"):
                    raise PowerError(f"{path}: parameter {name} = {raw}")
                params[name] = int(v, 2)
            else:
                changes[name].append((t, v))

    while i < n:
        tok = tokens[i]
        i += 1
        if tok[0] == "#":
            try:
                now = int(tok[1:])
            except ValueError as exc:
                raise PowerError(f"{path}: bad time {tok}") from exc
            if t is not None and now < t:
                raise PowerError(f"{path}: time goes back at {tok}")
            t = now
            t_first = t if t_first is None else t_first
        elif tok in ("$dumpvars", "$dumpon", "$dumpoff", "$end"):
            continue
        elif tok == "$comment":
            _, i = statement(i)
        elif tok == "$dumpall":
            body, i = statement(i)
            if t is None:                        # parameter values (Icarus)
                k = 0
                while k < len(body):
                    if body[k][0] in "bB" and k + 1 < len(body):
                        if body[k + 1] in pids:
                            value(body[k + 1], body[k][1:], params)
                        k += 2
                    else:
                        k += 1
        elif t is None:
            raise PowerError(f"{path}: value before the first time stamp: {tok}")
        elif tok[0] in "01xzXZ" and len(tok) > 1:
            value(tok[1:], tok[0], changes)
        elif tok[0] in "bB" and i < n:
            value(tokens[i], tok[1:], changes)
            i += 1
        elif tok[0] in "rR" and i < n:
            if tokens[i] not in known:
                raise PowerError(f"{path}: value for undeclared identifier {tokens[i]}")
            i += 1
        else:
            raise PowerError(f"{path}: cannot read {tok!r}")
    if t_first is None or (span and t <= t_first):
        raise PowerError(f"{path}: no time span")
    return Vcd(scale, t_first, t, {nm: (widths[nm], ch) for nm, ch in changes.items()}, params)


def value_at(changes, t):
    """The value of a variable at time t (its last change at or before t); None before the first."""
    v = None
    for tc, vc in changes:
        if tc > t:
            break
        v = vc
    return v


# ---------------------------------------------------------------- synthesis

def rtl_files():
    """The logic's synthesisable RTL: rtl/*.sv but SIM_ONLY, sorted, as absolute paths."""
    rtl = sorted(f for f in os.listdir(os.path.join(ROOT, "rtl"))
                 if f.endswith(".sv") and f not in SIM_ONLY)
    if not rtl:
        raise PowerError("no RTL in rtl/")
    return [os.path.join(ROOT, "rtl", f) for f in rtl]


def synthesise(out_dir, params=None, timeout_s=300):
    """Synthesise rtl/ (top dll_ctrl, with parameter overrides {name: int}) to sky130_fd_sc_hd at
    tt; returns the path of the mapped netlist, out_dir/dll_ctrl.v."""
    rtl = rtl_files()
    netlist = os.path.join(out_dir, f"{TOP}.v")
    gs = "".join(f" -G {k}={int(v)}" for k, v in sorted((params or {}).items()))
    script = "\n".join([
        "# written by benches/logic_power.py",
        f"read_slang -D SYNTHESIS{gs} " + " ".join(rtl) + f" --top {TOP}",
        f"synth -top {TOP} -flatten -noabc",
        "select -assert-none t:$_DLATCH* t:$_SR_* t:$_DLATCHSR*",     # no latch
        f"dfflibmap -liberty {LIBERTY} {DONT_USE}",
        f"abc -liberty {LIBERTY} {DONT_USE}",
        "opt_clean",
        f"write_verilog -noattr {netlist}",
        ""])
    ys = os.path.join(out_dir, "synth.ys")
    with open(ys, "w") as fh:
        fh.write(script)
    if os.path.exists(netlist):
        os.remove(netlist)
    _run(["yosys", "-q", "-l", os.path.join(out_dir, "yosys.log"), ys], out_dir,
         os.path.join(out_dir, "yosys.out"), timeout_s)
    if not os.path.exists(netlist):
        raise PowerError(f"Yosys wrote no netlist ({netlist})")
    return netlist


def netlist_ports(netlist):
    """{port: (direction, width)} of the top module of a Yosys netlist."""
    ports = {}
    for line in open(netlist):
        m = re.match(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", line)
        if m:
            w = abs(int(m.group(2)) - int(m.group(3))) + 1 if m.group(2) else 1
            ports[m.group(4)] = (m.group(1), w)
    if CLOCK not in ports:
        raise PowerError(f"{netlist}: no port {CLOCK}")
    return ports


# ---------------------------------------------------------------- wiring and clock tree (estimate)
# Until the logic is placed and routed, its wires and its clock tree are estimated here from the
# synthesised netlist; benches/logic_timing.py uses the same estimate for the logic's delays.
SET_RC = os.path.join(os.environ.get("FLOW_HOME") or "/opt/orfs/flow",
                      "platforms", "sky130hd", "setRC.tcl")
UTILISATION = 0.5            # placed cell area over block area (a small block's usual density)
STEINER = 0.7                # shortest tree over n points spread over an area A: 0.7 sqrt(n A)
NEIGHBOURS = 9               # a net's cells sit each among 9 placed cells (a 3 x 3 patch)
EXT_WIRE_UM = 50.0           # a port's wire outside the block (to code_reg's buffers, from the
#                              retimer and the register port)
TREE_ROOT = ("sky130_fd_sc_hd__clkbuf_16", "A", "X")     # at the clock's entry
TREE_LEAF = ("sky130_fd_sc_hd__clkbuf_4", "A", "X")      # one per cluster of flops
TREE_FANOUT = 16             # flops a leaf buffer
FLOP_CLOCK_PINS = ("CLK", "CLK_N")
TREE_NETS = ("ck_root", "ck_leaf")

Block = namedtuple("Block", "cells cell_area_um2 area_um2 side_um pitch_um flops leaves "
                            "root_wire_um leaf_wire_um signal_pf_um clock_pf_um "
                            "signal_layer clock_layer")


def read_set_rc(path=SET_RC):
    """The per-um wire capacitance (pF/um) and resistance (kohm/um) that the OpenROAD platform of
    sky130hd gives its signal and clock layers (set_layer_rc, set_wire_rc -signal / -clock: values
    correlated against extracted routed designs, so coupling to neighbours is in them).
    Returns {"signal": (layer, c, r), "clock": (layer, c, r)}; fails on a missing file, layer or
    value."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise PowerError(f"cannot read the platform's wire RC {path}: {exc}") from exc
    num = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    rc = {}
    for m in re.finditer(rf"^\s*set_layer_rc\s+-layer\s+(\w+)\s+-capacitance\s+{num}\s+"
                         rf"-resistance\s+{num}\s*$", text, re.M):
        rc[m.group(1)] = (float(m.group(2)), float(m.group(3)))
    out = {}
    for kind in ("signal", "clock"):
        m = re.findall(rf"^\s*set_wire_rc\s+-{kind}\s+-layer\s+(\w+)\s*$", text, re.M)
        if len(m) != 1 or m[0] not in rc:
            raise PowerError(f"{path}: no single {kind} layer with its RC")
        c, r = rc[m[0]]
        if not (0 < c < 1e-2 and 0 < r < 1):
            raise PowerError(f"{path}: {m[0]} capacitance {c} pF/um, resistance {r} kohm/um")
        out[kind] = (m[0], c, r)
    return out


def liberty_areas(lib=LIBERTY):
    """{cell: area in um2} of a Liberty file; fails where a cell gives no single area."""
    try:
        text = open(lib).read()
    except OSError as exc:
        raise PowerError(f"cannot read {lib}: {exc}") from exc
    heads = [(m.start(), m.group(1)) for m in
             re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text, re.M)]
    areas = {}
    for k, (pos, name) in enumerate(heads):
        end = heads[k + 1][0] if k + 1 < len(heads) else len(text)
        a = re.findall(r"^\s*area\s*:\s*([0-9.eE+-]+)\s*;", text[pos:end], re.M)
        if len(a) != 1:
            raise PowerError(f"{lib}: cell {name} has {len(a)} areas")
        areas[name] = float(a[0])
    if not areas:
        raise PowerError(f"{lib}: no cell")
    return areas


_INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(\s*$", re.M)


def block_estimate(netlist_text, areas, set_rc):
    """The block's size and its clock tree, on paper, from the mapped netlist's text.

    Area: the cells' area over UTILISATION, taken square (side_um); pitch_um, the side of the
    placed area a cell takes. Flops: the cells whose clock pin (CLK, CLK_N) is on clk_log, each
    counted once. Tree: a TREE_ROOT at the clock's entry drives ceil(flops / TREE_FANOUT) leaf
    buffers (TREE_LEAF), each at the middle of its cluster of flops; the root's net spans the
    block (STEINER sqrt((leaves + 1) area)), a leaf's net its cluster's share of the block
    (STEINER sqrt((TREE_FANOUT + 1) area / leaves)), both on the platform's clock layer."""
    counts = {}
    for cell, _ in _INSTANCE.findall(netlist_text):
        counts[cell] = counts.get(cell, 0) + 1
    if not counts:
        raise PowerError("the netlist holds no kit cell")
    unknown = [c for c in counts if c not in areas]
    if unknown:
        raise PowerError("cells without a Liberty area: " + ", ".join(sorted(unknown)))
    flops = len(re.findall(rf"\.(?:{'|'.join(FLOP_CLOCK_PINS)})\({CLOCK}\)", netlist_text))
    if flops < 1:
        raise PowerError(f"no flop clocked by {CLOCK}")
    cells = sum(counts.values())
    cell_area = sum(n * areas[c] for c, n in counts.items())
    area = cell_area / UTILISATION
    leaves = math.ceil(flops / TREE_FANOUT)
    return Block(
        cells=cells, cell_area_um2=cell_area, area_um2=area, side_um=math.sqrt(area),
        pitch_um=math.sqrt(area / cells), flops=flops, leaves=leaves,
        root_wire_um=STEINER * math.sqrt((leaves + 1) * area),
        leaf_wire_um=STEINER * math.sqrt((TREE_FANOUT + 1) * area / leaves),
        signal_pf_um=set_rc["signal"][1], clock_pf_um=set_rc["clock"][1],
        signal_layer=set_rc["signal"][0], clock_layer=set_rc["clock"][0])


def data_wire_um(fanout, block):
    """Estimated length of a data net of `fanout` loads: the shortest tree over its fanout + 1
    cells, spread each among NEIGHBOURS placed cells (STEINER (fanout + 1) sqrt(NEIGHBOURS) pitch),
    at most a tree over as many points spread over the whole block; 0 for no load."""
    if fanout < 1:
        return 0.0
    local = STEINER * (fanout + 1) * math.sqrt(NEIGHBOURS) * block.pitch_um
    return min(local, STEINER * math.sqrt((fanout + 1) * block.area_um2))


def port_wire_um(block):
    """The wire a port's net adds to its fan-out estimate: from its cells to the block's edge
    (half the side, on average) and EXT_WIRE_UM outside the block."""
    return block.side_um / 2 + EXT_WIRE_UM


def insert_clock_tree(netlist_text, block):
    """The mapped netlist with the estimated clock tree written into it: clk_log drives the
    root buffer's input only, the root drives ck_root into the leaf buffers, leaf j drives
    ck_leaf[j] into its flops (flop i on leaf i mod leaves: clusters of TREE_FANOUT or one less).
    Fails where clk_log reaches anything but a flop's clock pin, or the netlist has another
    module. Returns the new text."""
    if len(re.findall(r"^\s*module\b", netlist_text, re.M)) != 1:
        raise PowerError("the netlist must hold one module")
    pins = "|".join(FLOP_CLOCK_PINS)
    k = [0]

    def leaf(m):
        j = k[0] % block.leaves
        k[0] += 1
        return f".{m.group(1)}({TREE_NETS[1]}[{j}])"

    for name in TREE_NETS + ("ck_root_buf", "ck_leaf_buf_"):
        if name in netlist_text:
            raise PowerError(f"the netlist already has a name {name}")
    text = re.sub(rf"\.({pins})\({CLOCK}\)", leaf, netlist_text)
    if k[0] != block.flops:
        raise PowerError(f"{k[0]} flop clock pins on {CLOCK}, {block.flops} counted")
    # what else names clk_log: the port, and the flattened blocks' names for it (Yosys keeps
    # `wire \u_x.clk_log ;` and `assign \u_x.clk_log = clk_log;`), each of which must reach
    # nothing else
    aliases = re.findall(rf"^\s*assign\s+(\\\S+)\s+=\s+{CLOCK}\s*;\s*$", text, re.M)
    for a in aliases:
        if text.count(a + " ") != 2:
            raise PowerError(f"{a}, a name of {CLOCK}, reaches more than the flops")
    rest = [ln.strip() for ln in text.splitlines()
            if re.search(rf"(^|[^.\w]){CLOCK}\b", ln) and not ln.strip().startswith("module")
            and not any(a + " " in ln for a in aliases)]
    if sorted(rest) not in (sorted([f"input {CLOCK};", f"wire {CLOCK};"]), [f"input {CLOCK};"]):
        raise PowerError(f"{CLOCK} reaches more than the flops' clock pins: {rest[:4]}")
    root, leafc = TREE_ROOT, TREE_LEAF
    decl = f"  wire {TREE_NETS[0]};\n  wire [{block.leaves - 1}:0] {TREE_NETS[1]};\n"
    add = [f"  // clock tree (estimate, benches/logic_power.py): {block.flops} flops, "
           f"{block.leaves} leaves",
           f"  {root[0]} ck_root_buf (.{root[1]}({CLOCK}), .{root[2]}({TREE_NETS[0]}));"]
    for j in range(block.leaves):
        add.append(f"  {leafc[0]} ck_leaf_buf_{j} (.{leafc[1]}({TREE_NETS[0]}), "
                   f".{leafc[2]}({TREE_NETS[1]}[{j}]));")
    port = re.search(rf"^\s*input {CLOCK};\n", text, re.M)
    end = text.rfind("endmodule")
    if end < 0 or not port:
        raise PowerError(f"the netlist has no endmodule or no input {CLOCK}")
    # the tree's nets declared before their first use (after the clock's port), its cells last
    return (text[:port.end()] + decl + text[port.end():end] + "\n".join(add) + "\n"
            + text[end:])


def wire_tcl(block, max_fanout=1024):
    """OpenSTA commands that put the estimated wires on the netlist with its tree: set_load of
    each tree net's wire, and of every other net by its fan-out (input pins and output ports on
    it), with port_wire_um more on a port's net; clk_log's own net (port to the root buffer, at
    the clock's entry) carries none. The data nets' loads are kept in a list and set by the
    procedure data_wires SCALE (1: the estimate; 0: none), called here with 1; the run prints
    wire_nets (data nets given a wire: a net without pins or ports, such as the names Yosys
    keeps for a flattened block's ports, gets none) and data_wire_pf (their sum). A fan-out
    past max_fanout fails the run."""
    c_sig, c_clk = block.signal_pf_um, block.clock_pf_um
    table = " ".join(f"{data_wire_um(k, block) * c_sig:.6g}" for k in range(max_fanout + 1))
    leaves = " ".join(f"{{{TREE_NETS[1]}[{j}]}}" for j in range(block.leaves))
    return "\n".join([
        "# wires (estimate, benches/logic_power.py): the tree's on the clock layer, the data",
        "# nets' by fan-out on the signal layer",
        f"set_load {block.root_wire_um * c_clk:.6g} [get_nets {TREE_NETS[0]}]",
        f"set_load {block.leaf_wire_um * c_clk:.6g} [get_nets {{{leaves}}}]",
        f"set wire_pf {{{table}}}",
        f"set port_pf {port_wire_um(block) * c_sig:.6g}",
        "set data_wire_loads {}",
        "set data_wire_sum 0.0",
        "foreach net [get_nets *] {",
        "  set name [get_full_name $net]",
        f"  if {{$name eq \"{CLOCK}\" || $name eq \"{TREE_NETS[0]}\" || "
        f"[string match {{{TREE_NETS[1]}\\[*}} $name]}} continue",
        "  set ports [get_ports -quiet -of_objects $net]",
        "  set k [llength [get_pins -quiet -of_objects $net -filter \"direction==input\"]]",
        "  foreach p $ports { if {[get_property $p direction] eq \"output\"} { incr k } }",
        f"  if {{$k > {max_fanout}}} {{ error \"net $name: fan-out $k\" }}",
        "  set c [lindex $wire_pf $k]",
        "  if {[llength $ports]} { set c [expr {$c + $port_pf}] }",
        "  if {$c <= 0} continue",
        "  lappend data_wire_loads $net $c",
        "  set data_wire_sum [expr {$data_wire_sum + $c}]",
        "}",
        "proc data_wires {scale} {",
        "  global data_wire_loads",
        "  foreach {net c} $data_wire_loads { set_load [expr {$scale * $c}] $net }",
        "}",
        "data_wires 1",
        "puts \"wire_nets [expr {[llength $data_wire_loads] / 2}]\"",
        "puts \"data_wire_pf $data_wire_sum\"",
        ""])


# ---------------------------------------------------------------- replay

def _ps(vcd, t):
    ps = t * vcd.scale / 1e-12
    if abs(ps - round(ps)) > 1e-6:
        raise PowerError(f"VCD time {t} is not a whole number of ps")
    return int(round(ps))


def replay_bench(vcd, ports, out_vcd):
    """Verilog of a bench that drives the mapped dll_ctrl with the input changes of `vcd` (time in
    ps; a change at a clock edge comes 1 ps after it) and dumps the netlist's nets and its cells'
    pins to out_vcd until the VCD's last time."""
    inputs = sorted(p for p, (d, _) in ports.items() if d == "input")
    missing = [p for p in ports if p not in vcd.vars]
    if missing:
        raise PowerError("ports missing from the VCD: " + ", ".join(missing))
    for p, (_, w) in ports.items():
        if vcd.vars[p][0] != w:
            raise PowerError(f"port {p}: {vcd.vars[p][0]} bits in the VCD, {w} in the netlist")
    edges = {t for t, _ in vcd.vars[CLOCK][1][1:]}        # the first value is no edge
    events = []
    for p in inputs:
        for t, v in vcd.vars[p][1]:
            shift = 1 if (p != CLOCK and t in edges) else 0
            events.append((_ps(vcd, t) + shift, p != CLOCK, p, v))
    events.sort()
    lines = ["`timescale 1ps/1ps",
             "// written by benches/logic_power.py: the mapped logic driven by a run's inputs",
             f"module {REPLAY};"]
    for p, (d, w) in sorted(ports.items()):
        rng = f"[{w - 1}:0] " if w > 1 else ""
        lines.append(f"  {'reg' if d == 'input' else 'wire'} {rng}{p};")
    lines.append(f"  {TOP} dut (" + ", ".join(f".{p}({p})" for p in sorted(ports)) + ");")
    lines += ["  initial begin", f'    $dumpfile("{out_vcd}");', "    $dumpvars(2, dut);"]
    now = 0
    for t, _, p, v in events:
        if t > now:
            lines.append(f"    #{t - now};")
            now = t
        lines.append(f"    {p} = {len(v)}'b{v};")
    end = _ps(vcd, vcd.t_last)
    lines += [f"    #{max(end - now, 0)};", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def replay(netlist, vcd, out_dir, timeout_s=300):
    """Run the mapped netlist on the inputs of `vcd`; returns the replay's VCD path."""
    ports = netlist_ports(netlist)
    gate_vcd = os.path.join(out_dir, "replay.vcd")
    bench = os.path.join(out_dir, "replay.v")
    with open(bench, "w") as fh:
        fh.write(replay_bench(vcd, ports, gate_vcd))
    vvp = os.path.join(out_dir, "replay.vvp")
    _run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", vvp, "-s", REPLAY,
          bench, netlist] + CELL_MODELS, out_dir, os.path.join(out_dir, "replay_build.log"),
         timeout_s)
    if os.path.exists(gate_vcd):
        os.remove(gate_vcd)
    _run(["vvp", "-N", vvp], out_dir, os.path.join(out_dir, "replay.log"), timeout_s)
    if not os.path.exists(gate_vcd):
        raise PowerError("the replay wrote no VCD")
    return gate_vcd, ports


def compare_outputs(rtl, gate, ports, clk_period_ns):
    """Every output bit of the replay (gate) against the RTL run, a quarter period after each
    clk_log edge of the RTL run; returns the number of bits compared. A bit the RTL leaves
    unknown is not compared; a difference fails."""
    q = clk_period_ns * 1e-9 / 4 / rtl.scale
    times = [t + q for t, _ in rtl.vars[CLOCK][1][1:] if t + q < rtl.t_last]
    if len(times) < 2:
        raise PowerError("the RTL run has fewer than two clock edges")
    compared = 0
    for p, (d, _) in sorted(ports.items()):
        if d != "output":
            continue
        if p not in gate.vars:
            raise PowerError(f"output {p} missing from the replay's VCD")
        for t in times:
            a = value_at(rtl.vars[p][1], t)
            b = value_at(gate.vars[p][1], t * rtl.scale / gate.scale)
            if a is None or b is None or len(a) != len(b):
                raise PowerError(f"output {p}: no value of its width at "
                                 f"{t * rtl.scale * 1e9:.3f} ns")
            for k, (x, y) in enumerate(zip(a, b)):
                if x in "xz":
                    continue
                if x != y:
                    raise PowerError(f"the netlist differs from the RTL: {p} bit {len(a) - 1 - k} "
                                     f"is {y}, RTL {x}, at {t * rtl.scale * 1e9:.3f} ns")
                compared += 1
    return compared


# ---------------------------------------------------------------- report_power

def parse_report_power(text):
    """Parse the text of OpenSTA's report_power (the design's table).

    Returns {group: {internal, switching, leakage, total}} in watts for Sequential,
    Combinational, Clock, Macro, Pad and Total. Fails on a missing, repeated or unreadable row,
    on any line it does not know, and where a row's parts or the groups do not add up.
    """
    num = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    row = re.compile(rf"^(\w+)\s+{num}\s+{num}\s+{num}\s+{num}\s+{num}%$")
    out, header = {}, 0
    for line in text.splitlines():
        s = line.strip()
        if not s or re.fullmatch(r"-+", s):
            continue
        if re.fullmatch(r"Group\s+Internal\s+Switching\s+Leakage\s+Total", s) or \
                re.fullmatch(r"Power\s+Power\s+Power\s+Power\s+\(Watts\)", s):
            header += 1
            continue
        if re.fullmatch(rf"{num}%\s+{num}%\s+{num}%", s):
            continue
        m = row.match(s)
        if not m or m.group(1) not in GROUPS:
            raise PowerError(f"report_power: unparsed line {s!r}")
        if m.group(1) in out:
            raise PowerError(f"report_power: row {m.group(1)} twice")
        vals = [float(m.group(k)) for k in range(2, 6)]
        if any(not math.isfinite(v) or v < 0 for v in vals):
            raise PowerError(f"report_power: bad value in {s!r}")
        out[m.group(1)] = dict(zip(PARTS, vals))
    if header != 2:
        raise PowerError("report_power: header missing")
    missing = [g for g in GROUPS if g not in out]
    if missing:
        raise PowerError("report_power: rows missing: " + ", ".join(missing))

    def close(a, b):
        return abs(a - b) <= 1e-4 * max(abs(a), abs(b)) + 1e-12

    for g, r in out.items():
        if not close(r["internal"] + r["switching"] + r["leakage"], r["total"]):
            raise PowerError(f"report_power: {g}: the parts do not add up to the total")
    for p in PARTS:
        if not close(sum(out[g][p] for g in GROUPS[:-1]), out["Total"][p]):
            raise PowerError(f"report_power: the groups' {p} do not add up to Total")
    return out


def _value(text, key, kind=float):
    m = re.findall(rf"^{key} +(\S+)$", text, re.M)
    if len(m) != 1:
        raise PowerError(f"OpenSTA printed {len(m)} lines of {key!r}, expected 1")
    try:
        return kind(m[0])
    except ValueError as exc:
        raise PowerError(f"OpenSTA: {key} {m[0]!r} is not a number") from exc


# the part of both power scripts after the netlist and its clock: counts, clk_log's own net, the
# replay's activity, the clock's activity on the tree's input and on a flop's clock pin ({flop_ck}),
# report_power
_COUNTS_AND_POWER = r"""puts "cells [llength [get_cells *]]"
puts "flops [llength [all_registers -cells -edge_triggered]]"
puts "latches [llength [all_registers -cells -level_sensitive]]"
sta::redirect_string_begin
report_net -digits 6 {clock}
set net_report [sta::redirect_string_end]
set cap [regexp -inline -line {{Total capacitance: \S*?([0-9.eE+]+)$}} $net_report]
puts "clock_net_pf [lindex $cap 1]"
read_vcd -scope {scope} {vcd}
report_activity_annotation
set ck [lindex [get_pins -of_objects [get_nets {clock}] -filter "direction==input"] 0]
puts "clock_pin [get_property $ck activity]"
set ck {flop_ck}
puts "flop_clock_pin [get_property $ck activity]"
puts "begin report_power"
report_power -digits 6
puts "end report_power"
"""
FLOP_CK_EST = '[lindex [get_pins -of_objects [get_nets {{{leaf0}}}] -filter "direction==input"] 0]'


STA_SCRIPT = r"""# written by benches/logic_power.py
read_liberty {lib}
read_verilog {netlist}
link_design {top}
{wires}
data_wires {scale}
create_clock -name {clock} -period {period} [get_ports {clock}]
set_propagated_clock [all_clocks]
set_input_transition {src_tr} [get_ports {clock}]
set data_in {{}}
foreach port [all_inputs] {{
  if {{[get_full_name $port] ne "{clock}"}} {{ lappend data_in $port }}
}}
set_driving_cell -lib_cell {drv_cell} -pin {drv_pin} $data_in
set_load [get_property [lindex [get_lib_pins */{load_pin}] 0] capacitance] [all_outputs]
""" + _COUNTS_AND_POWER.replace("{flop_ck}", FLOP_CK_EST)


# OpenSTA's warnings on a routed netlist's SPEF about the flow's antenna diodes: 6_final.v leaves
# out the physical-only cells (fill, tap, antenna diodes), and the SPEF names the diodes
# (ANTENNA_<n>) among the pins of the nets they hang on; their junctions are left out
_ANTENNA_SPEF = re.compile(r"Warning 16(48|50): \S+\.spef line \d+, (instance|net) ANTENNA_\d+"
                           r"(:DIODE)? not found\.$")


def _power_run(tcl, out_dir, log, clk_period_ns, timeout_s, antenna_ok=False):
    """One OpenSTA power run (see STA_SCRIPT) with its checks; returns (text, report_power).
    antenna_ok: the SPEF's warnings on the flow's antenna diodes (_ANTENNA_SPEF) are counted and
    printed, not failed."""
    text = _run(["sta", "-no_init", "-no_splash", "-exit", tcl], out_dir,
                os.path.join(out_dir, log), timeout_s)
    bad, diodes = [], 0
    for ln in text.splitlines():
        if re.search(r"vcd period \S+ differs from SDC clock period", ln):
            print(f"# OpenSTA: {ln.strip()} (the clock's activity comes from its definition)",
                  file=sys.stderr)
        elif antenna_ok and _ANTENNA_SPEF.search(ln.strip()):
            diodes += 1
        elif re.match(r"^\s*(Error|Warning)\b", ln):
            bad.append(ln.strip())
    if diodes:
        print(f"# OpenSTA: {diodes} SPEF entries name the flow's antenna diodes, which the routed "
              "netlist leaves out (their junctions are not counted)", file=sys.stderr)
    if bad:
        raise PowerError("OpenSTA: " + "; ".join(bad[:5]))
    if _value(text, "latches", int):
        raise PowerError("the mapped netlist holds a latch")
    if _value(text, "unannotated", int):
        raise PowerError(f"pins without an activity from the replay's VCD (see {log})")
    for key, what in (("clock_pin", "the root buffer's input"),
                      ("flop_clock_pin", "a flop's clock pin")):
        ck = re.findall(rf"^{key} (\S+) (\S+) (\S+)$", text, re.M)
        if len(ck) != 1 or ck[0][2] != "clock" or \
                abs(float(ck[0][0]) * clk_period_ns * 1e-9 - 2.0) > 1e-3:
            raise PowerError(f"{what} does not take the clock's activity: {ck}")
    m = re.findall(r"^begin report_power\n(.*?)^end report_power$", text, re.M | re.S)
    if len(m) != 1:
        raise PowerError(f"OpenSTA printed {len(m)} report_power, expected 1")
    return text, parse_report_power(m[0])


def _figures(text, rep, clk_period_ns, data_wire_mw):
    """The figures both power runs print, from a power script's output and its report_power:
    OpenSTA's total and its parts, its groups, clk_log's own net (C V^2 f), logic_mw (their sum),
    clock_tree_mw (the Clock group and that net), cells_mw (the rest, less data_wire_mw), the
    counts of cells and flops, and the pins annotated."""
    clock_net_mw = _value(text, "clock_net_pf") * 1e-12 * VDD ** 2 / (clk_period_ns * 1e-9) * 1e3
    tot = rep["Total"]
    clock_tree_mw = rep["Clock"]["total"] * 1e3 + clock_net_mw
    return {
        "total_mw": tot["total"] * 1e3,
        "internal_mw": tot["internal"] * 1e3,
        "switching_mw": tot["switching"] * 1e3,
        "leakage_mw": tot["leakage"] * 1e3,
        "sequential_mw": rep["Sequential"]["total"] * 1e3,
        "combinational_mw": rep["Combinational"]["total"] * 1e3,
        "clock_mw": rep["Clock"]["total"] * 1e3,
        "clock_net_mw": clock_net_mw,
        "logic_mw": tot["total"] * 1e3 + clock_net_mw,
        "clock_tree_mw": clock_tree_mw,
        "cells_mw": tot["total"] * 1e3 + clock_net_mw - clock_tree_mw - data_wire_mw,
        "cells": _value(text, "cells", int),
        "flops": _value(text, "flops", int),
        "vcd_pins": _value(text, "vcd", int),
    }


def logic_power(vcd_path, scope, clk_period_ns, out_dir, timeout_s=600):
    """The logic's power at the activity of a run (see the module's text).

    vcd_path: VCD of the run; scope: the path of dll_ctrl's instance in it ('/' between levels,
    e.g. dll_cosim/u_dll); clk_period_ns: clk_log's period; out_dir: run folder (netlist,
    scripts, logs, the replay's VCD). Returns a dict: total_mw and its internal_mw, switching_mw,
    leakage_mw; OpenSTA's groups sequential_mw, combinational_mw, clock_mw (the estimated
    tree's buffers); clock_net_mw and logic_mw = total_mw + clock_net_mw, and its parts
    clock_tree_mw, data_wire_mw and cells_mw; data_wire_pf (the data nets' estimated wire);
    cells (the tree's among them), tree_cells, flops; vcd_pins (pins annotated from the replay);
    compared_bits (output bits checked against the RTL run); vcd_span_ns; cpu_s (this process
    and the tools).
    """
    if not clk_period_ns > 0:
        raise PowerError(f"clock period {clk_period_ns} ns")
    for f in [LIBERTY, SET_RC] + CELL_MODELS:
        if not os.path.isfile(f):
            raise PowerError(f"kit file missing: {f}")
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    cpu0 = _cpu()
    rtl = read_vcd(vcd_path, scope)
    if CLOCK not in rtl.vars:
        raise PowerError(f"no {CLOCK} in scope {scope} of {vcd_path}")
    netlist = synthesise(out_dir, rtl.params)
    text = open(netlist).read()
    block = block_estimate(text, liberty_areas(), read_set_rc())
    netlist = os.path.join(out_dir, f"{TOP}_tree.v")
    with open(netlist, "w") as fh:
        fh.write(insert_clock_tree(text, block))
    gate_vcd, ports = replay(netlist, rtl, out_dir)
    gate = read_vcd(gate_vcd, f"{REPLAY}/dut")
    compared = compare_outputs(rtl, gate, ports, clk_period_ns)
    runs = {}
    for tag, scale in (("", 1), ("_no_data_wires", 0)):
        tcl = os.path.join(out_dir, f"power{tag}.tcl")
        with open(tcl, "w") as fh:
            fh.write(STA_SCRIPT.format(
                lib=LIBERTY, netlist=netlist, top=TOP, wires=wire_tcl(block), scale=scale,
                clock=CLOCK, period=clk_period_ns, src_tr=CLK_SOURCE_TRANSITION_NS,
                drv_cell=DRIVING_CELL[0], drv_pin=DRIVING_CELL[1], load_pin=LOAD_PIN,
                scope=f"{REPLAY}/dut", vcd=gate_vcd, leaf0=f"{TREE_NETS[1]}[0]"))
        runs[tag] = _power_run(tcl, out_dir, f"sta{tag}.log", clk_period_ns, timeout_s)
    text, rep = runs[""]
    bare = runs["_no_data_wires"][1]
    data_wire_mw = (rep["Total"]["total"] - bare["Total"]["total"]) * 1e3
    if data_wire_mw < 0 or rep["Clock"]["total"] <= 0:
        raise PowerError(f"the data wires' share ({data_wire_mw} mW) or the clock tree's "
                         f"({rep['Clock']['total']} W) is not positive")
    return dict(_figures(text, rep, clk_period_ns, data_wire_mw), **{
        "data_wire_mw": data_wire_mw,
        "data_wire_pf": _value(text, "data_wire_pf"),
        "tree_cells": block.leaves + 1,
        "compared_bits": compared,
        "vcd_span_ns": (gate.t_last - gate.t_first) * gate.scale * 1e9,
        "cpu_s": _cpu() - cpu0,
    })


ROUTED_STA_SCRIPT = r"""# written by benches/logic_power.py: the routed logic's power
read_liberty {lib}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
create_clock -name {clock} -period {period} [get_ports {clock}]
set_propagated_clock [all_clocks]
read_spef {spef}
puts "clock_gates [llength [get_cells -quiet -filter "ref_name =~ *dlclkp*" *]]"
""" + _COUNTS_AND_POWER.replace("{flop_ck}", "[lindex [all_registers -edge_triggered -clock_pins] 0]")


def vvp_params(vvp, scope, out_dir, timeout_s=60):
    """The parameters of `scope` in a compiled Icarus design (a dll_cosim build, which dumps with
    +vcd): the design run alone to its end at time 0 with +vcd, and its VCD's header read. Lets the
    flow start with a run's parameters before the run has written its own VCD."""
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    vcd = os.path.join(out_dir, "params.vcd")
    if os.path.exists(vcd):
        os.remove(vcd)
    _run(["vvp", "-N", vvp, f"+vcd={vcd}"], out_dir, os.path.join(out_dir, "params.log"), timeout_s)
    params = read_vcd(vcd, scope, span=False).params
    if not params:
        raise PowerError(f"no parameter of {scope} in {vcd}")
    return params


def routed_flow(out_dir, n_cores, params):
    """The OpenROAD flow (benches/flow.py) on the logic with `params`, in out_dir/flow: returns
    {"netlist": 6_final.v, "spef": 6_final.spef, "params": params}."""
    import flow as fl      # benches/flow.py imports this module
    work = os.path.join(os.path.abspath(out_dir), "flow")
    os.makedirs(work, exist_ok=True)
    try:
        fl.run_flow(work, n_cores, params=params)
        d = fl.dirs(work)
        return {"netlist": fl.need(os.path.join(d["results"], "6_final.v")),
                "spef": fl.need(os.path.join(d["results"], "6_final.spef")),
                "params": dict(params)}
    except fl.FlowError as exc:
        raise PowerError(f"the flow for the run's logic: {exc}") from exc


def routed_power(vcd_path, scope, clk_period_ns, out_dir, n_cores, timeout_s=600, routed=None):
    """The logic's power at the activity of a run, on the logic routed by the OpenROAD flow with
    the run's parameters (benches/flow.py in out_dir/flow: its clock tree, clock gates, sizing,
    buffers and the extracted parasitics of its wires, 6_final.v and 6_final.spef).

    The replay (step 4 of the module's text) runs the routed netlist on the run's inputs and
    every output bit must equal the RTL run's; OpenSTA (typical Liberty) then reads the routed
    netlist, flow/dll_ctrl.sdc (the ports' drivers and loads; clk_log set again at the run's
    period), the parasitics and the replay's VCD, and reports the power: logic_mw = OpenSTA's total plus clk_log's own port net
    (C V^2 f, as in logic_power()), with clock_tree_mw (OpenSTA's Clock group: the tree's
    buffers and clock gates, the clock nets, the flops' clock pins, plus that port net) and
    cells_mw (the rest). A latch fails (OpenSTA counts the clock gates' latches as clock gates,
    not as registers), as does a pin left without an activity. Returns a dict as logic_power()
    does (no data-wire split: the wires are the routed ones), with clock_gates; cpu_s counts
    every child process that ended meanwhile. routed: routed_flow's result when the flow has run
    already (its parameters must equal the VCD's), else the flow runs here."""
    import flow as fl      # benches/flow.py imports this module
    if not clk_period_ns > 0:
        raise PowerError(f"clock period {clk_period_ns} ns")
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    cpu0 = _cpu()
    rtl = read_vcd(vcd_path, scope)
    if CLOCK not in rtl.vars:
        raise PowerError(f"no {CLOCK} in scope {scope} of {vcd_path}")
    if routed is None:
        routed = routed_flow(out_dir, n_cores, rtl.params)
    elif routed["params"] != rtl.params:
        raise PowerError(f"the logic was routed with {routed['params']}, the run's VCD has "
                         f"{rtl.params}")
    netlist, spef = routed["netlist"], routed["spef"]
    gate_vcd, ports = replay(netlist, rtl, out_dir, timeout_s)
    gate = read_vcd(gate_vcd, f"{REPLAY}/dut")
    compared = compare_outputs(rtl, gate, ports, clk_period_ns)
    tcl = os.path.join(out_dir, "power_routed.tcl")
    with open(tcl, "w") as fh:
        fh.write(ROUTED_STA_SCRIPT.format(lib=LIBERTY, netlist=netlist, top=TOP, sdc=fl.SDC,
                                          spef=spef, clock=CLOCK, period=clk_period_ns,
                                          scope=f"{REPLAY}/dut", vcd=gate_vcd))
    text, rep = _power_run(tcl, out_dir, "sta_routed.log", clk_period_ns, timeout_s,
                           antenna_ok=True)
    if rep["Clock"]["total"] <= 0:
        raise PowerError(f"the clock tree's power ({rep['Clock']['total']} W) is not positive")
    fig = _figures(text, rep, clk_period_ns, 0.0)
    fig.update({"clock_gates": _value(text, "clock_gates", int), "compared_bits": compared,
                "vcd_span_ns": (gate.t_last - gate.t_first) * gate.scale * 1e9,
                "cpu_s": _cpu() - cpu0})
    return fig


def dev_vcd(out_dir, cycles=60):
    """Run the development activity (tests/cases/logic_power/dev_activity.sv around dll_cosim) in
    Icarus; returns (VCD path, scope of dll_ctrl)."""
    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    vvp = os.path.join(out_dir, "dev_activity.vvp")
    vcd = os.path.join(out_dir, "dev_activity.vcd")
    src = [DEV_TB, os.path.join(ROOT, "tb", "dll_cosim.sv")] + sorted(
        os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
        if f.endswith(".sv"))
    _run(["iverilog", "-g2012", "-o", vvp, "-s", "dev_activity", f"-Pdev_activity.CYCLES={cycles}"]
         + src, out_dir, os.path.join(out_dir, "dev_build.log"), 120)
    if os.path.exists(vcd):
        os.remove(vcd)
    _run(["vvp", "-N", vvp, f"+vcd={vcd}"], out_dir, os.path.join(out_dir, "dev_run.log"), 120)
    if not os.path.exists(vcd):
        raise PowerError("the development run wrote no VCD")
    return vcd, DEV_SCOPE


def main(argv=None):
    ap = argparse.ArgumentParser(description="The logic's power from OpenSTA at a run's activity.")
    ap.add_argument("--vcd", help="VCD of the run")
    ap.add_argument("--scope", help="path of dll_ctrl's instance in the VCD, e.g. dll_cosim/u_dll")
    ap.add_argument("--dev", action="store_true", help="the development activity")
    ap.add_argument("--period", type=float, default=10.0, help="clk_log period, ns")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "logic_power"))
    a = ap.parse_args(argv)
    cpu0 = _cpu()
    if a.dev:
        vcd, scope = dev_vcd(a.out)
    elif a.vcd and a.scope:
        vcd, scope = a.vcd, a.scope
    else:
        ap.error("give --vcd and --scope, or --dev")
    res = logic_power(vcd, scope, a.period, a.out)
    res["cpu_s"] = _cpu() - cpu0          # the development run too
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
