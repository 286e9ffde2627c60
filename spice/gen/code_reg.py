#!/usr/bin/env python3
"""Writes spice/code_reg.spice: the header and cell subcircuits from code_reg_header.txt, then the
64 coarse select cells and 9 fine bank cells, whose per-bit lines differ only in their index.
Run: python3 spice/gen/code_reg.py (or make netlists)."""
N=64
def ports(p,n): return ' '.join(f'{p}{i}' for i in range(n))
def wrap(words, lead='+ ', width=96):
    out=[];line=''
    for w in words.split():
        if len(line)+len(w)+1>width: out.append(line); line=''
        line+=(' ' if line else '')+w
    out.append(line)
    return '\n'.join([out[0]]+[lead+l for l in out[1:]])
import os
HERE = os.path.dirname(os.path.abspath(__file__))
hdr = open(os.path.join(HERE, 'code_reg_header.txt')).read()
# The nine fine bank cells: (name, clock, data input suffix, latch output). Node k's cells are
# clocked by ck_k; bit 5 has a cell on each of nodes 1 and 2; bits 3..0 and the calibration's half-
# and quarter-unit banks (inputs fch, fcq), all on node 4, share ck4.
FINE = [('5a', 'ck1', 5, 'q5a'), ('5b', 'ck2', 5, 'q5b'), ('4', 'ck3', 4, 'q4'), ('3', 'ck4', 3, 'q3f'),
        ('2', 'ck4', 2, 'q2f'), ('1', 'ck4', 1, 'q1f'), ('0', 'ck4', 0, 'q0f'),
        ('h', 'ck4', 'h', 'qhf'), ('q', 'ck4', 'q', 'qqf')]
# Bank-gate drivers: (bank, latch output, gate, driver). The 16-unit switches are 8 um of lvt gate
# (~11 fF): cr_fout (1/2 um) gives a ~50 ps edge at tt; cr_fout07 for the 8-unit bank, minimum below
# (the sub-unit banks' switches are 0.42 um, like the one-unit bank's 0.5 um).
DRIVERS = [('5a', 'q5a', 'fb5a', 'cr_fout'), ('5b', 'q5b', 'fb5b', 'cr_fout'), ('4', 'q4', 'fb4', 'cr_fout'),
           ('3', 'q3f', 'fb3', 'cr_fout07'), ('2', 'q2f', 'fb2', 'cr_fout04'), ('1', 'q1f', 'fb1', 'cr_fout04'),
           ('0', 'q0f', 'fb0', 'cr_fout04'), ('h', 'qhf', 'fbh', 'cr_fout04'), ('q', 'qqf', 'fbq', 'cr_fout04')]
def gate_drivers(src):
    """The nine bank-gate drivers, each fed from src(bank, latch output)."""
    return '\n'.join(f'Xd{n} {src(n, q)} {fb} vdd vss {cell}' for n, q, fb, cell in DRIVERS)
def fine_cells(pulse, data):
    """Clock cells, then latches, of the nine fine banks, with update pulse `pulse` and the
    data net of input b (0..5, h, q) given by data(b)."""
    clk = [f'Xf{n} {ck} kb{n} gf{n} {pulse} vdd vss cr_fclk' for n, ck, _, _ in FINE]
    lat = [f'Xl{n} {ck} gf{n} {data(b)} {q} qb{n} vdd vss cr_flat' for n, ck, b, q in FINE]
    return '\n'.join(clk + lat)
body=[]
body.append(wrap('.subckt code_reg '+ports('csel',N)+' fc0 fc1 fc2 fc3 fc4 fc5 fch fcq upd '+ports('tap',N)+
    ' ck1 ck2 ck3 ck4 '+ports('sel',N)+' fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq vdd vss'))
