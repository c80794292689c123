v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -870 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 40 -840 0 0 {name=p3 lab=vth}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=R1
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l5 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l6 sig_type=std_logic lab=vss}
T {upper leg, 9 units: K = 1/10 is set by the count} 230 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -800 0 0 {name=R2
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l7 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l8 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l9 sig_type=std_logic lab=vss}
T {upper leg unit} 1330 -840 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=R3
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l10 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l11 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
T {upper leg unit} 230 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -600 0 0 {name=R4
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l13 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1300 -570 0 0 {name=l14 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l15 sig_type=std_logic lab=vss}
T {upper leg unit} 1330 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R5
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l16 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l17 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=vss}
T {upper leg unit} 230 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -400 0 0 {name=R6
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l19 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l20 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {upper leg unit} 1330 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R7
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l22 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l23 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {upper leg unit} 230 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -200 0 0 {name=R8
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l25 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l26 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {upper leg unit} 1330 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R9
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l28 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} 200 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {unit 0.35 x 280 um, about 280 kOhm: 2.8 MOhm in all, 0.64 uA at 1.8 V} 230 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l31 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {35 x 35 um, 2.5 pF: the pair's kickback on vth settles in 0.6 us} 1330 -40 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 200 0 0 {name=cw1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 170 0 0 {name=l33 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} 200 230 0 0 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire load} 230 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1000 0 0 {name=R10
W=0.35
L=280
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -1030 0 0 {name=l35 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 1300 -970 0 0 {name=l36 sig_type=std_logic lab=vth}
C {devices/lab_pin.sym} 1280 -1000 0 0 {name=l37 sig_type=std_logic lab=vss}
T {upper leg unit} 1330 -1040 0 0 0.3 0.3 {}
