* mitdrop analog core

.subckt mitdrop_core vdd vss rst set bit share swap clr conn run phase0 phase1 phase2 phase3
+ phase4 phase5 phase6 phase7 phase8 leg_en0 leg_en1 leg_en2 leg_en3 leg_en4 leg_en5 leg_en6 leg_en7
+ det run_d

* input drivers
xdrst vdd vss rst rst_i mitdrop_core_drive
xdset vdd vss set set_i mitdrop_core_drive
xdbit vdd vss bit bit_i mitdrop_core_drive
xdshare vdd vss share share_i mitdrop_core_drive
xdswap vdd vss swap swap_i mitdrop_core_drive
xdclr vdd vss clr clr_i mitdrop_core_drive
xdconn vdd vss conn conn_i mitdrop_core_drive
xdrun vdd vss run run_i mitdrop_core_drive
xdph0 vdd vss phase0 phase0_i mitdrop_core_drive
xdph1 vdd vss phase1 phase1_i mitdrop_core_drive
xdph2 vdd vss phase2 phase2_i mitdrop_core_drive
xdph3 vdd vss phase3 phase3_i mitdrop_core_drive
xdph4 vdd vss phase4 phase4_i mitdrop_core_drive
xdph5 vdd vss phase5 phase5_i mitdrop_core_drive
xdph6 vdd vss phase6 phase6_i mitdrop_core_drive
xdph7 vdd vss phase7 phase7_i mitdrop_core_drive
xdph8 vdd vss phase8 phase8_i mitdrop_core_drive
xdleg0 vdd vss leg_en0 leg_en0_i mitdrop_core_drive
xdleg1 vdd vss leg_en1 leg_en1_i mitdrop_core_drive
xdleg2 vdd vss leg_en2 leg_en2_i mitdrop_core_drive
xdleg3 vdd vss leg_en3 leg_en3_i mitdrop_core_drive
xdleg4 vdd vss leg_en4 leg_en4_i mitdrop_core_drive
xdleg5 vdd vss leg_en5 leg_en5_i mitdrop_core_drive
xdleg6 vdd vss leg_en6 leg_en6_i mitdrop_core_drive
xdleg7 vdd vss leg_en7 leg_en7_i mitdrop_core_drive

* the tapped line delays the legs' start, which starts the discharge, so that its tap moves the
* crossing against the clock; conn itself is not delayed
xphase vdd vss run_i phase0_i phase1_i phase2_i phase3_i phase4_i phase5_i phase6_i phase7_i
+ phase8_i run_d mitdrop_phase
xgate0 vdd vss leg_en0_i run_d leg0 mitdrop_core_and
xgate1 vdd vss leg_en1_i run_d leg1 mitdrop_core_and
xgate2 vdd vss leg_en2_i run_d leg2 mitdrop_core_and
xgate3 vdd vss leg_en3_i run_d leg3 mitdrop_core_and
xgate4 vdd vss leg_en4_i run_d leg4 mitdrop_core_and
xgate5 vdd vss leg_en5_i run_d leg5 mitdrop_core_and
xgate6 vdd vss leg_en6_i run_d leg6 mitdrop_core_and
xgate7 vdd vss leg_en7_i run_d leg7 mitdrop_core_and

* blocks
xdac vdd vss rst_i set_i bit_i share_i swap_i conn_i node mitdrop_dac
xstack vdd vss node clr_i leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 pbias mitdrop_stack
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

* minimum nand and inverter: a leg starts with run_d where its enable is high
.subckt mitdrop_core_and vdd vss a b y
xpa yb a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb yb b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna yb a mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y yb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn y yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
