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
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M3 W="'5*k*t'" L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l14 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {always-on half tail, 2.5 units by k*t, low for source headroom} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M4 W="'5*k*t'" L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {always-on half tail, 2.5 units by k*t, low for source headroom} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R1 W=0.35 L="'(3500/k - 964)/995'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l22 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 0 250 0 0 {name=l23 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l24 sig_type=std_logic lab=vss}
T {fixed segment, twice the 1750/k that sets the dc loop gain 0.2; 0.35 um to fit its row} 40 260 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M7 W="'5*k*t'" L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l40 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l41 sig_type=std_logic lab=half_gate}
C {devices/lab_pin.sym} 20 470 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l43 sig_type=std_logic lab=vss}
T {switched half tail, off at its gate in the low range} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M8 W="'5*k*t'" L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l44 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 240 440 0 0 {name=l45 sig_type=std_logic lab=half_gate}
C {devices/lab_pin.sym} 280 470 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 440 0 0 {name=l47 sig_type=std_logic lab=vss}
T {switched half tail, off at its gate in the low range} 300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=R2 W=0.35 L="'(1487/k - 964)/995'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 410 0 0 {name=l48 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 520 470 0 0 {name=l49 sig_type=std_logic lab=mida}
C {devices/lab_pin.sym} 500 440 0 0 {name=l50 sig_type=std_logic lab=vss}
T {switched segment, 3500/k less the switch, split about it} 560 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 440 0 0 {name=R3 W=0.35 L="'(1487/k - 964)/995'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 410 0 0 {name=l51 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 780 470 0 0 {name=l52 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 760 440 0 0 {name=l53 sig_type=std_logic lab=vss}
T {switched segment, 3500/k less the switch, split about it} 820 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M9 W="'3.8*k'" L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l54 sig_type=std_logic lab=mida}
C {devices/lab_pin.sym} -20 660 0 0 {name=l55 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 20 690 0 0 {name=l56 sig_type=std_logic lab=midb}
C {devices/lab_pin.sym} 20 660 0 0 {name=l57 sig_type=std_logic lab=vss}
T {resistor switch, 526/k on at tt, 0.15 of its segment; lvt for sources at 0.5 to 1 V} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=M10 W="'2'" L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 240 660 0 0 {name=l59 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 280 690 0 0 {name=l60 sig_type=std_logic lab=half_gate}
C {devices/lab_pin.sym} 280 660 0 0 {name=l61 sig_type=std_logic lab=vss}
T {passes vbn to the switched halves; 2 um for its row's three straps} 300 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=M11 W="'2'" L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 0 {name=l62 sig_type=std_logic lab=half_gate}
C {devices/lab_pin.sym} 500 660 0 0 {name=l63 sig_type=std_logic lab=low_range}
C {devices/lab_pin.sym} 540 690 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 660 0 0 {name=l65 sig_type=std_logic lab=vss}
T {holds the switched halves off; 2 um for its row's three straps} 560 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=M12 W="'2'" L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 0 {name=l66 sig_type=std_logic lab=low_range}
C {devices/lab_pin.sym} 760 660 0 0 {name=l67 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 800 690 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 660 0 0 {name=l69 sig_type=std_logic lab=vss}
T {inverter for the pull-down gate; 2 um for its row's three straps} 820 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=M13 W="'2'" L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l71 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l72 sig_type=std_logic lab=low_range}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {inverter for the pull-down gate; 2 um for its row's three straps} 1080 700 0 0 0.2 0.2 {}
