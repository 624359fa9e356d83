v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=senp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=senn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=lpp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=lpn}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=gp}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=gn}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=fbp}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=fbn}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=fast}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=rate_q}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {fast inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=RAP W=0.35 L="'(21000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=senp}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {kept in fast settle in both ranges} 560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=RBP W=0.35 L="'(2400000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l12 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 780 30 0 0 {name=l13 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {corner under 1 MHz at ff_cold} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MWP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {pfet passes at vdd - 0.5 V} 1080 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CF1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l182 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l183 sig_type=std_logic lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CF2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l184 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l185 sig_type=std_logic lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CF3 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l186 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l187 sig_type=std_logic lab=fp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CF4 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l188 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l189 sig_type=std_logic lab=fn}
T {2.6 pF across in four units, bottom plates alternating so that each side sees the same plate parasitic} 1340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=RAN W=0.35 L="'(21000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l23 sig_type=std_logic lab=senn}
C {devices/lab_pin.sym} 0 290 0 0 {name=l24 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 sig_type=std_logic lab=vss}
T {kept in fast settle in both ranges} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 260 0 0 {name=RBN W=0.35 L="'(2400000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 230 0 0 {name=l26 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 260 290 0 0 {name=l27 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 240 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {corner under 1 MHz at ff_cold} 300 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MWN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 540 290 0 0 {name=l31 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 540 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pfet passes at vdd - 0.5 V} 560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 260 0 0 {name=RLP W=0.69 L="'(9000 - 345.8/(0.69 + 0.156))*0.69/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l38 sig_type=std_logic lab=lpp}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {0.38 V drop} 1080 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 260 0 0 {name=RLN W=0.69 L="'(9000 - 345.8/(0.69 + 0.156))*0.69/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l41 sig_type=std_logic lab=lpn}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {0.38 V drop} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MGP W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l43 sig_type=std_logic lab=lpn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 20 550 0 0 {name=l45 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 20 520 0 0 {name=l46 sig_type=std_logic lab=vss}
T {gain after filter} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MGN W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l47 sig_type=std_logic lab=lpp}
C {devices/lab_pin.sym} 240 520 0 0 {name=l48 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 280 550 0 0 {name=l49 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 280 520 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MGT W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 0 {name=l51 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 500 520 0 0 {name=l52 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 540 550 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {tail 2 units} 560 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 520 0 0 {name=MFP W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 0 {name=l55 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} 760 520 0 0 {name=l56 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 800 550 0 0 {name=l57 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 800 520 0 0 {name=l58 sig_type=std_logic lab=vss}
T {lvt for tail headroom} 820 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 520 0 0 {name=MFN W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l59 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l60 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l61 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MFT W=6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l63 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l66 sig_type=std_logic lab=vss}
T {tail 3 units} 1340 560 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 0 780 0 0 {name=C1 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l67 sig_type=std_logic lab=fbp}
T {route to input stage} 40 820 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 260 780 0 0 {name=C2 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 260 770 0 0 {name=l68 sig_type=std_logic lab=fbn}
T {route to input stage} 300 820 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 520 780 0 0 {name=C3 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 520 770 0 0 {name=l69 sig_type=std_logic lab=senp}
T {route from swing stage} 560 820 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 780 780 0 0 {name=C4 gnd=vss value=5f m=1}
C {devices/lab_pin.sym} 780 770 0 0 {name=l70 sig_type=std_logic lab=senn}
T {route from swing stage} 820 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RA2P W=0.35 L="'(125000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l700 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l701 sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l702 sig_type=std_logic lab=vss}
T {shorted in fast settle} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1100 0 0 {name=RA2N W=0.35 L="'(125000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l704 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 260 1130 0 0 {name=l705 sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l706 sig_type=std_logic lab=vss}
T {shorted in fast settle} 300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1100 0 0 {name=RSH W=1.41 L="'(450 - 345.8/(1.41 + 0.156))*1.41/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l710 sig_type=std_logic lab=lpp}
C {devices/lab_pin.sym} 520 1130 0 0 {name=l711 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l712 sig_type=std_logic lab=vss}
T {low range: gain after the filter cut to 0.04, corner under 0.5 MHz at code 7 and ff_cold} 560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1100 0 0 {name=MSH W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l713 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l714 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l715 sig_type=std_logic lab=lpn}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l716 sig_type=std_logic lab=vdd}
T {on in the low range, under a tenth of the shunt} 820 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RA1P W=0.35 L="'(21000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l720 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l721 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l722 sig_type=std_logic lab=vss}
T {kept in fast settle at 2.5 Gb/s only} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1400 0 0 {name=MQAP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l723 sig_type=std_logic lab=vp1}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l724 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l725 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l726 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1400 0 0 {name=MQBP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l727 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 500 1400 0 0 {name=l728 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 540 1430 0 0 {name=l729 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l730 sig_type=std_logic lab=vdd}
T {in series, on in fast settle in the low range, where code 0 has a twentieth of code 7's loop gain} 300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=RA1N W=0.35 L="'(21000 - 345.8/(0.35 + 0.156))*0.35/325 - 0.247'" model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l740 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l741 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l742 sig_type=std_logic lab=vss}
T {kept in fast settle at 2.5 Gb/s only} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1700 0 0 {name=MQAN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1670 0 0 {name=l743 sig_type=std_logic lab=vn1}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l744 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 280 1730 0 0 {name=l745 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l746 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1700 0 0 {name=MQBN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1670 0 0 {name=l747 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l748 sig_type=std_logic lab=rate_q}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l749 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 540 1700 0 0 {name=l750 sig_type=std_logic lab=vdd}
T {in series, on in fast settle in the low range, where code 0 has a twentieth of code 7's loop gain} 300 1740 0 0 0.2 0.2 {}
T {tails on vbn, not the trimmed line, so that the loop gain spans the trim codes as the chain's gain alone does} 560 600 0 0 0.2 0.2 {}
