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
N 300 440 1220 440 {lab=VDD}
N -300 590 20 590 {lab=IB}
N 20 590 20 710 {lab=IB}
N -20 740 -20 650 {lab=IB}
N -20 650 20 650 {lab=IB}
N 20 650 100 650 {lab=IB}
N 100 650 100 740 {lab=IB}
N 100 650 200 650 {lab=IB}
N 200 650 200 660 {lab=IB}
N 20 770 20 780 {lab=VSS}
N 140 770 140 780 {lab=VSS}
N 240 770 240 780 {lab=VSS}
N 240 690 240 710 {lab=A0}
N 360 450 360 440 {lab=VDD}
N 140 710 140 540 {lab=RA}
N 140 540 240 540 {lab=RA}
N 240 540 360 540 {lab=RA}
N 360 540 360 520 {lab=RA}
N 360 520 360 510 {lab=RA}
N 240 630 240 540 {lab=RA}
N 320 480 320 520 {lab=RA}
N 320 520 360 520 {lab=RA}
N 320 480 320 470 {lab=RA}
N 320 470 420 470 {lab=RA}
N 420 470 420 480 {lab=RA}
N 420 470 520 470 {lab=RA}
N 520 470 520 480 {lab=RA}
N 460 450 460 440 {lab=VDD}
N 560 450 560 440 {lab=VDD}
N 560 510 560 550 {lab=B1}
N 460 510 460 660 {lab=RB}
N 460 660 560 660 {lab=RB}
N 560 660 660 660 {lab=RB}
N 660 660 660 690 {lab=RB}
N 660 690 660 710 {lab=RB}
N 560 610 560 660 {lab=RB}
N 620 740 620 690 {lab=RB}
N 620 690 660 690 {lab=RB}
N 660 690 740 690 {lab=RB}
N 740 690 740 740 {lab=RB}
N 740 690 840 690 {lab=RB}
N 840 690 840 660 {lab=RB}
N 660 770 660 780 {lab=VSS}
N 780 770 780 780 {lab=VSS}
N 880 770 880 780 {lab=VSS}
N 880 690 880 710 {lab=C2}
N 1000 450 1000 440 {lab=VDD}
N 780 710 780 540 {lab=RC}
N 780 540 880 540 {lab=RC}
N 880 540 1000 540 {lab=RC}
N 1000 540 1000 520 {lab=RC}
N 1000 520 1000 510 {lab=RC}
N 880 630 880 540 {lab=RC}
N 960 480 960 520 {lab=RC}
N 960 520 1000 520 {lab=RC}
N 960 480 960 470 {lab=RC}
N 960 470 1060 470 {lab=RC}
N 1060 470 1060 480 {lab=RC}
N 1060 470 1160 470 {lab=RC}
N 1160 470 1160 480 {lab=RC}
N 1100 450 1100 440 {lab=VDD}
N 1200 450 1200 440 {lab=VDD}
N 1200 510 1200 550 {lab=D3}
N 1100 510 1100 660 {lab=REF}
N 1100 660 1200 660 {lab=REF}
N 1200 660 1300 660 {lab=REF}
N 1300 660 1300 690 {lab=REF}
N 1300 690 1300 710 {lab=REF}
N 1200 610 1200 660 {lab=REF}
N 1260 740 1260 690 {lab=REF}
N 1260 690 1300 690 {lab=REF}
N 1300 660 1300 560 {lab=REF}
N 1300 560 1380 560 {lab=REF}
N 1380 560 1380 570 {lab=REF}
N 1380 560 1480 560 {lab=REF}
N 1480 560 1480 570 {lab=REF}
N 1300 770 1300 780 {lab=VSS}
N 1380 630 1380 680 {lab=TG}
N 1380 680 1480 680 {lab=TG}
N 1480 680 1580 680 {lab=TG}
N 1580 680 1760 680 {lab=TG}
N 1760 680 1760 740 {lab=TG}
N 1480 630 1480 680 {lab=TG}
N 1580 680 1580 690 {lab=TG}
N 1580 750 1580 780 {lab=VSS}
N 1800 770 1800 780 {lab=VSS}
N 1900 770 1900 780 {lab=VSS}
N 1760 680 1860 680 {lab=TG}
N 1860 680 1860 740 {lab=TG}
N 1800 690 1900 690 {lab=MTD}
N 1900 690 1900 710 {lab=MTD}
N 1800 650 1800 710 {lab=MTD}
N 620 340 620 400 {lab=X}
N 620 400 1800 400 {lab=X}
N 1800 400 1800 590 {lab=X}
C {devices/iopin.sym} -300 -500 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 780 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -300 0 1 {name=p3 lab=TP}
C {devices/iopin.sym} -300 -360 0 1 {name=p4 lab=TN}
C {devices/ipin.sym} -300 -420 0 0 {name=p5 lab=VCTRL}
C {devices/ipin.sym} -300 380 0 0 {name=p6 lab=VGB}
C {devices/ipin.sym} -300 620 0 0 {name=p7 lab=ITAIL3}
C {devices/ipin.sym} -300 660 0 0 {name=p8 lab=ITAIL2}
C {devices/ipin.sym} -300 700 0 0 {name=p9 lab=ITAIL1}
C {devices/ipin.sym} -300 740 0 0 {name=p10 lab=ITAIL0}
C {devices/ipin.sym} -300 590 0 0 {name=p11 lab=IB}
C {devices/ipin.sym} -300 540 0 0 {name=p12 lab=TRACK_SET}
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
C {devices/lab_pin.sym} -300 620 0 1 {name=l201 lab=ITAIL3}
C {devices/lab_pin.sym} -300 660 0 1 {name=l202 lab=ITAIL2}
C {devices/lab_pin.sym} -300 700 0 1 {name=l203 lab=ITAIL1}
C {devices/lab_pin.sym} -300 740 0 1 {name=l204 lab=ITAIL0}
C {devices/lab_pin.sym} -300 540 0 1 {name=l205 lab=TRACK_SET}
C {devices/lab_pin.sym} 300 440 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=M3 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 740 0 0 {name=MA L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 740 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 660 0 0 {name=MAX L=1 W=2.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 660 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 740 0 0 {name=MSA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 740 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 200 740 0 0 {name=l211 lab=ITAIL0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 480 0 0 {name=PA L=1 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 480 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 480 0 0 {name=MB L=1 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 480 0 0 {name=l213 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 480 0 0 {name=MBX L=1 W=2.6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 480 0 0 {name=l214 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 540 580 0 0 {name=MSB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 580 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 520 580 0 0 {name=l216 lab=ITAIL1}
C {sky130_fd_pr/nfet_01v8.sym} 640 740 0 0 {name=NB L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 740 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 740 0 0 {name=MNC L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 740 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 660 0 0 {name=MNCX L=1 W=12.4 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 660 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 740 0 0 {name=MSC L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 740 0 0 {name=l220 lab=VSS}
C {devices/lab_pin.sym} 840 740 0 0 {name=l221 lab=ITAIL2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 480 0 0 {name=PC L=1 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l222 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 480 0 0 {name=MPD L=1 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l223 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 480 0 0 {name=MPDX L=1 W=14.4 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 580 0 0 {name=MSD L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 580 0 0 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1160 580 0 0 {name=l226 lab=ITAIL3}
C {sky130_fd_pr/nfet_01v8.sym} 1280 740 0 0 {name=N4 L=0.5 W=22 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 740 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1380 600 0 0 {name=RS W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 600 0 0 {name=MSS L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l230 lab=TRACK_SET}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 720 0 0 {name=CS W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 740 0 0 {name=MT L=0.5 W=730 nf=365 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 740 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 740 0 0 {name=MTB L=0.5 W=730 nf=365 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 740 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 620 0 0 {name=RF W=11.5 L=1.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 620 0 0 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l234 lab=X}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l235 lab=REF}
C {devices/lab_pin.sym} 1760 680 0 1 {name=l236 lab=TG}
T {IB diode, as MA so the ratio holds at every corner} 30 750 0 0 0.2 0.2 {}
T {1 x IB, L 1 keeps each ratio over corners} 150 750 0 0 0.2 0.2 {}
T {13 % of MA, bit 0} 250 670 0 0 0.2 0.2 {}
T {switch at the source, full gate drive} 250 750 0 0 0.2 0.2 {}
T {diode, 1 um fingers as MB} 370 455 0 0 0.2 0.2 {}
T {as PA} 470 455 0 0 0.2 0.2 {}
T {28 % of MB, bit 1} 570 455 0 0 0.2 0.2 {}
T {switch, its source near 0.75 V} 570 590 0 0 0.2 0.2 {}
T {diode, 2 um fingers} 670 750 0 0 0.2 0.2 {}
T {as NB} 790 750 0 0 0.2 0.2 {}
T {63 % of MNC, bit 2} 890 670 0 0 0.2 0.2 {}
T {switch at the source} 890 750 0 0 0.2 0.2 {}
T {diode, 1 um fingers} 1010 455 0 0 0.2 0.2 {}
T {as PC} 1110 455 0 0 0.2 0.2 {}
T {166 % of MPD, bit 3} 1210 455 0 0 0.2 0.2 {}
T {switch, 100 uA at code 15} 1210 590 0 0 0.2 0.2 {}
T {reference, 2 um fingers as MT} 1310 750 0 0 0.2 0.2 {}
T {slew R, 100 kohm, about 1 us after lock} 1405 580 0 0 0.2 0.2 {}
T {bypass until lock, a few ns} 1490 610 0 0 0.2 0.2 {}
T {slew C, 3.2 pF beside 7 pF of MT and MTB gates} 1605 710 0 0 0.2 0.2 {}
T {tail cap, with MTB 66 x N4, 79 to 465 x IB} 1810 750 0 0 0.2 0.2 {}
T {as MT, two for the model bins, wide for headroom} 1910 750 0 0 0.2 0.2 {}
T {drain R, 0.25 V at 8.5 mA} 1825 600 0 0 0.2 0.2 {}
