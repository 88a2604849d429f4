v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 700 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -400 -200 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 400 0 0 {name=p5 lab=CHOP}
C {devices/ipin.sym} -400 670 0 0 {name=p6 lab=CLK}
C {devices/opin.sym} 3100 0 0 0 {name=p8 lab=CMP}
C {devices/ipin.sym} -400 560 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {chopper, W 0.5 pass gates put about 1 fF on each output} 0 -420 0 0 0.2 0.2 {}
N -400 -300 20 -300 {}
N 20 -300 320 -300 {}
N -400 -200 170 -200 {}
N 170 -200 470 -200 {}
N 20 -300 20 -30 {}
N 170 -200 170 -30 {}
N 320 -300 320 -30 {}
N 470 -200 470 -30 {}
N 20 30 20 100 {}
N 170 30 170 100 {}
N 320 30 320 200 {}
N 470 30 470 200 {}
N -400 400 -240 400 {}
N -240 400 -20 400 {}
N -20 400 430 400 {}
N -20 0 -20 400 {}
N 430 0 430 400 {}
C {sky130_stdcells/inv_1.sym} -200 300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
N -240 300 -240 400 {}
N -160 300 130 300 {}
N 130 300 280 300 {}
C {devices/lab_wire.sym} 280 300 0 0 {name=l5 sig_type=std_logic lab=CHOPB}
N 130 0 130 300 {}
N 280 0 280 300 {}
N 20 100 170 100 {}
N 170 100 700 100 {}
C {devices/lab_wire.sym} 700 100 0 0 {name=l6 sig_type=std_logic lab=AP}
N 320 200 470 200 {}
N 470 200 700 200 {}
C {devices/lab_wire.sym} 700 200 0 0 {name=l7 sig_type=std_logic lab=AN}
C {sky130_fd_pr/res_high_po.sym} 730 100 1 0 {name=R1 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 730 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 730 200 1 0 {name=R2 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 730 180 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1030 100 1 0 {name=R3 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1030 80 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1030 200 1 0 {name=R4 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1030 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 760 100 880 100 {}
N 880 100 1000 100 {}
N 760 200 930 200 {}
N 930 200 1000 200 {}
N 880 100 880 370 {}
C {devices/lab_wire.sym} 880 370 0 0 {name=l12 sig_type=std_logic lab=FP}
N 930 200 930 370 {}
C {devices/lab_wire.sym} 930 370 0 0 {name=l13 sig_type=std_logic lab=FN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 400 0 0 {name=C1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 930 400 0 0 {name=C2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1060 100 1150 100 {}
N 1150 100 1300 100 {}
N 1300 100 1300 300 {}
N 1300 300 1380 300 {}
N 1060 200 1200 200 {}
N 1200 200 1520 200 {}
N 1520 200 1520 300 {}
N 1520 300 1540 300 {}
N 1150 100 1150 370 {}
C {devices/lab_wire.sym} 1150 370 0 0 {name=l14 sig_type=std_logic lab=SP}
N 1200 200 1200 370 {}
C {devices/lab_wire.sym} 1200 370 0 0 {name=l15 sig_type=std_logic lab=SN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 400 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 880 430 880 700 {}
N 930 430 930 700 {}
N 1150 430 1150 700 {}
N 1200 430 1200 700 {}
T {first average, 12 kohm and 100 fF} 640 250 0 0 0.2 0.2 {}
T {second average, 12 kohm and 200 fF, settles a code step within a trial} 960 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {preamplifier pair, L 0.5 for matching; the chopper cancels what remains} 1400 380 0 0 0.2 0.2 {}
N 1420 330 1420 360 {}
N 1420 360 1500 360 {}
N 1500 360 1580 360 {}
N 1580 360 1580 330 {}
N 1500 360 1500 530 {}
C {devices/lab_wire.sym} 1500 530 0 0 {name=l18 sig_type=std_logic lab=PT}
C {sky130_fd_pr/nfet_01v8.sym} 1480 560 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 560 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {tail, 20 uA, a 1:1 copy of the bias diode} 1520 600 0 0 0.2 0.2 {}
N 1500 590 1500 700 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=M5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {bias diode, 20 uA} 1100 680 0 0 0.2 0.2 {}
N -400 560 1280 560 {}
N 1280 560 1320 560 {}
N 1320 560 1460 560 {}
N 1280 620 1280 560 {}
N 1320 590 1320 560 {}
N 1320 650 1320 700 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -100 0 0 {name=R6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1580 -100 0 0 {name=R5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {preamplifier loads, 36 kohm, gain near 6} 1440 -180 0 0 0.2 0.2 {}
N 1420 -600 1420 -130 {}
N 1580 -600 1580 -130 {}
N 1420 -70 1420 -40 {}
N 1420 -40 1420 270 {}
C {devices/lab_wire.sym} 1420 270 0 0 {name=l23 sig_type=std_logic lab=PN}
N 1580 -70 1580 240 {}
N 1580 240 1580 270 {}
C {devices/lab_wire.sym} 1580 270 0 0 {name=l24 sig_type=std_logic lab=PP}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 300 0 1 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {latch input pair, twice the cross pair so the inputs set the decision} 1960 390 0 0 0.2 0.2 {}
N 1580 240 1860 240 {}
N 1860 240 1860 300 {}
N 1860 300 1880 300 {}
N 1420 -40 2350 -40 {}
N 2350 -40 2350 300 {}
N 2350 300 2180 300 {}
N 1920 330 1920 360 {}
N 1920 360 2030 360 {}
N 2030 360 2140 360 {}
N 2140 360 2140 330 {}
N 2030 360 2030 420 {}
C {devices/lab_wire.sym} 2030 420 0 0 {name=l27 sig_type=std_logic lab=LT}
C {sky130_fd_pr/nfet_01v8.sym} 2010 450 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2030 450 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {latch tail, as wide as the input pair} 2050 500 0 0 0.2 0.2 {}
N 2030 480 2030 700 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 150 0 1 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 150 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 1 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {cross-coupled pair, W 1 to load the inputs lightly} 1960 200 0 0 0.2 0.2 {}
N 1920 180 1920 250 {}
N 1920 250 1920 270 {}
C {devices/lab_wire.sym} 1920 270 0 0 {name=l33 sig_type=std_logic lab=X1}
N 2140 180 2140 250 {}
N 2140 250 2140 270 {}
C {devices/lab_wire.sym} 2140 270 0 0 {name=l34 sig_type=std_logic lab=X2}
N 1920 30 1920 50 {}
N 1920 50 1920 100 {}
N 1920 100 1920 120 {}
C {devices/lab_wire.sym} 1920 120 0 0 {name=l35 sig_type=std_logic lab=ON}
N 2140 30 2140 50 {}
N 2140 50 2140 75 {}
N 2140 75 2140 120 {}
C {devices/lab_wire.sym} 2140 120 0 0 {name=l36 sig_type=std_logic lab=OP}
N 1880 0 1850 0 {}
N 1850 0 1850 75 {}
N 1850 75 1850 150 {}
N 1850 150 1880 150 {}
N 1850 75 2140 75 {}
N 2180 0 2210 0 {}
N 2210 0 2210 100 {}
N 2210 100 2210 150 {}
N 2210 150 2180 150 {}
N 1920 100 2210 100 {}
N 2210 100 2610 100 {}
N 1920 -30 1920 -600 {}
N 2140 -30 2140 -600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 0 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 0 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 1 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 220 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 220 0 1 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 220 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {reset while CLK is low, W 0.5 is quick enough at 62.5 MHz} 2440 300 0 0 0.2 0.2 {}
N 1800 30 1800 50 {}
N 1800 50 1920 50 {}
N 2260 30 2260 50 {}
N 2260 50 2140 50 {}
N 1720 250 1920 250 {}
N 2400 250 2140 250 {}
N 1800 -30 1800 -600 {}
N 2260 -30 2260 -600 {}
N 1720 190 1720 -600 {}
N 2400 190 2400 -600 {}
N -400 670 1650 670 {}
N 1650 670 1990 670 {}
N 1990 670 1990 450 {}
N 1650 670 1650 -100 {}
N 1650 -100 1680 -100 {}
N 1680 -100 1760 -100 {}
N 1760 -100 2300 -100 {}
N 2300 -100 2440 -100 {}
N 1680 220 1680 -100 {}
N 1760 0 1760 -100 {}
N 2300 0 2300 -100 {}
N 2440 220 2440 -100 {}
C {sky130_stdcells/inv_1.sym} 2650 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/inv_1.sym} 2650 100 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
T {equal loads on both latch outputs} 2600 180 0 0 0.2 0.2 {}
N 2260 50 2560 50 {}
N 2560 50 2560 0 {}
N 2560 0 2610 0 {}
C {sky130_stdcells/nor2_1.sym} 2900 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/nor2_1.sym} 2900 150 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
T {holds the decision} 2850 220 0 0 0.2 0.2 {}
N 2690 0 2760 0 {}
N 2760 0 2760 -20 {}
N 2760 -20 2840 -20 {}
C {devices/lab_wire.sym} 2840 -20 0 0 {name=l41 sig_type=std_logic lab=RESET}
N 2690 100 2760 100 {}
N 2760 100 2760 130 {}
N 2760 130 2840 130 {}
C {devices/lab_wire.sym} 2840 130 0 0 {name=l42 sig_type=std_logic lab=SET}
N 2960 0 3000 0 {}
N 3000 0 3100 0 {}
N 3000 0 3000 80 {}
N 3000 80 2800 80 {}
N 2800 80 2800 170 {}
N 2800 170 2840 170 {}
N 2960 150 3020 150 {}
N 3020 150 3020 50 {}
N 3020 50 2780 50 {}
N 2780 50 2780 20 {}
N 2780 20 2840 20 {}
C {devices/lab_wire.sym} 2840 20 0 0 {name=l43 sig_type=std_logic lab=CMPB}
N -400 -600 1420 -600 {}
N 1420 -600 1580 -600 {}
N 1580 -600 1720 -600 {}
N 1720 -600 1800 -600 {}
N 1800 -600 1920 -600 {}
N 1920 -600 2140 -600 {}
N 2140 -600 2260 -600 {}
N 2260 -600 2400 -600 {}
N -400 700 880 700 {}
N 880 700 930 700 {}
N 930 700 1150 700 {}
N 1150 700 1200 700 {}
N 1200 700 1320 700 {}
N 1320 700 1500 700 {}
N 1500 700 2030 700 {}
