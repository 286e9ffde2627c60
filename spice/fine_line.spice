* fine_line: binary-weighted switched-MIM fine delay line, 6 bits (63 units), interpolating one coarse step
*
* Ports: in (the tap tree's output) -> out (the spine root), non-inverting (ten inverters).
*   fb0..fb4 fb5a fb5b  the fine code's bank gates (fb5a and fb5b together are code bit 5)
*   fbh fbq             the calibration's half- and quarter-unit banks (not in the fine code)
*   ck1..ck4            node clocks to code_reg: ck_k rises when node k falls, once the rising
*                       edge at in has passed node k; code_reg switches node k's banks in the
*                       low half that follows (0 V on both sides of the switch: no charge sharing)
*   pr1..pr4            plate refresh pulses from code_reg, inside node k's low half
*   vdd vss
* Path: in -I0-> ib -R0-> r0 -D1-> n1 -R1-> r1 -D2-> n2 -R2-> r2 -D3-> n3 -R3-> r3 -D4-> n4 -R4-> out
*   n1..n4 fall on a rising edge at in: every bank sits on a falling node for the edge the loop
*   locks. Every node has the same surroundings (a driver of one size, driven by a restorer that
*   drives one driver-sized gate; the same follower, clock inverter and wire), so a unit weighs
*   the same on every node at every corner and the steps 15 -> 16, 31 -> 32, 47 -> 48 are one LSB.
* Banks: fb5a -> n1 (16 units), fb5b -> n2 (16), fb4 -> n3 (16), fb3 fb2 fb1 fb0 -> n4 (8 4 2 1),
*   fbh -> n4 (1/2), fbq -> n4 (1/4). Gate high = switch on = bank on = more delay.
*   Bank cell: node -- MIM (capm top plate on the node) -- x -- nfet_01v8_lvt switch -- vss; on,
*   the MIM is a full load (x at vss, no threshold loss as with a pass gate on the node side);
*   off, the node sees the MIM in series with the small load on x.
* Technique: the variable lumped-capacitor delay line of "Design and Characterization of CMOS
*   High-Resolution Time-to-Digital Converters" (M. Mota, 2000), chapter 11.1, with a leading
*   stage before the first node and a follower after the last. Its design: design document,
*   Blocks (fine_line); measured figures and their runs: block history, fine_line.
* Drawn by layout/fine_line.py; every bench simulates the extracted netlist (capacitance only),
*   so this file holds only the devices, as LVS compares them.
* MOSFETs: 10 path inverters + 4 ck inverters + 2 dummy gates + 9 switches + 4 plate refresh = 43.

.subckt fine_line in out fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 vdd vss

* ---- input stage: I0 then R0, so that D1 takes a restorer's edge like D2..D4 (driven by the
* tree's slow root edge, a unit on n1 weighed 8 % more than on n3, tt) ----
* I0: 1.5/3.3 um, ~7 fF on the tree's root NAND2 (D1's 18 fF was its load before: the tree now
* runs 26 ps faster, tt); drives only R0's gate. 2.5/5.5 um gave the same D_min and weights,
* 1.0/2.2 um 8 ps more D_min.
XI0p ib in vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XI0n ib in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* R0: the restorer size, loaded by D1 as R1..R3 are by D2..D4
XR0p r0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98
XR0n r0 ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- node 1: bank fb5a (16 units) ----
* Banks (XCA*, XS* on every node): unit cap_mim_m3_1 1.5 x 1.5 um, 2.0 fF/um2 * (1.5 + 0.15)^2 =
* 5.45 fF tt (4.30 cap low, 6.79 cap high); against 2 x 2 um (9.25 fF) it keeps the drivers, and
* so power, 40 % smaller for the same 3 ps step. Switch 0.5 um of nfet_01v8_lvt a unit, binary
* with the bank: 771 ohm*um (sizing table tt_gmid_nfet_01v8_lvt, vgs 1.8 V) -> 96 ohm for 16
* units, 96 ohm * 87 fF = 8 ps, small against the driver's ~200 ohm; 0.75 and 1 um a unit gave
* no more span at ff (the switch's drain adds to x's off-state load).
* D1..D4: 4.25/9.78 um. The width trades the span at ff (at least 2.2 coarse steps, for the
* calibration) against the node stage, restorer + driver, at ss (at most T/8 = 156 ps at
* 800 MHz, full code: design review R4). wp/wn 2.3 (sizing table tt_invbalance: 2.38 balanced;
* the rising-edge weight on a falling node is set by the nfet, the pfet sets the node's rise on
* the falling edge):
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
* sharp edge (3.0/6.6 and 4.0/8.8 um read the same span per stage delay at ss; skewed toward the
* pfet they put the far leaf's falling edge 95 to 220 ps late at ss)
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
