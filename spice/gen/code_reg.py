#!/usr/bin/env python3
"""Writes spice/code_reg.spice: the header and cell subcircuits from code_reg_header.txt, then
code_reg itself (request, 32 pair captures, 64 select cells, the token line, four fine-node cells,
nine fine bank cells and their gate drivers) and code_reg_load (what code_reg presents to the
line), whose per-bit lines differ only in their index.
Run: python3 spice/gen/code_reg.py [output] (or make netlists)."""
import os
import sys

N = 64          # coarse selects
P = N // 2      # pairs: the tap tree's level-1 nodes


def ports(p, n):
    return ' '.join(f'{p}{i}' for i in range(n))


def wrap(words, lead='+ ', width=96):
    out = []
    line = ''
    for w in words.split():
        if len(line) + len(w) + 1 > width:
            out.append(line)
            line = ''
        line += (' ' if line else '') + w
    out.append(line)
    return '\n'.join([out[0]] + [lead + x for x in out[1:]])


HERE = os.path.dirname(os.path.abspath(__file__))
hdr = open(os.path.join(HERE, 'code_reg_header.txt')).read()

# The nine fine bank cells: (name, node, data input, latch output). Bit 5 has a cell on each of
# nodes 1 and 2; bits 3..0 and the calibration's half- and quarter-unit banks (inputs fch, fcq)
# sit on node 4.
FINE = [('5a', 1, 'fc5', 'q5a'), ('5b', 2, 'fc5', 'q5b'), ('4', 3, 'fc4', 'q4'), ('3', 4, 'fc3', 'q3f'),
        ('2', 4, 'fc2', 'q2f'), ('1', 4, 'fc1', 'q1f'), ('0', 4, 'fc0', 'q0f'),
        ('h', 4, 'fch', 'qhf'), ('q', 4, 'fcq', 'qqf')]
# Bank-gate drivers: (bank, latch output, gate, driver). The 16-unit switches are 8 um of lvt
# gate (~11 fF): cr_fout (1/2 um) gives a ~50 ps edge at tt; cr_fout07 for the 8-unit bank,
# minimum below (the sub-unit banks' switches are 0.42 um, like the one-unit bank's 0.5 um).
DRIVERS = [('5a', 'q5a', 'fb5a', 'cr_fout'), ('5b', 'q5b', 'fb5b', 'cr_fout'), ('4', 'q4', 'fb4', 'cr_fout'),
           ('3', 'q3f', 'fb3', 'cr_fout07'), ('2', 'q2f', 'fb2', 'cr_fout04'), ('1', 'q1f', 'fb1', 'cr_fout04'),
           ('0', 'q0f', 'fb0', 'cr_fout04'), ('h', 'qhf', 'fbh', 'cr_fout04'), ('q', 'qqf', 'fbq', 'cr_fout04')]


def pair_cells(req):
    """The 32 pair captures: pair j is clocked by the tap tree's level-1 node of taps 2j and 2j+1,
    taken from its level-2 inverter (b1_j, active low), and writes on w_j."""
    return '\n'.join(f'Xp{j} b1_{j} {req} w{j} vdd vss cr_pair' for j in range(P))


def node_cells(tk):
    """The four fine-node cells, each taking the token tk on its own node's clock."""
    return '\n'.join(f'Xn{k} ck{k} {tk} wc{k} pr{k} vdd vss cr_node' for k in range(1, 5))


def gate_drivers(src):
    """The nine bank-gate drivers, each fed from src(bank, latch output)."""
    return '\n'.join(f'Xd{n} {src(n, q)} {fb} vdd vss {cell}' for n, q, fb, cell in DRIVERS)


def token_line():
    """w0..w31 -> tk: a wired OR along the register (the capture's strobe carried to the fine
    line with the edge that took it): each pair's write pulls the line tl down through its own nfet against one
    weak pfet that is always on; tk = inverter(tl) is high while any pair writes."""
    out = [f'XT{j} tl w{j} vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58'
           for j in range(P)]
    out.append('''* pull-up: one 0.84 um pfet (sizing table tt_gmid_pfet_01v8: ~4.3 kohm) against a 1.5 um nfet
* (~0.55 kohm): tl low at about an eighth of the supply while a pair writes; the static current
* flows only for that half period of an update (~0.4 mA, about 40 uW at 800 MHz). tl: ~400 um of
* met1 along the register (0.1 fF/um) and 32 drains (~0.8 fF each): ~65 fF, pulled down in
* ~40 ps and restored in ~0.4 ns, long before the next edge reaches node 1.
XTP tl vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Ctl tl vss {40e-15*sw_fox_cap}
* under the logic's reset the line is held low too (a 1.5 um nfet as a pair's), so tk is high and
* every node's bank cells are written, and its plates refreshed, in every period while the reset
* lasts; the pull-up's current then flows for the whole reset (~0.4 mA). The reset's release
* lets tl rise at any time: a node whose clock rises as tk falls may take a part of a write
* pulse on that edge, which writes the code its cells already hold (the reset code) and refreshes
* its plates for a part of a pulse, inside the node's low half
XTR tl rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* tk drives the done latch and the four nodes' transmission gates
Xtk tl tk vdd vss cr_inv1''')
    return '\n'.join(out)


