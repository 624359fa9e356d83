v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=rate_q}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W="'10*k'" L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {gm for 6 GHz cancel} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M2 W="'10*k'" L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l10 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 240 0 0 0 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 30 0 0 {name=l12 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {gm for 6 GHz cancel} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 W="'10*k*t'" L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l14 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {tail 5 units by k*t, low for source headroom} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 W="'10*k*t'" L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {tail 5 units by k*t, low for source headroom} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R1 W=0.69 L="'(1750/k - 345.8/(0.69 + 0.156))*0.69/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l22 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 0 250 0 0 {name=l23 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {dc loop gain 0.2} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 220 0 0 {name=M5 W="'16*k*c'" L=0.75 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l25 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 240 220 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 250 0 0 {name=l27 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 280 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {negative capacitance, lvt to stay inverted at ff and 1.98 V} 300 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=M6 W="'16*k*c'" L=0.75 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l29 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 500 220 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 250 0 0 {name=l31 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 540 220 0 0 {name=l32 sig_type=std_logic lab=vss}
T {negative capacitance, lvt to stay inverted at ff and 1.98 V} 560 260 0 0 0.2 0.2 {}
