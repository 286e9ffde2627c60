"""A core's idle part tied off, for the benches whose coarse code stays among a few pairs (bench
carry, and the loop bench's transistor run): a bench may tie off a block's idle part when one
checked case shows it equal, for cost (design document, Benches and the loop in two runs).

Which part is idle. code_reg writes the tree's selects a pair at a time: pair j writes select
cells 2j-1 .. 2j+2 (written_cells). A run whose coarse codes stay in the pairs `pairs` never
changes any other select: they stay at 0 from the start, their leaves' outputs stay high, and so
does every node of the tap tree that only idle leaves feed; the other 30-odd pair captures never
write. Cost goes with MOSFETs times simulated time (every device is evaluated at every time
point, whether it moves or not), so what never moves is written out:
  code_reg_idle   code_reg with the idle pairs and select cells replaced by their loads on the
                  shared lines (below)
  tap_tree_idle   the tap tree with its nodes that never move left out and a kept merge gate's
                  idle input tied to its level; every tap keeps its riser and its leaf gate whole
                  (its select input tied low, its output on no wire), so every tap carries the
                  load it has in the tree (an idle leaf cut down to the three devices its tap
                  drives, its output held at vdd, made the line 1.4-1.5 ps faster to the far leaf
                  at tt: failure note tie-off-idle-leaf); a level-1 node that never moves is tied
                  to its level with 1 ohm (code_reg_idle does not use it)
  dll_path_idle, dll_core_idle   dll_path and dll_core with the two above, the idle select and
                  code lines tied to ground and their kit buffers left out
Everything else is the netlist's own. The checked cases: bench carry's first ten landings on
dll_core whole against the same on this (`make carry-check`), and the loop bench's transistor
run at tt whole against tied (`make trun-check`); their figures are in the datasheet.
"""
import os
import re

import spicerun

