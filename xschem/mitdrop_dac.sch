v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1400 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -1360 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -1320 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -400 -1280 0 0 {name=p3 lab=set}
C {devices/ipin.sym} -400 -1240 0 0 {name=p4 lab=bit}
C {devices/ipin.sym} -400 -1200 0 0 {name=p5 lab=share}
C {devices/ipin.sym} -400 -1160 0 0 {name=p6 lab=swap}
C {devices/ipin.sym} -400 -1120 0 0 {name=p7 lab=conn}
C {devices/iopin.sym} -400 -1080 0 0 {name=p8 lab=node}
T {C1 and C2} -200 -1420 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -1300 0 0 {name=XC1a model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -1330 0 0 {name=l1 lab=c1}
C {devices/lab_pin.sym} -200 -1270 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -1300 0 0 {name=XC1b model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -1330 0 0 {name=l3 lab=c1}
C {devices/lab_pin.sym} 0 -1270 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1300 0 0 {name=XC1c model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -1330 0 0 {name=l5 lab=c1}
C {devices/lab_pin.sym} 200 -1270 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -1300 0 0 {name=XC1d model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -1330 0 0 {name=l7 lab=c1}
C {devices/lab_pin.sym} 400 -1270 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1300 0 0 {name=XC2a model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1330 0 0 {name=l9 lab=c2}
C {devices/lab_pin.sym} 600 -1270 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1300 0 0 {name=XC2b model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -1330 0 0 {name=l11 lab=c2}
C {devices/lab_pin.sym} 800 -1270 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -1300 0 0 {name=XC2c model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -1330 0 0 {name=l13 lab=c2}
C {devices/lab_pin.sym} 1000 -1270 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -1300 0 0 {name=XC2d model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -1330 0 0 {name=l15 lab=c2}
C {devices/lab_pin.sym} 1200 -1270 0 0 {name=l16 lab=vss}
T {four 0.5 pF units a plate, placed ABBA/BAAB with dummies in the layout} -200 -1240 0 0 0.2 0.2 {}
T {decode and drivers} -400 -1100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -1000 0 0 {name=MPisetb
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -1030 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -280 -970 0 1 {name=l18 lab=setb}
C {devices/lab_pin.sym} -320 -1000 0 0 {name=l19 lab=set}
C {devices/lab_pin.sym} -280 -1000 0 1 {name=l20 lab=vdd}
T {minimum gates, they drive only switch gates} -360 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 -1000 0 0 {name=MNisetb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -40 -1030 0 1 {name=l21 lab=setb}
C {devices/lab_pin.sym} -40 -970 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -80 -1000 0 0 {name=l23 lab=set}
C {devices/lab_pin.sym} -40 -1000 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=MPiswapb
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l26 lab=swapb}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l27 lab=swap}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -1000 0 0 {name=MNiswapb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 560 -1030 0 1 {name=l29 lab=swapb}
C {devices/lab_pin.sym} 560 -970 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 520 -1000 0 0 {name=l31 lab=swap}
C {devices/lab_pin.sym} 560 -1000 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1000 0 0 {name=MPirstb
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -1030 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 -970 0 1 {name=l34 lab=rstb}
C {devices/lab_pin.sym} 880 -1000 0 0 {name=l35 lab=rst}
C {devices/lab_pin.sym} 920 -1000 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -1000 0 0 {name=MNirstb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1160 -1030 0 1 {name=l37 lab=rstb}
C {devices/lab_pin.sym} 1160 -970 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1120 -1000 0 0 {name=l39 lab=rst}
C {devices/lab_pin.sym} 1160 -1000 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1000 0 0 {name=MPirs
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l42 lab=rs}
C {devices/lab_pin.sym} 1480 -1000 0 0 {name=l43 lab=rstb}
C {devices/lab_pin.sym} 1520 -1000 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -1000 0 0 {name=MNirs
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -1030 0 1 {name=l45 lab=rs}
C {devices/lab_pin.sym} 1760 -970 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1720 -1000 0 0 {name=l47 lab=rstb}
C {devices/lab_pin.sym} 1760 -1000 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1000 0 0 {name=MPishb
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -1030 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2120 -970 0 1 {name=l50 lab=shb}
C {devices/lab_pin.sym} 2080 -1000 0 0 {name=l51 lab=share}
C {devices/lab_pin.sym} 2120 -1000 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 -1000 0 0 {name=MNishb
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2360 -1030 0 1 {name=l53 lab=shb}
C {devices/lab_pin.sym} 2360 -970 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 2320 -1000 0 0 {name=l55 lab=share}
C {devices/lab_pin.sym} 2360 -1000 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1000 0 0 {name=MPish
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -1030 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2720 -970 0 1 {name=l58 lab=sh}
C {devices/lab_pin.sym} 2680 -1000 0 0 {name=l59 lab=shb}
C {devices/lab_pin.sym} 2720 -1000 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -1000 0 0 {name=MNish
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2960 -1030 0 1 {name=l61 lab=sh}
C {devices/lab_pin.sym} 2960 -970 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2920 -1000 0 0 {name=l63 lab=shb}
C {devices/lab_pin.sym} 2960 -1000 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -800 0 0 {name=MPhi10
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -830 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -280 -770 0 1 {name=l66 lab=hi1b}
C {devices/lab_pin.sym} -320 -800 0 0 {name=l67 lab=set}
C {devices/lab_pin.sym} -280 -800 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -800 0 0 {name=MPhi11
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -40 -830 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -40 -770 0 1 {name=l70 lab=hi1b}
C {devices/lab_pin.sym} -80 -800 0 0 {name=l71 lab=bit}
C {devices/lab_pin.sym} -40 -800 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 -800 0 0 {name=MPhi12
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 -830 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 200 -770 0 1 {name=l74 lab=hi1b}
C {devices/lab_pin.sym} 160 -800 0 0 {name=l75 lab=swapb}
C {devices/lab_pin.sym} 200 -800 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 -800 0 0 {name=MNhi10
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -830 0 1 {name=l77 lab=hi1b}
C {devices/lab_pin.sym} 440 -770 0 1 {name=l78 lab=hi1_n0}
C {devices/lab_pin.sym} 400 -800 0 0 {name=l79 lab=set}
C {devices/lab_pin.sym} 440 -800 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -800 0 0 {name=MNhi11
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -830 0 1 {name=l81 lab=hi1_n0}
C {devices/lab_pin.sym} 680 -770 0 1 {name=l82 lab=hi1_n1}
C {devices/lab_pin.sym} 640 -800 0 0 {name=l83 lab=bit}
C {devices/lab_pin.sym} 680 -800 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=MNhi12
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l85 lab=hi1_n1}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l87 lab=swapb}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -800 0 0 {name=MPhi20
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -830 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1280 -770 0 1 {name=l90 lab=hi2b}
C {devices/lab_pin.sym} 1240 -800 0 0 {name=l91 lab=set}
C {devices/lab_pin.sym} 1280 -800 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=MPhi21
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l94 lab=hi2b}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l95 lab=bit}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -800 0 0 {name=MPhi22
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -830 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1760 -770 0 1 {name=l98 lab=hi2b}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l99 lab=swap}
C {devices/lab_pin.sym} 1760 -800 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -800 0 0 {name=MNhi20
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -830 0 1 {name=l101 lab=hi2b}
C {devices/lab_pin.sym} 2000 -770 0 1 {name=l102 lab=hi2_n0}
C {devices/lab_pin.sym} 1960 -800 0 0 {name=l103 lab=set}
C {devices/lab_pin.sym} 2000 -800 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -800 0 0 {name=MNhi21
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2240 -830 0 1 {name=l105 lab=hi2_n0}
C {devices/lab_pin.sym} 2240 -770 0 1 {name=l106 lab=hi2_n1}
C {devices/lab_pin.sym} 2200 -800 0 0 {name=l107 lab=bit}
C {devices/lab_pin.sym} 2240 -800 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -800 0 0 {name=MNhi22
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2480 -830 0 1 {name=l109 lab=hi2_n1}
C {devices/lab_pin.sym} 2480 -770 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2440 -800 0 0 {name=l111 lab=swap}
C {devices/lab_pin.sym} 2480 -800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -600 0 0 {name=MPlo10
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -630 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -280 -570 0 1 {name=l114 lab=lo1_p0}
C {devices/lab_pin.sym} -320 -600 0 0 {name=l115 lab=setb}
C {devices/lab_pin.sym} -280 -600 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -600 0 0 {name=MPlo11
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -40 -630 0 1 {name=l117 lab=lo1_p0}
C {devices/lab_pin.sym} -40 -570 0 1 {name=l118 lab=lo1_p1}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l119 lab=bit}
C {devices/lab_pin.sym} -40 -600 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 -600 0 0 {name=MPlo12
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 -630 0 1 {name=l121 lab=lo1_p1}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l122 lab=lo1}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l123 lab=swap}
C {devices/lab_pin.sym} 200 -600 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 -600 0 0 {name=MNlo10
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -630 0 1 {name=l125 lab=lo1}
C {devices/lab_pin.sym} 440 -570 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l127 lab=setb}
C {devices/lab_pin.sym} 440 -600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -600 0 0 {name=MNlo11
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -630 0 1 {name=l129 lab=lo1}
C {devices/lab_pin.sym} 680 -570 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l131 lab=bit}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=MNlo12
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l133 lab=lo1}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l135 lab=swap}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -600 0 0 {name=MPlo20
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -630 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1280 -570 0 1 {name=l138 lab=lo2_p0}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l139 lab=setb}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MPlo21
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l141 lab=lo2_p0}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l142 lab=lo2_p1}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l143 lab=bit}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -600 0 0 {name=MPlo22
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1760 -630 0 1 {name=l145 lab=lo2_p1}
C {devices/lab_pin.sym} 1760 -570 0 1 {name=l146 lab=lo2}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l147 lab=swapb}
C {devices/lab_pin.sym} 1760 -600 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -600 0 0 {name=MNlo20
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2000 -630 0 1 {name=l149 lab=lo2}
C {devices/lab_pin.sym} 2000 -570 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l151 lab=setb}
C {devices/lab_pin.sym} 2000 -600 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -600 0 0 {name=MNlo21
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2240 -630 0 1 {name=l153 lab=lo2}
C {devices/lab_pin.sym} 2240 -570 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2200 -600 0 0 {name=l155 lab=bit}
C {devices/lab_pin.sym} 2240 -600 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -600 0 0 {name=MNlo22
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2480 -630 0 1 {name=l157 lab=lo2}
C {devices/lab_pin.sym} 2480 -570 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2440 -600 0 0 {name=l159 lab=swapb}
C {devices/lab_pin.sym} 2480 -600 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPcn10
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l162 lab=cn1b}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l163 lab=conn}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -400 0 0 {name=MPcn11
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -40 -430 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} -40 -370 0 1 {name=l166 lab=cn1b}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l167 lab=swap}
C {devices/lab_pin.sym} -40 -400 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 -400 0 0 {name=MNcn10
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l169 lab=cn1b}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l170 lab=cn1_n0}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l171 lab=conn}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -400 0 0 {name=MNcn11
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l173 lab=cn1_n0}
C {devices/lab_pin.sym} 440 -370 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l175 lab=swap}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 -400 0 0 {name=MPicn1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l178 lab=cn1}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l179 lab=cn1b}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -400 0 0 {name=MNicn1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1040 -430 0 1 {name=l181 lab=cn1}
C {devices/lab_pin.sym} 1040 -370 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l183 lab=cn1b}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -400 0 0 {name=MPcn20
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l186 lab=cn2b}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l187 lab=conn}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -400 0 0 {name=MPcn21
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 -430 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1640 -370 0 1 {name=l190 lab=cn2b}
C {devices/lab_pin.sym} 1600 -400 0 0 {name=l191 lab=swapb}
C {devices/lab_pin.sym} 1640 -400 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -400 0 0 {name=MNcn20
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1880 -430 0 1 {name=l193 lab=cn2b}
C {devices/lab_pin.sym} 1880 -370 0 1 {name=l194 lab=cn2_n0}
C {devices/lab_pin.sym} 1840 -400 0 0 {name=l195 lab=conn}
C {devices/lab_pin.sym} 1880 -400 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -400 0 0 {name=MNcn21
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l197 lab=cn2_n0}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l199 lab=swapb}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2460 -400 0 0 {name=MPicn2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2480 -430 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2480 -370 0 1 {name=l202 lab=cn2}
C {devices/lab_pin.sym} 2440 -400 0 0 {name=l203 lab=cn2b}
C {devices/lab_pin.sym} 2480 -400 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=MNicn2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -430 0 1 {name=l205 lab=cn2}
C {devices/lab_pin.sym} 2720 -370 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l207 lab=cn2b}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l208 lab=vss}
T {switches} -400 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MPthi1
L=0.25
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} -280 30 0 1 {name=l210 lab=c1}
C {devices/lab_pin.sym} -320 0 0 0 {name=l211 lab=hi1b}
C {devices/lab_pin.sym} -280 0 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 0 {name=MNtlo1
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 1 {name=l213 lab=c1}
C {devices/lab_pin.sym} 40 30 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 0 0 0 0 {name=l215 lab=lo1}
C {devices/lab_pin.sym} 40 0 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MNtrs1
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l217 lab=c1}
C {devices/lab_pin.sym} 360 30 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l219 lab=rs}
C {devices/lab_pin.sym} 360 0 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MNtcn1
L=0.25
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l221 lab=c1}
C {devices/lab_pin.sym} 680 30 0 1 {name=l222 lab=node}
C {devices/lab_pin.sym} 640 0 0 0 {name=l223 lab=cn1}
C {devices/lab_pin.sym} 680 0 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPthi2
L=0.25
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l230 lab=c2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l231 lab=hi2b}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 0 0 0 {name=MNtlo2
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l233 lab=c2}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l235 lab=lo2}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1940 0 0 0 {name=MNtrs2
L=1
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1960 -30 0 1 {name=l237 lab=c2}
C {devices/lab_pin.sym} 1960 30 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l239 lab=rs}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 0 0 0 {name=MNtcn2
L=0.25
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l241 lab=c2}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l242 lab=node}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l243 lab=cn2}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 0 0 0 {name=MNtsh
L=1
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l249 lab=c1}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l250 lab=c2}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l251 lab=sh}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3220 0 0 0 {name=MPtsh
L=0.25
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3240 -30 0 1 {name=l253 lab=c1}
C {devices/lab_pin.sym} 3240 30 0 1 {name=l254 lab=c2}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l255 lab=shb}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l256 lab=vdd}
T {set-high pfet 1/0.25: 7 kOhm at ss, 0 C, 1.62 V; L of 0.25 keeps its off leakage at 0.3 to 1.1 pA at ff and 70 C, where L = 0.15 leaks 0.5 to 30 nA} -300 80 0 0 0.2 0.2 {}
T {set-low and reset nfet 1/1: under 1 pA off at ff and 70 C, 4.4 kOhm at ss, 0 C} -300 110 0 0 0.2 0.2 {}
T {share: lvt nfet 2/1 carries mid-rail at ss, 0 C, 1.62 V, where regular devices are off; pfet 16/0.25 takes the top; lvt pfets leak 60 nA/um at ff and 70 C, so none is used} -300 140 0 0 0.2 0.2 {}
T {conn: nfet 4/0.25, 0.75 mV at 300 nA and 0.7 V at tt and 1.62 V; it cuts the supply-dependent channel charge it puts on the node to a quarter of that of 16/0.25, which moved the node's start with VDD; 2 um overshoots and 8 um leaves too much. A pfet with its well on the plate passes nothing at 0.7 V and adds a junction to the plate, so none is used} -300 170 0 0 0.2 0.2 {}
T {both plates see the same devices in either role} -300 200 0 0 0.2 0.2 {}
