v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 220 0 {lab=VDD}
N 220 0 240 0 {lab=VDD}
N 240 0 380 0 {lab=VDD}
N 380 0 400 0 {lab=VDD}
N 400 0 520 0 {lab=VDD}
N 520 0 540 0 {lab=VDD}
N 540 0 560 0 {lab=VDD}
N 40 400 220 400 {lab=VSS}
N 220 400 240 400 {lab=VSS}
N 240 400 380 400 {lab=VSS}
N 380 400 400 400 {lab=VSS}
N 400 400 520 400 {lab=VSS}
N 520 400 540 400 {lab=VSS}
N 540 400 560 400 {lab=VSS}
N 60 80 140 80 {lab=CK}
N 140 80 180 80 {lab=CK}
N 160 170 180 170 {lab=R}
N 160 170 160 240 {lab=R}
N 160 240 160 300 {lab=R}
N 160 300 180 300 {lab=R}
N 60 240 160 240 {lab=R}
N 220 0 220 50 {lab=VDD}
N 220 110 220 140 {lab=a}
N 220 200 220 235 {lab=x}
N 220 235 220 270 {lab=x}
N 220 330 220 400 {lab=VSS}
N 220 80 240 80 {lab=VDD}
N 240 0 240 80 {lab=VDD}
N 220 170 240 170 {lab=VDD}
N 240 80 240 170 {lab=VDD}
N 220 300 240 300 {lab=VSS}
N 240 300 240 400 {lab=VSS}
N 60 20 300 20 {lab=RB}
N 300 20 300 80 {lab=RB}
N 300 80 340 80 {lab=RB}
N 220 235 320 235 {lab=x}
N 320 200 320 235 {lab=x}
N 320 200 340 200 {lab=x}
N 140 80 140 380 {lab=CK}
N 140 380 320 380 {lab=CK}
N 320 300 320 380 {lab=CK}
N 320 300 340 300 {lab=CK}
N 380 0 380 50 {lab=VDD}
N 380 110 380 140 {lab=y}
N 380 140 380 170 {lab=y}
N 380 230 380 270 {lab=b}
N 380 330 380 400 {lab=VSS}
N 380 80 400 80 {lab=VDD}
N 400 0 400 80 {lab=VDD}
N 380 200 400 200 {lab=VSS}
N 400 200 400 300 {lab=VSS}
N 400 300 400 400 {lab=VSS}
N 380 300 400 300 {lab=VSS}
N 380 140 440 140 {lab=y}
N 440 140 440 200 {lab=y}
N 440 200 480 200 {lab=y}
N 480 150 480 200 {lab=y}
N 480 200 480 250 {lab=y}
N 520 180 520 200 {lab=Q}
N 520 200 520 220 {lab=Q}
N 520 200 620 200 {lab=Q}
N 520 0 520 120 {lab=VDD}
N 520 280 520 400 {lab=VSS}
N 520 150 540 150 {lab=VDD}
N 540 0 540 150 {lab=VDD}
N 520 250 540 250 {lab=VSS}
N 540 250 540 400 {lab=VSS}
C {devices/iopin.sym} 40 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 80 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} 60 240 0 0 {name=p4 lab=R}
C {devices/ipin.sym} 60 20 0 0 {name=p5 lab=RB}
C {devices/opin.sym} 620 200 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=MA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 170 0 0 {name=MB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 80 0 0 {name=MD L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=ME L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MF L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=MG L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 220 110 0 0 {name=l1 lab=a}
C {devices/lab_wire.sym} 220 200 0 0 {name=l2 lab=x}
C {devices/lab_wire.sym} 380 110 0 0 {name=l3 lab=y}
C {devices/lab_wire.sym} 380 230 0 0 {name=l4 lab=b}
T {one NMOS stack from CK to Q: short and wide, so two of them match} 300 440 0 0 0.2 0.2 {}
T {W 3: reset pull-up as strong as the stack} 300 -60 0 0 0.2 0.2 {}
T {W 2 and 1: only gates to charge} 120 -60 0 0 0.2 0.2 {}
