* fine_line: binary-weighted switched-MIM fine delay line, 6 bits (63 units), interpolating one coarse step
*
* Technique: the variable lumped-capacitor delay line of "Design and Characterization of CMOS
* High-Resolution Time-to-Digital Converters" (M. Mota, 2000), chapter 11.1 and 11.1.1: unit-sized
* capacitors in binary banks, connected by NMOS switches of high conductance; a bank ahead of the
* edge sets its delay, a bank behind it does not. Chapter 11.1 ("other considerations") also puts a
* leading section before the first adjustment point, so that the input's edge matters less, and
* treats the point after the last one like any other, for the symmetry of the line's timing: here
* an input stage before node 1 and a follower after node 4, so that the four nodes sit in identical
* surroundings.
*
* Path (every stage an inverter):
*   in -I0-> ib -R0-> r0 -D1-> n1 -R1-> r1 -D2-> n2 -R2-> r2 -D3-> n3 -R3-> r3 -D4-> n4 -R4-> out
*   D1..D4 drive the four interpolating nodes n1..n4; R0..R4 are one restorer size. Every node k
*   has the same surroundings: driver D_k of one size, driven by a restorer (R_{k-1}) that drives
*   one D-sized gate; on the node the same follower (R_k), clock inverter (K_k) and wire; R_k drives
*   one D-sized gate (R4: the spine root and a gate dummy that makes up the difference). So a unit
*   weighs the same on every node at every corner, and the bit-boundary steps (15 -> 16, 31 -> 32,
*   47 -> 48) are one LSB. Without the input stage, D1 took the tap tree's slow root edge and a
*   unit on n1 weighed 8 % more than on n3; without R4's dummy, n4's units weighed 10 % less
*   (sizing deck, tt).
*   Ten inversions: in -> out NON-inverting. n1..n4 all FALL on a rising edge at in (and ck1..ck4
*   RISE then), so every bank sits on a falling node for the rising edge that the loop locks.
* Banks (code bit -> node, units):  fb5a -> n1 (16), fb5b -> n2 (16), fb4 -> n3 (16),
*   fb3 -> n4 (8), fb2 -> n4 (4), fb1 -> n4 (2), fb0 -> n4 (1).  fb5a and fb5b together are code bit 5.
*   Calibration only (not part of the fine code): fbh -> n4 (1/2 unit), fbq -> n4 (1/4 unit); they
*   let the calibration find a crossing to a quarter of a fine step (architecture, section 4).
*   Gate high = switch on = bank on = more delay.
* Bank cell: node -- MIM (capm top plate, on the node) -- x -- nfet_01v8_lvt switch -- vss.
*   With the switch on the MIM is a full load (x held at vss, no threshold loss as with a pass gate
*   on the node side); with it off the node sees the MIM in series with the small load on x.
* Plate refresh (pr1..pr4, from code_reg's fine-node cells): an off bank's plate x floats and
*   keeps the charge it had when its switch opened. Opened while its node is low, x swings about
*   -0.1 .. +1.65 V with the node and stays there; opened while the node is high (at power-up, or
*   under a reset that meets a still clock), x starts 1.7 V lower, is pumped up on each fall until
*   the switch's channel conducts, and sits near -0.45 .. +1.2 V for microseconds, where the
*   bank's off load reads 0.8 ps more at tt (0.4 ps at ff) for two 16-unit banks (development
*   deck, fine line alone, 40 periods). A refresh device beside each switch of 8 units and more
*   grounds x for a pulse of 105 to 200 ps inside the node's low half (at ss it can reach the
*   node's rise: code_reg's header, pending plate_refresh_pulse_ss) on every write and, under
*   the logic's reset, every period: each off plate then sits at the level of a bank opened
*   while its node is low, whatever its history (the failure note "Fine line: an off bank's
*   bottom plate keeps the charge it had when its switch opened").
* Unit: cap_mim_m3_1 1.5 x 1.5 um: 2.0 fF/um2 * (1.5+0.15)^2 = 5.45 fF tt; 4.30 fF cap low (-21 %),
*   6.79 fF cap high (+25 %) (parameters_cap_{low,high}: ca and dw). Chosen against 2 x 2 um
*   (9.25 fF) to keep the drivers, and so power, 40 % smaller for the same 3 ps step.
* Switch: 0.5 um of nfet_01v8_lvt per unit, binary with the bank (0.5/1/2/4/8 um; the sub-unit
*   banks' 0.42 um, the kit's least):
*   ron 771 ohm*um (sizing table tt_gmid_nfet_01v8_lvt, vgs 1.8 V) -> 96 ohm for 16 units,
*   tau = 96 ohm * 87 fF = 8 ps, small against the driver (4.25 um nfet, ~200 ohm linear).
*   (0.75 and 1 um a unit gave no more span at ff: the switch's drain adds to x's off-state load.)
* Wiring: drawn (layout/fine_line.py); every bench simulates the extracted netlist (capacitance
*   only), which replaced the estimated loads of the schematic stage (0.5 fF per unit on each
*   plate x, 3 fF per node). Extracted (Magic, typical): per unit 0.43 fF from the node's met4
*   comb to the unit's met3 island (in parallel with the plate: it switches with it) and about
*   0.6 fF from x to the rest; 7.6 fF from each node to the rest (estimated: 3 fF). This schematic holds only the
*   devices, as LVS compares them.
* ck1..ck4: K_k, a 0.5/1 um inverter on each node, the same on all four; each drives one fine-node
*   cell of code_reg (a minimum inverter and a transmission gate's pfet, ~2.5 fF). ck_k RISES when
*   node k FALLS, i.e. once the rising edge at in has passed node k; node k then stays low for about
*   T/2. code_reg switches the banks of node k only in that low half (cap at 0 V on both sides of the
*   switch: no charge sharing into the node) after ck_k rises.
* Node stage = restorer + driver, 50 % to 50 % (node 1: from ib, R0 + D1). Rule (design review
*   R4): at most T/8 = 156 ps at ss, 800 MHz, full code.
* Sizes were set in the line as it stands (the fine line's sizing deck, benches/fine_sizing.py,
*   `make fine-sizing`: dll_path at tap 0, the tree's real root edge in, the spine and its leaves
*   out, code_reg's fine-node cells on ck1..ck4 and its bank-gate drivers on the banks; 800 MHz,
*   one period a code, the line bench's fine codes, each half of bit 5 alone). The driver width
*   trades the span at ff (at least 2.2 coarse steps, architecture section 4) against the node
*   stage at ss (T/8): at wp/wn 2.2, D 4.1 um read 2.38 coarse steps at ff and 158.2 ps at ss,
*   4.3 um 2.20 and 154.2 ps; 4.25 um at 2.3 keeps both edges' stages within T/8 and the span
*   above 2.2. Restorers skewed toward their pfet (2.5/8 and 2/8 um) gained 2 % of span per stage
*   delay but put the far leaf's falling edge 95 to 220 ps late at ss (a low phase near 0.40 T):
*   not used. Attempts and their figures: the failure note "fine_line: sizing for even
*   bit-boundary steps (three attempts)".
* Measured (schematic, 800 MHz; LSB = span / 63; banks in fb0's weight at fine 0):
*   sizing deck, `signoff sim build/fine_sizing.toml fine_sizing --corner C` on the tree of commit
*   fd050c8 (largest step T/200; the steps 15 -> 16, 31 -> 32, 47 -> 48 measured on both sides,
*   the others from the line bench's fine fit; node stage: the largest at fine 63, rising edge /
*   falling edge; offset: the far leaf's falling edge less its rising edge, code held):
*          LSB      span    coarse  span/    DNL 15->16 31->32 47->48  others  half    quarter
*                           step    coarse                             |DNL|   0 / 15  0 / 15
*   tt 800 3.00 ps  189 ps  62.0    3.05     -0.05  +0.08  +0.10       0.14    0.47 / 0.48  0.25 / 0.25
*   ss 800 4.57 ps  288 ps  82.3    3.50     -0.02  +0.00  +0.13       0.27    0.48 / 0.55  0.24 / 0.28
*   ff 800 1.72 ps  109 ps  48.2    2.25     -0.16  -0.04  +0.03       0.09    0.44 / 0.45  0.17 / 0.19
*          D_min     node stage     offset       unit weight n1 n2 n3 n4 (LSB)   CPU
*   tt     1.374 ns  110 / 114 ps   +3..+20 ps   0.992 0.992 0.992 0.995        353 s
*   ss     1.911 ns  154 / 154 ps   -11..+14 ps  0.993 0.992 0.991 0.992        352 s
*   ff     1.033 ns   71 /  81 ps   +9..+37 ps   0.993 0.989 0.994 1.004        406 s
*   (coarse step: the largest free tap step, ps; D_min: rx_out to the far leaf at (0, 0).)
*   At T/800 (same deck and commit; `fine_sizing.py run --step-div 800`, 1111 / 1120 s), ss / ff:
*   steps -0.04 / -0.02 / +0.14 and -0.05 / +0.00 / +0.04 LSB, span 3.51 / 2.28 coarse steps,
*   half 0.48 / 0.55 and 0.44 / 0.44, quarter 0.24 / 0.29 and 0.24 / 0.24, unit weights 0.993
*   0.991 0.990 0.992 and 0.997 0.995 0.995 0.998, node stage at ss 154 / 154 ps: at ff, T/200
*   scatters about 0.1 LSB on a step and 0.06 on a bank's ratio (0.1 ps).
*   Line bench, `signoff sim signoff/deskew.toml line --corner C` on commit fd050c8 (code_reg's
*   loads as in dll_core), tt / ss / ff: fine_boundary_dnl 0.15 / 0.15 / 0.08 LSB (fine_dnl_b4
*   +0.15 / +0.15 / -0.07, b5 +0.03 / +0.02 / +0.08), fine_other_dnl 0.17 / 0.30 / 0.12; fine_span
*   3.05 / 3.49 / 2.26 coarse steps; carry_step_min..max 0.38..0.83 / 0.92..1.29 / 0.67..1.01 fine
*   steps; D_min 1.375 / 1.911 / 1.033 ns; banks at fine 0 0.47 / 0.25, 0.48 / 0.23, 0.43 / 0.24,
*   at 15 0.49 / 0.24, 0.54 / 0.27, 0.44 / 0.26; CPU 406 / 415 / 413 s (line and model). (On
*   commit b6f6a3c the same bench read the ff banks at 15 as 0.38 / 0.14: it weighs them against
*   the first edge after a coarse move, which read 0.12 ps long in that run.)
*   With the plate refresh devices (the same bench, development run with --corner tt,ss,ff on
*   the tree of commit 1a0eec1 with the refresh added), tt / ss / ff: fine_boundary_dnl 0.15 /
*   0.14 / 0.11 LSB (b4 +0.15 / +0.14 / -0.11, b5 +0.02 / +0.01 / +0.06), fine_other_dnl 0.18 /
*   0.25 / 0.12; fine_span 3.04 / 3.48 / 2.25 coarse steps; carry_step_min..max 0.44..0.89 /
*   0.98..1.34 / 0.78..1.18 fine steps; D_min 1.376 / 1.912 / 1.033 ns; CPU 175 / 182 / 202 s.
*   Against the old netlist (commit 660acb8's) in the same deck at tt (code_reg of commit 6b8cd0c
*   in both): 31 -> 32 +1.74 LSB, 15 -> 16 +1.08, 47 -> 48 +1.16, D_min 1.334 ns against 1.379 on
*   commit b6f6a3c. D_min is 45 ps longer: the fine line at fine 0 takes 322 ps against 255 (the
*   input stage, R4 loaded like a restorer), the tree 634 ps against 660 (I0's 7 fF in place of
*   D1's 18 fF), the spine 423 against 418 (R4's edge into its root).
* MOSFETs: 10 path inverters + 4 ck inverters + 2 dummy gates + 9 switches + 4 plate refresh = 43.

.subckt fine_line in out fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 vdd vss

* ---- input stage: I0 then R0, so that D1 takes a restorer's edge like D2..D4 ----
* I0: 1.5/3.3 um, ~7 fF on the tree's root NAND2 (D1's 18 fF was its load before: the tree now
* runs 26 ps faster, tt); drives only R0's gate. 2.5/5.5 um gave the same D_min and weights,
* 1.0/2.2 um 8 ps more D_min.
XI0p ib in vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XI0n ib in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* R0: the restorer size, loaded by D1 as R1..R3 are by D2..D4
XR0p r0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR0n r0 ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- node 1: bank fb5a (16 units) ----
* D1..D4: 4.25/9.78 um, wp/wn 2.3 (sizing table tt_invbalance: 2.38 balanced; the rising-edge
* weight on a falling node is set by the nfet, the pfet sets the node's rise on the falling edge):
* at 2.2 the node stage of the falling edge took 159.0 ps at ss, full code (over T/8), at 2.4 that
* of the rising edge 156.7 ps; ~3 ps per 5.45 fF unit at tt with ~45 fF fixed load
XD1p n1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=9.78 l=0.15 ad=2.836 as=2.836 pd=20.14 ps=20.14
XD1n n1 r0 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.233 as=1.233 pd=9.08 ps=9.08
XCA1 n1 x5a sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XS5a x5a fb5a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* plate refresh (code_reg's pr1, a 105-200 ps pulse while n1 is low on every write and every reset
* period): grounds an off bank's plate x at the level the bank has when it opens while its
* node is low. 0.5 um lvt, 1/16 of the switch (x's load grows as it would with 0.53 um a unit:
* +0.1 ps a 16-unit bank at tt); ~1.5 kohm into the bank's ~100 fF: 60-75 % of a start-up
* offset per pulse (development deck, tt / ff)
XQ5a x5a pr1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* R1..R4: 3.5/7.7 um restorers, ~15 fF on the node, each drives one D-sized gate (~19 fF) with a
* sharp edge (3.0/6.6 and 4.0/8.8 um read the same span per stage delay at ss)
XR1p r1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR1n r1 n1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* K1..K4: 0.5/1 um (1.9 fF on the node) into one fine-node cell of code_reg (~2.5 fF)
XK1p ck1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1n ck1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- node 2: bank fb5b (16 units) ----
XD2p n2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.78 l=0.15 ad=2.836 as=2.836 pd=20.14 ps=20.14
XD2n n2 r1 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.233 as=1.233 pd=9.08 ps=9.08
XCA2 n2 x5b sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XS5b x5b fb5b vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ5b x5b pr2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR2p r2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR2n r2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XK2p ck2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2n ck2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- node 3: bank fb4 (16 units) ----
XD3p n3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.78 l=0.15 ad=2.836 as=2.836 pd=20.14 ps=20.14
XD3n n3 r2 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.233 as=1.233 pd=9.08 ps=9.08
XCA3 n3 x4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16
XS4 x4 fb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4 x4 pr3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XR3p r3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR3n r3 n3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XK3p ck3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3n ck3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- node 4: banks fb3 (8), fb2 (4), fb1 (2), fb0 (1) ----
XD4p n4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.78 l=0.15 ad=2.836 as=2.836 pd=20.14 ps=20.14
XD4n n4 r3 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=0.15 ad=1.233 as=1.233 pd=9.08 ps=9.08
XCA3b n4 x3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XS3 x3 fb3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* plate refresh as on nodes 1..3, at the kit's least width (1/9.5 of the switch); the banks below
* have none: their plates' start-up offset weighs under 0.1 ps (4 units and less)
XQ3 x3 pr4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA2b n4 x2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XS2 x2 fb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCA1b n4 x1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XS1 x1 fb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA0b n4 x0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1
XS0 x0 fb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Sub-unit banks (calibration only). capm is at least 1.0 um wide (kit DRC capm.1) and a plate of
* w gives ca*(w + dw)^2, dw 0.15 um at tt: the least plate, 1.0 x 1.0 um, holds 2.65 fF tt, 0.49 of
* a unit (0.46 at cap low, 0.51 at cap high: dw does not scale with the plate), so a quarter cannot
* be one plate. Both banks use that least plate. Their off-state load (~1.3 fF) is node 4's alone:
* copies of both banks, held off, on nodes 1..3 moved no unit weight beyond the deck's scatter
* (0.3 %) and cost 2.1 ps of node stage at ss and 4 ps of D_min at tt (sizing deck).
* fbh: one 1.0 x 1.0 um plate.
XCAhb n4 xh sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* switch 0.42/0.3 um: the kit's least nfet_01v8_lvt width (the unit's 0.5 um scaled would be
* 0.25 um), at twice the length so that its RC matches the unit's (sizing table
* tt_gmid_nfet_01v8_lvt: 1426 ohm*um at L 0.3 -> 3.4 kohm * 2.65 fF = 9 ps; the unit 8-9 ps). At
* L 0.15 (5 ps) it weighed 0.52 / 0.56 / 0.47 of fb0 at fine 0 and 0.48 / 0.61 / 0.48 at fine 15
* (tt / ss / ff, sizing deck): over 0.6 at ss, where the slow corner's RC favoured it most.
XSh xh fbh vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fbq: two least plates in series from n4 to vss, the switch across the lower one: on, the upper
* plate is a whole half-unit load; off, the pair in series is half of that, so the switch moves
* about a quarter unit (C - C/2), and equal plates keep the ratio to the half bank at every cap
* corner. The lower plate's bottom plate is on vss and its top plate on xq, so xq keeps a DC path
* through the switch's drain (no floating node between plates), like every other bank.
XCAqb n4 xq sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
XCAqs xq vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* switch as fbh's (kit least width); it shorts the lower plate: 1.8 kohm * 2.6 fF = 5 ps
XSq xq fbq vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* R4: the restorer size; it drives the spine root (clkbuf_8: 2 x 0.42 um nfet + 2 x 1 um pfet of
* gate) and the gate dummy below, one D-sized gate in all, as R1..R3 drive D2..D4
XR4p out n4 vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR4n out n4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XK4p ck4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4n ck4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gate dummy: D's 4.25 + 9.78 um of gate less the root's 2.84 um, as MOS capacitors (drain, source
* and body on their rail): 3.39/7.8 um. Without it n4's units weighed 10 % less than n3's (tt)
XYn vss out vss vss sky130_fd_pr__nfet_01v8 w=3.39 l=0.15 ad=0.983 as=0.983 pd=7.36 ps=7.36
XYp vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18

.ends fine_line
