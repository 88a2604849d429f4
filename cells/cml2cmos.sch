v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {mirror input, 20 uA} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MT L=0.5 W=15 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {tail, 300 uA} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CCP W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l10 lab=GP}
T {input coupling, 53 fF} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=CCN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 980 30 0 0 {name=l12 lab=GN}
T {input coupling, 53 fF} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=RBP W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l13 lab=VB}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l14 lab=GP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l15 lab=VSS}
T {gate bias, 20 k} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RBN W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 lab=VB}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 lab=GN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=VSS}
T {gate bias, 20 k} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 200 230 0 0 {name=l20 lab=VB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l21 lab=VSS}
T {gate common mode, 1.0 V} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=RD2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l22 lab=VB}
C {devices/lab_pin.sym} 460 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 0 {name=l24 lab=VSS}
T {gate common mode, 1.0 V} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l25 lab=VB}
C {devices/lab_pin.sym} 720 230 0 0 {name=l26 lab=VSS}
T {common-mode decoupling} 680 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l27 lab=DIO}
C {devices/lab_pin.sym} 960 200 0 0 {name=l28 lab=GP}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l30 lab=VSS}
T {input pair} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l31 lab=AMP}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=GN}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l34 lab=VSS}
T {input pair} 1200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP1 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l35 lab=DIO}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l36 lab=DIO}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l38 lab=VDD}
T {mirror load} 1460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l39 lab=AMP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l40 lab=DIO}
C {devices/lab_pin.sym} 220 370 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 220 400 0 0 {name=l42 lab=VDD}
T {mirror load} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 0 {name=l43 lab=INV1}
C {devices/lab_pin.sym} 440 400 0 0 {name=l44 lab=AMP}
C {devices/lab_pin.sym} 480 370 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l46 lab=VDD}
T {first inverter, trip at mid-swing} 420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l47 lab=INV1}
C {devices/lab_pin.sym} 700 400 0 0 {name=l48 lab=AMP}
C {devices/lab_pin.sym} 740 430 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 740 400 0 0 {name=l50 lab=VSS}
T {first inverter} 680 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 960 400 0 0 {name=l52 lab=INV1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l54 lab=VDD}
T {driver, TSPC input buffer and wire} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l56 lab=INV1}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l58 lab=VSS}
T {driver} 1200 450 0 0 0.2 0.2 {}
