v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=FB}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 lab=A1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=Q1B}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {near minimum, 1 GHz clock} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 30 0 0 {name=l5 lab=X1}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=CK1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 lab=A1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=X1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=Q1B}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M1D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l13 lab=Y1}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=CK1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=M1E L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=Y1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=X1}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l19 lab=B1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 lab=VSS}
T {stacked pull-down, doubled} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1F L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=B1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=CK1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M1G L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l25 lab=Q1B}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=Y1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M1H L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l29 lab=Q1B}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30 lab=CK1}
C {devices/lab_pin.sym} 480 230 0 0 {name=l31 lab=C1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M1I L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l33 lab=C1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 lab=Y1}
C {devices/lab_pin.sym} 740 230 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=M1J L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l37 lab=Q1}
C {devices/lab_pin.sym} 960 200 0 0 {name=l38 lab=Q1B}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l40 lab=VDD}
T {static output} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M1K L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l41 lab=Q1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l42 lab=Q1B}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 lab=A2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=Q2B}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l49 lab=X2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=Q1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l51 lab=A2}
C {devices/lab_pin.sym} 220 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=M2C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l53 lab=X2}
C {devices/lab_pin.sym} 440 400 0 0 {name=l54 lab=Q2B}
C {devices/lab_pin.sym} 480 430 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 480 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M2D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l57 lab=Y2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l58 lab=Q1}
C {devices/lab_pin.sym} 740 370 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 740 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=M2E L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l61 lab=Y2}
C {devices/lab_pin.sym} 960 400 0 0 {name=l62 lab=X2}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l63 lab=B2}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l64 lab=VSS}
T {stacked pull-down, doubled} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M2F L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l65 lab=B2}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l66 lab=Q1}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M2G L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l69 lab=Q2B}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 lab=Y2}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M2H L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 lab=Q2B}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=Q1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l75 lab=C2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M2I L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l77 lab=C2}
C {devices/lab_pin.sym} 440 600 0 0 {name=l78 lab=Y2}
C {devices/lab_pin.sym} 480 630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M2J L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l81 lab=Q2}
C {devices/lab_pin.sym} 700 600 0 0 {name=l82 lab=Q2B}
C {devices/lab_pin.sym} 740 570 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 740 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M2K L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l85 lab=Q2}
C {devices/lab_pin.sym} 960 600 0 0 {name=l86 lab=Q2B}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=M3A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l89 lab=A3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l90 lab=Q3B}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M3B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l93 lab=X3}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l94 lab=Q2}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l95 lab=A3}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M3C L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l97 lab=X3}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 lab=Q3B}
C {devices/lab_pin.sym} 220 830 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 220 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 800 0 0 {name=M3D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 830 0 0 {name=l101 lab=Y3}
C {devices/lab_pin.sym} 440 800 0 0 {name=l102 lab=Q2}
C {devices/lab_pin.sym} 480 770 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 480 800 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M3E L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l105 lab=Y3}
C {devices/lab_pin.sym} 700 800 0 0 {name=l106 lab=X3}
C {devices/lab_pin.sym} 740 830 0 0 {name=l107 lab=B3}
C {devices/lab_pin.sym} 740 800 0 0 {name=l108 lab=VSS}
T {stacked pull-down, doubled} 680 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=M3F L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l109 lab=B3}
C {devices/lab_pin.sym} 960 800 0 0 {name=l110 lab=Q2}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=M3G L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l113 lab=Q3B}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l114 lab=Y3}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M3H L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l117 lab=Q3B}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l118 lab=Q2}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l119 lab=C3}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M3I L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l121 lab=C3}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l122 lab=Y3}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=M3J L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l125 lab=FBI}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l126 lab=Q3B}
C {devices/lab_pin.sym} 480 970 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1000 0 0 {name=M3K L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l129 lab=FBI}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l130 lab=Q3B}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1000 0 0 {name=MCKN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l133 lab=CK1}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l134 lab=IN}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l136 lab=VSS}
T {input buffer} 940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=MCKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l137 lab=CK1}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l138 lab=IN}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l140 lab=VDD}
T {input buffer} 1200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MFBP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l141 lab=FB}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l142 lab=FBI}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l144 lab=VDD}
T {FB driver, 5 fF and wire} 1460 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MFBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l145 lab=FB}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l146 lab=FBI}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l148 lab=VSS}
T {FB driver} 160 1250 0 0 0.2 0.2 {}
