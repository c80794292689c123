v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -1160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -680 0 0 {name=p14 lab=node}
C {devices/ipin.sym} -400 -1040 0 0 {name=p5 lab=clr}
C {devices/ipin.sym} -400 -1000 0 0 {name=p6 lab=leg_en0}
C {devices/ipin.sym} -400 -960 0 0 {name=p7 lab=leg_en1}
C {devices/ipin.sym} -400 -920 0 0 {name=p8 lab=leg_en2}
C {devices/ipin.sym} -400 -880 0 0 {name=p9 lab=leg_en3}
C {devices/ipin.sym} -400 -840 0 0 {name=p10 lab=leg_en4}
C {devices/ipin.sym} -400 -800 0 0 {name=p11 lab=leg_en5}
C {devices/ipin.sym} -400 -760 0 0 {name=p12 lab=leg_en6}
C {devices/ipin.sym} -400 -720 0 0 {name=p13 lab=leg_en7}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1200 0 0 {name=MIRP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -1200 0 0 {name=l18 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 820 -1170 0 0 {name=l19 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 820 -1200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1080 0 0 {name=MIRN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -1110 0 0 {name=l21 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 780 -1080 0 0 {name=l22 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 820 -1050 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -1080 0 0 {name=l24 sig_type=std_logic lab=vss}
T {local inverter, minimum size: it drives only gates} 900 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -1200 0 0 {name=MCT L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -1230 0 0 {name=l25 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 1280 -1200 0 0 {name=l26 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1320 -1170 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -1200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {node clear L=0.5: all off switches leak 6 pA from the node at ff_hot and 0.22 V, against 10 nA of stack at select 1} 1400 -1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=ME0 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l33 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l34 sig_type=std_logic lab=leg_off0}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l35 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l36 sig_type=std_logic lab=node}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MU0 L=0.15 W=0.5 nf=1 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l37 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l38 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l39 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l40 sig_type=std_logic lab=leg0}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=ML0 L=0.15 W=0.5 nf=1 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l41 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l44 sig_type=std_logic lab=mid0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MCL0 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l45 sig_type=std_logic lab=leg0}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l46 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MCM0 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l49 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l50 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MNA0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l54 sig_type=std_logic lab=leg_en0}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l55 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 -500 0 0 {name=MNB0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -530 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -500 0 0 {name=l58 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 770 -470 0 0 {name=l59 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 770 -500 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=MNC0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l61 sig_type=std_logic lab=clear0}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l62 sig_type=std_logic lab=leg_en0}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l63 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -230 0 0 {name=MND0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l65 sig_type=std_logic lab=nand0}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l66 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l68 sig_type=std_logic lab=vss}
T {leg of 1 unit; enable pfet W=0.5 a unit, source and n-well on node, gate at vss when on, so its drop follows the node voltage alone; an nfet switch here dropped 3.7 mV at 1.62 V against 0.9 mV at 1.98 V (ff, 70 C) and moved the ratio 0.31%} 0 -680 0 0 0.3 0.3 {}
T {unit of 3 parallel W=0.5 L=0.15: narrow short pfet_01v8 has the lowest |Vth| and the narrowest t512 span; 120 pA at 0.18 V and 35 C (tt)} 250 -450 0 0 0.3 0.3 {}
T {3 devices a unit so the 125 us select target needs 3 units at ff and 61 at ss, inside 1 to 128} 250 -310 0 0 0.3 0.3 {}
T {wells on own sources; units of a leg share mid; mult only here, where no pair must match} 250 -270 0 0 0.3 0.3 {}
T {clear = clr or not leg_en: a disabled leg stays grounded; L=0.5 as the top clear} 450 -180 0 0 0.3 0.3 {}
T {NAND minimum size: it drives two clear gates} 600 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=ME1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l73 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l74 sig_type=std_logic lab=leg_off1}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l75 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l76 sig_type=std_logic lab=node}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=MU1 L=0.15 W=0.5 nf=1 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 0 {name=l77 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l78 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l79 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1220 -500 0 0 {name=l80 sig_type=std_logic lab=leg1}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=ML1 L=0.15 W=0.5 nf=1 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l81 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l84 sig_type=std_logic lab=mid1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MCL1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l85 sig_type=std_logic lab=leg1}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l86 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=MCM1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l89 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l90 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 1420 -320 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l94 sig_type=std_logic lab=leg_en1}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l95 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -500 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -530 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 -500 0 0 {name=l98 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 1770 -470 0 0 {name=l99 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 1770 -500 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -350 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l101 sig_type=std_logic lab=clear1}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l102 sig_type=std_logic lab=leg_en1}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l103 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -230 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -260 0 0 {name=l105 sig_type=std_logic lab=nand1}
C {devices/lab_pin.sym} 1580 -230 0 0 {name=l106 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l108 sig_type=std_logic lab=vss}
T {leg of 1 unit: mult=3 on both positions, enable pfet W=0.5, inverter and clear sizes as leg 0} 1000 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=ME2 L=0.15 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l113 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l114 sig_type=std_logic lab=leg_off2}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l115 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l116 sig_type=std_logic lab=node}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=MU2 L=0.15 W=0.5 nf=1 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -530 0 0 {name=l117 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l118 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2220 -470 0 0 {name=l119 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2220 -500 0 0 {name=l120 sig_type=std_logic lab=leg2}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -350 0 0 {name=ML2 L=0.15 W=0.5 nf=1 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -380 0 0 {name=l121 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2180 -350 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -320 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -350 0 0 {name=l124 sig_type=std_logic lab=mid2}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -500 0 0 {name=MCL2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l125 sig_type=std_logic lab=leg2}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l126 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -350 0 0 {name=MCM2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -380 0 0 {name=l129 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2380 -350 0 0 {name=l130 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 2420 -320 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -530 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l134 sig_type=std_logic lab=leg_en2}
C {devices/lab_pin.sym} 2620 -470 0 0 {name=l135 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2750 -500 0 0 {name=MNB2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -530 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2730 -500 0 0 {name=l138 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 2770 -470 0 0 {name=l139 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 2770 -500 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -350 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -380 0 0 {name=l141 sig_type=std_logic lab=clear2}
C {devices/lab_pin.sym} 2580 -350 0 0 {name=l142 sig_type=std_logic lab=leg_en2}
C {devices/lab_pin.sym} 2620 -320 0 0 {name=l143 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 2620 -350 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -230 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -260 0 0 {name=l145 sig_type=std_logic lab=nand2}
C {devices/lab_pin.sym} 2580 -230 0 0 {name=l146 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l148 sig_type=std_logic lab=vss}
T {leg of 2 units: mult=6 on both positions, enable pfet W=0.5 mult=2, inverter and clear sizes as leg 0} 2000 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=ME3 L=0.15 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l153 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l154 sig_type=std_logic lab=leg_off3}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l155 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l156 sig_type=std_logic lab=node}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -500 0 0 {name=MU3 L=0.15 W=0.5 nf=1 mult=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -530 0 0 {name=l157 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l158 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 3220 -470 0 0 {name=l159 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 3220 -500 0 0 {name=l160 sig_type=std_logic lab=leg3}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -350 0 0 {name=ML3 L=0.15 W=0.5 nf=1 mult=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -380 0 0 {name=l161 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 3180 -350 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -320 0 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -350 0 0 {name=l164 sig_type=std_logic lab=mid3}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -500 0 0 {name=MCL3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -530 0 0 {name=l165 sig_type=std_logic lab=leg3}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l166 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 3420 -470 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -500 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -350 0 0 {name=MCM3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -380 0 0 {name=l169 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 3380 -350 0 0 {name=l170 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 3420 -320 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -350 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -500 0 0 {name=MNA3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -530 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l174 sig_type=std_logic lab=leg_en3}
C {devices/lab_pin.sym} 3620 -470 0 0 {name=l175 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 3620 -500 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -500 0 0 {name=MNB3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 -530 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3730 -500 0 0 {name=l178 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 3770 -470 0 0 {name=l179 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 3770 -500 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -350 0 0 {name=MNC3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -380 0 0 {name=l181 sig_type=std_logic lab=clear3}
C {devices/lab_pin.sym} 3580 -350 0 0 {name=l182 sig_type=std_logic lab=leg_en3}
C {devices/lab_pin.sym} 3620 -320 0 0 {name=l183 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 3620 -350 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -230 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -260 0 0 {name=l185 sig_type=std_logic lab=nand3}
C {devices/lab_pin.sym} 3580 -230 0 0 {name=l186 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l188 sig_type=std_logic lab=vss}
T {leg of 4 units: mult=12 on both positions, enable pfet W=0.5 mult=4, inverter and clear sizes as leg 0} 3000 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=ME4 L=0.15 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l193 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 100 0 0 {name=l194 sig_type=std_logic lab=leg_off4}
C {devices/lab_pin.sym} 20 130 0 0 {name=l195 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 20 100 0 0 {name=l196 sig_type=std_logic lab=node}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MU4 L=0.15 W=0.5 nf=1 mult=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l197 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 180 200 0 0 {name=l198 sig_type=std_logic lab=mid4}
C {devices/lab_pin.sym} 220 230 0 0 {name=l199 sig_type=std_logic lab=mid4}
C {devices/lab_pin.sym} 220 200 0 0 {name=l200 sig_type=std_logic lab=leg4}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=ML4 L=0.15 W=0.5 nf=1 mult=24 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l201 sig_type=std_logic lab=mid4}
C {devices/lab_pin.sym} 180 350 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 380 0 0 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 350 0 0 {name=l204 sig_type=std_logic lab=mid4}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MCL4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l205 sig_type=std_logic lab=leg4}
C {devices/lab_pin.sym} 380 200 0 0 {name=l206 sig_type=std_logic lab=clear4}
C {devices/lab_pin.sym} 420 230 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MCM4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 320 0 0 {name=l209 sig_type=std_logic lab=mid4}
C {devices/lab_pin.sym} 380 350 0 0 {name=l210 sig_type=std_logic lab=clear4}
C {devices/lab_pin.sym} 420 380 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 350 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MNA4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l214 sig_type=std_logic lab=leg_en4}
C {devices/lab_pin.sym} 620 230 0 0 {name=l215 sig_type=std_logic lab=clear4}
C {devices/lab_pin.sym} 620 200 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=MNB4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 200 0 0 {name=l218 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 770 230 0 0 {name=l219 sig_type=std_logic lab=clear4}
C {devices/lab_pin.sym} 770 200 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MNC4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l221 sig_type=std_logic lab=clear4}
C {devices/lab_pin.sym} 580 350 0 0 {name=l222 sig_type=std_logic lab=leg_en4}
C {devices/lab_pin.sym} 620 380 0 0 {name=l223 sig_type=std_logic lab=nand4}
C {devices/lab_pin.sym} 620 350 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 470 0 0 {name=MND4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 440 0 0 {name=l225 sig_type=std_logic lab=nand4}
C {devices/lab_pin.sym} 580 470 0 0 {name=l226 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 620 500 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 470 0 0 {name=l228 sig_type=std_logic lab=vss}
T {leg of 8 units: mult=24 on both positions, enable pfet W=0.5 mult=8, inverter and clear sizes as leg 0} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=ME5 L=0.15 W=6.72 nf=1 mult=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l233 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 980 100 0 0 {name=l234 sig_type=std_logic lab=leg_en5}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l235 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MU5 L=0.15 W=0.5 nf=1 mult=48 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l237 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l238 sig_type=std_logic lab=mid5}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l239 sig_type=std_logic lab=mid5}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l240 sig_type=std_logic lab=leg5}
C {sky130_fd_pr/pfet_01v8.sym} 1200 350 0 0 {name=ML5 L=0.15 W=0.5 nf=1 mult=48 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l241 sig_type=std_logic lab=mid5}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l242 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 380 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l244 sig_type=std_logic lab=mid5}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MCL5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l245 sig_type=std_logic lab=leg5}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l246 sig_type=std_logic lab=clear5}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MCM5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l249 sig_type=std_logic lab=mid5}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l250 sig_type=std_logic lab=clear5}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MNA5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l254 sig_type=std_logic lab=leg_en5}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l255 sig_type=std_logic lab=clear5}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 200 0 0 {name=MNB5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 170 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 200 0 0 {name=l258 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 1770 230 0 0 {name=l259 sig_type=std_logic lab=clear5}
C {devices/lab_pin.sym} 1770 200 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MNC5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l261 sig_type=std_logic lab=clear5}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l262 sig_type=std_logic lab=leg_en5}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l263 sig_type=std_logic lab=nand5}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 470 0 0 {name=MND5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l265 sig_type=std_logic lab=nand5}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l266 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l268 sig_type=std_logic lab=vss}
T {leg of 16 units: mult=48 on both positions, enable nfet W=6.72, clear sizes as leg 0; legs 5 to 7 keep an nfet because they are off at the tt and ff selects, where an off pfet gate at vdd over a well on node moved the ratio 0.13% (tt, 27 C, select 4)} 1000 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=ME6 L=0.15 W=13.44 nf=1 mult=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l273 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l274 sig_type=std_logic lab=leg_en6}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l275 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MU6 L=0.15 W=0.5 nf=1 mult=96 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l277 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l278 sig_type=std_logic lab=mid6}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l279 sig_type=std_logic lab=mid6}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l280 sig_type=std_logic lab=leg6}
C {sky130_fd_pr/pfet_01v8.sym} 2200 350 0 0 {name=ML6 L=0.15 W=0.5 nf=1 mult=96 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l281 sig_type=std_logic lab=mid6}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l284 sig_type=std_logic lab=mid6}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MCL6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l285 sig_type=std_logic lab=leg6}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l286 sig_type=std_logic lab=clear6}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=MCM6 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l289 sig_type=std_logic lab=mid6}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l290 sig_type=std_logic lab=clear6}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l291 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MNA6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l294 sig_type=std_logic lab=leg_en6}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l295 sig_type=std_logic lab=clear6}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l296 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2750 200 0 0 {name=MNB6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 170 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2730 200 0 0 {name=l298 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 2770 230 0 0 {name=l299 sig_type=std_logic lab=clear6}
C {devices/lab_pin.sym} 2770 200 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 350 0 0 {name=MNC6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 320 0 0 {name=l301 sig_type=std_logic lab=clear6}
C {devices/lab_pin.sym} 2580 350 0 0 {name=l302 sig_type=std_logic lab=leg_en6}
C {devices/lab_pin.sym} 2620 380 0 0 {name=l303 sig_type=std_logic lab=nand6}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 470 0 0 {name=MND6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 440 0 0 {name=l305 sig_type=std_logic lab=nand6}
C {devices/lab_pin.sym} 2580 470 0 0 {name=l306 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l308 sig_type=std_logic lab=vss}
T {leg of 32 units: mult=96 on both positions, enable nfet W=13.44, clear sizes as leg 0} 2000 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=ME7 L=0.15 W=26.88 nf=1 mult=1 ad=7.7952 as=7.7952 pd=54.34 ps=54.34 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l313 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l314 sig_type=std_logic lab=leg_en7}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l315 sig_type=std_logic lab=leg7}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 200 0 0 {name=MU7 L=0.15 W=0.5 nf=1 mult=192 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l317 sig_type=std_logic lab=leg7}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l318 sig_type=std_logic lab=mid7}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l319 sig_type=std_logic lab=mid7}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l320 sig_type=std_logic lab=leg7}
C {sky130_fd_pr/pfet_01v8.sym} 3200 350 0 0 {name=ML7 L=0.15 W=0.5 nf=1 mult=192 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l321 sig_type=std_logic lab=mid7}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 380 0 0 {name=l323 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 350 0 0 {name=l324 sig_type=std_logic lab=mid7}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MCL7 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l325 sig_type=std_logic lab=leg7}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l326 sig_type=std_logic lab=clear7}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l327 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 350 0 0 {name=MCM7 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 320 0 0 {name=l329 sig_type=std_logic lab=mid7}
C {devices/lab_pin.sym} 3380 350 0 0 {name=l330 sig_type=std_logic lab=clear7}
C {devices/lab_pin.sym} 3420 380 0 0 {name=l331 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 350 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MNA7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l334 sig_type=std_logic lab=leg_en7}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l335 sig_type=std_logic lab=clear7}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l336 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3750 200 0 0 {name=MNB7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 170 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3730 200 0 0 {name=l338 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 3770 230 0 0 {name=l339 sig_type=std_logic lab=clear7}
C {devices/lab_pin.sym} 3770 200 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 350 0 0 {name=MNC7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l341 sig_type=std_logic lab=clear7}
C {devices/lab_pin.sym} 3580 350 0 0 {name=l342 sig_type=std_logic lab=leg_en7}
C {devices/lab_pin.sym} 3620 380 0 0 {name=l343 sig_type=std_logic lab=nand7}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 470 0 0 {name=MND7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 440 0 0 {name=l345 sig_type=std_logic lab=nand7}
C {devices/lab_pin.sym} 3580 470 0 0 {name=l346 sig_type=std_logic lab=clr_b}
C {devices/lab_pin.sym} 3620 500 0 0 {name=l347 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 470 0 0 {name=l348 sig_type=std_logic lab=vss}
T {leg of 64 units: mult=192 on both positions, enable nfet W=26.88, clear sizes as leg 0} 3000 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -620 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -650 0 0 {name=l400 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -620 0 0 {name=l401 sig_type=std_logic lab=leg_en0}
C {devices/lab_pin.sym} 520 -590 0 0 {name=l402 sig_type=std_logic lab=leg_off0}
C {devices/lab_pin.sym} 520 -620 0 0 {name=l403 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 -620 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -650 0 0 {name=l404 sig_type=std_logic lab=leg_off0}
C {devices/lab_pin.sym} 730 -620 0 0 {name=l405 sig_type=std_logic lab=leg_en0}
C {devices/lab_pin.sym} 770 -590 0 0 {name=l406 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -620 0 0 {name=l407 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -620 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -650 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -620 0 0 {name=l409 sig_type=std_logic lab=leg_en1}
C {devices/lab_pin.sym} 1520 -590 0 0 {name=l410 sig_type=std_logic lab=leg_off1}
C {devices/lab_pin.sym} 1520 -620 0 0 {name=l411 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -620 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -650 0 0 {name=l412 sig_type=std_logic lab=leg_off1}
C {devices/lab_pin.sym} 1730 -620 0 0 {name=l413 sig_type=std_logic lab=leg_en1}
C {devices/lab_pin.sym} 1770 -590 0 0 {name=l414 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1770 -620 0 0 {name=l415 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -620 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -650 0 0 {name=l416 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -620 0 0 {name=l417 sig_type=std_logic lab=leg_en2}
C {devices/lab_pin.sym} 2520 -590 0 0 {name=l418 sig_type=std_logic lab=leg_off2}
C {devices/lab_pin.sym} 2520 -620 0 0 {name=l419 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -620 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -650 0 0 {name=l420 sig_type=std_logic lab=leg_off2}
C {devices/lab_pin.sym} 2730 -620 0 0 {name=l421 sig_type=std_logic lab=leg_en2}
C {devices/lab_pin.sym} 2770 -590 0 0 {name=l422 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2770 -620 0 0 {name=l423 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -620 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -650 0 0 {name=l424 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -620 0 0 {name=l425 sig_type=std_logic lab=leg_en3}
C {devices/lab_pin.sym} 3520 -590 0 0 {name=l426 sig_type=std_logic lab=leg_off3}
C {devices/lab_pin.sym} 3520 -620 0 0 {name=l427 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3750 -620 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 -650 0 0 {name=l428 sig_type=std_logic lab=leg_off3}
C {devices/lab_pin.sym} 3730 -620 0 0 {name=l429 sig_type=std_logic lab=leg_en3}
C {devices/lab_pin.sym} 3770 -590 0 0 {name=l430 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3770 -620 0 0 {name=l431 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 50 0 0 {name=l432 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 80 0 0 {name=l433 sig_type=std_logic lab=leg_en4}
C {devices/lab_pin.sym} 520 110 0 0 {name=l434 sig_type=std_logic lab=leg_off4}
C {devices/lab_pin.sym} 520 80 0 0 {name=l435 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 80 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 50 0 0 {name=l436 sig_type=std_logic lab=leg_off4}
C {devices/lab_pin.sym} 730 80 0 0 {name=l437 sig_type=std_logic lab=leg_en4}
C {devices/lab_pin.sym} 770 110 0 0 {name=l438 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 80 0 0 {name=l439 sig_type=std_logic lab=vss}
T {inverter minimum size: it drives only the switch gate, which stays put through a conversion} 500 -720 0 0 0.3 0.3 {}
