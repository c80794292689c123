v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 40 -840 0 0 {name=p3 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M1
L=4
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {mirror unit, W/L = 1/4 for 0.25 uA; long L for output resistance} 250 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M2
L=4
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -830 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -770 0 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l11 sig_type=std_logic lab=vdd}
T {mirror unit} 1350 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=M3
L=4
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l12 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l15 sig_type=std_logic lab=vss}
T {W/L = 1, weak to moderate inversion at 0.25 uA} 250 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=M4A
L=4
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l17 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l19 sig_type=std_logic lab=vss}
T {4 copies of M3, K = 4: I = n Vt ln(K)/R} 1350 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M4B
L=4
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l21 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
T {copy of M3} 250 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M4C
L=4
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l25 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l26 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l27 sig_type=std_logic lab=vss}
T {copy of M3} 1350 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M4D
L=4
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l29 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l30 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {copy of M3} 250 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=R1
W=0.35
L=204
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l32 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.35 x 204 um, about 205 kOhm: 0.25 uA at tt} 1330 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M5
L=1
W=0.42
nf=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l37 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 220 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {start-up pull-down on pbias, strong enough to beat the ramp through C2} 250 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M6
L=4
W=4
nf=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l39 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l41 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {copy of M3: clears start once the loop runs} 1350 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l43 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 200 230 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {50 fF: lifts start with the supply ramp} 230 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {0.45 pF: holds the mirror Vsg through supply steps and kickback} 1330 160 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 400 0 0 {name=cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 200 430 0 0 {name=l48 sig_type=std_logic lab=vss}
T {estimated wire loads} 230 360 0 0 0.3 0.3 {}
C {devices/capa.sym} 1300 400 0 0 {name=cw2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 570 0 0 {name=l51 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 200 630 0 0 {name=l52 sig_type=std_logic lab=vss}
