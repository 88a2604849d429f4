v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2R, 76 kohm, far above a logic output's few kohm} -60 90 0 0 0.2 0.2 {}
T {R, 38 kohm} 160 100 0 0 0.2 0.2 {}
T {termination 2R, VDD x code / 32 out} 120 170 0 0 0.2 0.2 {}
T {filter R, 1.1 Mohm, 7.7 us with CF, the ladder and the varactors} 1020 110 0 0 0.2 0.2 {}
T {bypass, both types for the ladder's whole range} 1000 -190 0 0 0.2 0.2 {}
T {6 pF} 1370 240 0 0 0.2 0.2 {}
T {taps at 0.2, 0.73 and 1.26 V at 1.8 V, 9 uA} 1520 330 0 0 0.2 0.2 {}
T {coupling, 0.3 to 0.38 pF, scaled with each group's varactor} 1680 -260 0 0 0.2 0.2 {}
T {thick native, 3.3 V oxide for VDD plus the swing} 1760 -140 0 0 0.2 0.2 {}
T {bias, 50 kohm} 1620 60 0 0 0.2 0.2 {}
T {four groups 0.53 V apart, the end groups wider (W 45 and 40 against 36) to even the steps at the range's ends} 1680 200 0 0 0.2 0.2 {}
N -260 -420 3200 -420 {}
N -260 700 3200 700 {}
N -200 -300 700 -300 {}
N 700 -300 700 -30 {}
N 700 30 700 60 {}
N -200 -260 500 -260 {}
N 500 -260 500 -30 {}
N 500 30 500 60 {}
N -200 -220 300 -220 {}
N 300 -220 300 -30 {}
N 300 30 300 60 {}
N -200 -180 100 -180 {}
N 100 -180 100 -30 {}
N 100 30 100 60 {}
N 100 60 170 60 {}
N 230 60 300 60 {}
N 300 60 370 60 {}
N 430 60 500 60 {}
N 500 60 570 60 {}
N 630 60 700 60 {}
N 100 60 100 100 {}
N 100 160 100 700 {}
N 700 60 770 60 {}
N 830 60 900 60 {}
N 900 60 1000 60 {}
N -200 -340 900 -340 {}
N 900 -340 900 -30 {}
N 900 30 900 60 {}
N 1000 60 1070 60 {}
N 1000 60 1000 -160 {}
N 1000 -160 1100 -160 {}
N 1100 -160 1100 -130 {}
N 1100 -160 1240 -160 {}
N 1240 -160 1240 -130 {}
N 1100 -70 1100 -40 {}
N 1100 -40 1240 -40 {}
N 1240 -40 1240 -70 {}
N 1240 -40 1300 -40 {}
N 1300 -40 1300 60 {}
N 1130 60 1300 60 {}
N 1300 60 1300 150 {}
N 1200 -420 1200 -360 {}
N 1200 -300 1200 -285 {}
N 1200 -285 1200 -270 {}
N 1200 -210 1200 -190 {}
N 1160 -330 1140 -330 {}
N 1140 -330 1140 -285 {}
N 1140 -285 1140 -240 {}
N 1140 -240 1160 -240 {}
N 1080 -285 1140 -285 {}
N 1200 -285 1240 -285 {}
N 1300 150 1350 150 {}
N 1350 150 1780 150 {}
N 1780 150 1950 150 {}
N 1950 150 2130 150 {}
N 2130 150 2300 150 {}
N 2300 150 2480 150 {}
N 2480 150 2650 150 {}
N 2650 150 2830 150 {}
N 2830 150 3000 150 {}
N 1350 150 1350 220 {}
N 1350 280 1350 700 {}
N 1500 240 1500 250 {}
N 1500 310 1500 320 {}
N 1500 320 1500 330 {}
N 1500 390 1500 400 {}
N 1500 400 1500 410 {}
N 1500 470 1500 480 {}
N 1500 480 1500 490 {}
N 1500 550 1500 700 {}
N 1650 -300 1700 -300 {}
N 1700 -300 2050 -300 {}
N 2050 -300 2400 -300 {}
N 2400 -300 2750 -300 {}
N 2750 -300 3200 -300 {}
N 1650 -360 1870 -360 {}
N 1870 -360 2220 -360 {}
N 2220 -360 2570 -360 {}
N 2570 -360 2920 -360 {}
N 2920 -360 3200 -360 {}
N 1700 -300 1700 -230 {}
N 1700 -170 1700 -100 {}
N 1700 -100 1720 -100 {}
N 1700 -100 1700 -40 {}
N 1700 20 1700 40 {}
N 1760 -130 1780 -130 {}
N 1780 -130 1780 -70 {}
N 1780 -70 1760 -70 {}
N 1780 -70 1780 150 {}
N 1870 -360 1870 -230 {}
N 1870 -170 1870 -100 {}
N 1870 -100 1890 -100 {}
N 1870 -100 1870 -40 {}
N 1870 20 1870 40 {}
N 1930 -130 1950 -130 {}
N 1950 -130 1950 -70 {}
N 1950 -70 1930 -70 {}
N 1950 -70 1950 150 {}
N 2050 -300 2050 -230 {}
N 2050 -170 2050 -100 {}
N 2050 -100 2070 -100 {}
N 2050 -100 2050 -40 {}
N 2050 20 2050 40 {}
N 2110 -130 2130 -130 {}
N 2130 -130 2130 -70 {}
N 2130 -70 2110 -70 {}
N 2130 -70 2130 150 {}
N 2220 -360 2220 -230 {}
N 2220 -170 2220 -100 {}
N 2220 -100 2240 -100 {}
N 2220 -100 2220 -40 {}
N 2220 20 2220 40 {}
N 2280 -130 2300 -130 {}
N 2300 -130 2300 -70 {}
N 2300 -70 2280 -70 {}
N 2300 -70 2300 150 {}
N 2400 -300 2400 -230 {}
N 2400 -170 2400 -100 {}
N 2400 -100 2420 -100 {}
N 2400 -100 2400 -40 {}
N 2400 20 2400 40 {}
N 2460 -130 2480 -130 {}
N 2480 -130 2480 -70 {}
N 2480 -70 2460 -70 {}
N 2480 -70 2480 150 {}
N 2570 -360 2570 -230 {}
N 2570 -170 2570 -100 {}
N 2570 -100 2590 -100 {}
N 2570 -100 2570 -40 {}
N 2570 20 2570 40 {}
N 2630 -130 2650 -130 {}
N 2650 -130 2650 -70 {}
N 2650 -70 2630 -70 {}
N 2650 -70 2650 150 {}
N 2750 -300 2750 -230 {}
N 2750 -170 2750 -100 {}
N 2750 -100 2770 -100 {}
N 2750 -100 2750 -40 {}
N 2750 20 2750 40 {}
N 2810 -130 2830 -130 {}
N 2830 -130 2830 -70 {}
N 2830 -70 2810 -70 {}
N 2830 -70 2830 150 {}
N 2920 -360 2920 -230 {}
N 2920 -170 2920 -100 {}
N 2920 -100 2940 -100 {}
N 2920 -100 2920 -40 {}
N 2920 20 2920 40 {}
N 2980 -130 3000 -130 {}
N 3000 -130 3000 -70 {}
N 3000 -70 2980 -70 {}
N 3000 -70 3000 150 {}
C {devices/iopin.sym} -260 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 700 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 3200 -300 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} 3200 -360 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} -200 -340 0 0 {name=p10 lab=TRACK4}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=TRACK3}
C {devices/ipin.sym} -200 -260 0 0 {name=p6 lab=TRACK2}
C {devices/ipin.sym} -200 -220 0 0 {name=p7 lab=TRACK1}
C {devices/ipin.sym} -200 -180 0 0 {name=p8 lab=TRACK0}
C {devices/ipin.sym} 1080 -285 0 0 {name=p9 lab=TRACK_SET}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R23 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R22 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R21 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R20 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 60 1 0 {name=R10 W=0.35 L=37.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 40 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 60 1 0 {name=R11 W=0.35 L=37.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 40 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 60 1 0 {name=R12 W=0.35 L=37.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 40 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 130 0 0 {name=RT W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 130 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 950 60 0 0 {name=l9 lab=DAC}
C {sky130_fd_pr/res_high_po.sym} 1100 60 1 0 {name=RF W=0.35 L=1110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l12 lab=TRACK_SET}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -100 0 0 {name=MP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l14 lab=TRACK_SET_B}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -330 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -240 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -240 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1240 -285 0 0 {name=l18 lab=TRACK_SET_B}
C {devices/lab_pin.sym} 1400 150 0 0 {name=l19 lab=VT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 250 0 0 {name=CF W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 240 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1500 280 0 0 {name=RD3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l22 lab=VB2}
C {sky130_fd_pr/res_high_po.sym} 1500 360 0 0 {name=RD2 W=0.35 L=58.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1500 400 0 1 {name=l24 lab=VB1}
C {sky130_fd_pr/res_high_po.sym} 1500 440 0 0 {name=RD1 W=0.35 L=58.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1500 480 0 1 {name=l26 lab=VB0}
C {sky130_fd_pr/res_high_po.sym} 1500 520 0 0 {name=RD0 W=0.35 L=22.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -200 0 0 {name=CP0 W=13.7 L=13.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l28 lab=GP0}
C {sky130_fd_pr/res_high_po.sym} 1700 -10 0 0 {name=RP0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -10 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l30 lab=VB0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1740 -100 0 0 {name=MP0 L=0.9 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1760 -100 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1870 -200 0 0 {name=CN0 W=13.7 L=13.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1870 -100 0 1 {name=l32 lab=GN0}
C {sky130_fd_pr/res_high_po.sym} 1870 -10 0 0 {name=RN0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1850 -10 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1870 40 0 0 {name=l34 lab=VB0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1910 -100 0 0 {name=MN0 L=0.9 W=45 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1930 -100 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 -200 0 0 {name=CP1 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -100 0 1 {name=l36 lab=GP1}
C {sky130_fd_pr/res_high_po.sym} 2050 -10 0 0 {name=RP1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2030 -10 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2050 40 0 0 {name=l38 lab=VB1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2090 -100 0 0 {name=MP1 L=0.9 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2110 -100 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -200 0 0 {name=CN1 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l40 lab=GN1}
C {sky130_fd_pr/res_high_po.sym} 2220 -10 0 0 {name=RN1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -10 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l42 lab=VB1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2260 -100 0 0 {name=MN1 L=0.9 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -200 0 0 {name=CP2 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l44 lab=GP2}
C {sky130_fd_pr/res_high_po.sym} 2400 -10 0 0 {name=RP2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 -10 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2400 40 0 0 {name=l46 lab=VB2}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2440 -100 0 0 {name=MP2 L=0.9 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2460 -100 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2570 -200 0 0 {name=CN2 W=12.3 L=12.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2570 -100 0 1 {name=l48 lab=GN2}
C {sky130_fd_pr/res_high_po.sym} 2570 -10 0 0 {name=RN2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 -10 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2570 40 0 0 {name=l50 lab=VB2}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2610 -100 0 0 {name=MN2 L=0.9 W=36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2630 -100 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 -200 0 0 {name=CP3 W=12.9 L=12.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 -100 0 1 {name=l52 lab=GP3}
C {sky130_fd_pr/res_high_po.sym} 2750 -10 0 0 {name=RP3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2730 -10 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2750 40 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2790 -100 0 0 {name=MP3 L=0.9 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2810 -100 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -200 0 0 {name=CN3 W=12.9 L=12.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l56 lab=GN3}
C {sky130_fd_pr/res_high_po.sym} 2920 -10 0 0 {name=RN3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -10 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2920 40 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2960 -100 0 0 {name=MN3 L=0.9 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 -100 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R24 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 60 1 0 {name=R13 W=0.35 L=37.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 40 0 0 {name=l61 lab=VSS}
