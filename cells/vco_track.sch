v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2R, 76 kohm, far above a logic output's few kohm} -60 90 0 0 0.2 0.2 {}
T {R, 38 kohm} 160 100 0 0 0.2 0.2 {}
T {termination 2R, VDD x code / 16 out} 120 170 0 0 0.2 0.2 {}
T {filter R, 1.1 Mohm, 7.4 us with CF, the ladder and the varactors} 820 110 0 0 0.2 0.2 {}
T {bypass, both types for the ladder's whole range} 700 -190 0 0 0.2 0.2 {}
T {6 pF} 1170 240 0 0 0.2 0.2 {}
T {taps at 0.2, 0.73 and 1.26 V at 1.8 V, 9 uA} 1320 330 0 0 0.2 0.2 {}
T {coupling, 0.17 pF} 1480 -260 0 0 0.2 0.2 {}
T {thick native, 3.3 V oxide for VDD plus the swing} 1560 -140 0 0 0.2 0.2 {}
T {bias, 50 kohm} 1420 60 0 0 0.2 0.2 {}
T {four groups 0.53 V apart, 9 MHz a code within 5 % over the range} 1480 200 0 0 0.2 0.2 {}
N -260 -420 3000 -420 {}
N -260 700 3000 700 {}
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
N 700 60 800 60 {}
N 800 60 870 60 {}
N 800 60 800 -160 {}
N 800 -160 900 -160 {}
N 900 -160 900 -130 {}
N 900 -160 1040 -160 {}
N 1040 -160 1040 -130 {}
N 900 -70 900 -40 {}
N 900 -40 1040 -40 {}
N 1040 -40 1040 -70 {}
N 1040 -40 1100 -40 {}
N 1100 -40 1100 60 {}
N 930 60 1100 60 {}
N 1100 60 1100 150 {}
N 1000 -420 1000 -360 {}
N 1000 -300 1000 -285 {}
N 1000 -285 1000 -270 {}
N 1000 -210 1000 -190 {}
N 960 -330 940 -330 {}
N 940 -330 940 -285 {}
N 940 -285 940 -240 {}
N 940 -240 960 -240 {}
N 880 -285 940 -285 {}
N 1000 -285 1040 -285 {}
N 1100 150 1150 150 {}
N 1150 150 1580 150 {}
N 1580 150 1750 150 {}
N 1750 150 1930 150 {}
N 1930 150 2100 150 {}
N 2100 150 2280 150 {}
N 2280 150 2450 150 {}
N 2450 150 2630 150 {}
N 2630 150 2800 150 {}
N 1150 150 1150 220 {}
N 1150 280 1150 700 {}
N 1300 240 1300 250 {}
N 1300 310 1300 320 {}
N 1300 320 1300 330 {}
N 1300 390 1300 400 {}
N 1300 400 1300 410 {}
N 1300 470 1300 480 {}
N 1300 480 1300 490 {}
N 1300 550 1300 700 {}
N 1450 -300 1500 -300 {}
N 1500 -300 1850 -300 {}
N 1850 -300 2200 -300 {}
N 2200 -300 2550 -300 {}
N 2550 -300 3000 -300 {}
N 1450 -360 1670 -360 {}
N 1670 -360 2020 -360 {}
N 2020 -360 2370 -360 {}
N 2370 -360 2720 -360 {}
N 2720 -360 3000 -360 {}
N 1500 -300 1500 -230 {}
N 1500 -170 1500 -100 {}
N 1500 -100 1520 -100 {}
N 1500 -100 1500 -40 {}
N 1500 20 1500 40 {}
N 1560 -130 1580 -130 {}
N 1580 -130 1580 -70 {}
N 1580 -70 1560 -70 {}
N 1580 -70 1580 150 {}
N 1670 -360 1670 -230 {}
N 1670 -170 1670 -100 {}
N 1670 -100 1690 -100 {}
N 1670 -100 1670 -40 {}
N 1670 20 1670 40 {}
N 1730 -130 1750 -130 {}
N 1750 -130 1750 -70 {}
N 1750 -70 1730 -70 {}
N 1750 -70 1750 150 {}
N 1850 -300 1850 -230 {}
N 1850 -170 1850 -100 {}
N 1850 -100 1870 -100 {}
N 1850 -100 1850 -40 {}
N 1850 20 1850 40 {}
N 1910 -130 1930 -130 {}
N 1930 -130 1930 -70 {}
N 1930 -70 1910 -70 {}
N 1930 -70 1930 150 {}
N 2020 -360 2020 -230 {}
N 2020 -170 2020 -100 {}
N 2020 -100 2040 -100 {}
N 2020 -100 2020 -40 {}
N 2020 20 2020 40 {}
N 2080 -130 2100 -130 {}
N 2100 -130 2100 -70 {}
N 2100 -70 2080 -70 {}
N 2100 -70 2100 150 {}
N 2200 -300 2200 -230 {}
N 2200 -170 2200 -100 {}
N 2200 -100 2220 -100 {}
N 2200 -100 2200 -40 {}
N 2200 20 2200 40 {}
N 2260 -130 2280 -130 {}
N 2280 -130 2280 -70 {}
N 2280 -70 2260 -70 {}
N 2280 -70 2280 150 {}
N 2370 -360 2370 -230 {}
N 2370 -170 2370 -100 {}
N 2370 -100 2390 -100 {}
N 2370 -100 2370 -40 {}
N 2370 20 2370 40 {}
N 2430 -130 2450 -130 {}
N 2450 -130 2450 -70 {}
N 2450 -70 2430 -70 {}
N 2450 -70 2450 150 {}
N 2550 -300 2550 -230 {}
N 2550 -170 2550 -100 {}
N 2550 -100 2570 -100 {}
N 2550 -100 2550 -40 {}
N 2550 20 2550 40 {}
N 2610 -130 2630 -130 {}
N 2630 -130 2630 -70 {}
N 2630 -70 2610 -70 {}
N 2630 -70 2630 150 {}
N 2720 -360 2720 -230 {}
N 2720 -170 2720 -100 {}
N 2720 -100 2740 -100 {}
N 2720 -100 2720 -40 {}
N 2720 20 2720 40 {}
N 2780 -130 2800 -130 {}
N 2800 -130 2800 -70 {}
N 2800 -70 2780 -70 {}
N 2800 -70 2800 150 {}
C {devices/iopin.sym} -260 -420 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 700 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 3000 -300 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} 3000 -360 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=TRACK3}
C {devices/ipin.sym} -200 -260 0 0 {name=p6 lab=TRACK2}
C {devices/ipin.sym} -200 -220 0 0 {name=p7 lab=TRACK1}
C {devices/ipin.sym} -200 -180 0 0 {name=p8 lab=TRACK0}
C {devices/ipin.sym} 880 -285 0 0 {name=p9 lab=TRACK_SET}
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
C {devices/lab_pin.sym} 750 60 0 0 {name=l9 lab=DAC}
C {sky130_fd_pr/res_high_po.sym} 900 60 1 0 {name=RF W=0.35 L=1110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 40 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l12 lab=TRACK_SET}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -100 0 0 {name=MP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1000 -100 0 1 {name=l14 lab=TRACK_SET_B}
C {sky130_fd_pr/pfet_01v8.sym} 980 -330 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 -240 0 0 {name=MNI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -240 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 1000 -190 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1040 -285 0 0 {name=l18 lab=TRACK_SET_B}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l19 lab=VT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 250 0 0 {name=CF W=55 L=55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1300 280 0 0 {name=RD3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1300 320 0 1 {name=l22 lab=VB2}
C {sky130_fd_pr/res_high_po.sym} 1300 360 0 0 {name=RD2 W=0.35 L=58.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l24 lab=VB1}
C {sky130_fd_pr/res_high_po.sym} 1300 440 0 0 {name=RD1 W=0.35 L=58.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l26 lab=VB0}
C {sky130_fd_pr/res_high_po.sym} 1300 520 0 0 {name=RD0 W=0.35 L=22.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=CP0 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -100 0 1 {name=l28 lab=GP0}
C {sky130_fd_pr/res_high_po.sym} 1500 -10 0 0 {name=RP0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -10 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1500 40 0 0 {name=l30 lab=VB0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1540 -100 0 0 {name=MP0 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1670 -200 0 0 {name=CN0 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -100 0 1 {name=l32 lab=GN0}
C {sky130_fd_pr/res_high_po.sym} 1670 -10 0 0 {name=RN0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 -10 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1670 40 0 0 {name=l34 lab=VB0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1710 -100 0 0 {name=MN0 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1730 -100 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1850 -200 0 0 {name=CP1 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -100 0 1 {name=l36 lab=GP1}
C {sky130_fd_pr/res_high_po.sym} 1850 -10 0 0 {name=RP1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1830 -10 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1850 40 0 0 {name=l38 lab=VB1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1890 -100 0 0 {name=MP1 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1910 -100 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -200 0 0 {name=CN1 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l40 lab=GN1}
C {sky130_fd_pr/res_high_po.sym} 2020 -10 0 0 {name=RN1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -10 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l42 lab=VB1}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2060 -100 0 0 {name=MN1 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 -100 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -200 0 0 {name=CP2 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -100 0 1 {name=l44 lab=GP2}
C {sky130_fd_pr/res_high_po.sym} 2200 -10 0 0 {name=RP2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 -10 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 2200 40 0 0 {name=l46 lab=VB2}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2240 -100 0 0 {name=MP2 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 -100 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2370 -200 0 0 {name=CN2 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -100 0 1 {name=l48 lab=GN2}
C {sky130_fd_pr/res_high_po.sym} 2370 -10 0 0 {name=RN2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2350 -10 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2370 40 0 0 {name=l50 lab=VB2}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2410 -100 0 0 {name=MN2 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2430 -100 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 -200 0 0 {name=CP3 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2550 -100 0 1 {name=l52 lab=GP3}
C {sky130_fd_pr/res_high_po.sym} 2550 -10 0 0 {name=RP3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2530 -10 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 2550 40 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2590 -100 0 0 {name=MP3 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2610 -100 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -200 0 0 {name=CN3 W=9.3 L=9.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l56 lab=GN3}
C {sky130_fd_pr/res_high_po.sym} 2720 -10 0 0 {name=RN3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -10 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 2720 40 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2760 -100 0 0 {name=MN3 L=0.9 W=21 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 -100 0 1 {name=l59 lab=VSS}
