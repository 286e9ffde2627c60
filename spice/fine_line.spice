* fine_line: binary-weighted switched-MIM fine delay line, 6 bits (63 units), interpolating one coarse step
*
* Technique: the variable lumped-capacitor delay line of "Design and Characterization of CMOS
* High-Resolution Time-to-Digital Converters" (M. Mota, 2000), chapter 11.1 and 11.1.1: unit-sized
* capacitors in binary banks, connected by NMOS switches of high conductance; a bank ahead of the
* edge sets its delay, a bank behind it does not.
*
* Path (every stage an inverter):
*   in -D1-> n1 -R1-> r1 -D2-> n2 -R2-> r2 -D3-> n3 -R3-> r3 -D4-> n4 -O1-> out
*   D1..D4 drive the four interpolating nodes n1..n4; R1..R3 restore the edge between nodes so that
*   the weight of one node's bank does not depend on the code of the node before it (without them the
*   LSB weight on n4 moved 30 % with the fb4 bank, and the fb4 weight with the bit-5 banks).
*   Eight inversions: in -> out NON-inverting. n1..n4 all FALL on a rising edge at in, so every bank
*   sits on a falling node for the rising edge that the loop locks, and the bank ratios track over
*   corners (with n1 rising and n2..n4 falling the bit-5 weight moved -4.5/+6 % between ff and ss).
* Banks (code bit -> node, units):  fb5a -> n1 (16), fb5b -> n2 (16), fb4 -> n3 (16),
*   fb3 -> n4 (8), fb2 -> n4 (4), fb1 -> n4 (2), fb0 -> n4 (1).  fb5a and fb5b together are code bit 5.
*   Calibration only (not part of the fine code): fbh -> n4 (1/2 unit), fbq -> n4 (1/4 unit); they
*   let the calibration find a crossing to a quarter of a fine step (architecture, section 4).
*   Gate high = switch on = bank on = more delay.
* Bank cell: node -- MIM (capm top plate, on the node) -- x -- nfet_01v8_lvt switch -- vss.
*   With the switch on the MIM is a full load (x held at vss, no threshold loss as with a pass gate
*   on the node side); with it off the node sees the MIM in series with the small load on x.
* Unit: cap_mim_m3_1 1.5 x 1.5 um: 2.0 fF/um2 * (1.5+0.15)^2 = 5.45 fF tt; 4.30 fF cap low (-21 %),
*   6.79 fF cap high (+25 %) (parameters_cap_{low,high}: ca and dw). Chosen against 2 x 2 um
*   (9.25 fF) to keep the drivers, and so power, 40 % smaller for the same 3 ps step.
* Switch: 0.5 um of nfet_01v8_lvt per unit, binary with the bank (0.5/1/2/4/8 um; the sub-unit
*   banks' 0.42 um, the kit's least):
*   ron 771 ohm*um (sizing table tt_gmid_nfet_01v8_lvt, vgs 1.8 V) -> 96 ohm for 16 units,
*   tau = 96 ohm * 87 fF = 8 ps, small against the driver (4.4 um nfet, ~190 ohm linear, ~450 ohm
*   effective over the edge).
* Estimated loads (plain capacitors, scaled by the kit's field-oxide factor sw_fox_cap like
*   spice/wires.spice):
*   - bottom plate (met3) + strap to the switch drain: 0.5 fF per unit on x (magic sky130A met3 over
*     substrate 12.37 aF/um2, 40.99 aF/um: ~0.08 fF area + ~0.1 fF edge per unit at 2.5 um pitch,
*     ~0.3 fF met3/via strap to the switch);
*   - top-plate strap (met4, ~30 um) and driver drain wiring: 3 fF per node.
* ck1..ck4: an inverter on each node (1/2 um on n1..n3; 1.5/3 um on n4, which clocks six cells).
*   ck_k RISES when node k FALLS, i.e. once the rising edge at in has passed node k; node k then stays
*   low for about T/2. code_reg switches the banks of node k only in that low half (cap at 0 V on
*   both sides of the switch: no charge sharing into the node) after ck_k rises.
* Sizes were set from ngspice code sweeps of this line (driven by two clkbuf_4 from a 60 ps source,
*   loaded by a clkbuf_16 input) so that the per-unit weight of every bank is equal, measured at the
*   load buffer's output; driver widths differ because the nodes' downstream slew effects differ.
* Measured (schematic; ngspice code sweep 0..63, continuous clock, rising edges, delay from in to
*   the output of a clkbuf_16 load, which stands for the next block's input slew):
*            step    span    DNL (LSB)     min step  code-0 in->out  largest node stage at code 63
*   tt 800   2.92    184 ps  -0.14/+0.59   2.51 ps   251 ps          109 ps
*   ss 800   4.42    278 ps  -0.24/+0.78   3.34 ps   331 ps          154 ps (limit T/8 = 156 ps)
*   ff 800   1.70    107 ps  -0.31/+0.05   1.17 ps   176 ps           71 ps
*   600 MHz gave the same tables within 0.1 ps (every node settles rail to rail within T/2).
*   Against the coarse step (coarse_line, same corners: 70 / 91 / 55 ps) the span is 2.64 / 3.07 /
*   1.96 steps: below the 2.2 planned at cap low (ff); see the failure note on the fine span.
* MOSFETs: 8 path inverters + 4 ck inverters + 9 switches = 33.
* Node stage = restorer + driver (n1: driver only), 50 % to 50 %.
* Sub-unit banks (fbh, fbq) and K4: sized in a one-off deck not kept in the tree (schematic; this
*   line driven by two clkbuf_4 from a 60 ps source, the spine with its leaf loads and the far
*   leaf's feeder on out, code_reg's fine cells on ck1..ck4 and its bank-gate drivers on the gates;
*   800 MHz, the kit's corners as signoff sets them; weights from in to the far leaf, in LSB = the
*   weight of fb0 at fine code 0). The line bench measures them in the line as it stands in
*   dll_core; its runs on this netlist (schematic, `signoff sim` of bench line, one corner each,
*   on the tree of commit ace59cb with these banks), in LSB of fb0 at code 0:
*            LSB      half   quarter   half at 15   quarter at 15   (targets 0.5 +-0.1, 0.25 +-0.07)
*   tt 800   2.44 ps  0.54   0.25      0.54         0.27
*   ss 800   3.42 ps  0.57   0.24      0.62         0.28
*   ff 800   1.46 ps  0.53   0.27      0.52         0.25
*   (An earlier plan of the bench, with fb0's weight from its diagonal and no edge at fine 1 before
*   the code-15 edges, read the same weights at code 0 within 0.01 ps, but at ff 0.06 / 0.09 ps
*   less for half / quarter at code 15: the edges' history moves them that much there.)
*   The same runs read the largest fine DNL 1.68 / 1.48 / 1.74 (step 31 -> 32), against 1.59 /
*   1.39 / 1.61 in the sign-off run on commit 298bd74: the wider K4 loads n4 (in the sizing deck
*   at ff, K4 at 1/2 um left step 31 -> 32 as it was, at 1.5/3 um it grew by 0.05 LSB); the
*   banks' own off-state loads did not move it.

.subckt fine_line in out fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq ck1 ck2 ck3 ck4 vdd vss

* ---- node 1: bank fb5a (16 units) ----
* D1: 4.4/9.7 um, wp/wn 2.2 (sizing table tt_invbalance: 2.38 balanced; rising-edge weight on a
* falling node is set by the nfet); step 2.9-3.0 ps per 5.45 fF unit at tt with ~45 fF fixed load
XD1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=9.7 l=0.15 ad=2.813 as=2.813 pd=19.98 ps=19.98
XD1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XCA1 n1 x5a sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XS5a x5a fb5a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cbp5a x5a vss {16*0.5e-15*sw_fox_cap}
Cw1 n1 vss {3e-15*sw_fox_cap}
* R1: 3.5/7.7 um restorer, ~13 fF on the node, drives D2's ~19 fF gate with a sharp edge
XR1p r1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR1n r1 n1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* CK1: 1/2 um inverter (3.7 fF on the node, the same on n1..n3), drives code_reg's bank cell
* (its write stacks, ~15 fF) directly; ck4 drives six cells (~90 fF) from a 1.5/3 um K4
XK1p ck1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1n ck1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- node 2: bank fb5b (16 units) ----
* D2: same as D1 (same node load; its input is a restored edge from R1)
XD2p n2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.7 l=0.15 ad=2.813 as=2.813 pd=19.98 ps=19.98
XD2n n2 r1 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
XCA2 n2 x5b sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XS5b x5b fb5b vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cbp5b x5b vss {16*0.5e-15*sw_fox_cap}
Cw2 n2 vss {3e-15*sw_fox_cap}
XR2p r2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR2n r2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XK2p ck2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2n ck2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- node 3: bank fb4 (16 units) ----
* D3: 4.25/9.35 um, 3 % weaker than D1/D2: n3's slow edge has less downstream slew effect than n1's
* (measured per-unit weights equal within 2 %)
XD3p n3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.35 l=0.15 ad=2.7115 as=2.7115 pd=19.28 ps=19.28
XD3n n3 r2 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
XCA3 n3 x4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XS4 x4 fb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cbp4 x4 vss {16*0.5e-15*sw_fox_cap}
Cw3 n3 vss {3e-15*sw_fox_cap}
XR3p r3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR3n r3 n3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XK3p ck3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3n ck3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- node 4: banks fb3 (8), fb2 (4), fb1 (2), fb0 (1) ----
* D4: 4.1/9.0 um, 7 % weaker than D1/D2: O1 drives only the next block, so n4's slow edge costs less
* downstream than n1..n3's; at 3.9/8.6 the LSB weight matched at tt (2.98 vs 2.92-2.94 ps) and ss,
* but ran 9 % heavy at ff, making the 15->16, 31->32 and 47->48 steps negative there; 4.1 centres
* the LSB weight between the corners (-2 % tt/ss, about +5 % ff)
XD4p n4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XD4n n4 r3 vss vss sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 ad=1.189 as=1.189 pd=8.78 ps=8.78
XCA3b n4 x3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XS3 x3 fb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cbp3 x3 vss {8*0.5e-15*sw_fox_cap}
XCA2b n4 x2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XS2 x2 fb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbp2 x2 vss {4*0.5e-15*sw_fox_cap}
XCA1b n4 x1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XS1 x1 fb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbp1 x1 vss {2*0.5e-15*sw_fox_cap}
XCA0b n4 x0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1
XS0 x0 fb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cbp0 x0 vss {1*0.5e-15*sw_fox_cap}
* Sub-unit banks (calibration only). capm is at least 1.0 um wide (kit DRC capm.1) and a plate of
* w gives ca*(w + dw)^2, dw 0.15 um at tt: the least plate, 1.0 x 1.0 um, holds 2.65 fF tt, 0.49 of
* a unit (0.46 at cap low, 0.51 at cap high: dw does not scale with the plate), so a quarter cannot
* be one plate. Both banks use that least plate.
* fbh: one 1.0 x 1.0 um plate. It weighs a little more than half the one-unit bank (line bench,
* header: 0.54 / 0.57 / 0.53 LSB at tt / ss / ff): its switch is stronger for its plate than the
* unit's. With 1.02 um plates the sizing deck read 0.55 / 0.59 / 0.52 (1.0 um: 0.53 / 0.57 / 0.50),
* too near 0.6 at ss.
XCAhb n4 xh sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* switch 0.42 um, the kit's least nfet_01v8_lvt (the unit's 0.5 um scaled would be 0.25 um):
* 1.8 kohm * 2.6 fF = 5 ps, against the unit's 8 ps
XSh xh fbh vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bottom plate: the per-unit estimate at half a unit
Cbph xh vss {0.5*0.5e-15*sw_fox_cap}
* fbq: two least plates in series from n4 to vss, the switch across the lower one: on, the upper
* plate is a whole half-unit load; off, the pair in series is half of that, so the switch moves
* about a quarter unit (C - C/2), and equal plates keep the ratio to the half bank at every cap
* corner. The lower plate's bottom plate is on vss and its top plate on xq, so xq keeps a DC path
* through the switch's drain (no floating node between plates), like every other bank.
* Line bench (header): 0.25 / 0.24 / 0.27 LSB at tt / ss / ff.
XCAqb n4 xq sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
XCAqs xq vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* switch as fbh's (kit least width); it shorts the lower plate: 1.8 kohm * 2.6 fF = 5 ps
XSq xq fbq vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bottom plate of the upper plate, on xq: the per-unit estimate at half a unit
Cbpq xq vss {0.5*0.5e-15*sw_fox_cap}
Cw4 n4 vss {3e-15*sw_fox_cap}
* O1: output inverter, same size as the restorers (n4 loaded like n1..n3); drives the spine root
* (clkbuf_8, 3.9 fF) and its short wire with a ~40 ps edge at tt
XO1p out n4 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XO1n out n4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* K4: 1.5/3 um, not K1's 1/2: ck4 clocks six code_reg cells (bits 3..0, half, quarter; ~90 fF).
* At 1/2 um the two sub-unit cells put ck4's rise 43 ps (tt) / 47 ps (ss) later after n4 falls,
* eating that much of the bank-write margin that code_reg's cell bench measured with four; at 1.5/3
* it rises as it did with four at 1/2 (125 ps after n4 falls at ss; sizing deck, header). Cost:
* +1.9 fF fixed on n4, +1.5 ps on every code at ss, the bank weights unchanged.
XK4p ck4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XK4n ck4 n4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends fine_line
