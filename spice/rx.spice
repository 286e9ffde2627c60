* rx: clock receiver, CMOS inverters, driven through 50 ohm with 60 ps edges
*
* in (pad node behind the 50 ohm source, which is in the top/bench) -> inverter A -> inverter B
* -> clkbuf_16 -> 125 um stub replica -> out (rx_out). Non-inverting: two inverters and the
* non-inverting kit clkbuf_16, so a rising edge at in gives a rising edge at out.
* Design review R1: the last stage is the spine's leaf buffer cell (sky130_fd_sc_hd__clkbuf_16)
* and out carries the leaf's load, so that the two detector feeders see the same edge.
*
* Load arithmetic (tt; MIM 2.0 fF/um2, kit wire estimates of spice/wires.spice):
*   far leaf:  clkbuf_16 -> wire_stub (125 um met4, 11.3 fF, 2.9 ohm) -> leaf3 node
*              with 100 fF core load + one feed input (its first stage, ~10 fF)     = 121 fF
*   rx_out:    clkbuf_16 -> wire_stub (the same wire) -> out node with
*              replica MIM 94.9 fF + coarse_line input 3.2 fF (cell 0, measured as charge/vdd
*              over a full edge at tt) + div8 input 1.9 fF (its 0.5/1.0 input inverter, scaled from
*              the cell-0 figure) + one feed input ~10 fF                          = 121 fF
*   replica  = 100 - 3.2 - 1.9 = 94.9 fF -> cap_mim_m3_1 6.89 x 6.89 um (47.5 um2)
* (The feed input was 3.9 fF, a kit clkbuf_8, when the replica was sized: it is the same on both
* sides, so the balance holds; the feeder's header gives its input stage.)
* The replica MIM, like the top's 100 fF leaf MIMs, moves with the cap corner (+11.5 / -11 %).
* Its bottom plate (c1, met3) is on vss, so its capacitance to substrate is shorted out and adds
* no load to out; the top plate's fringe to neighbours (est. < 1 fF) is neglected.
* The short local route from out to the line, divider and feeder inputs (est. < 20 um) is not
* counted separately. Kit cells: sky130_fd_sc_hd (.include its spice netlist); wire loads:
* spice/wires.spice (.include it). MOSFETs: 4 + 40 (clkbuf_16) = 44.

.subckt rx in out vdd vss
* inverter A, input stage: ~5 fF of gate on the pad node, so the 50 ohm source sees an RC of
* 0.25 ps and the 60 ps edge arrives intact; wp/wn 2.2 (sizing table tt_invbalance: 2.38 balances
* tplh = tphl) keeps the switching point near vdd/2, so both edges are taken at mid-swing
* (sizing table tt_invdelay: 1/2.2 into 10 fF -> 41 ps)
XNA a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA a in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* inverter B, taper: drives the clkbuf_16 input (~7.4 fF); 1/2.2 (sizing table tt_invdelay: into
* 10 fF, tr 44 ps, tf 33 ps) gives a 30 ps 20-80 % edge at tt against ~57 ps at the leaf buffer's
* input (branch clkbuf_8 through 250 um); the clkbuf_16's output edge is set by its own output
* stage and load: rx_out and far-leaf slews agree within 1 ps at every corner (dev bench)
XNB b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB b a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* last stage: the leaf buffer cell (R1)
XLB b vss vss vdd vdd x sky130_fd_sc_hd__clkbuf_16
* the leaf's 125 um met4 stub, the same wire element as the spine's stubs
XST x out wire_stub
* replica of the 100 fF core load less the line and divider inputs that out drives (above)
XCR out vss sky130_fd_pr__cap_mim_m3_1 w=6.89 l=6.89
.ends rx
