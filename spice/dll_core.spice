* dll_core: the deskew DLL's top (not a signoff cell; the benches include it).
*
* dll_path  the clock path with every load it drives: receiver, coarse line, tap
*           tree, fine line, spine with the four 100 fF core clock-pin loads, the
*           reference and feedback feeders, and the divider. Its code inputs are
*           the tree's selects and the fine bank gates, fbh and fbq (the
*           calibration's half- and quarter-unit banks) among them, and the fine
*           line's plate refresh pulses pr1..pr4; code_reg drives them in dll_core,
*           the bench (through code_reg_load) in the line bench.
* dll_core  dll_path + code_reg + detector + retimer, and the kit buffers that
*           drive the code lines from the logic (fch_in and fcq_in: the
*           calibration's sub-unit banks; the logic itself is RTL, run in
*           the loop bench through ngspice's d_cosim).
* Blocks and their ports: design document, Blocks. Every device below is a kit
* device or kit standard cell; the blocks themselves are in spice/<block>.spice.

.subckt dll_path pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd clk_log tap0
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33
+ tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49
+ tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1
+ sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18
+ sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34
+ sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50
+ sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 b1_0 b1_1 b1_2
+ b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b1_15 b1_16 b1_17 b1_18 b1_19
+ b1_20 b1_21 b1_22 b1_23 b1_24 b1_25 b1_26 b1_27 b1_28 b1_29 b1_30 b1_31 fb0 fb1 fb2 fb3 fb4 fb5a
+ fb5b fbh fbq ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 vpwr vss
Xrx pad rx_out vpwr vss rx
Xcl rx_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vpwr vss coarse_line
Xtt tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0
+ sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17
+ sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33
+ sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49
+ sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 b1_0 b1_1
+ b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b1_15 b1_16 b1_17 b1_18
+ b1_19 b1_20 b1_21 b1_22 b1_23 b1_24 b1_25 b1_26 b1_27 b1_28 b1_29 b1_30 b1_31 tree_out vpwr vss
+ tap_tree
Xfl tree_out fine_out fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 vpwr vss fine_line
Xsp fine_out leaf0 leaf1 leaf2 leaf3 vpwr vss spine
* core clock-pin loads: 100 fF each (a core's clock pins), as kit MIM caps 7.07 x 7.07 um
* (2 fF/um2 at typical; they move with the cap corner like the rest of the MIM)
Xcl0 leaf0 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Xcl1 leaf1 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Xcl2 leaf2 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
Xcl3 leaf3 vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* identical feeders: reference from rx_out, feedback from the far leaf (R1)
Xfref rx_out ref_pd vpwr vss feed
Xffb leaf3 fb_pd vpwr vss feed
Xdiv rx_out clk_log vpwr vss div8
.ends dll_path

.subckt dll_core pad csel0_in csel1_in csel2_in csel3_in csel4_in csel5_in csel6_in csel7_in
+ csel8_in csel9_in csel10_in csel11_in csel12_in csel13_in csel14_in csel15_in csel16_in
+ csel17_in csel18_in csel19_in csel20_in csel21_in csel22_in csel23_in csel24_in csel25_in
+ csel26_in csel27_in csel28_in csel29_in csel30_in csel31_in csel32_in csel33_in csel34_in
+ csel35_in csel36_in csel37_in csel38_in csel39_in csel40_in csel41_in csel42_in csel43_in
+ csel44_in csel45_in csel46_in csel47_in csel48_in csel49_in csel50_in csel51_in csel52_in
+ csel53_in csel54_in csel55_in csel56_in csel57_in csel58_in csel59_in csel60_in csel61_in
+ csel62_in csel63_in fc0_in fc1_in fc2_in fc3_in fc4_in fc5_in fch_in fcq_in upd_in rstn_in dec
+ clk_log rx_out leaf0 leaf1 leaf2 leaf3 vpwr vss
* code line drivers: one kit buf_2 per line from the logic's outputs
Xbc0 csel0_in vss vss vpwr vpwr csel0 sky130_fd_sc_hd__buf_2
Xbc1 csel1_in vss vss vpwr vpwr csel1 sky130_fd_sc_hd__buf_2
Xbc2 csel2_in vss vss vpwr vpwr csel2 sky130_fd_sc_hd__buf_2
Xbc3 csel3_in vss vss vpwr vpwr csel3 sky130_fd_sc_hd__buf_2
Xbc4 csel4_in vss vss vpwr vpwr csel4 sky130_fd_sc_hd__buf_2
Xbc5 csel5_in vss vss vpwr vpwr csel5 sky130_fd_sc_hd__buf_2
Xbc6 csel6_in vss vss vpwr vpwr csel6 sky130_fd_sc_hd__buf_2
Xbc7 csel7_in vss vss vpwr vpwr csel7 sky130_fd_sc_hd__buf_2
Xbc8 csel8_in vss vss vpwr vpwr csel8 sky130_fd_sc_hd__buf_2
Xbc9 csel9_in vss vss vpwr vpwr csel9 sky130_fd_sc_hd__buf_2
Xbc10 csel10_in vss vss vpwr vpwr csel10 sky130_fd_sc_hd__buf_2
Xbc11 csel11_in vss vss vpwr vpwr csel11 sky130_fd_sc_hd__buf_2
Xbc12 csel12_in vss vss vpwr vpwr csel12 sky130_fd_sc_hd__buf_2
Xbc13 csel13_in vss vss vpwr vpwr csel13 sky130_fd_sc_hd__buf_2
Xbc14 csel14_in vss vss vpwr vpwr csel14 sky130_fd_sc_hd__buf_2
Xbc15 csel15_in vss vss vpwr vpwr csel15 sky130_fd_sc_hd__buf_2
Xbc16 csel16_in vss vss vpwr vpwr csel16 sky130_fd_sc_hd__buf_2
Xbc17 csel17_in vss vss vpwr vpwr csel17 sky130_fd_sc_hd__buf_2
Xbc18 csel18_in vss vss vpwr vpwr csel18 sky130_fd_sc_hd__buf_2
Xbc19 csel19_in vss vss vpwr vpwr csel19 sky130_fd_sc_hd__buf_2
Xbc20 csel20_in vss vss vpwr vpwr csel20 sky130_fd_sc_hd__buf_2
Xbc21 csel21_in vss vss vpwr vpwr csel21 sky130_fd_sc_hd__buf_2
Xbc22 csel22_in vss vss vpwr vpwr csel22 sky130_fd_sc_hd__buf_2
Xbc23 csel23_in vss vss vpwr vpwr csel23 sky130_fd_sc_hd__buf_2
Xbc24 csel24_in vss vss vpwr vpwr csel24 sky130_fd_sc_hd__buf_2
Xbc25 csel25_in vss vss vpwr vpwr csel25 sky130_fd_sc_hd__buf_2
Xbc26 csel26_in vss vss vpwr vpwr csel26 sky130_fd_sc_hd__buf_2
Xbc27 csel27_in vss vss vpwr vpwr csel27 sky130_fd_sc_hd__buf_2
Xbc28 csel28_in vss vss vpwr vpwr csel28 sky130_fd_sc_hd__buf_2
Xbc29 csel29_in vss vss vpwr vpwr csel29 sky130_fd_sc_hd__buf_2
Xbc30 csel30_in vss vss vpwr vpwr csel30 sky130_fd_sc_hd__buf_2
Xbc31 csel31_in vss vss vpwr vpwr csel31 sky130_fd_sc_hd__buf_2
Xbc32 csel32_in vss vss vpwr vpwr csel32 sky130_fd_sc_hd__buf_2
Xbc33 csel33_in vss vss vpwr vpwr csel33 sky130_fd_sc_hd__buf_2
Xbc34 csel34_in vss vss vpwr vpwr csel34 sky130_fd_sc_hd__buf_2
Xbc35 csel35_in vss vss vpwr vpwr csel35 sky130_fd_sc_hd__buf_2
Xbc36 csel36_in vss vss vpwr vpwr csel36 sky130_fd_sc_hd__buf_2
Xbc37 csel37_in vss vss vpwr vpwr csel37 sky130_fd_sc_hd__buf_2
Xbc38 csel38_in vss vss vpwr vpwr csel38 sky130_fd_sc_hd__buf_2
Xbc39 csel39_in vss vss vpwr vpwr csel39 sky130_fd_sc_hd__buf_2
Xbc40 csel40_in vss vss vpwr vpwr csel40 sky130_fd_sc_hd__buf_2
Xbc41 csel41_in vss vss vpwr vpwr csel41 sky130_fd_sc_hd__buf_2
Xbc42 csel42_in vss vss vpwr vpwr csel42 sky130_fd_sc_hd__buf_2
Xbc43 csel43_in vss vss vpwr vpwr csel43 sky130_fd_sc_hd__buf_2
Xbc44 csel44_in vss vss vpwr vpwr csel44 sky130_fd_sc_hd__buf_2
Xbc45 csel45_in vss vss vpwr vpwr csel45 sky130_fd_sc_hd__buf_2
Xbc46 csel46_in vss vss vpwr vpwr csel46 sky130_fd_sc_hd__buf_2
Xbc47 csel47_in vss vss vpwr vpwr csel47 sky130_fd_sc_hd__buf_2
Xbc48 csel48_in vss vss vpwr vpwr csel48 sky130_fd_sc_hd__buf_2
Xbc49 csel49_in vss vss vpwr vpwr csel49 sky130_fd_sc_hd__buf_2
Xbc50 csel50_in vss vss vpwr vpwr csel50 sky130_fd_sc_hd__buf_2
Xbc51 csel51_in vss vss vpwr vpwr csel51 sky130_fd_sc_hd__buf_2
Xbc52 csel52_in vss vss vpwr vpwr csel52 sky130_fd_sc_hd__buf_2
Xbc53 csel53_in vss vss vpwr vpwr csel53 sky130_fd_sc_hd__buf_2
Xbc54 csel54_in vss vss vpwr vpwr csel54 sky130_fd_sc_hd__buf_2
Xbc55 csel55_in vss vss vpwr vpwr csel55 sky130_fd_sc_hd__buf_2
Xbc56 csel56_in vss vss vpwr vpwr csel56 sky130_fd_sc_hd__buf_2
Xbc57 csel57_in vss vss vpwr vpwr csel57 sky130_fd_sc_hd__buf_2
Xbc58 csel58_in vss vss vpwr vpwr csel58 sky130_fd_sc_hd__buf_2
Xbc59 csel59_in vss vss vpwr vpwr csel59 sky130_fd_sc_hd__buf_2
Xbc60 csel60_in vss vss vpwr vpwr csel60 sky130_fd_sc_hd__buf_2
Xbc61 csel61_in vss vss vpwr vpwr csel61 sky130_fd_sc_hd__buf_2
Xbc62 csel62_in vss vss vpwr vpwr csel62 sky130_fd_sc_hd__buf_2
Xbc63 csel63_in vss vss vpwr vpwr csel63 sky130_fd_sc_hd__buf_2
Xbf0 fc0_in vss vss vpwr vpwr fc0 sky130_fd_sc_hd__buf_2
Xbf1 fc1_in vss vss vpwr vpwr fc1 sky130_fd_sc_hd__buf_2
Xbf2 fc2_in vss vss vpwr vpwr fc2 sky130_fd_sc_hd__buf_2
Xbf3 fc3_in vss vss vpwr vpwr fc3 sky130_fd_sc_hd__buf_2
Xbf4 fc4_in vss vss vpwr vpwr fc4 sky130_fd_sc_hd__buf_2
Xbf5 fc5_in vss vss vpwr vpwr fc5 sky130_fd_sc_hd__buf_2
Xbfh fch_in vss vss vpwr vpwr fch sky130_fd_sc_hd__buf_2
Xbfq fcq_in vss vss vpwr vpwr fcq sky130_fd_sc_hd__buf_2
Xbu upd_in vss vss vpwr vpwr upd sky130_fd_sc_hd__buf_2
* the logic's reset to code_reg (low: code_reg takes the reset code the logic presents)
Xbr rstn_in vss vss vpwr vpwr rstn sky130_fd_sc_hd__buf_2
Xpath pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd clk_log tap0 tap1 tap2
+ tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
+ tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35
+ tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51
+ tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 sel0 sel1 sel2 sel3 sel4
+ sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37
+ sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53
+ sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6
+ b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b1_15 b1_16 b1_17 b1_18 b1_19 b1_20 b1_21 b1_22
+ b1_23 b1_24 b1_25 b1_26 b1_27 b1_28 b1_29 b1_30 b1_31 fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq ck1
+ ck2 ck3 ck4 pr1 pr2 pr3 pr4 vpwr vss dll_path
Xcr csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13
+ csel14 csel15 csel16 csel17 csel18 csel19 csel20 csel21 csel22 csel23 csel24 csel25 csel26
+ csel27 csel28 csel29 csel30 csel31 csel32 csel33 csel34 csel35 csel36 csel37 csel38 csel39
+ csel40 csel41 csel42 csel43 csel44 csel45 csel46 csel47 csel48 csel49 csel50 csel51 csel52
+ csel53 csel54 csel55 csel56 csel57 csel58 csel59 csel60 csel61 csel62 csel63 fc0 fc1 fc2 fc3 fc4
+ fc5 fch fcq upd rstn b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13
+ b1_14 b1_15 b1_16 b1_17 b1_18 b1_19 b1_20 b1_21 b1_22 b1_23 b1_24 b1_25 b1_26 b1_27 b1_28 b1_29
+ b1_30 b1_31 ck1 ck2 ck3 ck4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28
+ sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44
+ sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60
+ sel61 sel62 sel63 fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq pr1 pr2 pr3 pr4 vpwr vss code_reg
Xpd ref_pd fb_pd pd_out vpwr vss pd
Xrt pd_out clk_log dec vpwr vss retimer
.ends dll_core
