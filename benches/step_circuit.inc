* the core as the step benches drive it: logic outputs with real edges and a source resistance,
* det back into one flop input with one threshold so that it never reads x
.subckt mitdrop_bench_circuit supply det_d run_d_d rst_d set_d bit_d share_d swap_d clr_d conn_d run_d
+ ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d
+ leg7_d leg6_d leg5_d leg4_d leg3_d leg2_d leg1_d leg0_d finished_d finished
+ level=1.8
.model edges dac_bridge (out_low=0 out_high={level} out_undef=0 t_rise=2n t_fall=2n)
abr [ rst_d set_d bit_d share_d swap_d clr_d conn_d run_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d
+ leg7_d leg6_d leg5_d leg4_d leg3_d leg2_d leg1_d leg0_d finished_d ]
+ [ rst_s set_s bit_s share_s swap_s clr_s conn_s run_s ph8_s ph7_s ph6_s ph5_s ph4_s ph3_s ph2_s ph1_s ph0_s
+ leg7_s leg6_s leg5_s leg4_s leg3_s leg2_s leg1_s leg0_s finished ] edges
rrst rst_s rst 1k
rset set_s set 1k
rbit bit_s bit 1k
rshare share_s share 1k
rswap swap_s swap 1k
rclr clr_s clr 1k
rconn conn_s conn 1k
rrun run_s run 1k
rph8 ph8_s ph8 1k
rph7 ph7_s ph7 1k
rph6 ph6_s ph6 1k
rph5 ph5_s ph5 1k
rph4 ph4_s ph4 1k
rph3 ph3_s ph3 1k
rph2 ph2_s ph2 1k
rph1 ph1_s ph1 1k
rph0 ph0_s ph0 1k
rleg7 leg7_s leg7 1k
rleg6 leg6_s leg6 1k
rleg5 leg5_s leg5 1k
rleg4 leg4_s leg4 1k
rleg3 leg3_s leg3 1k
rleg2 leg2_s leg2 1k
rleg1 leg1_s leg1 1k
rleg0 leg0_s leg0 1k
xcore supply 0 rst set bit share swap clr conn run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 det run_delayed mitdrop_core
cdet det 0 2f
.model sense adc_bridge (in_low={level/2} in_high={level/2})
adet [ det run_delayed ] [ det_d run_d_d ] sense
.ends
