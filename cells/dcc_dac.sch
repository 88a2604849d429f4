v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 500 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 1020 0 0 0 {name=p5 lab=D5}
C {devices/ipin.sym} 1320 0 0 0 {name=p6 lab=D4}
C {devices/ipin.sym} 1620 0 0 0 {name=p7 lab=D3}
C {devices/ipin.sym} 1920 0 0 0 {name=p8 lab=D2}
C {devices/ipin.sym} 2220 0 0 0 {name=p9 lab=D1}
C {devices/ipin.sym} 2520 0 0 0 {name=p10 lab=D0}
C {devices/iopin.sym} 3100 -250 0 0 {name=p11 lab=OFSP}
C {devices/iopin.sym} 3100 -200 0 0 {name=p12 lab=OFSN}
C {devices/ipin.sym} -400 200 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=2 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {six units at 20 uA, so a unit is 3.3 uA; L 2 to match the bit sinks} 40 150 0 0 0.2 0.2 {}
N -400 -300 20 -300 {}
N 20 -300 220 -300 {}
N 20 -300 20 40 {}
N 20 40 20 70 {}
N -20 100 -20 40 {}
N -20 40 20 40 {}
N 20 130 20 500 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {passes the diode to VG} 240 40 0 0 0.2 0.2 {}
N 220 -300 220 70 {}
N 220 130 220 250 {}
C {devices/lab_wire.sym} 220 250 0 0 {name=l3 sig_type=std_logic lab=VG}
N -400 200 140 200 {}
N 140 100 140 200 {}
N 140 200 140 350 {}
N 140 350 260 350 {}
N 140 100 180 100 {}
C {sky130_stdcells/inv_1.sym} 300 350 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {holds VG low while disabled} 440 400 0 0 0.2 0.2 {}
N 340 350 380 350 {}
C {devices/lab_wire.sym} 380 350 0 0 {name=l5 sig_type=std_logic lab=ENB}
N 420 320 420 250 {}
N 420 380 420 500 {}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=R1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R2 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {VREF at three quarters of VDD, between the D levels} 820 -380 0 0 0.2 0.2 {}
N 800 -500 800 -330 {}
N 800 -270 800 -100 {}
C {devices/lab_wire.sym} 800 -100 0 0 {name=l8 sig_type=std_logic lab=VREF}
N 800 -100 800 270 {}
N 800 330 800 500 {}
N 1020 0 1080 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 1 {name=M12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 150 0 0 {name=M10 L=2 W=32 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 150 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 1120 30 1120 60 {}
N 1120 60 1160 60 {}
N 1160 60 1200 60 {}
N 1200 60 1200 30 {}
N 1160 60 1160 120 {}
C {devices/lab_wire.sym} 1160 120 0 0 {name=l12 sig_type=std_logic lab=B5}
N 1120 150 1120 250 {}
N 1160 180 1160 500 {}
N 1240 0 1240 -100 {}
N 1120 -30 1120 -200 {}
N 1200 -30 1200 -250 {}
T {bit 5, 32 units of 3.3 uA, L 2 to match} 1040 200 0 0 0.2 0.2 {}
T {W 8 steers it fully} 1040 -160 0 0 0.2 0.2 {}
N 1320 0 1380 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 1 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 150 0 0 {name=M13 L=2 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 150 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1420 30 1420 60 {}
N 1420 60 1460 60 {}
N 1460 60 1500 60 {}
N 1500 60 1500 30 {}
N 1460 60 1460 120 {}
C {devices/lab_wire.sym} 1460 120 0 0 {name=l16 sig_type=std_logic lab=B4}
N 1420 150 1420 250 {}
N 1460 180 1460 500 {}
N 1540 0 1540 -100 {}
N 1420 -30 1420 -200 {}
N 1500 -30 1500 -250 {}
T {bit 4, 16 units of 3.3 uA} 1340 300 0 0 0.2 0.2 {}
T {W 4 steers it fully} 1340 -140 0 0 0.2 0.2 {}
N 1620 0 1680 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 1 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 150 0 0 {name=M16 L=2 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1720 30 1720 60 {}
N 1720 60 1760 60 {}
N 1760 60 1800 60 {}
N 1800 60 1800 30 {}
N 1760 60 1760 120 {}
C {devices/lab_wire.sym} 1760 120 0 0 {name=l20 sig_type=std_logic lab=B3}
N 1720 150 1720 250 {}
N 1760 180 1760 500 {}
N 1840 0 1840 -100 {}
N 1720 -30 1720 -200 {}
N 1800 -30 1800 -250 {}
T {bit 3, 8 units of 3.3 uA} 1640 200 0 0 0.2 0.2 {}
T {W 2 steers it fully} 1640 -160 0 0 0.2 0.2 {}
N 1920 0 1980 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 1 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2040 150 0 0 {name=M19 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 2020 30 2020 60 {}
N 2020 60 2060 60 {}
N 2060 60 2100 60 {}
N 2100 60 2100 30 {}
N 2060 60 2060 120 {}
C {devices/lab_wire.sym} 2060 120 0 0 {name=l24 sig_type=std_logic lab=B2}
N 2020 150 2020 250 {}
N 2060 180 2060 500 {}
N 2140 0 2140 -100 {}
N 2020 -30 2020 -200 {}
N 2100 -30 2100 -250 {}
T {bit 2, 4 units of 3.3 uA} 1940 300 0 0 0.2 0.2 {}
T {W 1 steers it fully} 1940 -140 0 0 0.2 0.2 {}
N 2220 0 2280 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 1 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 150 0 0 {name=M22 L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 2320 30 2320 60 {}
N 2320 60 2360 60 {}
N 2360 60 2400 60 {}
N 2400 60 2400 30 {}
N 2360 60 2360 120 {}
C {devices/lab_wire.sym} 2360 120 0 0 {name=l28 sig_type=std_logic lab=B1}
N 2320 150 2320 250 {}
N 2360 180 2360 500 {}
N 2440 0 2440 -100 {}
N 2320 -30 2320 -200 {}
N 2400 -30 2400 -250 {}
T {bit 1, 2 units of 3.3 uA} 2240 200 0 0 0.2 0.2 {}
T {W 1 steers it fully} 2240 -160 0 0 0.2 0.2 {}
N 2520 0 2580 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 0 0 1 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 150 0 0 {name=M25 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 150 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 2620 30 2620 60 {}
N 2620 60 2660 60 {}
N 2660 60 2700 60 {}
N 2700 60 2700 30 {}
N 2660 60 2660 120 {}
C {devices/lab_wire.sym} 2660 120 0 0 {name=l32 sig_type=std_logic lab=B0}
N 2620 150 2620 250 {}
N 2660 180 2660 500 {}
N 2740 0 2740 -100 {}
N 2620 -30 2620 -200 {}
N 2700 -30 2700 -250 {}
T {bit 0, 1 unit of 3.3 uA} 2540 300 0 0 0.2 0.2 {}
T {W 1 steers it fully} 2540 -140 0 0 0.2 0.2 {}
T {D high steers the bit to OFSN} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 150 0 0 {name=M4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2960 150 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {half-scale unit into OFSP, balances code 32} 2980 210 0 0 0.2 0.2 {}
N 2960 120 2960 -250 {}
N 2920 150 2920 250 {}
N 2960 180 2960 500 {}
N 220 250 420 250 {}
N 420 250 1120 250 {}
N 1120 250 1420 250 {}
N 1420 250 1720 250 {}
N 1720 250 2020 250 {}
N 2020 250 2320 250 {}
N 2320 250 2620 250 {}
N 2620 250 2920 250 {}
N 800 -100 1240 -100 {}
N 1240 -100 1540 -100 {}
N 1540 -100 1840 -100 {}
N 1840 -100 2140 -100 {}
N 2140 -100 2440 -100 {}
N 2440 -100 2740 -100 {}
N 1120 -200 1420 -200 {}
N 1420 -200 1720 -200 {}
N 1720 -200 2020 -200 {}
N 2020 -200 2320 -200 {}
N 2320 -200 2620 -200 {}
N 2620 -200 3100 -200 {}
N 1200 -250 1500 -250 {}
N 1500 -250 1800 -250 {}
N 1800 -250 2100 -250 {}
N 2100 -250 2400 -250 {}
N 2400 -250 2700 -250 {}
N 2700 -250 2960 -250 {}
N 2960 -250 3100 -250 {}
N -400 -500 800 -500 {}
N -400 500 20 500 {}
N 20 500 420 500 {}
N 420 500 800 500 {}
N 800 500 1160 500 {}
N 1160 500 1460 500 {}
N 1460 500 1760 500 {}
N 1760 500 2060 500 {}
N 2060 500 2360 500 {}
N 2360 500 2660 500 {}
N 2660 500 2960 500 {}
