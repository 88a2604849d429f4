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
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MB L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {replica of the clock pair, 20 uA} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=CCM W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 460 30 0 0 {name=l6 lab=VSS}
T {common-mode decoupling} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CCP W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 lab=CKP}
T {input coupling, about 75 fF, ten times the gate} 680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=CCN W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=INN}
C {devices/lab_pin.sym} 980 30 0 0 {name=l10 lab=CKN}
T {input coupling, about 75 fF, ten times the gate} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 0 0 0 {name=RBP W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l12 lab=CKP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l13 lab=VSS}
T {clock bias, 20 k} 1200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RBN W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l15 lab=CKN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=VSS}
T {clock bias, 20 k} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MC1A L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l17 lab=S1A}
C {devices/lab_pin.sym} 180 200 0 0 {name=l18 lab=CKP}
C {devices/lab_pin.sym} 220 230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {clock pair, tailless for headroom} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=MC1B L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l21 lab=S1B}
C {devices/lab_pin.sym} 440 200 0 0 {name=l22 lab=CKN}
C {devices/lab_pin.sym} 480 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l24 lab=VSS}
T {clock pair, tailless for headroom} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MD1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l25 lab=MN}
C {devices/lab_pin.sym} 700 200 0 0 {name=l26 lab=OUTN}
C {devices/lab_pin.sym} 740 230 0 0 {name=l27 lab=S1A}
C {devices/lab_pin.sym} 740 200 0 0 {name=l28 lab=VSS}
T {sense pair, a third of the hold pair} 680 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=MD1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l29 lab=MP}
C {devices/lab_pin.sym} 960 200 0 0 {name=l30 lab=OUTP}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l31 lab=S1A}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l32 lab=VSS}
T {sense pair, a third of the hold pair} 940 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=MX1P L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l33 lab=MN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l34 lab=MP}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l35 lab=S1B}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l36 lab=VSS}
T {hold pair, holds through the clock overlap} 1200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MX1N L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l37 lab=MP}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l38 lab=MN}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l39 lab=S1B}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l40 lab=VSS}
T {hold pair, holds through the clock overlap} 1460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RL1P W=1.41 L=3.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 200 430 0 0 {name=l42 lab=MP}
C {devices/lab_pin.sym} 180 400 0 0 {name=l43 lab=VSS}
T {load, 25 ohm high so the divider never sits balanced} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 400 0 0 {name=RL1N W=1.41 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 370 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 460 430 0 0 {name=l45 lab=MN}
C {devices/lab_pin.sym} 440 400 0 0 {name=l46 lab=VSS}
T {load, 1.1 k} 420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=MC2A L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l47 lab=S2A}
C {devices/lab_pin.sym} 700 400 0 0 {name=l48 lab=CKN}
C {devices/lab_pin.sym} 740 430 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 740 400 0 0 {name=l50 lab=VSS}
T {clock pair, tailless for headroom} 680 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 400 0 0 {name=MC2B L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l51 lab=S2B}
C {devices/lab_pin.sym} 960 400 0 0 {name=l52 lab=CKP}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l54 lab=VSS}
T {clock pair, tailless for headroom} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 400 0 0 {name=MD2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l55 lab=OUTN}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l56 lab=MP}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l57 lab=S2A}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l58 lab=VSS}
T {sense pair, a third of the hold pair} 1200 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=MD2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l59 lab=OUTP}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l60 lab=MN}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l61 lab=S2A}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l62 lab=VSS}
T {sense pair, a third of the hold pair} 1460 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MX2P L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 180 600 0 0 {name=l64 lab=OUTP}
C {devices/lab_pin.sym} 220 630 0 0 {name=l65 lab=S2B}
C {devices/lab_pin.sym} 220 600 0 0 {name=l66 lab=VSS}
T {hold pair, holds through the clock overlap} 160 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 600 0 0 {name=MX2N L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l67 lab=OUTP}
C {devices/lab_pin.sym} 440 600 0 0 {name=l68 lab=OUTN}
C {devices/lab_pin.sym} 480 630 0 0 {name=l69 lab=S2B}
C {devices/lab_pin.sym} 480 600 0 0 {name=l70 lab=VSS}
T {hold pair, holds through the clock overlap} 420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=RL2P W=1.41 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 720 630 0 0 {name=l72 lab=OUTP}
C {devices/lab_pin.sym} 700 600 0 0 {name=l73 lab=VSS}
T {load, 1.1 k} 680 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 600 0 0 {name=RL2N W=1.41 L=3.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 570 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 980 630 0 0 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 960 600 0 0 {name=l76 lab=VSS}
T {load, 1.1 k} 940 650 0 0 0.2 0.2 {}
