v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vbt}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=en}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=rate_q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MFP W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lvt follower for sink headroom} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MSP W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sink, 5 units in both ranges} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MUP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pull-up in power-down} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MFN W=36 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {lvt follower for sink headroom} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MSN W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {sink, 5 units in both ranges} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MUN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {pull-up in power-down} 1340 40 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 260 0 0 {name=C1 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 0 250 0 0 {name=l25 sig_type=std_logic lab=outp}
T {route to pad side} 40 300 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 260 260 0 0 {name=C2 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 260 250 0 0 {name=l26 sig_type=std_logic lab=outn}
T {route to pad side} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MSPH W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l101 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 520 0 0 {name=l102 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 280 550 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l104 sig_type=std_logic lab=vss}
T {5 units, off in the low range} 300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MSNH W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l105 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l106 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l108 sig_type=std_logic lab=vss}
T {5 units, off in the low range} 1080 560 0 0 0.2 0.2 {}
T {half sinks' gate: on vbt at 2.5 Gb/s, on vss in the low range} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MGN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l109 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} -20 780 0 0 {name=l110 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 20 810 0 0 {name=l111 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 780 0 0 {name=l112 sig_type=std_logic lab=vss}
T {lvt, 1 um, conducts at vbt of 0.9 V} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 780 0 0 {name=MGP W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l113 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 240 780 0 0 {name=l114 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 280 810 0 0 {name=l115 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 280 780 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {lvt, passes vbt near vdd} 300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MGD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 0 {name=l117 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 500 780 0 0 {name=l118 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 540 810 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 780 0 0 {name=l120 sig_type=std_logic lab=vss}
T {minimum, holds off} 560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 780 0 0 {name=MRP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 780 0 0 {name=l122 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 800 810 0 0 {name=l123 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 800 780 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {rate inverter, 2 to 1} 820 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MRN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l125 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l126 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l128 sig_type=std_logic lab=vss}
T {minimum} 1080 820 0 0 0.2 0.2 {}
