v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} 40 220 0 0 {name=p4 lab=UPB}
C {devices/ipin.sym} 40 260 0 0 {name=p5 lab=DN}
C {devices/ipin.sym} 40 300 0 0 {name=p6 lab=DNB}
C {devices/iopin.sym} 40 340 0 0 {name=p7 lab=VCTRL}
C {devices/ipin.sym} 40 380 0 0 {name=p8 lab=IB}
C {devices/ipin.sym} 40 420 0 0 {name=p9 lab=HOLD_VCTRL}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 220 230 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VSS}
T {IB diode, 20 uA} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l5 lab=bp}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 480 230 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP0 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l9 lab=bp}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=bp}
C {devices/lab_pin.sym} 740 170 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 740 200 0 0 {name=l12 lab=VDD}
T {0.14 V overdrive for headroom at 1.4 V} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MP1 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l13 lab=hold_ref}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=bp}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l16 lab=VDD}
T {20 uA into 45 k} 920 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=MP2 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l17 lab=bn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=bp}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l20 lab=VDD}
T {20 uA into the sink diode} 1180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN2 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l21 lab=bn}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=bn}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l24 lab=VSS}
T {sink diode, trimmed by the servo} 1440 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 200 0 0 {name=R1 W=1.41 L=65.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l25 lab=hold_ref}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l26 lab=hold_r1}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l27 lab=VSS}
T {15 k each, 0.9 V at the mirrored 19.6 uA} 1700 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 200 0 0 {name=R2 W=1.41 L=65.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l28 lab=hold_r1}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l29 lab=hold_r2}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 440 0 0 {name=R3 W=1.41 L=65.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=l31 lab=hold_r2}
C {devices/lab_pin.sym} 200 470 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 180 440 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 440 0 0 {name=MP3 L=0.5 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l34 lab=source}
C {devices/lab_pin.sym} 440 440 0 0 {name=l35 lab=bp}
C {devices/lab_pin.sym} 480 410 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 480 440 0 0 {name=l37 lab=VDD}
T {200 uA source, x10} 400 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MN3 L=2 W=74 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l38 lab=sink}
C {devices/lab_pin.sym} 700 440 0 0 {name=l39 lab=bn}
C {devices/lab_pin.sym} 740 470 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 740 440 0 0 {name=l41 lab=VSS}
T {x9.25 meets the source near 0.9 V untrimmed} 660 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=MSU L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l42 lab=VCTRL}
C {devices/lab_pin.sym} 960 440 0 0 {name=l43 lab=up_on_b}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l44 lab=source}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l45 lab=VDD}
T {0.1 V drop keeps the source saturated} 920 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 440 0 0 {name=MSUR L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l46 lab=dummy}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l47 lab=up_off_b}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l48 lab=source}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MSD L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l50 lab=VCTRL}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l51 lab=dn_on}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l52 lab=sink}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 440 0 0 {name=MSDR L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l54 lab=dummy}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l55 lab=dn_off}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l56 lab=sink}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 440 0 0 {name=MGa1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 410 0 0 {name=l58 lab=up_on_b}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l59 lab=UP}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l60 lab=ga}
C {devices/lab_pin.sym} 2040 440 0 0 {name=l61 lab=VSS}
T {strong pull-down: the pfet pair is never both off} 1960 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MGa2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 650 0 0 {name=l62 lab=ga}
C {devices/lab_pin.sym} 180 680 0 0 {name=l63 lab=hold_b}
C {devices/lab_pin.sym} 220 710 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 220 680 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 680 0 0 {name=MGa3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 710 0 0 {name=l66 lab=up_on_b}
C {devices/lab_pin.sym} 440 680 0 0 {name=l67 lab=UP}
C {devices/lab_pin.sym} 480 650 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 480 680 0 0 {name=l69 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 680 0 0 {name=MGa4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 710 0 0 {name=l70 lab=up_on_b}
C {devices/lab_pin.sym} 700 680 0 0 {name=l71 lab=hold_b}
C {devices/lab_pin.sym} 740 650 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 740 680 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 680 0 0 {name=MGb1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 710 0 0 {name=l74 lab=up_off_b}
C {devices/lab_pin.sym} 960 680 0 0 {name=l75 lab=UPB}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l76 lab=gb}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 680 0 0 {name=MGb2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 710 0 0 {name=l78 lab=gb}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l79 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 1260 650 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1260 680 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 680 0 0 {name=MGb3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l82 lab=up_off_b}
C {devices/lab_pin.sym} 1480 680 0 0 {name=l83 lab=UPB}
C {devices/lab_pin.sym} 1520 710 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 680 0 0 {name=MGb4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l86 lab=up_off_b}
C {devices/lab_pin.sym} 1740 680 0 0 {name=l87 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 1780 710 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 680 0 0 {name=MGc1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 710 0 0 {name=l90 lab=dn_on}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l91 lab=DNB}
C {devices/lab_pin.sym} 2040 650 0 0 {name=l92 lab=gc}
C {devices/lab_pin.sym} 2040 680 0 0 {name=l93 lab=VDD}
T {strong pull-up: the nfet pair is never both off} 1960 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 920 0 0 {name=MGc2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 0 {name=l94 lab=gc}
C {devices/lab_pin.sym} 180 920 0 0 {name=l95 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 220 890 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 220 920 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 920 0 0 {name=MGc3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 890 0 0 {name=l98 lab=dn_on}
C {devices/lab_pin.sym} 440 920 0 0 {name=l99 lab=DNB}
C {devices/lab_pin.sym} 480 950 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 480 920 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=MGc4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 890 0 0 {name=l102 lab=dn_on}
C {devices/lab_pin.sym} 700 920 0 0 {name=l103 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 740 950 0 0 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 740 920 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 920 0 0 {name=MGd1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 890 0 0 {name=l106 lab=dn_off}
C {devices/lab_pin.sym} 960 920 0 0 {name=l107 lab=DN}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l108 lab=gd}
C {devices/lab_pin.sym} 1000 920 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 920 0 0 {name=MGd2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 890 0 0 {name=l110 lab=gd}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l111 lab=hold_b}
C {devices/lab_pin.sym} 1260 950 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1260 920 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 920 0 0 {name=MGd3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l114 lab=dn_off}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l115 lab=DN}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l117 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 920 0 0 {name=MGd4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l118 lab=dn_off}
C {devices/lab_pin.sym} 1740 920 0 0 {name=l119 lab=hold_b}
C {devices/lab_pin.sym} 1780 890 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l121 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 920 0 0 {name=CD W=63 L=63 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 890 0 0 {name=l122 lab=dummy}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l123 lab=VSS}
T {8 pF keeps the servo slower than a pulse} 1960 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1160 0 0 {name=MA1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l124 lab=pa}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l125 lab=dummy}
C {devices/lab_pin.sym} 220 1190 0 0 {name=l126 lab=tn}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1160 0 0 {name=MA2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l128 lab=pb}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l129 lab=VCTRL}
C {devices/lab_pin.sym} 480 1190 0 0 {name=l130 lab=tn}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 1160 0 0 {name=MA3 L=2 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l132 lab=tn}
C {devices/lab_pin.sym} 700 1160 0 0 {name=l133 lab=IB}
C {devices/lab_pin.sym} 740 1190 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l135 lab=VSS}
T {2 uA tail sets the servo gain} 660 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 1160 0 0 {name=MB1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 1190 0 0 {name=l136 lab=na}
C {devices/lab_pin.sym} 960 1160 0 0 {name=l137 lab=dummy}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l138 lab=tp}
C {devices/lab_pin.sym} 1000 1160 0 0 {name=l139 lab=tp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1160 0 0 {name=MB2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1190 0 0 {name=l140 lab=nb}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l141 lab=VCTRL}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l142 lab=tp}
C {devices/lab_pin.sym} 1260 1160 0 0 {name=l143 lab=tp}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1160 0 0 {name=MB3 L=0.5 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1190 0 0 {name=l144 lab=tp}
C {devices/lab_pin.sym} 1480 1160 0 0 {name=l145 lab=bp}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l147 lab=VDD}
T {2 uA tail} 1440 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1160 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1190 0 0 {name=l148 lab=pa}
C {devices/lab_pin.sym} 1740 1160 0 0 {name=l149 lab=pa}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l151 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1160 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1190 0 0 {name=l152 lab=pb}
C {devices/lab_pin.sym} 2000 1160 0 0 {name=l153 lab=pb}
C {devices/lab_pin.sym} 2040 1130 0 0 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2040 1160 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MC3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l156 lab=bn}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l157 lab=pa}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1400 0 0 {name=MC4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l160 lab=na}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l161 lab=pb}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MD1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l164 lab=na}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l165 lab=na}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MD2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l168 lab=nb}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l169 lab=nb}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=MD3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l172 lab=bn}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l173 lab=na}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MD4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l176 lab=pa}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l177 lab=nb}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1400 0 0 {name=MH1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1430 0 0 {name=l180 lab=hold_b}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l181 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 1780 1370 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l183 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1400 0 0 {name=MH2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1370 0 0 {name=l184 lab=hold_b}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l185 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 2040 1430 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 2040 1400 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1640 0 0 {name=MO1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1610 0 0 {name=l188 lab=hold_d}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l189 lab=hold_ref}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l190 lab=hold_t}
C {devices/lab_pin.sym} 220 1640 0 0 {name=l191 lab=VSS}
T {low threshold keeps the 200 uA tail saturated} 140 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1640 0 0 {name=MO2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 1610 0 0 {name=l192 lab=VCTRL}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l193 lab=VCTRL}
C {devices/lab_pin.sym} 480 1670 0 0 {name=l194 lab=hold_t}
C {devices/lab_pin.sym} 480 1640 0 0 {name=l195 lab=VSS}
T {small: its channel charge lands on VCTRL at release} 400 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1640 0 0 {name=MO3 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1670 0 0 {name=l196 lab=hold_d}
C {devices/lab_pin.sym} 700 1640 0 0 {name=l197 lab=hold_d}
C {devices/lab_pin.sym} 740 1610 0 0 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 740 1640 0 0 {name=l199 lab=VDD}
T {0.9 V drop matches the output side} 660 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1640 0 0 {name=MO4 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l200 lab=VCTRL}
C {devices/lab_pin.sym} 960 1640 0 0 {name=l201 lab=hold_d}
C {devices/lab_pin.sym} 1000 1610 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 1000 1640 0 0 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1640 0 0 {name=MO5 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1610 0 0 {name=l204 lab=hold_t}
C {devices/lab_pin.sym} 1220 1640 0 0 {name=l205 lab=IB}
C {devices/lab_pin.sym} 1260 1670 0 0 {name=l206 lab=hold_s}
C {devices/lab_pin.sym} 1260 1640 0 0 {name=l207 lab=VSS}
T {200 uA, x10} 1180 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1640 0 0 {name=MO6 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1610 0 0 {name=l208 lab=hold_s}
C {devices/lab_pin.sym} 1480 1640 0 0 {name=l209 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 1520 1640 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1640 0 0 {name=MO7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1670 0 0 {name=l212 lab=hold_d}
C {devices/lab_pin.sym} 1740 1640 0 0 {name=l213 lab=HOLD_VCTRL}
C {devices/lab_pin.sym} 1780 1610 0 0 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 1780 1640 0 0 {name=l215 lab=VDD}
T {shuts the mirror when released} 1700 1710 0 0 0.2 0.2 {}
