v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=EN}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=OFSP}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=OFSN}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=IB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l12 sig_type=std_logic lab=GP}
T {input coupling, 50 fF against 6 fF gate} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 300 30 0 0 {name=l14 sig_type=std_logic lab=GN}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l15 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l16 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {gate bias, 20k} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l18 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 900 30 0 0 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R3 W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l22 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {bias divider, VB near 1.4 V} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R4 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l24 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l27 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {bias diode, 20 uA} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M2 L=0.5 W=150 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l31 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l32 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {predriver tail, 1.5 mA} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M3 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l36 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l37 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {input pair, 7 fF a side} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M4 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l39 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 280 300 0 0 {name=l40 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 330 0 0 {name=l41 sig_type=std_logic lab=PS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R5 W=2.85 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 330 0 0 {name=l44 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 580 300 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {predriver load, 400 ohm} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R6 W=2.85 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 330 0 0 {name=l47 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 880 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M5 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l49 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l51 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {shunt while disabled} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M6 L=0.5 W=370 nf=74 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l53 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l54 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {driver tail, 4 mA} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M7 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l57 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l59 sig_type=std_logic lab=DT}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {enable switch, 0.13 V drop at ss} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=M8 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l62 sig_type=std_logic lab=OFSP}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l63 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {driver pair, full steering} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M9 L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=OFSN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=R7 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 630 0 0 {name=l70 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l71 sig_type=std_logic lab=VSS}
T {output load, 100 ohm} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R8 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 630 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