body.append('''
* ---- update pulse: updp = 1 for exactly two reference periods, starting on the first tap0 fall
* after upd rises (three kit flops on tap0's falling edge; updp = q1 AND NOT q3). It ends 2..3
* periods after upd rises, 1..2 periods before the rising edge where upd falls and the codes
* change (upd is high for 4 periods), and a cell's write ends at most half a period after it.
* tap0 carries the same code_reg load as every other tap: one minimum inverter (here it clocks the
* flops).
Xk0 tap0 tb0 vdd vss cr_inv
Xq1 tb0 upd vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xq2 tb0 q1 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
Xq3 tb0 q2 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
Xpa q3 q1 vss vss vdd vdd updp0 sky130_fd_sc_hd__and2b_1
* clkbuf_16 drives the 73 transmission gates and, through the open ones (cells whose clock is
* low, about half), their g nodes (two 3.5 um stack gates, ~9 fF each): ~310 fF, plus the
* ~400 um line along the register (met1 estimate 0.08 fF/um: 32 fF). Its edge sets each cell's
* capture aperture: if updp is still rising when a cell's clock rises, g is caught part-way and
* the write is weak and late (with a buf_4 here, a 600 ps edge, 2 of 8 phases wrote late at ss).
Xpb updp0 vss vss vdd vdd updp sky130_fd_sc_hd__clkbuf_16
Cupdp updp vss {32e-15*sw_fox_cap}
''')
body.append('* ---- coarse bits: bit i is clocked by tap(i+1), so its select moves at t(i) + dc + t_write,')
body.append('* never before the window [t(i)+dc, t(i)+T/2-dc] opens; bit 63 uses tap63 delayed by two')
body.append('* inverters (a stand-in for tap64: 2 inverter delays + t_write > dc at every corner)')
for i in range(N):
    t = f'tap{i+1}' if i<N-1 else 'tap64'
    if i==N-1:
        body.append('Xt64 tb63 tap64 vdd vss cr_inv')
    body.append(f'Xc{i+1 if i<N-1 else 64} {t} tb{i+1 if i<N-1 else 64} tl{i+1 if i<N-1 else 64} g{i} updp vdd vss cr_clk')
    body.append(f'Xb{i} tl{i+1 if i<N-1 else 64} g{i} csel{i} sel{i} sb{i} vdd vss cr_lat')
body.append('''
* ---- fine banks: the cells of node k are clocked by ck_k, which rises once the rising edge has
* passed node k; node k then stays low for ~T/2 and the bank switches with 0 V on both plates'
* sides (no charge sharing). One clock cell per bank (ck4 clocks six: bits 3..0 and the half- and
* quarter-unit banks, fch and fcq, which only the calibration sets); fc5 drives both halves of bit 5.'''
    + '\n' + fine_cells('updp', lambda b: f'fc{b}'))
body.append('''* bank gate drivers (from q, through a minimum inverter): the 16-unit switches are 8 um of lvt
* gate (~11 fF): 1/2 um gives a ~50 ps edge at tt; 0.7/1.4 for the 8-unit bank, minimum below
''' + gate_drivers(lambda n, q: q) + '\n.ends code_reg\n')
# code_reg_load: what code_reg presents to the line, for benches that do not test its function
body.append(wrap('.subckt code_reg_load '+ports('tap',N)+' ck1 ck2 ck3 ck4 '
                 + ' '.join(f'fd{n}' for n, _, _, _ in FINE) + ' '
                 + ' '.join(fb for _, _, fb, _ in DRIVERS) + ' vdd vss'))
body.append('''* code_reg's input stage as a load on the line, for the benches that measure the line as it
* stands in dll_core without exercising code_reg: each tap's clock cell (cr_clk, whose first inverter
* is the tap's whole load) with the gates it drives (the two 3.5 um stack devices on tl and on g of
* cr_lat, as nfet gates), tap0's inverter with the three update-pulse flops on its output, and
* the nine fine cells (cr_fclk and cr_flat) whole, since ck_k drives their stacks directly; and
* code_reg's nine bank-gate drivers, driven from the bench's fd inputs in place of the latches
* (a bank weighs less behind these small drivers than behind a kit buffer: its switch's gate
* follows its node through the overlap capacitance).
* The update pulse and the codes are held at 0: no cell writes. 768 MOSFETs against code_reg's 1456:
* ngspice's set-up grows faster than the device count (the kit gives every MOSFET its own model
* cards), and the table deck of the loop bench is mostly set-up.
Xk0 tap0 tb0 vdd vss cr_inv
Xq1 tb0 vss vss vss vdd vdd lq1 sky130_fd_sc_hd__dfxtp_1
Xq2 tb0 vss vss vss vdd vdd lq2 sky130_fd_sc_hd__dfxtp_1
Xq3 tb0 vss vss vss vdd vdd lq3 sky130_fd_sc_hd__dfxtp_1''')
for i in range(N):
    k = i+1 if i<N-1 else 64
    t = f'tap{i+1}' if i<N-1 else 'tap64'
    if i==N-1:
        body.append('Xt64 tb63 tap64 vdd vss cr_inv')
    body.append(f'Xc{k} {t} tb{k} tl{k} g{i} vss vdd vss cr_clk')
    body.append(f'XL{k} ls{k} tl{k} vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58')
    body.append(f'XG{k} ls{k} g{i} vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58')
body.append(fine_cells('vss', lambda b: 'vss') + '\n' + gate_drivers(lambda n, q: f'fd{n}')
            + '\n.ends code_reg_load\n')
import sys
open(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, '..', 'code_reg.spice'), 'w').write(hdr + '\n'.join(body) + '\n')