# ---- netlist text ----


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def subckt(text, name):
    """The logical lines of subcircuit `name`, from its .subckt line to its .ends line. Fails when
    the netlist has none."""
    lines = logical_lines(text)
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            for j in range(i + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
                    return lines[i:j + 1]
            break
    raise spicerun.BenchError(f"tie-off: no subcircuit {name} in the netlist")


def renamed(lines, old, new):
    """A subcircuit's lines under another name."""
    head = lines[0].split()
    head[1] = new
    return [" ".join(head)] + lines[1:-1] + [f".ends {new}"]


def wrap(text, width=100):
    """A long line folded with '+' continuations."""
    out, line = [], ""
    for w in text.split():
        if line and len(line) + len(w) + 1 > width:
            out.append(line)
            line = "+"
        line += (" " if line else "") + w
    out.append(line)
    return "\n".join(out)


# ---- code_reg ----

_PAIR = re.compile(r"^Xp(\d+) b1_(\d+) req w(\d+) vdd vss cr_pair$")
_SEL = re.compile(r"^Xs(\d+) (w\d+|vss) (w\d+|vss) rst csel(\d+) sel(\d+) qs\d+ qbs\d+ vdd vss cr_sel$")
_NMOS_1U = ("sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")


def written_cells(pairs):
    """Select cells that the pairs' writes reach: pair j writes cells 2j-1 .. 2j+2."""
    return sorted({i for j in pairs for i in range(2 * j - 1, 2 * j + 3) if 0 <= i < 64})


def code_reg_idle(netlist_text, pairs):
    """code_reg_idle from the netlist's code_reg: each pair outside `pairs` becomes what it hangs
    on code_reg's shared lines (its token-line nfet, whose gate, the pair's write line, is tied
    low, and its input gates on the request line, as a minimum inverter), each select cell that
    those pairs alone write its two 1 um reset gates on the reset line; their write lines are
    tied low. Fails unless the netlist's code_reg has the 32 pair captures and 64 select cells in
    the form expected."""
    lines = subckt(netlist_text, "code_reg")
    cells = set(written_cells(pairs))
    idle_w = {f"w{j}" for j in range(32) if j not in pairs}
    seen_p, seen_s, out = set(), set(), []
    for ln in lines:
        s = ln.strip()
        mp = _PAIR.match(s)
        ms = _SEL.match(s)
        if mp:
            j = int(mp.group(1))
            if not (j == int(mp.group(2)) == int(mp.group(3))):
                raise spicerun.BenchError(f"tie-off: unexpected pair line '{s}'")
            seen_p.add(j)
            if j in pairs:
                out.append(s)
            else:
                out.append(f"Xp{j}ld req pld{j} vdd vss cr_inv")
            continue
        if ms:
            i = int(ms.group(1))
            seen_s.add(i)
            if i in cells:
                out.append(" ".join("vss" if w in idle_w else w for w in s.split()))
            else:
                out += [f"XR{i}a vss rst vss vss {_NMOS_1U}", f"XR{i}b vss rst vss vss {_NMOS_1U}"]
            continue
        words = ln.split()
        if words and words[0].upper().startswith("XT") and len(words) > 2 and words[2] in idle_w:
            words[2] = "vss"
            out.append(" ".join(words))
            continue
        out.append(ln)
    if seen_p != set(range(32)) or seen_s != set(range(64)):
        raise spicerun.BenchError(f"tie-off: code_reg has {len(seen_p)} pair and {len(seen_s)} "
                                  "select lines of the expected form, not 32 and 64")
    return renamed(out, "code_reg", "code_reg_idle")


# ---- tap_tree ----

# pins of the tree's parts: (inputs, output)
_PINS = {"tt_snand2": (("a", "b"), "y"), "tt_inv": (("a",), "y"),
         "wire_m1": (("a",), "b"), "wire_tap": (("a",), "b")}


def _pin_names(model):
    ins, out = _PINS[model]
    return list(ins) + [out]


def _instance(ln):
    """(name, nodes, model, params) of an X line."""
    w = ln.split()
    params = [x for x in w[1:] if "=" in x]
    rest = [x for x in w[1:] if "=" not in x]
    return w[0], rest[:-1], rest[-1], params


def tap_tree_idle(netlist_text, leaves):
    """tap_tree_idle from the netlist's tap_tree, with only the leaves `leaves` able to select
    (their selects may rise; every other select stays 0): module docstring. Returns its lines
    and the number of instances kept whole, kept as idle leaves and left out."""
    lines = subckt(netlist_text, "tap_tree")
    ports = [x for x in lines[0].split()[2:] if "=" not in x and x.lower() != "params:"]
    inst = [_instance(ln) for ln in lines[1:-1] if ln.split() and ln.split()[0][:1] in "Xx"]
    other = [ln for ln in lines[1:-1] if ln.split() and ln.split()[0][:1] not in "Xx*"]
    if other:
        raise spicerun.BenchError(f"tie-off: tap_tree has lines that are not instances: {other[:2]}")
    # each net: None (moves) or its static level (0 / 1)
    level = {}
    for p in ports:
        if p.startswith("sel"):
            level[p] = None if int(p[3:]) in leaves else 0
        elif p.startswith("tap"):
            level[p] = None
    for name, nodes, model, _ in inst:
        if model not in _PINS or len(nodes) != len(_pin_names(model)) + (2 if model.startswith("tt_") else 0):
            raise spicerun.BenchError(f"tie-off: tap_tree instance {name} of {model}, not a tree part")
    done, known = set(), set(level)
    while len(done) < len(inst):
        progress = False
        for k, (name, nodes, model, _) in enumerate(inst):
            if k in done:
                continue
            n = dict(zip(_pin_names(model), nodes))
            ins, out = _PINS[model]
            if not all(n[i] in known for i in ins):
                continue
            v = [level[n[i]] for i in ins]
            if model == "tt_snand2":
                if 0 in v:
                    lv = 1
                elif v == [1, 1]:
                    lv = 0
                else:
                    lv = None
            elif model == "tt_inv":
                lv = None if v[0] is None else 1 - v[0]
            else:
                lv = v[0]
            level[n[out]] = lv
            known.add(n[out])
            done.add(k)
            progress = True
        if not progress:
            raise spicerun.BenchError("tie-off: tap_tree's nets could not all be levelled (a loop?)")
    if level.get("out", 0) is not None:
        raise spicerun.BenchError("tie-off: no selected leaf reaches the tree's output")
    out_lines, kept, idle_leaves, left = [], 0, 0, 0
    for name, nodes, model, params in inst:
        n = dict(zip(_pin_names(model), nodes))
        ins, out = _PINS[model]
        moving_in = [i for i in ins if level[n[i]] is None]
        if level[n[out]] is None:
            still = {n[i]: ("vdd" if level[n[i]] else "vss") for i in ins if level[n[i]] is not None}
            out_lines.append(" ".join([name] + [still.get(x, x) for x in nodes] + [model] + params))
            kept += 1
        elif moving_in:
            # a gate that a moving net drives but whose output stays: only an idle leaf (its tap
            # moves, its select is 0), kept whole with its select tied low
            if model != "tt_snand2" or moving_in != ["a"] or level[n["b"]] != 0:
                raise spicerun.BenchError(f"tie-off: {name} has a moving input and a still output "
                                          "but is not an idle leaf")
            out_lines.append(" ".join([name, n["a"], "vss", n["y"], nodes[3], nodes[4], model] + params))
            idle_leaves += 1
        else:
            left += 1
    for p in ports:
        if p.startswith("b1_") and level.get(p) is not None:
            out_lines.append(f"Rtie_{p} {p} {'vdd' if level[p] else 'vss'} 1")
    head = [" ".join([".subckt tap_tree_idle"] + ports),
            f"* tap_tree with leaves {sorted(leaves)} able to select: benches/tieoff.py"]
    return head + out_lines + [".ends tap_tree_idle"], (kept, idle_leaves, left)


# ---- the core ----


def _tie_words(ln, idle):
    return " ".join("vss" if w in idle else w for w in ln.split())


def core_idle(netlist_text, core_text, pairs):
    """The tie-off file's text for a run whose coarse codes stay in `pairs`: code_reg_idle,
    tap_tree_idle (the written cells' leaves able to select), dll_path_idle and dll_core_idle
    (core_text: spice/dll_core.spice), and a summary line. dll_core_idle has dll_core's ports."""
    cells = written_cells(pairs)
    idle = {f"sel{i}" for i in range(64) if i not in cells} | \
        {f"csel{i}" for i in range(64) if i not in cells}
    cr = code_reg_idle(netlist_text, pairs)
    tt, (kept, idle_leaves, left) = tap_tree_idle(netlist_text, set(cells))
    path = renamed(subckt(core_text, "dll_path"), "dll_path", "dll_path_idle")
    path = [(ln[:-len(" tap_tree")] + " tap_tree_idle") if ln.startswith("Xtt ") and ln.endswith(" tap_tree")
            else ln for ln in path]
    if sum(1 for ln in path if ln.endswith(" tap_tree_idle")) != 1:
        raise spicerun.BenchError("tie-off: dll_path has no instance Xtt of tap_tree")
    core = renamed(subckt(core_text, "dll_core"), "dll_core", "dll_core_idle")
    out = []
    for ln in core:
        w = ln.split()
        m = re.match(r"^Xbc(\d+)$", w[0]) if w else None
        if m and int(m.group(1)) not in cells:
            continue
        if w and w[0] == "Xpath":
            ln = _tie_words(ln, idle)
            if not ln.endswith(" dll_path"):
                raise spicerun.BenchError("tie-off: dll_core's Xpath is not a dll_path")
            ln = ln + "_idle"
        elif w and w[0] == "Xcr":
            ln = _tie_words(ln, idle)
            if not ln.endswith(" code_reg"):
                raise spicerun.BenchError("tie-off: dll_core's Xcr is not a code_reg")
            ln = ln + "_idle"
        out.append(ln)
    n_cells = len(cells)
    summary = (f"pairs {sorted(pairs)} (select cells {cells[0]}..{cells[-1]}): tap tree {kept} parts "
               f"kept, {idle_leaves} idle leaves kept with their select low, {left} left out; {64 - n_cells} select lines "
               "and their buffers tied off")
    text = ["* A core's idle part tied off: written by benches/tieoff.py for this run",
            f"* {summary}"]
    for block in (cr, tt, path, out):
        text += [wrap(ln) if ln and not ln.startswith("*") else ln for ln in block] + [""]
    return "\n".join(text) + "\n", summary


def write_core_idle(netlist_path, pairs, out_path):
    """core_idle() from the netlist signoff supplies (netlist_path) and spice/dll_core.spice,
    written to out_path; returns its summary line."""
    with open(netlist_path) as fh:
        net = fh.read()
    with open(os.path.join(spicerun.ROOT, "spice", "dll_core.spice")) as fh:
        text, summary = core_idle(net, fh.read(), pairs)
    with open(out_path, "w") as fh:
        fh.write(text)
    return summary


def idle_core_lines(cells):
    """Deck lines that place the tied-off core's path and code_reg (dll_path_idle, code_reg_idle
    from write_core_idle's file) with the logic's kit buf_2 drivers, as dll_core has them, on the
    select lines of `cells` and on every code line: inputs csel<i>_in (i in cells), fc0_in ..
    fc5_in, fch_in, fcq_in, upd_in, rstn_in; the idle selects tied to ground."""
    lines = [f"Xbc{i} csel{i}_in vss vss vpwr vpwr csel{i} sky130_fd_sc_hd__buf_2" for i in cells]
    for n in ["fc0", "fc1", "fc2", "fc3", "fc4", "fc5", "fch", "fcq", "upd", "rstn"]:
        lines.append(f"Xb{n} {n}_in vss vss vpwr vpwr {n} sky130_fd_sc_hd__buf_2")
    sel = " ".join(f"sel{i}" if i in cells else "vss" for i in range(64))
    csel = " ".join(f"csel{i}" if i in cells else "vss" for i in range(64))
    taps, b1 = spicerun.bus("tap", 64), spicerun.bus("b1_", 32)
    banks = "fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4"
    lines.append(wrap(f"Xpath pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd "
                      f"clk_log {taps} {sel} {b1} {banks} vpwr vss dll_path_idle"))
    lines.append(wrap(f"Xcr {csel} fc0 fc1 fc2 fc3 fc4 fc5 fch fcq upd rstn {b1} ck1 ck2 ck3 ck4 "
                      f"{sel} fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq pr1 pr2 pr3 pr4 vpwr vss "
                      "code_reg_idle"))
    return lines


def frozen_code_lines(cells, coarse, fine, vdd, t_rst):
    """Static sources on the logic's lines for codes frozen at (coarse, fine): the select of
    `coarse` high and the other selects of `cells` low, the fine code's bits, the calibration
    banks and upd low, and rstn low until t_rst (code_reg takes the codes under its reset), then
    high; then idle_core_lines(cells)."""
    lines = [f"Vc{i} csel{i}_in 0 {vdd if i == coarse else 0}" for i in cells]
    lines += [f"Vf{b} fc{b}_in 0 {vdd if (fine >> b) & 1 else 0}" for b in range(6)]
    lines.append("Vfh fch_in 0 0\nVfq fcq_in 0 0\nVupd upd_in 0 0")
    lines.append(f"Vrst rstn_in 0 PWL(0 0 {t_rst:.6e} 0 {t_rst + 20e-12:.6e} {vdd})")
    return lines + idle_core_lines(cells)
