v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -1160 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -1120 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -400 -1080 0 0 {name=p3 lab=set}
C {devices/ipin.sym} -400 -1040 0 0 {name=p4 lab=bit}
C {devices/ipin.sym} -400 -1000 0 0 {name=p5 lab=share}
C {devices/iopin.sym} -400 -960 0 0 {name=p6 lab=vdis}
T {C1 and C2} -400 -1080 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -1000 0 0 {name=XC1a model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -1030 0 0 {name=l1 lab=c1}
C {devices/lab_pin.sym} -300 -970 0 0 {name=l2 lab=vss}
T {C1 unit, 4 x 0.5 pF} -360 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -1000 0 0 {name=XC1b model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1030 0 0 {name=l3 lab=c1}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -1000 0 0 {name=XC1c model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -1030 0 0 {name=l5 lab=c1}
C {devices/lab_pin.sym} 340 -970 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -1000 0 0 {name=XC1d model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -1030 0 0 {name=l7 lab=c1}
C {devices/lab_pin.sym} 660 -970 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -1000 0 0 {name=XC2a model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1030 0 0 {name=l9 lab=vdis}
C {devices/lab_pin.sym} 980 -970 0 0 {name=l10 lab=vss}
T {C2 unit, 4 x 0.5 pF, same as C1} 920 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -1000 0 0 {name=XC2b model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -1030 0 0 {name=l11 lab=vdis}
C {devices/lab_pin.sym} 1300 -970 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -1000 0 0 {name=XC2c model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -1030 0 0 {name=l13 lab=vdis}
C {devices/lab_pin.sym} 1620 -970 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -1000 0 0 {name=XC2d model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -1030 0 0 {name=l15 lab=vdis}
C {devices/lab_pin.sym} 1940 -970 0 0 {name=l16 lab=vss}
T {local drivers} -400 -580 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -500 0 0 {name=MPisetb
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
C {devices/lab_pin.sym} -280 -530 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -280 -470 0 1 {name=l18 lab=setb}
C {devices/lab_pin.sym} -320 -500 0 0 {name=l19 lab=set}
C {devices/lab_pin.sym} -280 -500 0 1 {name=l20 lab=vdd}
T {local drivers, minimum size, they load nothing but TG gates} -360 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -500 0 0 {name=MNisetb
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
C {devices/lab_pin.sym} 40 -530 0 1 {name=l21 lab=setb}
C {devices/lab_pin.sym} 40 -470 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 0 -500 0 0 {name=l23 lab=set}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -500 0 0 {name=MPnanda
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
C {devices/lab_pin.sym} 360 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l26 lab=hib}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l27 lab=set}
C {devices/lab_pin.sym} 360 -500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -500 0 0 {name=MPnandb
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
C {devices/lab_pin.sym} 680 -530 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 -470 0 1 {name=l30 lab=hib}
C {devices/lab_pin.sym} 640 -500 0 0 {name=l31 lab=bit}
C {devices/lab_pin.sym} 680 -500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 -500 0 0 {name=MNnanda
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
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l33 lab=hib}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l34 lab=hin}
C {devices/lab_pin.sym} 960 -500 0 0 {name=l35 lab=set}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -500 0 0 {name=MNnandb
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
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l37 lab=hin}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l39 lab=bit}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -500 0 0 {name=MPihi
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
C {devices/lab_pin.sym} 1640 -530 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1640 -470 0 1 {name=l42 lab=hi}
C {devices/lab_pin.sym} 1600 -500 0 0 {name=l43 lab=hib}
C {devices/lab_pin.sym} 1640 -500 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -500 0 0 {name=MNihi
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
C {devices/lab_pin.sym} 1960 -530 0 1 {name=l45 lab=hi}
C {devices/lab_pin.sym} 1960 -470 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1920 -500 0 0 {name=l47 lab=hib}
C {devices/lab_pin.sym} 1960 -500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -500 0 0 {name=MPnora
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
C {devices/lab_pin.sym} 2280 -530 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2280 -470 0 1 {name=l50 lab=lop}
C {devices/lab_pin.sym} 2240 -500 0 0 {name=l51 lab=setb}
C {devices/lab_pin.sym} 2280 -500 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -500 0 0 {name=MPnorb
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
C {devices/lab_pin.sym} 2600 -530 0 1 {name=l53 lab=lop}
C {devices/lab_pin.sym} 2600 -470 0 1 {name=l54 lab=lo}
C {devices/lab_pin.sym} 2560 -500 0 0 {name=l55 lab=bit}
C {devices/lab_pin.sym} 2600 -500 0 1 {name=l56 lab=vdd}
T {local drivers} -400 -80 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNnora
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
C {devices/lab_pin.sym} -280 -30 0 1 {name=l57 lab=lo}
C {devices/lab_pin.sym} -280 30 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} -320 0 0 0 {name=l59 lab=setb}
C {devices/lab_pin.sym} -280 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 0 {name=MNnorb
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
C {devices/lab_pin.sym} 40 -30 0 1 {name=l61 lab=lo}
C {devices/lab_pin.sym} 40 30 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 0 0 0 0 {name=l63 lab=bit}
C {devices/lab_pin.sym} 40 0 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MPilob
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
C {devices/lab_pin.sym} 360 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 360 30 0 1 {name=l66 lab=lob}
C {devices/lab_pin.sym} 320 0 0 0 {name=l67 lab=lo}
C {devices/lab_pin.sym} 360 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MNilob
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
C {devices/lab_pin.sym} 680 -30 0 1 {name=l69 lab=lob}
C {devices/lab_pin.sym} 680 30 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 640 0 0 0 {name=l71 lab=lo}
C {devices/lab_pin.sym} 680 0 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MPishb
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
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l74 lab=shb}
C {devices/lab_pin.sym} 960 0 0 0 {name=l75 lab=share}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNishb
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
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l77 lab=shb}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l79 lab=share}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 0 0 0 {name=MPish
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
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l82 lab=sh}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l83 lab=shb}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1940 0 0 0 {name=MNish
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
C {devices/lab_pin.sym} 1960 -30 0 1 {name=l85 lab=sh}
C {devices/lab_pin.sym} 1960 30 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l87 lab=shb}
C {devices/lab_pin.sym} 1960 0 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2260 0 0 0 {name=MPirstb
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
C {devices/lab_pin.sym} 2280 -30 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l90 lab=rstb}
C {devices/lab_pin.sym} 2240 0 0 0 {name=l91 lab=rst}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2580 0 0 0 {name=MNirstb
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
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l93 lab=rstb}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l95 lab=rst}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=MPirs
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
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l98 lab=rs}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l99 lab=rstb}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3220 0 0 0 {name=MNirs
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
C {devices/lab_pin.sym} 3240 -30 0 1 {name=l101 lab=rs}
C {devices/lab_pin.sym} 3240 30 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 3200 0 0 0 {name=l103 lab=rstb}
C {devices/lab_pin.sym} 3240 0 0 1 {name=l104 lab=vss}
T {switches} -400 420 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MNthi
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 470 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -280 530 0 1 {name=l106 lab=c1}
C {devices/lab_pin.sym} -320 500 0 0 {name=l107 lab=hi}
C {devices/lab_pin.sym} -280 500 0 1 {name=l108 lab=vss}
T {TG 0.5/0.15 n, 1/0.15 p, Ron below 20k at ss 1.62 V, small injection} -360 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 500 0 0 {name=MPthi
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 40 470 0 1 {name=l109 lab=c1}
C {devices/lab_pin.sym} 40 530 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 0 500 0 0 {name=l111 lab=hib}
C {devices/lab_pin.sym} 40 500 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 500 0 0 {name=MNtlo
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 1 {name=l113 lab=c1}
C {devices/lab_pin.sym} 360 530 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l115 lab=lo}
C {devices/lab_pin.sym} 360 500 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 500 0 0 {name=MPtlo
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 680 470 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 680 530 0 1 {name=l118 lab=c1}
C {devices/lab_pin.sym} 640 500 0 0 {name=l119 lab=lob}
C {devices/lab_pin.sym} 680 500 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MNtr1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l121 lab=c1}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 960 500 0 0 {name=l123 lab=rs}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MPtr1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1320 470 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l126 lab=c1}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l127 lab=rstb}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 500 0 0 {name=MNtsh
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1640 470 0 1 {name=l129 lab=c1}
C {devices/lab_pin.sym} 1640 530 0 1 {name=l130 lab=vdis}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l131 lab=sh}
C {devices/lab_pin.sym} 1640 500 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1940 500 0 0 {name=MPtsh
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1960 470 0 1 {name=l133 lab=vdis}
C {devices/lab_pin.sym} 1960 530 0 1 {name=l134 lab=c1}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l135 lab=shb}
C {devices/lab_pin.sym} 1960 500 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2260 500 0 0 {name=MNtr2
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2280 470 0 1 {name=l137 lab=vdis}
C {devices/lab_pin.sym} 2280 530 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 2240 500 0 0 {name=l139 lab=rs}
C {devices/lab_pin.sym} 2280 500 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2580 500 0 0 {name=MPtr2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 2600 470 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 2600 530 0 1 {name=l142 lab=vdis}
C {devices/lab_pin.sym} 2560 500 0 0 {name=l143 lab=rstb}
C {devices/lab_pin.sym} 2600 500 0 1 {name=l144 lab=vdd}
T {dummy switches and wire loads} -400 920 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1000 0 0 {name=MNtdhi
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 970 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} -280 1030 0 1 {name=l146 lab=vdis}
C {devices/lab_pin.sym} -320 1000 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} -280 1000 0 1 {name=l148 lab=vss}
T {dummies, off: vdis sees the set switches of c1; far ends on vss, a far end on vdd leaks into vdis when hot} -360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 1000 0 0 {name=MPtdhi
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 40 970 0 1 {name=l149 lab=vdis}
C {devices/lab_pin.sym} 40 1030 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 0 1000 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 40 1000 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1000 0 0 {name=MNtdlo
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 360 970 0 1 {name=l153 lab=vdis}
C {devices/lab_pin.sym} 360 1030 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 360 1000 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 1000 0 0 {name=MPtdlo
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 680 970 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l158 lab=vdis}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=MNtdcn
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1000 970 0 1 {name=l161 lab=c1}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1000 1000 0 1 {name=l164 lab=vss}
T {dummy of the stack conn TG, same size, off: c1 sees what vdis sees} 920 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MPtdcn
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1320 970 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l166 lab=c1}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l168 lab=vdd}
C {devices/capa.sym} 1620 1000 0 0 {name=Cwc1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l169 lab=c1}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l170 lab=vss}
T {estimated wire load, 5f local plus a dummy run as long as the vdis run to the stack} 1560 1060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 1000 0 0 {name=Cwvdis
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1940 970 0 0 {name=l171 lab=vdis}
C {devices/lab_pin.sym} 1940 1030 0 0 {name=l172 lab=vss}
T {local part, the run to the stack is in the stack} 1880 1060 0 0 0.2 0.2 {}
