v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=TP}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=TN}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=BAND3}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=BAND2}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=BAND1}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=BAND0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=14.75 L=14.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=TP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TN}
T {fixed part, sets band 7 to 4.0 GHz at 0.9 V} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C2 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l3 lab=TP}
C {devices/lab_pin.sym} 240 30 0 0 {name=l4 lab=A0}
T {unit cell, 4.1 um so band 15 reaches 3.92 GHz at ff} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C3 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=TN}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6 lab=B0}
T {unit cell} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l7 lab=A0}
C {devices/lab_pin.sym} 700 0 0 0 {name=l8 lab=BAND0}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=B0}
C {devices/lab_pin.sym} 740 0 0 0 {name=l10 lab=VSS}
T {unit switch, Q 50} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l11 lab=A0}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=BAND0}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=VSS}
T {on-state bias} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=B0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=BAND0}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=VSS}
T {on-state bias} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 0 0 0 {name=R1 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l19 lab=TP}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l20 lab=A0}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l21 lab=VSS}
T {off-state bias at VDD} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1680 0 0 0 {name=R2 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l22 lab=TN}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l23 lab=B0}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l24 lab=VSS}
T {off-state bias at VDD} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=C4 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l25 lab=TP}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l26 lab=A1}
T {unit cell} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 0 0 0 {name=C5 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l27 lab=TN}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l28 lab=B1}
T {unit cell} 2100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l29 lab=A1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l30 lab=BAND1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l31 lab=B1}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l32 lab=VSS}
T {unit switch, Q 50} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 0 0 0 {name=C6 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -30 0 0 {name=l33 lab=TP}
C {devices/lab_pin.sym} 2640 30 0 0 {name=l34 lab=A1}
T {unit cell} 2580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C7 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l35 lab=TN}
C {devices/lab_pin.sym} 0 270 0 0 {name=l36 lab=B1}
T {unit cell} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=l37 lab=A1}
C {devices/lab_pin.sym} 220 240 0 0 {name=l38 lab=BAND1}
C {devices/lab_pin.sym} 260 270 0 0 {name=l39 lab=B1}
C {devices/lab_pin.sym} 260 240 0 0 {name=l40 lab=VSS}
T {unit switch, Q 50} 180 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 240 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 210 0 0 {name=l41 lab=A1}
C {devices/lab_pin.sym} 460 240 0 0 {name=l42 lab=BAND1}
C {devices/lab_pin.sym} 500 270 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 500 240 0 0 {name=l44 lab=VSS}
T {on-state bias} 420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 210 0 0 {name=l45 lab=B1}
C {devices/lab_pin.sym} 700 240 0 0 {name=l46 lab=BAND1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 240 0 0 {name=l48 lab=VSS}
T {on-state bias} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 240 0 0 {name=R3 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 210 0 0 {name=l49 lab=TP}
C {devices/lab_pin.sym} 960 270 0 0 {name=l50 lab=A1}
C {devices/lab_pin.sym} 940 240 0 0 {name=l51 lab=VSS}
T {off-state bias at VDD} 900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 240 0 0 {name=R4 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l52 lab=TN}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l53 lab=B1}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l54 lab=VSS}
T {off-state bias at VDD} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 240 0 0 {name=C8 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 210 0 0 {name=l55 lab=TP}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l56 lab=A2}
T {unit cell} 1380 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 240 0 0 {name=C9 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l57 lab=TN}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l58 lab=B2}
T {unit cell} 1620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=M8 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l59 lab=A2}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l60 lab=BAND2}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l61 lab=B2}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l62 lab=VSS}
T {unit switch, Q 50} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 240 0 0 {name=C10 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l63 lab=TP}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l64 lab=A2}
T {unit cell} 2100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 240 0 0 {name=C11 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 210 0 0 {name=l65 lab=TN}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l66 lab=B2}
T {unit cell} 2340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 240 0 0 {name=M9 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 210 0 0 {name=l67 lab=A2}
C {devices/lab_pin.sym} 2620 240 0 0 {name=l68 lab=BAND2}
C {devices/lab_pin.sym} 2660 270 0 0 {name=l69 lab=B2}
C {devices/lab_pin.sym} 2660 240 0 0 {name=l70 lab=VSS}
T {unit switch, Q 50} 2580 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C12 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l71 lab=TP}
C {devices/lab_pin.sym} 0 510 0 0 {name=l72 lab=A2}
T {unit cell} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 480 0 0 {name=C13 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 450 0 0 {name=l73 lab=TN}
C {devices/lab_pin.sym} 240 510 0 0 {name=l74 lab=B2}
T {unit cell} 180 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 480 0 0 {name=M10 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l75 lab=A2}
C {devices/lab_pin.sym} 460 480 0 0 {name=l76 lab=BAND2}
C {devices/lab_pin.sym} 500 510 0 0 {name=l77 lab=B2}
C {devices/lab_pin.sym} 500 480 0 0 {name=l78 lab=VSS}
T {unit switch, Q 50} 420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 480 0 0 {name=C14 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 450 0 0 {name=l79 lab=TP}
C {devices/lab_pin.sym} 720 510 0 0 {name=l80 lab=A2}
T {unit cell} 660 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 480 0 0 {name=C15 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 450 0 0 {name=l81 lab=TN}
C {devices/lab_pin.sym} 960 510 0 0 {name=l82 lab=B2}
T {unit cell} 900 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=M11 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l83 lab=A2}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l84 lab=BAND2}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l85 lab=B2}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l86 lab=VSS}
T {unit switch, Q 50} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l87 lab=A2}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l88 lab=BAND2}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l90 lab=VSS}
T {on-state bias} 1380 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l91 lab=B2}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l92 lab=BAND2}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l94 lab=VSS}
T {on-state bias} 1620 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1920 480 0 0 {name=R5 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 450 0 0 {name=l95 lab=TP}
C {devices/lab_pin.sym} 1920 510 0 0 {name=l96 lab=A2}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l97 lab=VSS}
T {off-state bias at VDD} 1860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2160 480 0 0 {name=R6 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 450 0 0 {name=l98 lab=TN}
C {devices/lab_pin.sym} 2160 510 0 0 {name=l99 lab=B2}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l100 lab=VSS}
T {off-state bias at VDD} 2100 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 480 0 0 {name=C16 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 450 0 0 {name=l101 lab=TP}
C {devices/lab_pin.sym} 2400 510 0 0 {name=l102 lab=A3}
T {unit cell} 2340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 480 0 0 {name=C17 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 450 0 0 {name=l103 lab=TN}
C {devices/lab_pin.sym} 2640 510 0 0 {name=l104 lab=B3}
T {unit cell} 2580 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M14 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l105 lab=A3}
C {devices/lab_pin.sym} -20 720 0 0 {name=l106 lab=BAND3}
C {devices/lab_pin.sym} 20 750 0 0 {name=l107 lab=B3}
C {devices/lab_pin.sym} 20 720 0 0 {name=l108 lab=VSS}
T {unit switch, Q 50} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 720 0 0 {name=C18 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 690 0 0 {name=l109 lab=TP}
C {devices/lab_pin.sym} 240 750 0 0 {name=l110 lab=A3}
T {unit cell} 180 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 720 0 0 {name=C19 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 480 690 0 0 {name=l111 lab=TN}
C {devices/lab_pin.sym} 480 750 0 0 {name=l112 lab=B3}
T {unit cell} 420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l113 lab=A3}
C {devices/lab_pin.sym} 700 720 0 0 {name=l114 lab=BAND3}
C {devices/lab_pin.sym} 740 750 0 0 {name=l115 lab=B3}
C {devices/lab_pin.sym} 740 720 0 0 {name=l116 lab=VSS}
T {unit switch, Q 50} 660 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 720 0 0 {name=C20 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 690 0 0 {name=l117 lab=TP}
C {devices/lab_pin.sym} 960 750 0 0 {name=l118 lab=A3}
T {unit cell} 900 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 720 0 0 {name=C21 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l119 lab=TN}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l120 lab=B3}
T {unit cell} 1140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 0 {name=M16 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l121 lab=A3}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l122 lab=BAND3}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l123 lab=B3}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l124 lab=VSS}
T {unit switch, Q 50} 1380 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 720 0 0 {name=C22 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l125 lab=TP}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l126 lab=A3}
T {unit cell} 1620 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 720 0 0 {name=C23 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 690 0 0 {name=l127 lab=TN}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l128 lab=B3}
T {unit cell} 1860 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 720 0 0 {name=M17 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l129 lab=A3}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l130 lab=BAND3}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l131 lab=B3}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l132 lab=VSS}
T {unit switch, Q 50} 2100 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 720 0 0 {name=C24 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 690 0 0 {name=l133 lab=TP}
C {devices/lab_pin.sym} 2400 750 0 0 {name=l134 lab=A3}
T {unit cell} 2340 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 720 0 0 {name=C25 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 690 0 0 {name=l135 lab=TN}
C {devices/lab_pin.sym} 2640 750 0 0 {name=l136 lab=B3}
T {unit cell} 2580 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M18 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l137 lab=A3}
C {devices/lab_pin.sym} -20 960 0 0 {name=l138 lab=BAND3}
C {devices/lab_pin.sym} 20 990 0 0 {name=l139 lab=B3}
C {devices/lab_pin.sym} 20 960 0 0 {name=l140 lab=VSS}
T {unit switch, Q 50} -60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 960 0 0 {name=C26 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 240 930 0 0 {name=l141 lab=TP}
C {devices/lab_pin.sym} 240 990 0 0 {name=l142 lab=A3}
T {unit cell} 180 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 960 0 0 {name=C27 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 0 {name=l143 lab=TN}
C {devices/lab_pin.sym} 480 990 0 0 {name=l144 lab=B3}
T {unit cell} 420 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=M19 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l145 lab=A3}
C {devices/lab_pin.sym} 700 960 0 0 {name=l146 lab=BAND3}
C {devices/lab_pin.sym} 740 990 0 0 {name=l147 lab=B3}
C {devices/lab_pin.sym} 740 960 0 0 {name=l148 lab=VSS}
T {unit switch, Q 50} 660 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 960 0 0 {name=C28 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 960 930 0 0 {name=l149 lab=TP}
C {devices/lab_pin.sym} 960 990 0 0 {name=l150 lab=A3}
T {unit cell} 900 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 960 0 0 {name=C29 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l151 lab=TN}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l152 lab=B3}
T {unit cell} 1140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 960 0 0 {name=M20 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l153 lab=A3}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l154 lab=BAND3}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l155 lab=B3}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l156 lab=VSS}
T {unit switch, Q 50} 1380 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 960 0 0 {name=C30 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 930 0 0 {name=l157 lab=TP}
C {devices/lab_pin.sym} 1680 990 0 0 {name=l158 lab=A3}
T {unit cell} 1620 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 960 0 0 {name=C31 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 930 0 0 {name=l159 lab=TN}
C {devices/lab_pin.sym} 1920 990 0 0 {name=l160 lab=B3}
T {unit cell} 1860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 960 0 0 {name=M21 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 930 0 0 {name=l161 lab=A3}
C {devices/lab_pin.sym} 2140 960 0 0 {name=l162 lab=BAND3}
C {devices/lab_pin.sym} 2180 990 0 0 {name=l163 lab=B3}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l164 lab=VSS}
T {unit switch, Q 50} 2100 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 960 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l165 lab=A3}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l166 lab=BAND3}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l168 lab=VSS}
T {on-state bias} 2340 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 960 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 930 0 0 {name=l169 lab=B3}
C {devices/lab_pin.sym} 2620 960 0 0 {name=l170 lab=BAND3}
C {devices/lab_pin.sym} 2660 990 0 0 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2660 960 0 0 {name=l172 lab=VSS}
T {on-state bias} 2580 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1200 0 0 {name=R7 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l173 lab=TP}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l174 lab=A3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l175 lab=VSS}
T {off-state bias at VDD} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 240 1200 0 0 {name=R8 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1170 0 0 {name=l176 lab=TN}
C {devices/lab_pin.sym} 240 1230 0 0 {name=l177 lab=B3}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l178 lab=VSS}
T {off-state bias at VDD} 180 1250 0 0 0.2 0.2 {}
