* wires: estimated wire loads of the deskew DLL, as pi sections
*
* Resistance: the kit's metal resistors from the combined models (models_resistors.spice):
*   sky130_fd_pr__res_generic_m4  rsh = sw_sky130_fd_pr__res_generic_m4_rs = 0.046 ohm/sq nominal,
*                                 0.053 at res high (ss), 0.039 at res low (ff); w, l in um
*   sky130_fd_pr__res_generic_m1  rsh = 0.124 ohm/sq nominal
*   (ngspice ignores the models' tref: the temperature coefficient runs from tnom.)
* Capacitance to substrate: the kit's extraction rules for magic (sky130A.tech, extract
* style with "units microns", aF/um2 and aF/um, typical set):
*   metal4 over substrate: area 8.42 aF/um2, perimeter (fringe) 36.68 aF/um
*          (minimum set 7.28 / 32.39, maximum set 10.70 / 42.40)
*   metal1 over substrate: area 25.78 aF/um2, perimeter 40.57 aF/um
*   met4, 2 um wide: 2*8.42 + 2*36.68 = 90.2 aF/um = 0.090 fF/um (no neighbours counted;
*   a trunk routed between neighbours or over lower metal gets more: it is an estimate).
* The corner moves the dielectric: the capacitance is scaled by the kit's field-oxide factor
* sw_fox_cap (1.00 nominal, 1.19 at cap high, 0.81 at cap low; parameters_cap_*.spice), which
* agrees with the ratio of the maximum and typical extraction sets for a 2 um met4 wire (1.18).
* The capacitance returns to the global ground (substrate, tied to vss in every deck).
*
* Sections: a pi section (C/2 - R - C/2) for every 125 um or less; wire_m4 holds four sections
* of len/4, so it stays within that rule for len <= 500 um; longer wires chain two wire_m4.
* At 0.046 ohm/sq a 500 um x 2 um wire is 11.5 ohm against 45 fF: RC 0.5 ps, so the
* capacitance is what loads the drivers; the sections keep the distributed shape anyway.

.subckt wire_m4 a b params: len=125 w=2
* each section: R of len/4 and C of sw_fox_cap*(len/4)*(w*8.42 aF/um2 + 2*36.68 aF/um)
C0 a 0 {sw_fox_cap*(len/4)*(w*8.42e-18 + 2*36.68e-18)/2}
R1 a n1 sky130_fd_pr__res_generic_m4 w={w} l={len/4}
C1 n1 0 {sw_fox_cap*(len/4)*(w*8.42e-18 + 2*36.68e-18)}
R2 n1 n2 sky130_fd_pr__res_generic_m4 w={w} l={len/4}
C2 n2 0 {sw_fox_cap*(len/4)*(w*8.42e-18 + 2*36.68e-18)}
R3 n2 n3 sky130_fd_pr__res_generic_m4 w={w} l={len/4}
C3 n3 0 {sw_fox_cap*(len/4)*(w*8.42e-18 + 2*36.68e-18)}
R4 n3 b sky130_fd_pr__res_generic_m4 w={w} l={len/4}
C4 b 0 {sw_fox_cap*(len/4)*(w*8.42e-18 + 2*36.68e-18)/2}
.ends wire_m4

* met1 short wire: one pi section (used for the coarse tap pitch, 6 um)
.subckt wire_m1 a b params: len=6 w=0.14
C0 a 0 {sw_fox_cap*len*(w*25.78e-18 + 2*40.57e-18)/2}
R1 a b sky130_fd_pr__res_generic_m1 w={w} l={len}
C1 b 0 {sw_fox_cap*len*(w*25.78e-18 + 2*40.57e-18)/2}
.ends wire_m1

* named wires of the assumed floorplan (design document, Blocks: wires)
* spine trunk, 500 um met4 2 um wide: 45 fF, 11.5 ohm (tt)
.subckt wire_trunk a b
X1 a b wire_m4 len=500 w=2
.ends wire_trunk

* spine branch, 250 um met4: 22.5 fF, 5.8 ohm
.subckt wire_branch a b
X1 a b wire_m4 len=250 w=2
.ends wire_branch

* leaf stub, 125 um met4: 11.3 fF, 2.9 ohm
.subckt wire_stub a b
X1 a b wire_m4 len=125 w=2
.ends wire_stub

* return wire from the far leaf to the detector, 875 um met4 (500 + 375): 79 fF, 20 ohm;
* the same wire is replicated on the reference side so that it cancels
.subckt wire_return a b
X1 a m wire_m4 len=500 w=2
X2 m b wire_m4 len=375 w=2
.ends wire_return

* coarse line tap pitch, 6 um met1 at minimum width 0.14 um: 0.51 fF, 5.4 ohm
.subckt wire_tap a b
X1 a b wire_m1 len=6 w=0.14
.ends wire_tap
