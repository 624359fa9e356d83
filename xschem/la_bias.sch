v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MEP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 30 0 1 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter} 80 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MEN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {constant-gm core} 0 260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 340 0 0 {name=MP1
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 340 0 0 {name=l9 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 60 310 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 370 0 1 {name=l11 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 60 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {L=2 against supply slope} 80 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 340 0 0 {name=MP2
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 340 0 0 {name=l13 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 260 310 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 370 0 1 {name=l15 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 260 340 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 340 0 0 {name=MN1
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 340 0 0 {name=l17 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 460 310 0 1 {name=l18 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 460 370 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one vbn unit} 480 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 340 0 0 {name=MN2
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 340 0 0 {name=l21 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 660 310 0 1 {name=l22 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 660 370 0 1 {name=l23 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 660 340 0 1 {name=l24 sig_type=std_logic lab=vss}
T {four units, gm ratio} 680 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 340 0 0 {name=RS
W=1.41
L=10.98
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 310 0 1 {name=l25 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 840 370 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 340 0 0 {name=l27 sig_type=std_logic lab=vss}
T {sets gm, tracks loads} 880 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 340 0 0 {name=MPD1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l28 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l30 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {power-down} 1080 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 340 0 0 {name=MND1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l32 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1260 310 0 1 {name=l33 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 340 0 1 {name=l35 sig_type=std_logic lab=vss}
T {start-up} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 680 0 0 {name=MSU
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 680 0 0 {name=l36 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 60 650 0 1 {name=l37 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 60 710 0 1 {name=l38 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 60 680 0 1 {name=l39 sig_type=std_logic lab=vss}
T {kick into the core} 80 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 680 0 0 {name=MSE
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 680 0 0 {name=l40 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 260 650 0 1 {name=l41 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 260 710 0 1 {name=l42 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 260 680 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 680 0 0 {name=MSXP
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 680 0 0 {name=l44 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 460 650 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 710 0 1 {name=l46 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 460 680 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {weak, trips early} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 680 0 0 {name=MSXN
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 680 0 0 {name=l48 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 660 650 0 1 {name=l49 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 660 710 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 680 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 680 0 0 {name=MSYP
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 680 0 0 {name=l52 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 860 650 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 710 0 1 {name=l54 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 860 680 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 680 0 0 {name=MSYN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l56 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l57 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 680 0 0 {name=MSR
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l60 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 710 0 1 {name=l62 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1260 680 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {rearm while disabled} 1280 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 680 0 0 {name=CSX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 650 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 710 0 1 {name=l65 sig_type=std_logic lab=sx}
T {power up in kick state} 1480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 860 0 0 {name=CSY model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 830 0 1 {name=l66 sig_type=std_logic lab=sy}
C {devices/lab_pin.sym} 40 890 0 1 {name=l67 sig_type=std_logic lab=vss}
T {vbn line} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 1200 0 0 {name=MP3
W=78
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l68 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l70 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {four units} 80 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 0 0 {name=MN3
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=MND3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l76 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l77 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 1230 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 1200 0 1 {name=l79 sig_type=std_logic lab=vss}
T {vbn to vss} 480 1220 0 0 0.2 0.2 {}
T {constant-I.R branch} 0 1460 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 40 1540 0 0 {name=RD1
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 1510 0 1 {name=l80 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 40 1570 0 1 {name=l81 sig_type=std_logic lab=dv1}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l82 sig_type=std_logic lab=vss}
T {vref 12 of 26 segments up} 80 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 1540 0 0 {name=RD2
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1510 0 1 {name=l83 sig_type=std_logic lab=dv1}
C {devices/lab_pin.sym} 240 1570 0 1 {name=l84 sig_type=std_logic lab=dv2}
C {devices/lab_pin.sym} 220 1540 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1540 0 0 {name=RD3
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l86 sig_type=std_logic lab=dv2}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l87 sig_type=std_logic lab=dv3}
C {devices/lab_pin.sym} 420 1540 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 1540 0 0 {name=RD4
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 1510 0 1 {name=l89 sig_type=std_logic lab=dv3}
C {devices/lab_pin.sym} 640 1570 0 1 {name=l90 sig_type=std_logic lab=dv4}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1540 0 0 {name=RD5
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1510 0 1 {name=l92 sig_type=std_logic lab=dv4}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l93 sig_type=std_logic lab=dv5}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1540 0 0 {name=RD6
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1510 0 1 {name=l95 sig_type=std_logic lab=dv5}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=l96 sig_type=std_logic lab=dv6}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1540 0 0 {name=RD7
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1510 0 1 {name=l98 sig_type=std_logic lab=dv6}
C {devices/lab_pin.sym} 1240 1570 0 1 {name=l99 sig_type=std_logic lab=dv7}
C {devices/lab_pin.sym} 1220 1540 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1540 0 0 {name=RD8
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1510 0 1 {name=l101 sig_type=std_logic lab=dv7}
C {devices/lab_pin.sym} 1440 1570 0 1 {name=l102 sig_type=std_logic lab=dv8}
C {devices/lab_pin.sym} 1420 1540 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 1720 0 0 {name=RD9
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 1690 0 1 {name=l104 sig_type=std_logic lab=dv8}
C {devices/lab_pin.sym} 40 1750 0 1 {name=l105 sig_type=std_logic lab=dv9}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 1720 0 0 {name=RD10
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1690 0 1 {name=l107 sig_type=std_logic lab=dv9}
C {devices/lab_pin.sym} 240 1750 0 1 {name=l108 sig_type=std_logic lab=dv10}
C {devices/lab_pin.sym} 220 1720 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1720 0 0 {name=RD11
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 1690 0 1 {name=l110 sig_type=std_logic lab=dv10}
C {devices/lab_pin.sym} 440 1750 0 1 {name=l111 sig_type=std_logic lab=dv11}
C {devices/lab_pin.sym} 420 1720 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 1720 0 0 {name=RD12
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 1690 0 1 {name=l113 sig_type=std_logic lab=dv11}
C {devices/lab_pin.sym} 640 1750 0 1 {name=l114 sig_type=std_logic lab=dv12}
C {devices/lab_pin.sym} 620 1720 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 1720 0 0 {name=RD13
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1690 0 1 {name=l116 sig_type=std_logic lab=dv12}
C {devices/lab_pin.sym} 840 1750 0 1 {name=l117 sig_type=std_logic lab=dv13}
C {devices/lab_pin.sym} 820 1720 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1720 0 0 {name=RD14
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1690 0 1 {name=l119 sig_type=std_logic lab=dv13}
C {devices/lab_pin.sym} 1040 1750 0 1 {name=l120 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1720 0 0 {name=RD15
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1690 0 1 {name=l122 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1240 1750 0 1 {name=l123 sig_type=std_logic lab=dv15}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1720 0 0 {name=RD16
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1690 0 1 {name=l125 sig_type=std_logic lab=dv15}
C {devices/lab_pin.sym} 1440 1750 0 1 {name=l126 sig_type=std_logic lab=dv16}
C {devices/lab_pin.sym} 1420 1720 0 0 {name=l127 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 1900 0 0 {name=RD17
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 1870 0 1 {name=l128 sig_type=std_logic lab=dv16}
C {devices/lab_pin.sym} 40 1930 0 1 {name=l129 sig_type=std_logic lab=dv17}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 1900 0 0 {name=RD18
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 1870 0 1 {name=l131 sig_type=std_logic lab=dv17}
C {devices/lab_pin.sym} 240 1930 0 1 {name=l132 sig_type=std_logic lab=dv18}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1900 0 0 {name=RD19
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l134 sig_type=std_logic lab=dv18}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l135 sig_type=std_logic lab=dv19}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 1900 0 0 {name=RD20
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 1870 0 1 {name=l137 sig_type=std_logic lab=dv19}
C {devices/lab_pin.sym} 640 1930 0 1 {name=l138 sig_type=std_logic lab=dw1}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l139 sig_type=std_logic lab=vss}
T {tap ratio 0.46} 680 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1900 0 0 {name=RD21
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 1870 0 1 {name=l140 sig_type=std_logic lab=dw1}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l141 sig_type=std_logic lab=dw2}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1900 0 0 {name=RD22
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1870 0 1 {name=l143 sig_type=std_logic lab=dw2}
C {devices/lab_pin.sym} 1040 1930 0 1 {name=l144 sig_type=std_logic lab=dw3}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 1900 0 0 {name=RD23
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 1870 0 1 {name=l146 sig_type=std_logic lab=dw3}
C {devices/lab_pin.sym} 1240 1930 0 1 {name=l147 sig_type=std_logic lab=dw4}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1900 0 0 {name=RD24
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 1870 0 1 {name=l149 sig_type=std_logic lab=dw4}
C {devices/lab_pin.sym} 1440 1930 0 1 {name=l150 sig_type=std_logic lab=dw5}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 40 2080 0 0 {name=RD25
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 40 2050 0 1 {name=l152 sig_type=std_logic lab=dw5}
C {devices/lab_pin.sym} 40 2110 0 1 {name=l153 sig_type=std_logic lab=dw6}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 2080 0 0 {name=RD26
W=0.35
L=5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 2050 0 1 {name=l155 sig_type=std_logic lab=dw6}
C {devices/lab_pin.sym} 240 2110 0 1 {name=l156 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2080 0 0 {name=MDS
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l158 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 460 2050 0 1 {name=l159 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 460 2110 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2080 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2080 0 0 {name=MT
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l162 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 2110 0 1 {name=l164 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 660 2080 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {servo tail 20 uA} 680 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2080 0 0 {name=MA
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l166 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 860 2050 0 1 {name=l167 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 860 2110 0 1 {name=l168 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 860 2080 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2080 0 0 {name=MB
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l170 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1060 2050 0 1 {name=l171 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 1060 2110 0 1 {name=l172 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1060 2080 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2080 0 0 {name=MLA
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l174 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1260 2050 0 1 {name=l175 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1260 2110 0 1 {name=l176 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1260 2080 0 1 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2080 0 0 {name=MLB
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l178 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1460 2050 0 1 {name=l179 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1460 2110 0 1 {name=l180 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1460 2080 0 1 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2080 0 0 {name=MLS
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 2080 0 0 {name=l951 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1660 2050 0 1 {name=l952 sig_type=std_logic lab=nls}
C {devices/lab_pin.sym} 1660 2110 0 1 {name=l953 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 2080 0 1 {name=l954 sig_type=std_logic lab=vss}
T {opens the loads' path from vg when disabled} 1680 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 2260 0 0 {name=MPP
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 2260 0 0 {name=l182 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 60 2230 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 2290 0 1 {name=l184 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 60 2260 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {replica current} 80 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 2260 0 0 {name=RIR
W=0.69
L=20.17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 2230 0 1 {name=l186 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 240 2290 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 2260 0 0 {name=l188 sig_type=std_logic lab=vss}
T {R_ir, about 10 kOhm} 280 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2260 0 0 {name=MPQ
W=41
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 2260 0 0 {name=l189 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 460 2230 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 2290 0 1 {name=l191 sig_type=std_logic lab=vbir}
C {devices/lab_pin.sym} 460 2260 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {two units on vbir} 480 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2260 0 0 {name=MNIR
W=4
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 2260 0 0 {name=l193 sig_type=std_logic lab=vbir}
C {devices/lab_pin.sym} 660 2230 0 1 {name=l194 sig_type=std_logic lab=vbir}
C {devices/lab_pin.sym} 660 2290 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 2260 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 2260 0 0 {name=MPG
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 2260 0 0 {name=l197 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 2290 0 1 {name=l199 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 860 2260 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2260 0 0 {name=MNDIR
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2260 0 0 {name=l201 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1060 2230 0 1 {name=l202 sig_type=std_logic lab=vbir}
C {devices/lab_pin.sym} 1060 2290 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2260 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2260 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2230 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 2290 0 1 {name=l206 sig_type=std_logic lab=vg}
T {loop compensation} 1280 2280 0 0 0.2 0.2 {}
T {bias_ok detector} 0 2520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 2600 0 0 {name=MDP1
W=25
L=2
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l301 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 60 2570 0 1 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 2630 0 1 {name=l303 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 60 2600 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {1.23 core units, fingers of MP2} 80 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 2600 0 0 {name=MCP1
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l305 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 2570 0 1 {name=l306 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 260 2630 0 1 {name=l307 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 260 2600 0 1 {name=l308 sig_type=std_logic lab=vdd}
T {holds dp1 near vn} 280 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 2600 0 0 {name=MCN1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l309 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 2570 0 1 {name=l310 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 460 2630 0 1 {name=l311 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 460 2600 0 1 {name=l312 sig_type=std_logic lab=vss}
T {holds dn1 near vbn} 480 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2600 0 0 {name=MDN1
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l313 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 2570 0 1 {name=l314 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 660 2630 0 1 {name=l315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 2600 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2600 0 0 {name=MDN1B
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 2600 0 0 {name=l955 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1660 2570 0 1 {name=l956 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1660 2630 0 1 {name=l957 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 2600 0 1 {name=l958 sig_type=std_logic lab=vss}
T {two vbn units, 1.63 core units at ss_cold} 680 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2600 0 0 {name=MDH
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 2600 0 0 {name=l317 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 860 2570 0 1 {name=l318 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 860 2630 0 1 {name=l319 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2600 0 1 {name=l320 sig_type=std_logic lab=vss}
T {about 0.1 of the pair} 880 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2600 0 0 {name=MDHS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2600 0 0 {name=l321 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 1060 2570 0 1 {name=l322 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1060 2630 0 1 {name=l323 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 1060 2600 0 1 {name=l324 sig_type=std_logic lab=vss}
T {hysteresis once ok} 1080 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2600 0 0 {name=MKN
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l325 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 2570 0 1 {name=l326 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 2630 0 1 {name=l327 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1260 2600 0 1 {name=l328 sig_type=std_logic lab=vdd}
T {keeper, 1 to 4% of the pair} 1280 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2600 0 0 {name=MDR1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l329 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1460 2570 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2630 0 1 {name=l331 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1460 2600 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 2780 0 0 {name=CZ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 2750 0 1 {name=l333 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 2810 0 1 {name=l334 sig_type=std_logic lab=zn}
T {zn follows a fast ramp} 80 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 2780 0 0 {name=MDP2
W=5.4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 220 2780 0 0 {name=l335 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 260 2750 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 2810 0 1 {name=l337 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 260 2780 0 1 {name=l338 sig_type=std_logic lab=vdd}
T {trips at 0.67 of MT} 280 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 2780 0 0 {name=MCP2
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 2780 0 0 {name=l339 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2750 0 1 {name=l340 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 460 2810 0 1 {name=l341 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 460 2780 0 1 {name=l342 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 2780 0 0 {name=MCN2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 2780 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 2750 0 1 {name=l344 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 660 2810 0 1 {name=l345 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 660 2780 0 1 {name=l346 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 2780 0 0 {name=MDN2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 2780 0 0 {name=l347 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 860 2750 0 1 {name=l348 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 860 2810 0 1 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 2780 0 1 {name=l350 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2780 0 0 {name=MDR2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 2780 0 0 {name=l351 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1060 2750 0 1 {name=l352 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 1060 2810 0 1 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2780 0 1 {name=l354 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2780 0 0 {name=MRP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2780 0 0 {name=l355 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 1260 2750 0 1 {name=l356 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 2810 0 1 {name=l357 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 1260 2780 0 1 {name=l358 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2780 0 0 {name=MRN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 2780 0 0 {name=l359 sig_type=std_logic lab=zr}
C {devices/lab_pin.sym} 1460 2750 0 1 {name=l360 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 1460 2810 0 1 {name=l361 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 2780 0 1 {name=l362 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 2960 0 0 {name=MOP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2960 0 0 {name=l363 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 60 2930 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 2990 0 1 {name=l365 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 60 2960 0 1 {name=l366 sig_type=std_logic lab=vdd}
T {nor of three} 80 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 2960 0 0 {name=MOP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 2960 0 0 {name=l367 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 260 2930 0 1 {name=l368 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 260 2990 0 1 {name=l369 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 260 2960 0 1 {name=l370 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 2960 0 0 {name=MON1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 2960 0 0 {name=l371 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 460 2930 0 1 {name=l372 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 460 2990 0 1 {name=l373 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2960 0 1 {name=l374 sig_type=std_logic lab=vss}
T {strong pull-down, low at low supply} 480 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 2960 0 0 {name=MON2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 2960 0 0 {name=l375 sig_type=std_logic lab=zrb}
C {devices/lab_pin.sym} 660 2930 0 1 {name=l376 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 660 2990 0 1 {name=l377 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 2960 0 1 {name=l378 sig_type=std_logic lab=vss}
T {hold for the ready clamp} 0 3300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 3380 0 0 {name=MHP
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 3380 0 0 {name=l379 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 60 3350 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 3410 0 1 {name=l381 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 60 3380 0 1 {name=l382 sig_type=std_logic lab=vdd}
T {high from 0.5 V of supply} 80 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 3380 0 0 {name=MHN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 3380 0 0 {name=l383 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 260 3350 0 1 {name=l384 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 260 3410 0 1 {name=l385 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 3380 0 1 {name=l386 sig_type=std_logic lab=vss}
T {vbir reference} 0 3900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 3980 0 0 {name=MPR
W=20
L=2
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 3980 0 0 {name=l403 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 60 3950 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 4010 0 1 {name=l405 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 60 3980 0 1 {name=l406 sig_type=std_logic lab=vdd}
T {one core unit} 80 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 3980 0 0 {name=MNR
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 3980 0 0 {name=l407 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 260 3950 0 1 {name=l408 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 260 4010 0 1 {name=l409 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 3980 0 1 {name=l410 sig_type=std_logic lab=vss}
T {vt tracks the pair threshold} 280 4000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 3980 0 0 {name=MNDR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 3980 0 0 {name=l411 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 460 3950 0 1 {name=l412 sig_type=std_logic lab=vt}
C {devices/lab_pin.sym} 460 4010 0 1 {name=l413 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 3980 0 1 {name=l414 sig_type=std_logic lab=vss}
T {wire loads} 0 3040 0 0 0.4 0.4 {}
C {devices/parax_cap.sym} 40 3120 0 0 {name=CW1 gnd=vss value=100f m=1}
C {devices/lab_pin.sym} 40 3110 0 1 {name=l271 sig_type=std_logic lab=vbn}
C {devices/parax_cap.sym} 240 3120 0 0 {name=CW2 gnd=vss value=20f m=1}
C {devices/lab_pin.sym} 240 3110 0 1 {name=l272 sig_type=std_logic lab=vbir}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=vbir}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=bias_ok}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=hold}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=vbt}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=rate_q}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=trim_q_0}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=trim_q_1}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=trim_q_2}
T {second vbn unit} 1680 2620 0 0 0.2 0.2 {}
T {mismatch by Pelgrom's law, sigma(dI/I) = A_I / sqrt(W L), A_I from 60 kit mismatch draws at ss_cold:
nfet_01v8 L=0.5 4.1 %um, nfet_01v8 L=1 5.0 %um, pfet_01v8_lvt L=2 6.0 %um
ratio check, 1.32 at ss_cold: MDN1+MDN1B 2.9% against MN3 2.0%, MDP1 0.84% against MP3 0.48%,
  sigma 3.7%, margin ln(1.32) = 27.8% = 7.5 sigma
servo check, 1.35: MDN2 and MLA 3.5% each, the MLA/MLB split 2.5%, MDP2 1.8% and MT 1.5%,
  sigma 6.0%, margin ln(1.35) = 30.0% = 5.0 sigma} 1880 2520 0 0 0.2 0.2 {}

T {vbt line} 2000 4120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 4200 0 0 {name=MP3T
W=78
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 4200 0 0 {name=l901 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 2060 4170 0 1 {name=l902 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 4230 0 1 {name=l903 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2060 4200 0 1 {name=l904 sig_type=std_logic lab=vdd}
T {copy of the vbn line} 2080 4220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 4200 0 0 {name=MN3T
W=8
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 4200 0 0 {name=l905 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2260 4170 0 1 {name=l906 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2260 4230 0 1 {name=l907 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 4200 0 1 {name=l908 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2440 4200 0 0 {name=MND3T
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2420 4200 0 0 {name=l909 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2460 4170 0 1 {name=l910 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2460 4230 0 1 {name=l911 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 4200 0 1 {name=l912 sig_type=std_logic lab=vss}
T {vbt to vss} 2480 4220 0 0 0.2 0.2 {}
