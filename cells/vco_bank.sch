v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 600 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 0 0 0 {name=p2 lab=TP}
C {devices/iopin.sym} -400 360 0 0 {name=p3 lab=TN}
C {devices/ipin.sym} -400 680 0 0 {name=p4 lab=BAND3}
C {devices/ipin.sym} -400 720 0 0 {name=p5 lab=BAND2}
C {devices/ipin.sym} -400 760 0 0 {name=p6 lab=BAND1}
C {devices/ipin.sym} -400 800 0 0 {name=p7 lab=BAND0}
N -400 600 -320 600 {}
C {devices/lab_pin.sym} -320 600 0 1 {name=l1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 180 0 0 {name=C1 W=12.4 L=12.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -200 0 -200 150 {}
N -200 210 -200 360 {}
T {fixed part, less the thick and the} -380 420 0 0 0.2 0.2 {}
T {TRACK varactors at code 16} -380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C2 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 0 0 0 30 {}
N 0 90 0 120 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 180 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 0 120 0 150 {}
N 0 210 0 240 {}
C {devices/lab_pin.sym} -40 180 0 0 {name=l2 lab=BAND0}
C {devices/lab_pin.sym} 0 180 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 2 0 {name=C3 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 0 270 0 240 {}
N 0 330 0 360 {}
T {unit cell, 4.1 um so band} 10 45 0 0 0.2 0.2 {}
T {15 reaches 3.92 GHz at ff} 10 65 0 0 0.2 0.2 {}
T {unit switch, Q 50} 10 200 0 0 0.2 0.2 {}
T {as C2} 10 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 120 120 150 {}
C {devices/lab_pin.sym} 80 180 0 0 {name=l4 lab=BAND0}
C {devices/lab_pin.sym} 120 180 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 120 210 0 1 {name=l6 lab=ON_BIAS}
T {on-state bias} 130 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 240 240 240 270 {}
C {devices/lab_pin.sym} 200 300 0 0 {name=l7 lab=BAND0}
C {devices/lab_pin.sym} 240 300 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 240 330 0 1 {name=l9 lab=ON_BIAS}
T {as M2} 250 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 60 0 0 {name=R1 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 30 0 1 {name=l10 lab=OFF_BIAS}
C {devices/lab_pin.sym} 340 60 0 0 {name=l11 lab=VSS}
N 360 90 360 120 {}
T {off-state bias, 258 kohm,} 370 75 0 0 0.2 0.2 {}
T {0.1 % of Rp a bit} 370 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 480 300 2 0 {name=R2 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 330 0 1 {name=l12 lab=OFF_BIAS}
C {devices/lab_pin.sym} 500 300 0 1 {name=l13 lab=VSS}
N 480 240 480 270 {}
T {as R1} 510 260 0 0 0.2 0.2 {}
N 0 120 360 120 {}
N 0 240 480 240 {}
C {devices/lab_pin.sym} 40 120 0 1 {name=l14 lab=A0}
C {devices/lab_pin.sym} 40 240 0 1 {name=l15 lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 60 0 0 {name=C4 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 720 0 720 30 {}
N 720 90 720 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=M4 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 120 720 150 {}
N 720 210 720 240 {}
C {devices/lab_pin.sym} 680 180 0 0 {name=l16 lab=BAND1}
C {devices/lab_pin.sym} 720 180 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 2 0 {name=C5 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 720 270 720 240 {}
N 720 330 720 360 {}
T {as C2} 730 45 0 0 0.2 0.2 {}
T {as M1} 730 200 0 0 0.2 0.2 {}
T {as C2} 730 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 60 0 0 {name=C6 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 840 0 840 30 {}
N 840 90 840 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 180 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 840 120 840 150 {}
N 840 210 840 240 {}
C {devices/lab_pin.sym} 800 180 0 0 {name=l18 lab=BAND1}
C {devices/lab_pin.sym} 840 180 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 2 0 {name=C7 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 840 270 840 240 {}
N 840 330 840 360 {}
T {as C2} 850 45 0 0 0.2 0.2 {}
T {as M1} 850 200 0 0 0.2 0.2 {}
T {as C2} 850 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 180 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 960 120 960 150 {}
C {devices/lab_pin.sym} 920 180 0 0 {name=l20 lab=BAND1}
C {devices/lab_pin.sym} 960 180 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 960 210 0 1 {name=l22 lab=ON_BIAS}
T {on-state bias} 970 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 240 1080 270 {}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l23 lab=BAND1}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 1080 330 0 1 {name=l25 lab=ON_BIAS}
T {as M6} 1090 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 60 0 0 {name=R3 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l26 lab=OFF_BIAS}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l27 lab=VSS}
N 1200 90 1200 120 {}
T {as R1} 1210 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1320 300 2 0 {name=R4 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l28 lab=OFF_BIAS}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l29 lab=VSS}
N 1320 240 1320 270 {}
T {as R1} 1350 260 0 0 0.2 0.2 {}
N 720 120 1200 120 {}
N 720 240 1320 240 {}
C {devices/lab_pin.sym} 760 120 0 1 {name=l30 lab=A1}
C {devices/lab_pin.sym} 760 240 0 1 {name=l31 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 60 0 0 {name=C8 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1560 0 1560 30 {}
N 1560 90 1560 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 180 0 0 {name=M8 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 120 1560 150 {}
N 1560 210 1560 240 {}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l32 lab=BAND2}
C {devices/lab_pin.sym} 1560 180 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 2 0 {name=C9 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1560 270 1560 240 {}
N 1560 330 1560 360 {}
T {as C2} 1570 45 0 0 0.2 0.2 {}
T {as M1} 1570 200 0 0 0.2 0.2 {}
T {as C2} 1570 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 60 0 0 {name=C10 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1680 0 1680 30 {}
N 1680 90 1680 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 180 0 0 {name=M9 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1680 120 1680 150 {}
N 1680 210 1680 240 {}
C {devices/lab_pin.sym} 1640 180 0 0 {name=l34 lab=BAND2}
C {devices/lab_pin.sym} 1680 180 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 300 2 0 {name=C11 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1680 270 1680 240 {}
N 1680 330 1680 360 {}
T {as C2} 1690 45 0 0 0.2 0.2 {}
T {as M1} 1690 200 0 0 0.2 0.2 {}
T {as C2} 1690 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 60 0 0 {name=C12 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1800 0 1800 30 {}
N 1800 90 1800 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 180 0 0 {name=M10 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1800 120 1800 150 {}
N 1800 210 1800 240 {}
C {devices/lab_pin.sym} 1760 180 0 0 {name=l36 lab=BAND2}
C {devices/lab_pin.sym} 1800 180 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 2 0 {name=C13 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1800 270 1800 240 {}
N 1800 330 1800 360 {}
T {as C2} 1810 45 0 0 0.2 0.2 {}
T {as M1} 1810 200 0 0 0.2 0.2 {}
T {as C2} 1810 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 60 0 0 {name=C14 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1920 0 1920 30 {}
N 1920 90 1920 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 180 0 0 {name=M11 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1920 120 1920 150 {}
N 1920 210 1920 240 {}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l38 lab=BAND2}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 300 2 0 {name=C15 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1920 270 1920 240 {}
N 1920 330 1920 360 {}
T {as C2} 1930 45 0 0 0.2 0.2 {}
T {as M1} 1930 200 0 0 0.2 0.2 {}
T {as C2} 1930 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 180 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2040 120 2040 150 {}
C {devices/lab_pin.sym} 2000 180 0 0 {name=l40 lab=BAND2}
C {devices/lab_pin.sym} 2040 180 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2040 210 0 1 {name=l42 lab=ON_BIAS}
T {on-state bias} 2050 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2140 300 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2160 240 2160 270 {}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l43 lab=BAND2}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l45 lab=ON_BIAS}
T {as M12} 2170 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2280 60 0 0 {name=R5 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 30 0 1 {name=l46 lab=OFF_BIAS}
C {devices/lab_pin.sym} 2260 60 0 0 {name=l47 lab=VSS}
N 2280 90 2280 120 {}
T {as R1} 2290 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2400 300 2 0 {name=R6 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l48 lab=OFF_BIAS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l49 lab=VSS}
N 2400 240 2400 270 {}
T {as R1} 2430 260 0 0 0.2 0.2 {}
N 1560 120 2280 120 {}
N 1560 240 2400 240 {}
C {devices/lab_pin.sym} 1600 120 0 1 {name=l50 lab=A2}
C {devices/lab_pin.sym} 1600 240 0 1 {name=l51 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 60 0 0 {name=C16 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2640 0 2640 30 {}
N 2640 90 2640 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 180 0 0 {name=M14 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2640 120 2640 150 {}
N 2640 210 2640 240 {}
C {devices/lab_pin.sym} 2600 180 0 0 {name=l52 lab=BAND3}
C {devices/lab_pin.sym} 2640 180 0 1 {name=l53 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 300 2 0 {name=C17 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2640 270 2640 240 {}
N 2640 330 2640 360 {}
T {as C2} 2650 45 0 0 0.2 0.2 {}
T {as M1} 2650 200 0 0 0.2 0.2 {}
T {as C2} 2650 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 60 0 0 {name=C18 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2760 0 2760 30 {}
N 2760 90 2760 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 180 0 0 {name=M15 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2760 120 2760 150 {}
N 2760 210 2760 240 {}
C {devices/lab_pin.sym} 2720 180 0 0 {name=l54 lab=BAND3}
C {devices/lab_pin.sym} 2760 180 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 300 2 0 {name=C19 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2760 270 2760 240 {}
N 2760 330 2760 360 {}
T {as C2} 2770 45 0 0 0.2 0.2 {}
T {as M1} 2770 200 0 0 0.2 0.2 {}
T {as C2} 2770 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 60 0 0 {name=C20 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2880 0 2880 30 {}
N 2880 90 2880 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 180 0 0 {name=M16 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2880 120 2880 150 {}
N 2880 210 2880 240 {}
C {devices/lab_pin.sym} 2840 180 0 0 {name=l56 lab=BAND3}
C {devices/lab_pin.sym} 2880 180 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 300 2 0 {name=C21 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 2880 270 2880 240 {}
N 2880 330 2880 360 {}
T {as C2} 2890 45 0 0 0.2 0.2 {}
T {as M1} 2890 200 0 0 0.2 0.2 {}
T {as C2} 2890 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 60 0 0 {name=C22 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3000 0 3000 30 {}
N 3000 90 3000 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 180 0 0 {name=M17 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3000 120 3000 150 {}
N 3000 210 3000 240 {}
C {devices/lab_pin.sym} 2960 180 0 0 {name=l58 lab=BAND3}
C {devices/lab_pin.sym} 3000 180 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 300 2 0 {name=C23 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3000 270 3000 240 {}
N 3000 330 3000 360 {}
T {as C2} 3010 45 0 0 0.2 0.2 {}
T {as M1} 3010 200 0 0 0.2 0.2 {}
T {as C2} 3010 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 60 0 0 {name=C24 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3120 0 3120 30 {}
N 3120 90 3120 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 180 0 0 {name=M18 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3120 120 3120 150 {}
N 3120 210 3120 240 {}
C {devices/lab_pin.sym} 3080 180 0 0 {name=l60 lab=BAND3}
C {devices/lab_pin.sym} 3120 180 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 300 2 0 {name=C25 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3120 270 3120 240 {}
N 3120 330 3120 360 {}
T {as C2} 3130 45 0 0 0.2 0.2 {}
T {as M1} 3130 200 0 0 0.2 0.2 {}
T {as C2} 3130 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 60 0 0 {name=C26 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3240 0 3240 30 {}
N 3240 90 3240 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 180 0 0 {name=M19 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3240 120 3240 150 {}
N 3240 210 3240 240 {}
C {devices/lab_pin.sym} 3200 180 0 0 {name=l62 lab=BAND3}
C {devices/lab_pin.sym} 3240 180 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 300 2 0 {name=C27 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3240 270 3240 240 {}
N 3240 330 3240 360 {}
T {as C2} 3250 45 0 0 0.2 0.2 {}
T {as M1} 3250 200 0 0 0.2 0.2 {}
T {as C2} 3250 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 60 0 0 {name=C28 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3360 0 3360 30 {}
N 3360 90 3360 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 180 0 0 {name=M20 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3360 120 3360 150 {}
N 3360 210 3360 240 {}
C {devices/lab_pin.sym} 3320 180 0 0 {name=l64 lab=BAND3}
C {devices/lab_pin.sym} 3360 180 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 300 2 0 {name=C29 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3360 270 3360 240 {}
N 3360 330 3360 360 {}
T {as C2} 3370 45 0 0 0.2 0.2 {}
T {as M1} 3370 200 0 0 0.2 0.2 {}
T {as C2} 3370 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 60 0 0 {name=C30 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3480 0 3480 30 {}
N 3480 90 3480 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 3460 180 0 0 {name=M21 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3480 120 3480 150 {}
N 3480 210 3480 240 {}
C {devices/lab_pin.sym} 3440 180 0 0 {name=l66 lab=BAND3}
C {devices/lab_pin.sym} 3480 180 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 300 2 0 {name=C31 W=4.1 L=4.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3480 270 3480 240 {}
N 3480 330 3480 360 {}
T {as C2} 3490 45 0 0 0.2 0.2 {}
T {as M1} 3490 200 0 0 0.2 0.2 {}
T {as C2} 3490 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 180 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3600 120 3600 150 {}
C {devices/lab_pin.sym} 3560 180 0 0 {name=l68 lab=BAND3}
C {devices/lab_pin.sym} 3600 180 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 3600 210 0 1 {name=l70 lab=ON_BIAS}
T {on-state bias} 3610 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 300 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3720 240 3720 270 {}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l71 lab=BAND3}
C {devices/lab_pin.sym} 3720 300 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 3720 330 0 1 {name=l73 lab=ON_BIAS}
T {as M22} 3730 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3840 60 0 0 {name=R7 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3840 30 0 1 {name=l74 lab=OFF_BIAS}
C {devices/lab_pin.sym} 3820 60 0 0 {name=l75 lab=VSS}
N 3840 90 3840 120 {}
T {as R1} 3850 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 3960 300 2 0 {name=R8 W=0.35 L=35 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 330 0 1 {name=l76 lab=OFF_BIAS}
C {devices/lab_pin.sym} 3980 300 0 1 {name=l77 lab=VSS}
N 3960 240 3960 270 {}
T {as R1} 3990 260 0 0 0.2 0.2 {}
N 2640 120 3840 120 {}
N 2640 240 3960 240 {}
C {devices/lab_pin.sym} 2680 120 0 1 {name=l78 lab=A3}
C {devices/lab_pin.sym} 2680 240 0 1 {name=l79 lab=B3}
C {sky130_fd_pr/res_high_po.sym} 4200 60 0 0 {name=R9 W=0.69 L=61.5 model=res_high_po spiceprefix=X mult=1}
N 4200 0 4200 30 {}
N 4200 90 4200 180 {}
C {devices/lab_pin.sym} 4180 60 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4320 300 2 0 {name=R10 W=0.69 L=61.5 model=res_high_po spiceprefix=X mult=1}
N 4320 330 4320 360 {}
N 4320 270 4320 180 {}
C {devices/lab_pin.sym} 4340 300 0 1 {name=l81 lab=VSS}
T {tap from the tank's centre,} 4210 100 0 0 0.2 0.2 {}
T {62 kohm across the tank} 4210 120 0 0 0.2 0.2 {}
T {The bank has no supply pin, so both taps hang from the tank's centre,} 4140 -120 0 0 0.2 0.2 {}
T {which sits at VDD through the coil.} 4140 -100 0 0 0.2 0.2 {}
T {as R9} 4350 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4440 330 0 0 {name=R11 W=0.69 L=61.5 model=res_high_po spiceprefix=X mult=1}
N 4440 180 4440 300 {}
N 4440 360 4440 480 {}
C {devices/lab_pin.sym} 4420 330 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4560 330 0 0 {name=R12 W=0.69 L=61.5 model=res_high_po spiceprefix=X mult=1}
N 4560 180 4560 300 {}
N 4560 360 4560 480 {}
C {devices/lab_pin.sym} 4540 330 0 0 {name=l83 lab=VSS}
T {two in parallel, about half} 4450 345 0 0 0.2 0.2 {}
T {the tank's DC, 7.8 kohm out} 4450 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4680 330 0 0 {name=C32 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4680 180 4680 300 {}
N 4680 360 4680 720 {}
T {200 fF, filters the tank's} 4690 345 0 0 0.2 0.2 {}
T {common mode at 8 GHz} 4690 365 0 0 0.2 0.2 {}
N 4200 180 4800 180 {}
C {devices/lab_pin.sym} 4800 180 0 1 {name=l84 lab=OFF_BIAS}
N 4440 480 4620 480 {}
C {devices/lab_pin.sym} 4620 480 0 1 {name=l85 lab=ON_BIAS}
C {sky130_fd_pr/res_high_po.sym} 4440 570 0 0 {name=R13 W=1.41 L=5 model=res_high_po spiceprefix=X mult=1}
N 4440 480 4440 540 {}
N 4440 600 4440 720 {}
C {devices/lab_pin.sym} 4420 570 0 0 {name=l86 lab=VSS}
T {1.4 kohm, ON_BIAS near 90 mV} 4450 585 0 0 0.2 0.2 {}
T {so an on node stays above ground} 4450 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4560 570 0 0 {name=C33 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4560 480 4560 540 {}
N 4560 600 4560 720 {}
T {390 fF, sinks the on cells'} 4570 625 0 0 0.2 0.2 {}
T {common-mode current} 4570 645 0 0 0.2 0.2 {}
N 4440 720 4800 720 {}
C {devices/lab_pin.sym} 4800 720 0 1 {name=l87 lab=VSS}
N -400 0 4200 0 {}
N -400 360 4320 360 {}
