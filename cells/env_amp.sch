v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=TP}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=TN}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=VGB}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=HOLD_VGB}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=VGB_LO}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=VGB_HI}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IB diode, 20 uA} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 260 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 0 {name=l8 lab=VSS}
T {20 uA to the pfet diode} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 500 30 0 0 {name=l11 lab=PB}
C {devices/lab_pin.sym} 500 0 0 0 {name=l12 lab=VDD}
T {pfet diode} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=ENV}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=VDD}
T {detector load, 5 uA} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 980 30 0 0 {name=l19 lab=REFS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=VDD}
T {replica load, 5 uA} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 lab=SA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
T {amplifier tail, 10 uA a side} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l25 lab=SB}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l28 lab=VSS}
T {amplifier tail, 10 uA a side} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l29 lab=ENV}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l30 lab=DP}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l32 lab=VDD}
T {detector follower} 1620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l33 lab=ENV}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l34 lab=DN}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l36 lab=VDD}
T {detector follower} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l37 lab=REFS}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l38 lab=VR}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l40 lab=VDD}
T {replica follower} 2100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l41 lab=TP}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l42 lab=DP}
T {detector coupling} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 0 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -30 0 0 {name=l43 lab=TN}
C {devices/lab_pin.sym} 2640 30 0 0 {name=l44 lab=DN}
T {detector coupling} 2580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l45 lab=ENV}
C {devices/lab_pin.sym} 0 270 0 0 {name=l46 lab=VSS}
T {envelope hold} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 240 240 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 210 0 0 {name=l47 lab=DP}
C {devices/lab_pin.sym} 240 270 0 0 {name=l48 lab=VD}
C {devices/lab_pin.sym} 220 240 0 0 {name=l49 lab=VSS}
T {detector gate bias} 180 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 480 240 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 210 0 0 {name=l50 lab=DN}
C {devices/lab_pin.sym} 480 270 0 0 {name=l51 lab=VD}
C {devices/lab_pin.sym} 460 240 0 0 {name=l52 lab=VSS}
T {detector gate bias} 420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 240 0 0 {name=R3 W=1 L=47.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 210 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 720 270 0 0 {name=l54 lab=VHI}
C {devices/lab_pin.sym} 700 240 0 0 {name=l55 lab=VSS}
T {reference divider} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 240 0 0 {name=R4 W=1 L=31.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 210 0 0 {name=l56 lab=VHI}
C {devices/lab_pin.sym} 960 270 0 0 {name=l57 lab=VLO}
C {devices/lab_pin.sym} 940 240 0 0 {name=l58 lab=VSS}
T {reference divider} 900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 240 0 0 {name=R5 W=1 L=47.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l59 lab=VLO}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l60 lab=VD}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l61 lab=VSS}
T {reference divider} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 240 0 0 {name=R6 W=1 L=45.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 210 0 0 {name=l62 lab=VD}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l63 lab=VR}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l64 lab=VSS}
T {reference divider} 1380 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 240 0 0 {name=R7 W=1 L=10.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l65 lab=VR}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1660 240 0 0 {name=l67 lab=VSS}
T {reference divider} 1620 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 240 0 0 {name=C5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 210 0 0 {name=l68 lab=VLO}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l69 lab=VSS}
T {holds the tap against comparator kickback} 1860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 240 0 0 {name=C6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l70 lab=VHI}
C {devices/lab_pin.sym} 2160 270 0 0 {name=l71 lab=VSS}
T {holds the tap against comparator kickback} 2100 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 240 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l72 lab=OA}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l73 lab=ENV}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l74 lab=SA}
C {devices/lab_pin.sym} 2420 240 0 0 {name=l75 lab=VSS}
T {amplifier pair} 2340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 240 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 210 0 0 {name=l76 lab=VGB}
C {devices/lab_pin.sym} 2620 240 0 0 {name=l77 lab=REFS}
C {devices/lab_pin.sym} 2660 270 0 0 {name=l78 lab=SB}
C {devices/lab_pin.sym} 2660 240 0 0 {name=l79 lab=VSS}
T {amplifier pair} 2580 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R8 W=0.35 L=59 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 0 {name=l80 lab=SA}
C {devices/lab_pin.sym} 0 510 0 0 {name=l81 lab=SB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l82 lab=VSS}
T {degeneration, Gm 22 uS} -60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 480 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 220 480 0 0 {name=l84 lab=OA}
C {devices/lab_pin.sym} 260 510 0 0 {name=l85 lab=OA}
C {devices/lab_pin.sym} 260 480 0 0 {name=l86 lab=VDD}
T {mirror load} 180 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 480 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 450 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 460 480 0 0 {name=l88 lab=OA}
C {devices/lab_pin.sym} 500 510 0 0 {name=l89 lab=VGB}
C {devices/lab_pin.sym} 500 480 0 0 {name=l90 lab=VDD}
T {mirror load} 420 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 720 480 0 0 {name=R9 W=0.35 L=15.4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 720 510 0 0 {name=l92 lab=VGB}
C {devices/lab_pin.sym} 700 480 0 0 {name=l93 lab=VSS}
T {load, 60 kohm to the window centre} 660 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 480 0 0 {name=R10 W=0.35 L=32.6 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 450 0 0 {name=l94 lab=VGB}
C {devices/lab_pin.sym} 960 510 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 940 480 0 0 {name=l96 lab=VSS}
T {load, 60 kohm to the window centre} 900 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l97 lab=VGB}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l98 lab=VSS}
T {dominant pole of the envelope loop} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 480 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l100 lab=HOLD_VGB}
C {devices/lab_pin.sym} 1460 510 0 0 {name=l101 lab=HB}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l103 lab=HB}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l104 lab=HOLD_VGB}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 480 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l108 lab=HB}
C {devices/lab_pin.sym} 1940 510 0 0 {name=l109 lab=VGB}
C {devices/lab_pin.sym} 1940 480 0 0 {name=l110 lab=VDD}
T {hold, 10 mV at 10 uA} 1860 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 480 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l111 lab=TL}
C {devices/lab_pin.sym} 2140 480 0 0 {name=l112 lab=CLK}
C {devices/lab_pin.sym} 2180 510 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 2180 480 0 0 {name=l114 lab=VSS}
T {comparator tail} 2100 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 480 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l115 lab=XL}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l116 lab=VLO}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l117 lab=TL}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l118 lab=VSS}
T {input pair} 2340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 480 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 450 0 0 {name=l119 lab=YL}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l120 lab=VGB}
C {devices/lab_pin.sym} 2660 510 0 0 {name=l121 lab=TL}
C {devices/lab_pin.sym} 2660 480 0 0 {name=l122 lab=VSS}
T {input pair} 2580 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l123 lab=OL}
C {devices/lab_pin.sym} -20 720 0 0 {name=l124 lab=OBL}
C {devices/lab_pin.sym} 20 750 0 0 {name=l125 lab=XL}
C {devices/lab_pin.sym} 20 720 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 720 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 690 0 0 {name=l127 lab=OBL}
C {devices/lab_pin.sym} 220 720 0 0 {name=l128 lab=OL}
C {devices/lab_pin.sym} 260 750 0 0 {name=l129 lab=YL}
C {devices/lab_pin.sym} 260 720 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 720 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 690 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 460 720 0 0 {name=l132 lab=OBL}
C {devices/lab_pin.sym} 500 750 0 0 {name=l133 lab=OL}
C {devices/lab_pin.sym} 500 720 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 700 720 0 0 {name=l136 lab=OL}
C {devices/lab_pin.sym} 740 750 0 0 {name=l137 lab=OBL}
C {devices/lab_pin.sym} 740 720 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 720 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 690 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 940 720 0 0 {name=l140 lab=CLK}
C {devices/lab_pin.sym} 980 750 0 0 {name=l141 lab=OL}
C {devices/lab_pin.sym} 980 720 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l144 lab=CLK}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l145 lab=OBL}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=M27 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 690 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l148 lab=CLK}
C {devices/lab_pin.sym} 1460 750 0 0 {name=l149 lab=XL}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 720 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 690 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l152 lab=CLK}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l153 lab=YL}
C {devices/lab_pin.sym} 1700 720 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 720 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 690 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l156 lab=OL}
C {devices/lab_pin.sym} 1940 750 0 0 {name=l157 lab=VGB_LO}
C {devices/lab_pin.sym} 1940 720 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2160 720 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 690 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 2140 720 0 0 {name=l160 lab=QBL}
C {devices/lab_pin.sym} 2180 750 0 0 {name=l161 lab=VGB_LO}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 720 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l163 lab=VGB_LO}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l164 lab=OL}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l165 lab=KVGB_LO}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 720 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 690 0 0 {name=l167 lab=KVGB_LO}
C {devices/lab_pin.sym} 2620 720 0 0 {name=l168 lab=QBL}
C {devices/lab_pin.sym} 2660 750 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 2660 720 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l172 lab=OBL}
C {devices/lab_pin.sym} 20 990 0 0 {name=l173 lab=QBL}
C {devices/lab_pin.sym} 20 960 0 0 {name=l174 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 960 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 930 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 220 960 0 0 {name=l176 lab=VGB_LO}
C {devices/lab_pin.sym} 260 990 0 0 {name=l177 lab=QBL}
C {devices/lab_pin.sym} 260 960 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 930 0 0 {name=l179 lab=QBL}
C {devices/lab_pin.sym} 460 960 0 0 {name=l180 lab=OBL}
C {devices/lab_pin.sym} 500 990 0 0 {name=l181 lab=KQBL}
C {devices/lab_pin.sym} 500 960 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l183 lab=KQBL}
C {devices/lab_pin.sym} 700 960 0 0 {name=l184 lab=VGB_LO}
C {devices/lab_pin.sym} 740 990 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 740 960 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 960 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 930 0 0 {name=l187 lab=TH}
C {devices/lab_pin.sym} 940 960 0 0 {name=l188 lab=CLK}
C {devices/lab_pin.sym} 980 990 0 0 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 980 960 0 0 {name=l190 lab=VSS}
T {comparator tail} 900 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l191 lab=XH}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l192 lab=VGB}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l193 lab=TH}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l194 lab=VSS}
T {input pair} 1140 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 960 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 930 0 0 {name=l195 lab=YH}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l196 lab=VHI}
C {devices/lab_pin.sym} 1460 990 0 0 {name=l197 lab=TH}
C {devices/lab_pin.sym} 1460 960 0 0 {name=l198 lab=VSS}
T {input pair} 1380 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l199 lab=OH}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l200 lab=OBH}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l201 lab=XH}
C {devices/lab_pin.sym} 1700 960 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 960 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 930 0 0 {name=l203 lab=OBH}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l204 lab=OH}
C {devices/lab_pin.sym} 1940 990 0 0 {name=l205 lab=YH}
C {devices/lab_pin.sym} 1940 960 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2160 960 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 930 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 2140 960 0 0 {name=l208 lab=OBH}
C {devices/lab_pin.sym} 2180 990 0 0 {name=l209 lab=OH}
C {devices/lab_pin.sym} 2180 960 0 0 {name=l210 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 960 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l212 lab=OH}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l213 lab=OBH}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l214 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2640 960 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 930 0 0 {name=l215 lab=VDD}
C {devices/lab_pin.sym} 2620 960 0 0 {name=l216 lab=CLK}
C {devices/lab_pin.sym} 2660 990 0 0 {name=l217 lab=OH}
C {devices/lab_pin.sym} 2660 960 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l219 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l220 lab=CLK}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l221 lab=OBH}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l222 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l224 lab=CLK}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l225 lab=XH}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l226 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l228 lab=CLK}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l229 lab=YH}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l232 lab=OH}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l233 lab=VGB_HI}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l236 lab=QBH}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l237 lab=VGB_HI}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l238 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l239 lab=VGB_HI}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l240 lab=OH}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l241 lab=KVGB_HI}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l243 lab=KVGB_HI}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l244 lab=QBH}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=M52 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l248 lab=OBH}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l249 lab=QBH}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1200 0 0 {name=M53 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 1170 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l252 lab=VGB_HI}
C {devices/lab_pin.sym} 1940 1230 0 0 {name=l253 lab=QBH}
C {devices/lab_pin.sym} 1940 1200 0 0 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1200 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 0 0 {name=l255 lab=QBH}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l256 lab=OBH}
C {devices/lab_pin.sym} 2180 1230 0 0 {name=l257 lab=KQBH}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M55 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l259 lab=KQBH}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l260 lab=VGB_HI}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l262 lab=VSS}
