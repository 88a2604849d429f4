v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=D5}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=D4}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=D3}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=D2}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=D1}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=D0}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=OFSP}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=OFSN}
C {devices/ipin.sym} -400 440 0 0 {name=p11 lab=EN}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {bias diode, four units} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {gate pass} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {gate clamp} 640 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 0 0 0 {name=l25 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {half-scale unit, 5 uA} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l32 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {steering reference, three quarters of VDD} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l34 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M10 L=2 W=32 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l37 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l38 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {bit 5, 32 units of 5 uA} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l41 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l42 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 20 330 0 0 {name=l43 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 20 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {steering pair, D against VREF} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l45 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 280 300 0 0 {name=l46 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 320 330 0 0 {name=l47 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 320 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M13 L=2 W=16 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l49 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 580 300 0 0 {name=l50 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 620 330 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l53 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 880 300 0 0 {name=l54 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 920 330 0 0 {name=l55 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 920 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l57 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l59 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M16 L=2 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l61 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l62 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l65 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l66 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l67 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l69 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l70 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l71 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M19 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l77 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l79 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l81 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 620 630 0 0 {name=l83 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M22 L=2 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l85 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 880 600 0 0 {name=l86 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 920 630 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l89 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l91 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l93 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l95 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M25 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l97 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l98 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {bit 0, one unit} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l101 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l102 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l103 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l105 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} -20 900 0 0 {name=l106 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 930 0 0 {name=l107 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 900 0 0 {name=l108 sig_type=std_logic lab=VSS}
