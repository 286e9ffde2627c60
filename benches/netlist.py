"""Structure checks of the project's SPICE block files (product code with its own tests).

A leaf block may hold only kit transistors (sky130_fd_pr__nfet/pfet*), kit passives
(sky130_fd_pr__cap_mim*, sky130_fd_pr__res_*), kit standard cells (sky130_fd_sc_hd__*)
and subcircuits defined in the project's own block files, and estimated parasitic loads: a
capacitor whose value is scaled by the kit's field-oxide factor sw_fox_cap, so that it moves
with the cap corner like the wiring it stands for. It must hold at least one
transistor or standard cell, and every transistor carries junction areas and perimeters
(ad, as, pd, ps). Any other element (ideal V, I, E, F, G, H, B sources, S/W switches,
plain R, fixed C, L, T lines, XSPICE A devices) fails.
"""
import re

KIT_FET = re.compile(r"^sky130_fd_pr__(nfet|pfet)_\w+$")
KIT_PASSIVE = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)$")
KIT_CELL = re.compile(r"^sky130_fd_sc_hd__\w+$")


class NetlistError(ValueError):
    """A block file breaks a structure rule."""


def logical_lines(text):
    """Join '+' continuation lines, drop comments and blank lines; (line number, text)."""
    out = []
    for num, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"line {num}: continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((num, s))
    return out


def subckts(text):
    """{name: [element lines]} of every .subckt in the text; fails on an unclosed one."""
    blocks, cur, name = {}, None, None
    for num, line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"line {num}: .subckt inside .subckt {name}")
            name = line.split()[1]
            cur = []
        elif low.startswith(".ends"):
            if cur is None:
                raise NetlistError(f"line {num}: .ends with no .subckt")
            blocks[name] = cur
            cur = None
        elif cur is not None:
            cur.append((num, line))
        elif not low.startswith((".param", ".include", ".lib", ".end")):
            raise NetlistError(f"line {num}: element outside a subcircuit: {line[:40]}")
    if cur is not None:
        raise NetlistError(f".subckt {name} is not closed")
    return blocks


def _params(tokens):
    return {t.split("=", 1)[0].lower() for t in tokens if "=" in t}


def check_block(text, known=()):
    """Check one block file; returns the number of transistors and kit cells it holds (own
    subcircuits counted where used). `known` names subcircuits of other project files."""
    blocks = subckts(text)
    if not blocks:
        raise NetlistError("no .subckt in the file")
    allowed = set(blocks) | set(known)
    count = 0
    for name, elems in blocks.items():
        for num, line in elems:
            tok = line.split()
            kind = tok[0][0].upper()
            if kind == "C" and "sw_fox_cap" in line:
                continue  # estimated wire or bottom-plate load, tracking the cap corner
            if kind != "X":
                raise NetlistError(f"line {num}: element {tok[0]} in {name} is not a kit device or cell")
            pos = [t for t in tok[1:] if "=" not in t]
            if not pos:
                raise NetlistError(f"line {num}: instance {tok[0]} names no subcircuit")
            model = pos[-1]
            if KIT_FET.match(model):
                missing = {"ad", "as", "pd", "ps"} - _params(tok)
                if missing:
                    raise NetlistError(f"line {num}: transistor {tok[0]} lacks {', '.join(sorted(missing))}")
                count += 1
            elif KIT_CELL.match(model):
                count += 1
            elif KIT_PASSIVE.match(model) or model in allowed:
                pass
            else:
                raise NetlistError(f"line {num}: {tok[0]} instantiates unknown {model}")
    if count == 0:
        raise NetlistError("no transistor or kit cell in the block")
    return count
