v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=VCTRL}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=VGB}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=ITAIL2}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=ITAIL1}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=ITAIL0}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {pair, start-up gain 1.5 at ss band 15} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M2 L=0.15 W=96 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=TN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {pair, start-up gain 1.5 at ss band 15} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C1 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l9 lab=TN}
C {devices/lab_pin.sym} 480 30 0 0 {name=l10 lab=GP}
T {coupling, gate swing 0.8 of the tank} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C2 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l11 lab=TP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l12 lab=GN}
T {coupling, gate swing 0.8 of the tank} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C3 W=3.5 L=3.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 lab=GP}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 lab=GN}
T {bridge} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 lab=GP}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 lab=VGB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l17 lab=VSS}
T {gate bias} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R2 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l18 lab=GN}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l19 lab=VGB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l20 lab=VSS}
T {gate bias} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=C4 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l22 lab=VSS}
T {tail, a few ohms at 8 GHz} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l23 lab=IB}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l24 lab=IB}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l26 lab=VSS}
T {IB diode} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M4 L=0.5 W=144 nf=72 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l28 lab=IB}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l30 lab=VSS}
T {1.44 mA floor, ff swing at the low window edge} 2100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M5 L=0.5 W=54 nf=27 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l31 lab=S0}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l32 lab=IB}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l34 lab=VSS}
T {27 x 20 uA, 0.54 mA} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 0 {name=M6 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l36 lab=ITAIL0}
C {devices/lab_pin.sym} 2660 30 0 0 {name=l37 lab=S0}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l38 lab=VSS}
T {switch, 30 mV drop} 2580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M7 L=0.5 W=108 nf=54 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l39 lab=S1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l40 lab=IB}
C {devices/lab_pin.sym} 20 270 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 240 0 0 {name=l42 lab=VSS}
T {54 x 20 uA, 1.08 mA} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=M8 L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 220 240 0 0 {name=l44 lab=ITAIL1}
C {devices/lab_pin.sym} 260 270 0 0 {name=l45 lab=S1}
C {devices/lab_pin.sym} 260 240 0 0 {name=l46 lab=VSS}
T {switch, 30 mV drop} 180 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=M9 L=0.5 W=216 nf=108 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l47 lab=S2}
C {devices/lab_pin.sym} 460 240 0 0 {name=l48 lab=IB}
C {devices/lab_pin.sym} 500 270 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 500 240 0 0 {name=l50 lab=VSS}
T {108 x 20 uA, 2.16 mA} 420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=M10 L=0.15 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 700 240 0 0 {name=l52 lab=ITAIL2}
C {devices/lab_pin.sym} 740 270 0 0 {name=l53 lab=S2}
C {devices/lab_pin.sym} 740 240 0 0 {name=l54 lab=VSS}
T {switch, 30 mV drop} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 240 0 0 {name=R3 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 210 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 960 270 0 0 {name=l56 lab=VB1}
C {devices/lab_pin.sym} 940 240 0 0 {name=l57 lab=VSS}
T {varactor bias divider} 900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=R4 W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l58 lab=VB1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l59 lab=VB0}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l60 lab=VSS}
T {varactor bias divider} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 240 0 0 {name=R5 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 210 0 0 {name=l61 lab=VB0}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l63 lab=VSS}
T {varactor bias divider} 1380 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 240 0 0 {name=C5 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l64 lab=TP}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l65 lab=VP0}
T {varactor coupling, 4x Cmax} 1620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 240 0 0 {name=M11 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l66 lab=VCTRL}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l67 lab=VP0}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l68 lab=VCTRL}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l69 lab=VSS}
T {varactor, Cmax/Cmin 3 at Q 250} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 240 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l70 lab=VP0}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l71 lab=VB0}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l72 lab=VSS}
T {varactor gate bias} 2100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 240 0 0 {name=C6 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l73 lab=TN}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l74 lab=VN0}
T {varactor coupling, 4x Cmax} 2340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 240 0 0 {name=M12 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 210 0 0 {name=l75 lab=VCTRL}
C {devices/lab_pin.sym} 2620 240 0 0 {name=l76 lab=VN0}
C {devices/lab_pin.sym} 2660 270 0 0 {name=l77 lab=VCTRL}
C {devices/lab_pin.sym} 2660 240 0 0 {name=l78 lab=VSS}
T {varactor, Cmax/Cmin 3 at Q 250} 2580 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l79 lab=VN0}
C {devices/lab_pin.sym} 0 510 0 0 {name=l80 lab=VB0}
C {devices/lab_pin.sym} -20 480 0 0 {name=l81 lab=VSS}
T {varactor gate bias} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 480 0 0 {name=C7 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 450 0 0 {name=l82 lab=TP}
C {devices/lab_pin.sym} 240 510 0 0 {name=l83 lab=VP1}
T {varactor coupling, 4x Cmax} 180 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 480 0 0 {name=M13 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l84 lab=VCTRL}
C {devices/lab_pin.sym} 460 480 0 0 {name=l85 lab=VP1}
C {devices/lab_pin.sym} 500 510 0 0 {name=l86 lab=VCTRL}
C {devices/lab_pin.sym} 500 480 0 0 {name=l87 lab=VSS}
T {varactor, Cmax/Cmin 3 at Q 250} 420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l88 lab=VP1}
C {devices/lab_pin.sym} 720 510 0 0 {name=l89 lab=VB1}
C {devices/lab_pin.sym} 700 480 0 0 {name=l90 lab=VSS}
T {varactor gate bias} 660 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 480 0 0 {name=C8 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 450 0 0 {name=l91 lab=TN}
C {devices/lab_pin.sym} 960 510 0 0 {name=l92 lab=VN1}
T {varactor coupling, 4x Cmax} 900 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 480 0 0 {name=M14 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l93 lab=VCTRL}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l94 lab=VN1}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l95 lab=VCTRL}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l96 lab=VSS}
T {varactor, Cmax/Cmin 3 at Q 250} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 480 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 450 0 0 {name=l97 lab=VN1}
C {devices/lab_pin.sym} 1440 510 0 0 {name=l98 lab=VB1}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l99 lab=VSS}
T {varactor gate bias} 1380 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 480 0 0 {name=C9 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l100 lab=TP}
C {devices/lab_pin.sym} 1680 510 0 0 {name=l101 lab=VP2}
T {varactor coupling, 4x Cmax} 1620 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 480 0 0 {name=M15 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l102 lab=VCTRL}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l103 lab=VP2}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l104 lab=VCTRL}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l105 lab=VSS}
T {varactor, Cmax/Cmin 3 at Q 250} 1860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2160 480 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 450 0 0 {name=l106 lab=VP2}
C {devices/lab_pin.sym} 2160 510 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l108 lab=VSS}
T {varactor gate bias} 2100 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 480 0 0 {name=C10 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 450 0 0 {name=l109 lab=TN}
C {devices/lab_pin.sym} 2400 510 0 0 {name=l110 lab=VN2}
T {varactor coupling, 4x Cmax} 2340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 480 0 0 {name=M16 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 450 0 0 {name=l111 lab=VCTRL}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l112 lab=VN2}
C {devices/lab_pin.sym} 2660 510 0 0 {name=l113 lab=VCTRL}
C {devices/lab_pin.sym} 2660 480 0 0 {name=l114 lab=VSS}
T {varactor, Cmax/Cmin 3 at Q 250} 2580 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 0 {name=l115 lab=VN2}
C {devices/lab_pin.sym} 0 750 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} -20 720 0 0 {name=l117 lab=VSS}
T {varactor gate bias} -60 770 0 0 0.2 0.2 {}
