v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -840 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 -810 0 0 {name=p4 lab=inm}
C {devices/ipin.sym} 40 -780 0 0 {name=p5 lab=pbias}
C {devices/opin.sym} 40 -750 0 0 {name=p6 lab=det}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M1A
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
C {devices/lab_pin.sym} 220 -830 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {tail: four bias units, 1 uA} 250 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M1B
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
C {devices/lab_pin.sym} 1320 -830 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -770 0 0 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -800 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {tail unit} 1350 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M1C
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
C {devices/lab_pin.sym} 220 -630 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {tail unit} 250 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=M1D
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
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {tail unit} 1350 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M2
L=4
W=16
nf=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l24 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l26 sig_type=std_logic lab=tail}
T {pair, lvt W/L = 16/4: 0.62 V of Vsg at 0.5 uA, ss and 0 C, leaves the tail 0.35 V above saturation with the node at 0.66 V and vdd at 1.62 V, so the pair stays bootstrapped at every supply; 64 um2 for 2 mV sigma; well on tail} 250 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=M3
L=4
W=16
nf=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l28 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l29 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l30 sig_type=std_logic lab=tail}
T {matched to M2} 1350 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M4
L=4
W=16
nf=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l31 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l33 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {load, lvt W/L = 16/4: its low Vgs keeps the pair saturated with the inputs at the threshold down to 1.62 V at ff and 70 C; 64 um2 holds its share of the offset} 250 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=M5
L=4
W=16
nf=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l35 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l37 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {matched to M4} 1350 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M6
L=1
W=2
nf=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l39 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 220 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l41 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {density of M5 at half its current, so no systematic offset; small gate keeps out1 fast} 250 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l44 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {bias unit: second stage limited to 0.25 uA} 1350 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M8
L=0.15
W=1
nf=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 230 0 0 {name=l48 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 180 200 0 0 {name=l49 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {output inverter, short L for a sharp edge into the logic} 250 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M9
L=0.15
W=0.5
nf=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l51 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l53 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l54 sig_type=std_logic lab=vss}
T {output inverter} 1350 160 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 400 0 0 {name=cw1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 430 0 0 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire loads; tail also carries the pair's well} 230 360 0 0 0.3 0.3 {}
C {devices/capa.sym} 1300 400 0 0 {name=cw2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l57 sig_type=std_logic lab=diode}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 600 0 0 {name=cw3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 570 0 0 {name=l59 sig_type=std_logic lab=out1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 600 0 0 {name=cw4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l61 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=cw5
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l63 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 200 830 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 800 0 0 {name=cw6
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l65 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1000 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 0 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 1030 0 0 {name=l68 sig_type=std_logic lab=out1}
T {22 x 22 um, 1 pF across M3. After the crossing out1 integrates the pair current, which averages the noise. A larger one still slews out1 when the legs start, and the tail then moves the node.} 1330 960 0 0 0.3 0.3 {}