body = []
body.append(wrap('.subckt code_reg ' + ports('csel', N) + ' fc0 fc1 fc2 fc3 fc4 fc5 fch fcq upd rstn '
                 + ports('b1_', P) + ' ck1 ck2 ck3 ck4 ' + ports('sel', N)
                 + ' fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq pr1 pr2 pr3 pr4 vdd vss'))
body.append('''
* ---- request: req = upd AND NOT done AND NOT tk. done (a NOR2 set/reset latch) is set by the
* token, tk, the first time a pair writes, and cleared while upd is low; so the request lasts
* from upd's rise until the first capture has pulled the token line, and only one reference edge
* takes it. The token drops the request itself, and done holds it down once the token has gone:
* the request must be gone from the pair captures before the next edge reaches the pair that
* wrote, or, after a coarse move, the pair that holds the new select (its first edge comes about
* one period after the write). With req = upd AND NOT done, a clkbuf_8 on the line and the
* done latch in the path, the request reached the pair captures about 1.1 ns after the write
* started at ss, the new pair took it again on its first edge and the fine cells were written
* a second time (cell bench, development runs at ss, 800 MHz)
Xui upd updb vdd vss cr_inv
Xd1 updb doneb done vdd vss cr_nor2
Xd2 tk done doneb vdd vss cr_nor2
Xrq updb done tk req0 vdd vss cr_nor3 wn=0.42 wp=1.68
* the request line runs along the register to 32 pair captures (each a transmission gate's
* diffusion and, through it, a capture node: ~2 fF), ~400 um of met1 (0.1 fF/um: 40 fF):
* clkbuf_16 gives it a sharp edge, so that a pair's capture aperture stays a few ps wide, and
* drops it within about 0.1 ns of req0 at ss (clkbuf_8: 0.26 ns)
Xrb req0 vss vss vdd vdd req sky130_fd_sc_hd__clkbuf_16
Creq req vss {40e-15*sw_fox_cap}
* ---- reset: under rstn low every cell is written continuously from its code line (the logic
* presents its reset code there), so code_reg holds the reset code from the first reference
* edge. 146 reset gates of 1 um (~0.25 pF with the line): a 1/2 um inverter (its edge is slow,
* and nothing times it).
Xri rstn rst vdd vss cr_inv1
Crst rst vss {40e-15*sw_fox_cap}
''')
body.append('* ---- pair captures (one capture, one edge: design document, Code changes)')
body.append(pair_cells('req'))
body.append('''* ---- select cells: cell i takes csel_i on its own pair's write and on the write of the pair
* beyond its outer neighbour (cell 2j-1 and 2j+2 are written by pair j): the selected pair writes
* the select it holds, its partner and both outer neighbours, so that a move of one tap, up or
* down, is made and broken on one write''')
for i in range(N):
    p = i // 2
    nb = p - 1 if i % 2 == 0 else p + 1
    wn = f'w{nb}' if 0 <= nb < P else 'vss'
    body.append(f'Xs{i} w{p} {wn} rst csel{i} sel{i} qs{i} qbs{i} vdd vss cr_sel')
body.append('* ---- token line: which edge a pair wrote on, carried to the fine line')
body.append(token_line())
body.append('''* ---- fine nodes: node k's cells are written on wc_k = ck_k AND the token as node k's clock
* took it''')
body.append(node_cells('tk'))
body.append('* ---- fine bank cells')
for n, k, d, q in FINE:
    body.append(f'Xf{n} wc{k} rst {d} {q} qb{n} vdd vss cr_fcell')
body.append('''* bank gate drivers (from q, through a minimum inverter): the 16-unit switches are 8 um of lvt
* gate (~11 fF): 1/2 um gives a ~50 ps edge at tt; 0.7/1.4 for the 8-unit bank, minimum below
''' + gate_drivers(lambda n, q: q) + '\n.ends code_reg\n')

# code_reg_load: what code_reg presents to the line, for benches that do not exercise it
body.append(wrap('.subckt code_reg_load ' + ports('b1_', P) + ' ck1 ck2 ck3 ck4 '
                 + ' '.join(f'fd{n}' for n, _, _, _ in DRIVERS) + ' '
                 + ' '.join(fb for _, _, fb, _ in DRIVERS) + ' pr1 pr2 pr3 pr4 vdd vss'))
body.append('''* code_reg as a load on the line, for the benches that measure the line as it stands in
* dll_core without exercising code_reg: the 32 pair captures on the tree's level-1 nodes and the
* four fine-node cells on ck1..ck4, whole, with the request and the token held at 0 (nothing
* writes, and their plate refresh pulses pr1..pr4 stay low), and code_reg's nine bank-gate drivers driven from the bench's fd inputs in place of
* the bank cells. The select cells, the token line and the bank cells hang on no line node.''')
body.append(pair_cells('vss'))
body.append(node_cells('vss'))
body.append(gate_drivers(lambda n, q: f'fd{n}') + '\n.ends code_reg_load\n')

out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, '..', 'code_reg.spice')
open(out, 'w').write(hdr + '\n'.join(body) + '\n')
