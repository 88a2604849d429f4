v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=CHOP}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=CMP}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=IB}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 0 {name=l9 sig_type=std_logic lab=CHOP}
C {devices/lab_pin.sym} 40 0 0 0 {name=l10 sig_type=std_logic lab=CHOPB}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=CHOP}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
T {chopper, 1 fF on each output} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=CHOP}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l19 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 880 0 0 0 {name=l20 sig_type=std_logic lab=CHOPB}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 sig_type=std_logic lab=CHOPB}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l27 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l28 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {first average, 25k and 100 fF} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l30 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l31 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l35 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 0 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=R3 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l37 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 300 330 0 0 {name=l38 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {second average, 25k and 200 fF} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R4 W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l40 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 600 330 0 0 {name=l41 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 580 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l43 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 900 330 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l45 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l47 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l48 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {bias diode, 20 uA} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l51 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l52 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {preamplifier tail, 20 uA} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l55 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l56 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l57 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {preamplifier pair} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l59 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l61 sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 630 0 0 {name=l64 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {preamplifier load, 40k, gain near 6} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 630 0 0 {name=l67 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l69 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 880 600 0 0 {name=l70 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 920 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {latch tail} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l73 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l74 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l75 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {latch input pair} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l77 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l78 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l79 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l81 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l82 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l83 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {cross-coupled pair} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l85 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l86 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l87 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l89 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} -20 900 0 0 {name=l90 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 20 870 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l93 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 280 900 0 0 {name=l94 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 320 870 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 900 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 930 0 0 {name=l97 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 580 900 0 0 {name=l98 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 620 870 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 900 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {reset while the clock is low} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 930 0 0 {name=l101 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 880 900 0 0 {name=l102 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 920 870 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 900 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l105 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l106 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l109 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l110 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_stdcells/inv_1.sym} 1800 900 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1760 900 0 0 {name=l113 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l114 sig_type=std_logic lab=SET}
T {equal loads on both latch outputs} 1840 840 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 900 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l115 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l116 sig_type=std_logic lab=RESET}
C {sky130_stdcells/nor2_1.sym} 0 1200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l117 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l118 sig_type=std_logic lab=CMPB}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l119 sig_type=std_logic lab=CMP}
T {holds the decision} 40 1140 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 300 1200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l120 sig_type=std_logic lab=SET}
C {devices/lab_pin.sym} 240 1220 0 0 {name=l121 sig_type=std_logic lab=CMP}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l122 sig_type=std_logic lab=CMPB}
