v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -500 2850 -500 {lab=VDD}
N -300 -300 120 -300 {lab=TP}
N 120 -300 120 -60 {lab=TP}
N 120 -60 120 170 {lab=TP}
N -300 -360 480 -360 {lab=TN}
N 480 -360 480 -20 {lab=TN}
N 480 -20 480 170 {lab=TN}
N 220 10 220 -20 {lab=TN}
N 220 -20 480 -20 {lab=TN}
N 380 10 380 -60 {lab=TP}
N 380 -60 120 -60 {lab=TP}
N 220 70 220 90 {lab=GP}
N 220 90 220 110 {lab=GP}
N 220 110 60 110 {lab=GP}
N 60 110 60 200 {lab=GP}
N 60 200 80 200 {lab=GP}
N 380 70 380 110 {lab=GN}
N 380 110 540 110 {lab=GN}
N 540 110 540 200 {lab=GN}
N 540 200 520 200 {lab=GN}
N 300 120 300 90 {lab=GP}
N 300 90 220 90 {lab=GP}
N 300 180 300 200 {lab=GN}
N 300 200 380 200 {lab=GN}
N 380 200 380 110 {lab=GN}
N 60 290 60 200 {lab=GP}
N 540 290 540 200 {lab=GN}
N -300 380 60 380 {lab=VGB}
N 60 350 60 380 {lab=VGB}
N 60 380 540 380 {lab=VGB}
N 540 380 540 350 {lab=VGB}
N 120 230 120 260 {lab=TAIL}
N 120 260 480 260 {lab=TAIL}
N 480 230 480 260 {lab=TAIL}
N 480 260 1700 260 {lab=TAIL}
N 620 280 620 260 {lab=TAIL}
N 540 380 560 380 {lab=VGB}
N 560 380 560 310 {lab=VGB}
N 560 310 580 310 {lab=VGB}
N 620 340 620 400 {lab=X}
N 620 400 1420 400 {lab=X}
N -300 590 630 590 {lab=IB}
N 630 590 670 590 {lab=IB}
N 670 590 670 610 {lab=IB}
N 630 590 630 640 {lab=IB}
N 670 670 670 780 {lab=VSS}
N 630 640 630 700 {lab=IB}
N 820 430 820 400 {lab=X}
N 820 490 820 610 {lab=}
N 780 640 780 700 {lab=IB}
N 820 670 820 780 {lab=VSS}
N 1020 430 1020 400 {lab=X}
N 1020 490 1020 520 {lab=}
N 1020 580 1020 610 {lab=}
N 980 550 960 550 {lab=ITAIL0}
N 980 640 980 700 {lab=IB}
N 1020 670 1020 780 {lab=VSS}
N 1220 430 1220 400 {lab=X}
N 1220 490 1220 520 {lab=}
N 1220 580 1220 610 {lab=}
N 1180 550 1160 550 {lab=ITAIL1}
N 1180 640 1180 700 {lab=IB}
N 1220 670 1220 780 {lab=VSS}
N 1420 430 1420 400 {lab=X}
N 1420 490 1420 520 {lab=}
N 1420 580 1420 610 {lab=}
N 1380 550 1360 550 {lab=ITAIL2}
N 1380 640 1380 700 {lab=IB}
N 1420 670 1420 780 {lab=VSS}
N 630 700 780 700 {lab=IB}
N 780 700 980 700 {lab=IB}
N 980 700 1180 700 {lab=IB}
N 1180 700 1380 700 {lab=IB}
N 1700 260 1700 300 {lab=TAIL}
N 1700 360 1700 780 {lab=VSS}
N -300 780 2900 780 {lab=VSS}
N 120 -300 2650 -300 {lab=TP}
N 480 -360 2690 -360 {lab=TN}
N -300 -420 1820 -420 {lab=VCTRL}
N 1820 -420 1820 -10 {lab=VCTRL}
N 1820 -10 1960 -10 {lab=VCTRL}
N 1900 -260 1900 -300 {lab=TP}
N 1900 -200 1900 -120 {lab=VP0}
N 1940 -150 1960 -150 {lab=VCTRL}
N 1960 -150 1960 -90 {lab=VCTRL}
N 1940 -90 1960 -90 {lab=VCTRL}
N 1960 -90 1960 -10 {lab=VCTRL}
N 1900 -200 1900 -170 {lab=VP0}
N 1900 -170 1860 -170 {lab=VP0}
N 1860 -170 1860 -130 {lab=VP0}
N 1860 -70 1860 140 {lab=VB0}
N 2050 -260 2050 -280 {lab=TN}
N 2050 -280 2090 -280 {lab=TN}
N 2090 -280 2090 -360 {lab=TN}
N 2050 -200 2050 -120 {lab=VN0}
N 2090 -150 2110 -150 {lab=VCTRL}
N 2110 -150 2110 -90 {lab=VCTRL}
N 2090 -90 2110 -90 {lab=VCTRL}
N 2110 -90 2110 -10 {lab=VCTRL}
N 1960 -10 2110 -10 {lab=VCTRL}
N 2050 -200 2050 -170 {lab=VN0}
N 2050 -170 2010 -170 {lab=VN0}
N 2010 -170 2010 -130 {lab=VN0}
N 2010 -70 2010 140 {lab=VB0}
N 2200 -260 2200 -300 {lab=TP}
N 2200 -200 2200 -120 {lab=VP1}
N 2240 -150 2260 -150 {lab=VCTRL}
N 2260 -150 2260 -90 {lab=VCTRL}
N 2240 -90 2260 -90 {lab=VCTRL}
N 2260 -90 2260 -10 {lab=VCTRL}
N 2110 -10 2260 -10 {lab=VCTRL}
N 2200 -200 2200 -170 {lab=VP1}
N 2200 -170 2160 -170 {lab=VP1}
N 2160 -170 2160 -130 {lab=VP1}
N 2160 -70 2160 80 {lab=VB1}
N 2350 -260 2350 -280 {lab=TN}
N 2350 -280 2390 -280 {lab=TN}
N 2390 -280 2390 -360 {lab=TN}
N 2350 -200 2350 -120 {lab=VN1}
N 2390 -150 2410 -150 {lab=VCTRL}
N 2410 -150 2410 -90 {lab=VCTRL}
N 2390 -90 2410 -90 {lab=VCTRL}
N 2410 -90 2410 -10 {lab=VCTRL}
N 2260 -10 2410 -10 {lab=VCTRL}
N 2350 -200 2350 -170 {lab=VN1}
N 2350 -170 2310 -170 {lab=VN1}
N 2310 -170 2310 -130 {lab=VN1}
N 2310 -70 2310 80 {lab=VB1}
N 2500 -260 2500 -300 {lab=TP}
N 2500 -200 2500 -120 {lab=VP2}
N 2540 -150 2560 -150 {lab=VCTRL}
N 2560 -150 2560 -90 {lab=VCTRL}
N 2540 -90 2560 -90 {lab=VCTRL}
N 2560 -90 2560 -10 {lab=VCTRL}
N 2410 -10 2560 -10 {lab=VCTRL}
N 2500 -200 2500 -170 {lab=VP2}
N 2500 -170 2460 -170 {lab=VP2}
N 2460 -170 2460 -130 {lab=VP2}
N 2460 -70 2460 20 {lab=VB2}
N 2650 -260 2650 -280 {lab=TN}
N 2650 -280 2690 -280 {lab=TN}
N 2690 -280 2690 -360 {lab=TN}
N 2650 -200 2650 -120 {lab=VN2}
N 2690 -150 2710 -150 {lab=VCTRL}
N 2710 -150 2710 -90 {lab=VCTRL}
N 2690 -90 2710 -90 {lab=VCTRL}
N 2710 -90 2710 -10 {lab=VCTRL}
N 2560 -10 2710 -10 {lab=VCTRL}
N 2650 -200 2650 -170 {lab=VN2}
N 2650 -170 2610 -170 {lab=VN2}
N 2610 -170 2610 -130 {lab=VN2}
N 2610 -70 2610 20 {lab=VB2}
N 2160 80 2310 80 {lab=VB1}
N 2310 80 2850 80 {lab=VB1}
N 1860 140 2010 140 {lab=VB0}
N 2010 140 2850 140 {lab=VB0}
N 2460 20 2610 20 {lab=VB2}
N 2610 20 2850 20 {lab=VB2}
N 2850 -500 2850 -130 {lab=VDD}
N 2850 -70 2850 20 {lab=VB2}
N 2850 80 2850 80 {lab=VB1}
N 2850 140 2850 140 {lab=VB0}
N 2850 140 2850 290 {lab=VB0}
N 2850 350 2850 780 {lab=VSS}
C {devices/iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 780 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -300 0 1 {name=p3 lab=TP}
C {devices/iopin.sym} -300 -360 0 1 {name=p4 lab=TN}
C {devices/ipin.sym} -300 -420 0 0 {name=p5 lab=VCTRL}
C {devices/ipin.sym} -300 380 0 0 {name=p6 lab=VGB}
C {devices/ipin.sym} -300 640 0 0 {name=p7 lab=ITAIL2}
C {devices/ipin.sym} -300 680 0 0 {name=p8 lab=ITAIL1}
C {devices/ipin.sym} -300 720 0 0 {name=p9 lab=ITAIL0}
C {devices/ipin.sym} -300 590 0 0 {name=p10 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M1 L=0.15 W=104 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 1 {name=M2 L=0.15 W=104 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 200 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 40 0 0 {name=C1 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 40 0 0 {name=C2 W=28 L=28 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C3 W=2.5 L=2.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 60 320 0 0 {name=R1 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 320 0 0 {name=R2 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 320 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 520 320 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 60 110 0 1 {name=l12 lab=GP}
C {devices/lab_pin.sym} 540 110 0 0 {name=l13 lab=GN}
C {sky130_fd_pr/nfet_01v8.sym} 600 310 0 0 {name=MC L=0.15 W=1000 nf=200 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 310 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l16 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 650 640 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 640 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 820 460 0 0 {name=RF W=5.73 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 460 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=M4 L=0.5 W=176 nf=88 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 640 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 460 0 0 {name=RT0 W=5.73 L=4.41 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 460 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MM0 L=0.5 W=96 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MS0 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 960 550 0 0 {name=l29 lab=ITAIL0}
C {sky130_fd_pr/res_high_po.sym} 1220 460 0 0 {name=RT1 W=5.73 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 460 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MM1 L=0.5 W=192 nf=96 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=MS1 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1160 550 0 0 {name=l36 lab=ITAIL1}
C {sky130_fd_pr/res_high_po.sym} 1420 460 0 0 {name=RT2 W=5.73 L=1.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 460 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MM2 L=0.5 W=384 nf=192 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=MS2 L=0.15 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1360 550 0 0 {name=l43 lab=ITAIL2}
C {devices/lab_pin.sym} -300 720 0 1 {name=l44 lab=ITAIL0}
C {devices/lab_pin.sym} -300 680 0 1 {name=l45 lab=ITAIL1}
C {devices/lab_pin.sym} -300 640 0 1 {name=l46 lab=ITAIL2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 330 0 0 {name=C4 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l48 lab=TAIL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -230 0 0 {name=C5 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -120 0 0 {name=M11 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -120 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1860 -100 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1860 -170 0 1 {name=l54 lab=VP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -230 0 0 {name=C6 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2070 -120 0 0 {name=M12 L=0.35 W=27 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2090 -120 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2010 -100 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1990 -100 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2010 -170 0 1 {name=l60 lab=VN0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -230 0 0 {name=C7 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2220 -120 0 0 {name=M13 L=1 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -120 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2160 -100 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2140 -100 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2160 -170 0 1 {name=l66 lab=VP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -230 0 0 {name=C8 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2370 -120 0 0 {name=M14 L=1 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2390 -120 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2310 -100 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2290 -100 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2310 -170 0 1 {name=l72 lab=VN1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -230 0 0 {name=C9 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2520 -120 0 0 {name=M15 L=0.9 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -120 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2460 -100 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 -100 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2460 -170 0 1 {name=l78 lab=VP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 -230 0 0 {name=C10 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2670 -120 0 0 {name=M16 L=0.9 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2690 -120 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2610 -100 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2590 -100 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2610 -170 0 1 {name=l84 lab=VN2}
C {sky130_fd_pr/res_high_po.sym} 2850 -100 0 0 {name=R3 W=1 L=35 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2850 110 0 0 {name=R4 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2850 320 0 0 {name=R5 W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2830 -100 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2830 110 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2850 50 0 0 {name=R12 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2830 50 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2850 20 0 0 {name=l94 lab=VB2}
C {devices/lab_pin.sym} 2830 320 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2850 80 0 0 {name=l91 lab=VB1}
C {devices/lab_pin.sym} 2850 140 0 0 {name=l92 lab=VB0}
T {pair, 4 um fingers, conduction under 45 % at ss} -160 240 0 0 0.2 0.2 {}
T {pair, matched to M1} 560 240 0 0 0.2 0.2 {}
T {coupling, gate swing 0.92 of the tank} 150 -110 0 0 0.2 0.2 {}
T {as C1} 400 -40 0 0 0.2 0.2 {}
T {bridge, shunts R1 and R2 at 4 GHz} 240 190 0 0 0.2 0.2 {}
T {gate bias, 10 ns to VGB} -180 300 0 0 0.2 0.2 {}
T {as R1} 565 330 0 0 0.2 0.2 {}
T {VGB to tail current, wide for a low drop} 640 290 0 0 0.2 0.2 {}
T {IB diode, 20 uA} 520 680 0 0 0.2 0.2 {}
T {drain R, 0.25 V at the cap} 845 440 0 0 0.2 0.2 {}
T {88 x IB floor, held swing} 760 675 0 0 0.2 0.2 {}
T {as RF, scaled} 1045 440 0 0 0.2 0.2 {}
T {48 x IB} 960 675 0 0 0.2 0.2 {}
T {switch, 30 mV at its share} 1030 560 0 0 0.2 0.2 {}
T {as RF, scaled} 1245 440 0 0 0.2 0.2 {}
T {96 x IB} 1160 675 0 0 0.2 0.2 {}
T {switch, 30 mV at its share} 1230 560 0 0 0.2 0.2 {}
T {as RF, scaled} 1445 440 0 0 0.2 0.2 {}
T {192 x IB} 1360 675 0 0 0.2 0.2 {}
T {switch, 30 mV at its share} 1430 560 0 0 0.2 0.2 {}
T {tail, a few ohms at 8 GHz} 1725 310 0 0 0.2 0.2 {}
T {coupling, 0.9 of the swing} 1920 -250 0 0 0.2 0.2 {}
T {varactor, Q 250} 1970 -130 0 0 0.2 0.2 {}
T {bias, 50 kohm} 1760 -10 0 0 0.2 0.2 {}
T {coupling, 0.9 of the swing} 2070 -250 0 0 0.2 0.2 {}
T {varactor, Q 250} 2120 -130 0 0 0.2 0.2 {}
T {bias, 50 kohm} 1910 -10 0 0 0.2 0.2 {}
T {coupling, 0.9 of the swing} 2220 -250 0 0 0.2 0.2 {}
T {thick oxide for VCTRL at 0 V, L 1 for less overlap} 2270 -130 0 0 0.2 0.2 {}
T {bias, 50 kohm} 2060 -10 0 0 0.2 0.2 {}
T {coupling, 0.9 of the swing} 2370 -250 0 0 0.2 0.2 {}
T {as M13} 2420 -130 0 0 0.2 0.2 {}
T {bias, 50 kohm} 2210 -10 0 0 0.2 0.2 {}
T {coupling, 0.9 of the swing} 2520 -250 0 0 0.2 0.2 {}
T {native, 0.9 um puts its step near 1.3 V} 2570 -130 0 0 0.2 0.2 {}
T {bias, 50 kohm} 2360 -10 0 0 0.2 0.2 {}
T {coupling, 0.9 of the swing} 2670 -250 0 0 0.2 0.2 {}
T {as M15} 2720 -130 0 0 0.2 0.2 {}
T {bias, 50 kohm} 2510 -10 0 0 0.2 0.2 {}
T {sets VB2 at 1.45 V} 2875 -110 0 0 0.2 0.2 {}
T {sets VB1 at 1.3 V} 2875 40 0 0 0.2 0.2 {}
T {stagger step} 2875 100 0 0 0.2 0.2 {}
T {lowest group, 1.0 V} 2875 310 0 0 0.2 0.2 {}
