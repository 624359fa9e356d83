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
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vtail}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=rate_b}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W="'max((rw - 0.03)/2, min(rw, 0.69))'" L="'(2*r1/k - 345.8/(max((rw - 0.03)/2, min(rw, 0.69)) + 0.156))*max((rw - 0.03)/2, min(rw, 0.69))/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {load r1 over k, two segments of twice that} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 W="'max((rw - 0.03)/2, min(rw, 0.69))'" L="'(2*r1/k - 345.8/(max((rw - 0.03)/2, min(rw, 0.69)) + 0.156))*max((rw - 0.03)/2, min(rw, 0.69))/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 30 0 0 {name=l12 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 240 0 0 0 {name=l13 sig_type=std_logic lab=vss}
T {load r1 over k, two segments of twice that} 300 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 W="'28*k'" L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l14 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 540 30 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {pair scaled by k} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2 W="'28*k'" L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {pair scaled by k} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M3 W="'48*k'" L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 sig_type=std_logic lab=vtail}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=vss}
T {tail 24 units by k} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R3 W="'max((rw - 0.03)/2, min(rw, 0.69))'" L="'(2*r1/k - 3500/max(20000*k/r1 - 14, 11250*k/r1) - 345.8/(max((rw - 0.03)/2, min(rw, 0.69)) + 0.156))*max((rw - 0.03)/2, min(rw, 0.69))/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l26 sig_type=std_logic lab=headp}
C {devices/lab_pin.sym} 0 470 0 0 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l28 sig_type=std_logic lab=vss}
T {second outp segment, less the switch's on-resistance at tt} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 440 0 0 {name=R4 W="'max((rw - 0.03)/2, min(rw, 0.69))'" L="'(2*r1/k - 3500/max(20000*k/r1 - 14, 11250*k/r1) - 345.8/(max((rw - 0.03)/2, min(rw, 0.69)) + 0.156))*max((rw - 0.03)/2, min(rw, 0.69))/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 410 0 0 {name=l29 sig_type=std_logic lab=headn}
C {devices/lab_pin.sym} 260 470 0 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 240 440 0 0 {name=l31 sig_type=std_logic lab=vss}
T {second outn segment, less the switch's on-resistance at tt} 300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M4 W="'max(20000*k/r1 - 14, 11250*k/r1)'" L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l33 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 20 690 0 0 {name=l34 sig_type=std_logic lab=headp}
C {devices/lab_pin.sym} 20 660 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {load switch, fitted to its extracted off capacitance for a 4.2 GHz pole with both segments at ss_hot} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=M5 W="'max(20000*k/r1 - 14, 11250*k/r1)'" L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 660 0 0 {name=l37 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 280 690 0 0 {name=l38 sig_type=std_logic lab=headn}
C {devices/lab_pin.sym} 280 660 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {load switch, fitted to its extracted off capacitance for a 4.2 GHz pole with both segments at ss_hot} 300 700 0 0 0.2 0.2 {}
T {each segment the kit width under half of rw, never under 0.69 um} 40 60 0 0 0.2 0.2 {}
