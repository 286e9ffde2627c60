* tap_tree: one-hot 64:1 tap select, gated at the leaves, balanced NAND2 merge tree
*
* Ports: tap0..tap63, sel0..sel63 (active high), out, b1_0..b1_31 (level-1 nodes, below), vdd, vss.
* leaf i:   g_i = NAND2(tap_i, sel_i)             active low: only the selected leaf toggles (R5)
* level 1:  NAND2(g_2j, g_2j+1)                   active low in -> active high OR out
* levels 2..6: inverter (back to active low, drives the level's wire) then NAND2
* tap_c -> out: 7 NAND2 + 5 inverters = 12 inversions, non-inverting (rising tap, rising out).
* With two selects on (make-before-break), out = tap_a OR tap_b; with none on, out = 0.
* Every NAND2 is symmetric (R2): two half-width NAND2 in parallel with the stack order swapped, so
* an input sees the top of one stack and the bottom of the other, and every tap crosses the same
* mix of pin positions whatever its code; the two inputs of each merge gate come through equal
* wires (same length at each level, H-tree placement over the 6 um tap pitch: a level-k input
* wire is 3*2^(k-1) um: 3, 6, 12, 24, 48, 96 um; wire_m1 estimate, spice/wires.spice).
* Each leaf input comes from its tap through one wire_tap riser (6 um met1). The level-2
* inverters' outputs b1_j (the level-1 nodes, active low) are ports: code_reg's pair captures are
* clocked by them, one minimum inverter on each (only the selected pair toggles; every b1_j carries
* the same load, so the tree stays symmetric).
* Sizes: first cut from ngspice runs of the whole path and sizing table tt_invdelay (0.42/0.924
* inverter into 2 fF: 30 ps; 0.65/1.43 into 5 fF: 37 ps). A NAND2 pulls down through two stacks
* of two wn devices (as strong as one wn device) and up through one PMOS wp: wp ~2.4 wn balances
* rise and fall (sizing table tt_invbalance: wp/wn 2.38; wp 0.6 left the rising tap 166 ps
* slower than the falling one at tt: block history, tap_tree). Gates stay
* small where they drive only a short wire and the next gate, and grow toward the root where the
* 48 and 96 um wires load them. Only the selected path toggles: the tree's power is its path.
* MOSFETs: 127 NAND2 x 6 + 62 inverters x 2 = 886.

* symmetric NAND2: half 1 stacks a over b, half 2 b over a (each NMOS wn, the half-width device
* of an equivalent 2*wn NAND2); the two halves' PMOS of one input are in parallel with the same
* nodes and are written as one device of the summed width wp
.subckt tt_snand2 a b y vdd vss params: wn=0.42 wp=0.6
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN3 y b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN4 n2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends tt_snand2

* inverter between merge levels
.subckt tt_inv a y vdd vss params: wn=0.42 wp=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tt_inv

.subckt tap_tree tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
+ tap63 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b1_15 b1_16
+ b1_17 b1_18 b1_19 b1_20 b1_21 b1_22 b1_23 b1_24 b1_25 b1_26 b1_27 b1_28 b1_29 b1_30 b1_31 out
+ vdd vss
* leaves: tap through its riser, sel static from code_reg; wn 0.42 wp 0.84 keeps the tap
* load small (~3 fF: 2 x 0.42 + 0.84 um of gate) and drives only 3 um + one level-1 input
Xr0 tap0 t0 wire_tap
Xg0 t0 sel0 g0 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw0 g0 g0w wire_m1 len=3
Xr1 tap1 t1 wire_tap
Xg1 t1 sel1 g1 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw1 g1 g1w wire_m1 len=3
Xr2 tap2 t2 wire_tap
Xg2 t2 sel2 g2 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw2 g2 g2w wire_m1 len=3
Xr3 tap3 t3 wire_tap
Xg3 t3 sel3 g3 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw3 g3 g3w wire_m1 len=3
Xr4 tap4 t4 wire_tap
Xg4 t4 sel4 g4 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw4 g4 g4w wire_m1 len=3
Xr5 tap5 t5 wire_tap
Xg5 t5 sel5 g5 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw5 g5 g5w wire_m1 len=3
Xr6 tap6 t6 wire_tap
Xg6 t6 sel6 g6 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw6 g6 g6w wire_m1 len=3
Xr7 tap7 t7 wire_tap
Xg7 t7 sel7 g7 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw7 g7 g7w wire_m1 len=3
Xr8 tap8 t8 wire_tap
Xg8 t8 sel8 g8 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw8 g8 g8w wire_m1 len=3
Xr9 tap9 t9 wire_tap
Xg9 t9 sel9 g9 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw9 g9 g9w wire_m1 len=3
Xr10 tap10 t10 wire_tap
Xg10 t10 sel10 g10 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw10 g10 g10w wire_m1 len=3
Xr11 tap11 t11 wire_tap
Xg11 t11 sel11 g11 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw11 g11 g11w wire_m1 len=3
Xr12 tap12 t12 wire_tap
Xg12 t12 sel12 g12 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw12 g12 g12w wire_m1 len=3
Xr13 tap13 t13 wire_tap
Xg13 t13 sel13 g13 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw13 g13 g13w wire_m1 len=3
Xr14 tap14 t14 wire_tap
Xg14 t14 sel14 g14 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw14 g14 g14w wire_m1 len=3
Xr15 tap15 t15 wire_tap
Xg15 t15 sel15 g15 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw15 g15 g15w wire_m1 len=3
Xr16 tap16 t16 wire_tap
Xg16 t16 sel16 g16 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw16 g16 g16w wire_m1 len=3
Xr17 tap17 t17 wire_tap
Xg17 t17 sel17 g17 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw17 g17 g17w wire_m1 len=3
Xr18 tap18 t18 wire_tap
Xg18 t18 sel18 g18 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw18 g18 g18w wire_m1 len=3
Xr19 tap19 t19 wire_tap
Xg19 t19 sel19 g19 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw19 g19 g19w wire_m1 len=3
Xr20 tap20 t20 wire_tap
Xg20 t20 sel20 g20 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw20 g20 g20w wire_m1 len=3
Xr21 tap21 t21 wire_tap
Xg21 t21 sel21 g21 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw21 g21 g21w wire_m1 len=3
Xr22 tap22 t22 wire_tap
Xg22 t22 sel22 g22 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw22 g22 g22w wire_m1 len=3
Xr23 tap23 t23 wire_tap
Xg23 t23 sel23 g23 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw23 g23 g23w wire_m1 len=3
Xr24 tap24 t24 wire_tap
Xg24 t24 sel24 g24 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw24 g24 g24w wire_m1 len=3
Xr25 tap25 t25 wire_tap
Xg25 t25 sel25 g25 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw25 g25 g25w wire_m1 len=3
Xr26 tap26 t26 wire_tap
Xg26 t26 sel26 g26 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw26 g26 g26w wire_m1 len=3
Xr27 tap27 t27 wire_tap
Xg27 t27 sel27 g27 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw27 g27 g27w wire_m1 len=3
Xr28 tap28 t28 wire_tap
Xg28 t28 sel28 g28 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw28 g28 g28w wire_m1 len=3
Xr29 tap29 t29 wire_tap
Xg29 t29 sel29 g29 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw29 g29 g29w wire_m1 len=3
Xr30 tap30 t30 wire_tap
Xg30 t30 sel30 g30 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw30 g30 g30w wire_m1 len=3
Xr31 tap31 t31 wire_tap
Xg31 t31 sel31 g31 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw31 g31 g31w wire_m1 len=3
Xr32 tap32 t32 wire_tap
Xg32 t32 sel32 g32 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw32 g32 g32w wire_m1 len=3
Xr33 tap33 t33 wire_tap
Xg33 t33 sel33 g33 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw33 g33 g33w wire_m1 len=3
Xr34 tap34 t34 wire_tap
Xg34 t34 sel34 g34 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw34 g34 g34w wire_m1 len=3
Xr35 tap35 t35 wire_tap
Xg35 t35 sel35 g35 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw35 g35 g35w wire_m1 len=3
Xr36 tap36 t36 wire_tap
Xg36 t36 sel36 g36 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw36 g36 g36w wire_m1 len=3
Xr37 tap37 t37 wire_tap
Xg37 t37 sel37 g37 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw37 g37 g37w wire_m1 len=3
Xr38 tap38 t38 wire_tap
Xg38 t38 sel38 g38 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw38 g38 g38w wire_m1 len=3
Xr39 tap39 t39 wire_tap
Xg39 t39 sel39 g39 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw39 g39 g39w wire_m1 len=3
Xr40 tap40 t40 wire_tap
Xg40 t40 sel40 g40 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw40 g40 g40w wire_m1 len=3
Xr41 tap41 t41 wire_tap
Xg41 t41 sel41 g41 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw41 g41 g41w wire_m1 len=3
Xr42 tap42 t42 wire_tap
Xg42 t42 sel42 g42 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw42 g42 g42w wire_m1 len=3
Xr43 tap43 t43 wire_tap
Xg43 t43 sel43 g43 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw43 g43 g43w wire_m1 len=3
Xr44 tap44 t44 wire_tap
Xg44 t44 sel44 g44 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw44 g44 g44w wire_m1 len=3
Xr45 tap45 t45 wire_tap
Xg45 t45 sel45 g45 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw45 g45 g45w wire_m1 len=3
Xr46 tap46 t46 wire_tap
Xg46 t46 sel46 g46 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw46 g46 g46w wire_m1 len=3
Xr47 tap47 t47 wire_tap
Xg47 t47 sel47 g47 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw47 g47 g47w wire_m1 len=3
Xr48 tap48 t48 wire_tap
Xg48 t48 sel48 g48 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw48 g48 g48w wire_m1 len=3
Xr49 tap49 t49 wire_tap
Xg49 t49 sel49 g49 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw49 g49 g49w wire_m1 len=3
Xr50 tap50 t50 wire_tap
Xg50 t50 sel50 g50 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw50 g50 g50w wire_m1 len=3
Xr51 tap51 t51 wire_tap
Xg51 t51 sel51 g51 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw51 g51 g51w wire_m1 len=3
Xr52 tap52 t52 wire_tap
Xg52 t52 sel52 g52 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw52 g52 g52w wire_m1 len=3
Xr53 tap53 t53 wire_tap
Xg53 t53 sel53 g53 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw53 g53 g53w wire_m1 len=3
Xr54 tap54 t54 wire_tap
Xg54 t54 sel54 g54 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw54 g54 g54w wire_m1 len=3
Xr55 tap55 t55 wire_tap
Xg55 t55 sel55 g55 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw55 g55 g55w wire_m1 len=3
Xr56 tap56 t56 wire_tap
Xg56 t56 sel56 g56 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw56 g56 g56w wire_m1 len=3
Xr57 tap57 t57 wire_tap
Xg57 t57 sel57 g57 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw57 g57 g57w wire_m1 len=3
Xr58 tap58 t58 wire_tap
Xg58 t58 sel58 g58 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw58 g58 g58w wire_m1 len=3
Xr59 tap59 t59 wire_tap
Xg59 t59 sel59 g59 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw59 g59 g59w wire_m1 len=3
Xr60 tap60 t60 wire_tap
Xg60 t60 sel60 g60 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw60 g60 g60w wire_m1 len=3
Xr61 tap61 t61 wire_tap
Xg61 t61 sel61 g61 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw61 g61 g61w wire_m1 len=3
Xr62 tap62 t62 wire_tap
Xg62 t62 sel62 g62 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw62 g62 g62w wire_m1 len=3
Xr63 tap63 t63 wire_tap
Xg63 t63 sel63 g63 vdd vss tt_snand2 wn=0.42 wp=0.84
Xgw63 g63 g63w wire_m1 len=3
* level 1: 32 NAND2 wn 0.42 wp 1.0, drives its inverter only (~2 fF)
* then inverters wn 0.42 wp 0.84: 6 um wire (0.5 fF) + level-2 input (~3 fF)
X1n0 g0w g1w h1_0 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i0 h1_0 b1_0 vdd vss tt_inv wn=0.42 wp=0.84
X1w0 b1_0 b1_0w wire_m1 len=6
X1n1 g2w g3w h1_1 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i1 h1_1 b1_1 vdd vss tt_inv wn=0.42 wp=0.84
X1w1 b1_1 b1_1w wire_m1 len=6
X1n2 g4w g5w h1_2 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i2 h1_2 b1_2 vdd vss tt_inv wn=0.42 wp=0.84
X1w2 b1_2 b1_2w wire_m1 len=6
X1n3 g6w g7w h1_3 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i3 h1_3 b1_3 vdd vss tt_inv wn=0.42 wp=0.84
X1w3 b1_3 b1_3w wire_m1 len=6
X1n4 g8w g9w h1_4 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i4 h1_4 b1_4 vdd vss tt_inv wn=0.42 wp=0.84
X1w4 b1_4 b1_4w wire_m1 len=6
X1n5 g10w g11w h1_5 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i5 h1_5 b1_5 vdd vss tt_inv wn=0.42 wp=0.84
X1w5 b1_5 b1_5w wire_m1 len=6
X1n6 g12w g13w h1_6 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i6 h1_6 b1_6 vdd vss tt_inv wn=0.42 wp=0.84
X1w6 b1_6 b1_6w wire_m1 len=6
X1n7 g14w g15w h1_7 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i7 h1_7 b1_7 vdd vss tt_inv wn=0.42 wp=0.84
X1w7 b1_7 b1_7w wire_m1 len=6
X1n8 g16w g17w h1_8 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i8 h1_8 b1_8 vdd vss tt_inv wn=0.42 wp=0.84
X1w8 b1_8 b1_8w wire_m1 len=6
X1n9 g18w g19w h1_9 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i9 h1_9 b1_9 vdd vss tt_inv wn=0.42 wp=0.84
X1w9 b1_9 b1_9w wire_m1 len=6
X1n10 g20w g21w h1_10 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i10 h1_10 b1_10 vdd vss tt_inv wn=0.42 wp=0.84
X1w10 b1_10 b1_10w wire_m1 len=6
X1n11 g22w g23w h1_11 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i11 h1_11 b1_11 vdd vss tt_inv wn=0.42 wp=0.84
X1w11 b1_11 b1_11w wire_m1 len=6
X1n12 g24w g25w h1_12 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i12 h1_12 b1_12 vdd vss tt_inv wn=0.42 wp=0.84
X1w12 b1_12 b1_12w wire_m1 len=6
X1n13 g26w g27w h1_13 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i13 h1_13 b1_13 vdd vss tt_inv wn=0.42 wp=0.84
X1w13 b1_13 b1_13w wire_m1 len=6
X1n14 g28w g29w h1_14 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i14 h1_14 b1_14 vdd vss tt_inv wn=0.42 wp=0.84
X1w14 b1_14 b1_14w wire_m1 len=6
X1n15 g30w g31w h1_15 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i15 h1_15 b1_15 vdd vss tt_inv wn=0.42 wp=0.84
X1w15 b1_15 b1_15w wire_m1 len=6
X1n16 g32w g33w h1_16 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i16 h1_16 b1_16 vdd vss tt_inv wn=0.42 wp=0.84
X1w16 b1_16 b1_16w wire_m1 len=6
X1n17 g34w g35w h1_17 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i17 h1_17 b1_17 vdd vss tt_inv wn=0.42 wp=0.84
X1w17 b1_17 b1_17w wire_m1 len=6
X1n18 g36w g37w h1_18 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i18 h1_18 b1_18 vdd vss tt_inv wn=0.42 wp=0.84
X1w18 b1_18 b1_18w wire_m1 len=6
X1n19 g38w g39w h1_19 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i19 h1_19 b1_19 vdd vss tt_inv wn=0.42 wp=0.84
X1w19 b1_19 b1_19w wire_m1 len=6
X1n20 g40w g41w h1_20 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i20 h1_20 b1_20 vdd vss tt_inv wn=0.42 wp=0.84
X1w20 b1_20 b1_20w wire_m1 len=6
X1n21 g42w g43w h1_21 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i21 h1_21 b1_21 vdd vss tt_inv wn=0.42 wp=0.84
X1w21 b1_21 b1_21w wire_m1 len=6
X1n22 g44w g45w h1_22 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i22 h1_22 b1_22 vdd vss tt_inv wn=0.42 wp=0.84
X1w22 b1_22 b1_22w wire_m1 len=6
X1n23 g46w g47w h1_23 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i23 h1_23 b1_23 vdd vss tt_inv wn=0.42 wp=0.84
X1w23 b1_23 b1_23w wire_m1 len=6
X1n24 g48w g49w h1_24 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i24 h1_24 b1_24 vdd vss tt_inv wn=0.42 wp=0.84
X1w24 b1_24 b1_24w wire_m1 len=6
X1n25 g50w g51w h1_25 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i25 h1_25 b1_25 vdd vss tt_inv wn=0.42 wp=0.84
X1w25 b1_25 b1_25w wire_m1 len=6
X1n26 g52w g53w h1_26 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i26 h1_26 b1_26 vdd vss tt_inv wn=0.42 wp=0.84
X1w26 b1_26 b1_26w wire_m1 len=6
X1n27 g54w g55w h1_27 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i27 h1_27 b1_27 vdd vss tt_inv wn=0.42 wp=0.84
X1w27 b1_27 b1_27w wire_m1 len=6
X1n28 g56w g57w h1_28 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i28 h1_28 b1_28 vdd vss tt_inv wn=0.42 wp=0.84
X1w28 b1_28 b1_28w wire_m1 len=6
X1n29 g58w g59w h1_29 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i29 h1_29 b1_29 vdd vss tt_inv wn=0.42 wp=0.84
X1w29 b1_29 b1_29w wire_m1 len=6
X1n30 g60w g61w h1_30 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i30 h1_30 b1_30 vdd vss tt_inv wn=0.42 wp=0.84
X1w30 b1_30 b1_30w wire_m1 len=6
X1n31 g62w g63w h1_31 vdd vss tt_snand2 wn=0.42 wp=1.0
X1i31 h1_31 b1_31 vdd vss tt_inv wn=0.42 wp=0.84
X1w31 b1_31 b1_31w wire_m1 len=6
* level 2: 16 NAND2 wn 0.42 wp 1.0, drives its inverter only (~2 fF)
* then inverters wn 0.42 wp 0.84: 12 um wire (1 fF) + level-3 input (~3 fF)
X2n0 b1_0w b1_1w h2_0 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i0 h2_0 b2_0 vdd vss tt_inv wn=0.42 wp=0.84
X2w0 b2_0 b2_0w wire_m1 len=12
X2n1 b1_2w b1_3w h2_1 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i1 h2_1 b2_1 vdd vss tt_inv wn=0.42 wp=0.84
X2w1 b2_1 b2_1w wire_m1 len=12
X2n2 b1_4w b1_5w h2_2 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i2 h2_2 b2_2 vdd vss tt_inv wn=0.42 wp=0.84
X2w2 b2_2 b2_2w wire_m1 len=12
X2n3 b1_6w b1_7w h2_3 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i3 h2_3 b2_3 vdd vss tt_inv wn=0.42 wp=0.84
X2w3 b2_3 b2_3w wire_m1 len=12
X2n4 b1_8w b1_9w h2_4 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i4 h2_4 b2_4 vdd vss tt_inv wn=0.42 wp=0.84
X2w4 b2_4 b2_4w wire_m1 len=12
X2n5 b1_10w b1_11w h2_5 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i5 h2_5 b2_5 vdd vss tt_inv wn=0.42 wp=0.84
X2w5 b2_5 b2_5w wire_m1 len=12
X2n6 b1_12w b1_13w h2_6 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i6 h2_6 b2_6 vdd vss tt_inv wn=0.42 wp=0.84
X2w6 b2_6 b2_6w wire_m1 len=12
X2n7 b1_14w b1_15w h2_7 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i7 h2_7 b2_7 vdd vss tt_inv wn=0.42 wp=0.84
X2w7 b2_7 b2_7w wire_m1 len=12
X2n8 b1_16w b1_17w h2_8 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i8 h2_8 b2_8 vdd vss tt_inv wn=0.42 wp=0.84
X2w8 b2_8 b2_8w wire_m1 len=12
X2n9 b1_18w b1_19w h2_9 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i9 h2_9 b2_9 vdd vss tt_inv wn=0.42 wp=0.84
X2w9 b2_9 b2_9w wire_m1 len=12
X2n10 b1_20w b1_21w h2_10 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i10 h2_10 b2_10 vdd vss tt_inv wn=0.42 wp=0.84
X2w10 b2_10 b2_10w wire_m1 len=12
X2n11 b1_22w b1_23w h2_11 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i11 h2_11 b2_11 vdd vss tt_inv wn=0.42 wp=0.84
X2w11 b2_11 b2_11w wire_m1 len=12
X2n12 b1_24w b1_25w h2_12 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i12 h2_12 b2_12 vdd vss tt_inv wn=0.42 wp=0.84
X2w12 b2_12 b2_12w wire_m1 len=12
X2n13 b1_26w b1_27w h2_13 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i13 h2_13 b2_13 vdd vss tt_inv wn=0.42 wp=0.84
X2w13 b2_13 b2_13w wire_m1 len=12
X2n14 b1_28w b1_29w h2_14 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i14 h2_14 b2_14 vdd vss tt_inv wn=0.42 wp=0.84
X2w14 b2_14 b2_14w wire_m1 len=12
X2n15 b1_30w b1_31w h2_15 vdd vss tt_snand2 wn=0.42 wp=1.0
X2i15 h2_15 b2_15 vdd vss tt_inv wn=0.42 wp=0.84
X2w15 b2_15 b2_15w wire_m1 len=12
* level 3: 8 NAND2 wn 0.42 wp 1.0, drives its inverter only (~3 fF)
* then inverters wn 0.6 wp 1.2: 24 um wire (2 fF) + level-4 input (~3 fF)
X3n0 b2_0w b2_1w h3_0 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i0 h3_0 b3_0 vdd vss tt_inv wn=0.6 wp=1.2
X3w0 b3_0 b3_0w wire_m1 len=24
X3n1 b2_2w b2_3w h3_1 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i1 h3_1 b3_1 vdd vss tt_inv wn=0.6 wp=1.2
X3w1 b3_1 b3_1w wire_m1 len=24
X3n2 b2_4w b2_5w h3_2 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i2 h3_2 b3_2 vdd vss tt_inv wn=0.6 wp=1.2
X3w2 b3_2 b3_2w wire_m1 len=24
X3n3 b2_6w b2_7w h3_3 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i3 h3_3 b3_3 vdd vss tt_inv wn=0.6 wp=1.2
X3w3 b3_3 b3_3w wire_m1 len=24
X3n4 b2_8w b2_9w h3_4 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i4 h3_4 b3_4 vdd vss tt_inv wn=0.6 wp=1.2
X3w4 b3_4 b3_4w wire_m1 len=24
X3n5 b2_10w b2_11w h3_5 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i5 h3_5 b3_5 vdd vss tt_inv wn=0.6 wp=1.2
X3w5 b3_5 b3_5w wire_m1 len=24
X3n6 b2_12w b2_13w h3_6 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i6 h3_6 b3_6 vdd vss tt_inv wn=0.6 wp=1.2
X3w6 b3_6 b3_6w wire_m1 len=24
X3n7 b2_14w b2_15w h3_7 vdd vss tt_snand2 wn=0.42 wp=1.0
X3i7 h3_7 b3_7 vdd vss tt_inv wn=0.6 wp=1.2
X3w7 b3_7 b3_7w wire_m1 len=24
* level 4: 4 NAND2 wn 0.42 wp 1.0, drives its inverter only (~4 fF)
* then inverters wn 0.84 wp 1.68: 48 um wire (4.1 fF) + level-5 input (~3.5 fF)
X4n0 b3_0w b3_1w h4_0 vdd vss tt_snand2 wn=0.42 wp=1.0
X4i0 h4_0 b4_0 vdd vss tt_inv wn=0.84 wp=1.68
X4w0 b4_0 b4_0w wire_m1 len=48
X4n1 b3_2w b3_3w h4_1 vdd vss tt_snand2 wn=0.42 wp=1.0
X4i1 h4_1 b4_1 vdd vss tt_inv wn=0.84 wp=1.68
X4w1 b4_1 b4_1w wire_m1 len=48
X4n2 b3_4w b3_5w h4_2 vdd vss tt_snand2 wn=0.42 wp=1.0
X4i2 h4_2 b4_2 vdd vss tt_inv wn=0.84 wp=1.68
X4w2 b4_2 b4_2w wire_m1 len=48
X4n3 b3_6w b3_7w h4_3 vdd vss tt_snand2 wn=0.42 wp=1.0
X4i3 h4_3 b4_3 vdd vss tt_inv wn=0.84 wp=1.68
X4w3 b4_3 b4_3w wire_m1 len=48
* level 5: 2 NAND2 wn 0.5 wp 1.2, drives the 1.26/2.52 inverter (~6 fF)
* then inverters wn 1.26 wp 2.52: 96 um wire (8.1 fF, 85 ohm) + level-6 input (~6.4 fF)
X5n0 b4_0w b4_1w h5_0 vdd vss tt_snand2 wn=0.5 wp=1.2
X5i0 h5_0 b5_0 vdd vss tt_inv wn=1.26 wp=2.52
X5w0 b5_0 b5_0w wire_m1 len=96
X5n1 b4_2w b4_3w h5_1 vdd vss tt_snand2 wn=0.5 wp=1.2
X5i1 h5_1 b5_1 vdd vss tt_inv wn=1.26 wp=2.52
X5w1 b5_1 b5_1w wire_m1 len=96
* level 6: 1 NAND2 wn 1.26 wp 2.52, drives out: the fine line's input stage I0 (1.5/3.3 um, ~7 fF);
* the wire from here to the fine line's port is not instanced (the blocks' floorplan is not drawn)
X6n0 b5_0w b5_1w out vdd vss tt_snand2 wn=1.26 wp=2.52
.ends tap_tree
