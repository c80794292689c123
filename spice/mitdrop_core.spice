* mitdrop analog core

.subckt mitdrop_core vdd vss rst set bit share swap clr conn phase0 phase1 phase2 phase3
+ leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 leg_en7 det conn_d

* input drivers
xdrst vdd vss rst rst_i mitdrop_core_drive
xdset vdd vss set set_i mitdrop_core_drive
xdbit vdd vss bit bit_i mitdrop_core_drive
xdshare vdd vss share share_i mitdrop_core_drive
xdswap vdd vss swap swap_i mitdrop_core_drive
xdclr vdd vss clr clr_i mitdrop_core_drive
xdconn vdd vss conn conn_i mitdrop_core_drive
xdph0 vdd vss phase0 phase0_i mitdrop_core_drive
xdph1 vdd vss phase1 phase1_i mitdrop_core_drive
xdph2 vdd vss phase2 phase2_i mitdrop_core_drive
xdph3 vdd vss phase3 phase3_i mitdrop_core_drive
xdleg0 vdd vss leg_en0 leg_en0_i mitdrop_core_drive
xdleg1 vdd vss leg_en1 leg_en1_i mitdrop_core_drive
xdleg2 vdd vss leg_en2 leg_en2_i mitdrop_core_drive
xdleg3 vdd vss leg_en3 leg_en3_i mitdrop_core_drive
xdleg4 vdd vss leg_en4 leg_en4_i mitdrop_core_drive
xdleg5 vdd vss leg_en5 leg_en5_i mitdrop_core_drive
xdleg6 vdd vss leg_en6 leg_en6_i mitdrop_core_drive
xdleg7 vdd vss leg_en7 leg_en7_i mitdrop_core_drive

* blocks
xphase vdd vss conn_i phase0_i phase1_i phase2_i phase3_i conn_d mitdrop_phase
xdac vdd vss rst_i set_i bit_i share_i swap_i conn_d node mitdrop_dac
xstack vdd vss node clr_i leg_en0_i leg_en1_i leg_en2_i leg_en3_i leg_en4_i leg_en5_i
+ leg_en6_i leg_en7_i pbias mitdrop_stack
xdiv vdd vss vth mitdrop_divider
xbias vdd vss pbias mitdrop_bias
xdet vdd vss node vth pbias det mitdrop_detector
.ends

* two minimum inverters, so the logic sees one gate load and the leaves get a clean vdd edge
.subckt mitdrop_core_drive vdd vss a y
xp1 ab a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 ab a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 y ab vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 y ab vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
