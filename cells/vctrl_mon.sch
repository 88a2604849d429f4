v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} 40 220 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} 40 260 0 0 {name=p5 lab=VLO}
C {devices/opin.sym} 40 300 0 0 {name=p6 lab=VMID}
C {devices/opin.sym} 40 340 0 0 {name=p7 lab=VHI}
C {devices/ipin.sym} 40 380 0 0 {name=p8 lab=IB}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 W=1.41 L=63.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=ref_09}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=VSS}
T {15 k, 0.3 V a step} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R2 W=1.41 L=63.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l4 lab=ref_09}
C {devices/lab_pin.sym} 460 230 0 0 {name=l5 lab=ref_06}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=R3 W=1.41 L=63.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l7 lab=ref_06}
C {devices/lab_pin.sym} 720 230 0 0 {name=l8 lab=ref_03}
C {devices/lab_pin.sym} 700 200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R4 W=1.41 L=63.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l10 lab=ref_03}
C {devices/lab_pin.sym} 980 230 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 960 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=CR1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l13 lab=IB}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l14 lab=VSS}
T {0.5 pF holds the tap against kickback} 1180 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CR2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l15 lab=ref_09}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=CR3 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l17 lab=ref_06}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l18 lab=VSS}
C {sky130_stdcells/buf_2.sym} 2020 200 0 0 {name=xck VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l19 lab=CLK}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l20 lab=clk}
T {one load on CLK62} 1960 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=ML0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l21 lab=tail_L}
C {devices/lab_pin.sym} 180 440 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 220 470 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 440 0 0 {name=l24 lab=VSS}
T {VLO: reference on the plus side} 140 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 440 0 0 {name=ML1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 410 0 0 {name=l25 lab=x_L}
C {devices/lab_pin.sym} 440 440 0 0 {name=l26 lab=ref_06}
C {devices/lab_pin.sym} 480 470 0 0 {name=l27 lab=tail_L}
C {devices/lab_pin.sym} 480 440 0 0 {name=l28 lab=VSS}
T {small input, little kickback} 400 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 440 0 0 {name=ML2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l29 lab=y_L}
C {devices/lab_pin.sym} 700 440 0 0 {name=l30 lab=VCTRL}
C {devices/lab_pin.sym} 740 470 0 0 {name=l31 lab=tail_L}
C {devices/lab_pin.sym} 740 440 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 440 0 0 {name=ML3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l33 lab=on_L}
C {devices/lab_pin.sym} 960 440 0 0 {name=l34 lab=op_L}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l35 lab=x_L}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 440 0 0 {name=ML4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l37 lab=op_L}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l38 lab=on_L}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l39 lab=y_L}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=ML5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l41 lab=on_L}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l42 lab=op_L}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 440 0 0 {name=ML6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l45 lab=op_L}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l46 lab=on_L}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 440 0 0 {name=ML7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l49 lab=on_L}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 2040 410 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2040 440 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=ML8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 0 {name=l53 lab=op_L}
C {devices/lab_pin.sym} 180 680 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 220 650 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 220 680 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 680 0 0 {name=ML9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 710 0 0 {name=l57 lab=x_L}
C {devices/lab_pin.sym} 440 680 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 480 650 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 480 680 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 680 0 0 {name=MLa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 710 0 0 {name=l61 lab=y_L}
C {devices/lab_pin.sym} 700 680 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 740 650 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 740 680 0 0 {name=l64 lab=VDD}
C {sky130_stdcells/nand2_1.sym} 980 680 0 0 {name=xLs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 920 660 0 0 {name=l65 lab=on_L}
C {devices/lab_pin.sym} 920 700 0 0 {name=l66 lab=qb_L}
C {devices/lab_pin.sym} 1040 680 0 0 {name=l67 lab=VLO}
C {sky130_stdcells/nand2_1.sym} 1240 680 0 0 {name=xLr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l68 lab=op_L}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l69 lab=VLO}
C {devices/lab_pin.sym} 1300 680 0 0 {name=l70 lab=qb_L}
C {sky130_fd_pr/nfet_01v8.sym} 1500 680 0 0 {name=MM0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l71 lab=tail_M}
C {devices/lab_pin.sym} 1480 680 0 0 {name=l72 lab=clk}
C {devices/lab_pin.sym} 1520 710 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l74 lab=VSS}
T {VMID} 1440 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 680 0 0 {name=MM1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l75 lab=x_M}
C {devices/lab_pin.sym} 1740 680 0 0 {name=l76 lab=VCTRL}
C {devices/lab_pin.sym} 1780 710 0 0 {name=l77 lab=tail_M}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l78 lab=VSS}
T {small input, little kickback} 1700 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 680 0 0 {name=MM2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 650 0 0 {name=l79 lab=y_M}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l80 lab=ref_09}
C {devices/lab_pin.sym} 2040 710 0 0 {name=l81 lab=tail_M}
C {devices/lab_pin.sym} 2040 680 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MM3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l83 lab=on_M}
C {devices/lab_pin.sym} 180 920 0 0 {name=l84 lab=op_M}
C {devices/lab_pin.sym} 220 950 0 0 {name=l85 lab=x_M}
C {devices/lab_pin.sym} 220 920 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 920 0 0 {name=MM4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 890 0 0 {name=l87 lab=op_M}
C {devices/lab_pin.sym} 440 920 0 0 {name=l88 lab=on_M}
C {devices/lab_pin.sym} 480 950 0 0 {name=l89 lab=y_M}
C {devices/lab_pin.sym} 480 920 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 920 0 0 {name=MM5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 0 {name=l91 lab=on_M}
C {devices/lab_pin.sym} 700 920 0 0 {name=l92 lab=op_M}
C {devices/lab_pin.sym} 740 890 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 740 920 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 920 0 0 {name=MM6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l95 lab=op_M}
C {devices/lab_pin.sym} 960 920 0 0 {name=l96 lab=on_M}
C {devices/lab_pin.sym} 1000 890 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1000 920 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 920 0 0 {name=MM7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 950 0 0 {name=l99 lab=on_M}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l100 lab=clk}
C {devices/lab_pin.sym} 1260 890 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1260 920 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 920 0 0 {name=MM8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l103 lab=op_M}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l104 lab=clk}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1760 920 0 0 {name=MM9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l107 lab=x_M}
C {devices/lab_pin.sym} 1740 920 0 0 {name=l108 lab=clk}
C {devices/lab_pin.sym} 1780 890 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1780 920 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 920 0 0 {name=MMa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 950 0 0 {name=l111 lab=y_M}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l112 lab=clk}
C {devices/lab_pin.sym} 2040 890 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 2040 920 0 0 {name=l114 lab=VDD}
C {sky130_stdcells/nand2_1.sym} 200 1160 0 0 {name=xMs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 140 1140 0 0 {name=l115 lab=on_M}
C {devices/lab_pin.sym} 140 1180 0 0 {name=l116 lab=qb_M}
C {devices/lab_pin.sym} 260 1160 0 0 {name=l117 lab=VMID}
C {sky130_stdcells/nand2_1.sym} 460 1160 0 0 {name=xMr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l118 lab=op_M}
C {devices/lab_pin.sym} 400 1180 0 0 {name=l119 lab=VMID}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l120 lab=qb_M}
C {sky130_fd_pr/nfet_01v8.sym} 720 1160 0 0 {name=MH0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l121 lab=tail_H}
C {devices/lab_pin.sym} 700 1160 0 0 {name=l122 lab=clk}
C {devices/lab_pin.sym} 740 1190 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l124 lab=VSS}
T {VHI} 660 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1160 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l125 lab=x_H}
C {devices/lab_pin.sym} 960 1160 0 0 {name=l126 lab=VCTRL}
C {devices/lab_pin.sym} 1000 1190 0 0 {name=l127 lab=tail_H}
C {devices/lab_pin.sym} 1000 1160 0 0 {name=l128 lab=VSS}
T {small input, little kickback} 920 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1160 0 0 {name=MH2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l129 lab=y_H}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l130 lab=IB}
C {devices/lab_pin.sym} 1260 1190 0 0 {name=l131 lab=tail_H}
C {devices/lab_pin.sym} 1260 1160 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1160 0 0 {name=MH3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l133 lab=on_H}
C {devices/lab_pin.sym} 1480 1160 0 0 {name=l134 lab=op_H}
C {devices/lab_pin.sym} 1520 1190 0 0 {name=l135 lab=x_H}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1160 0 0 {name=MH4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l137 lab=op_H}
C {devices/lab_pin.sym} 1740 1160 0 0 {name=l138 lab=on_H}
C {devices/lab_pin.sym} 1780 1190 0 0 {name=l139 lab=y_H}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1160 0 0 {name=MH5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1190 0 0 {name=l141 lab=on_H}
C {devices/lab_pin.sym} 2000 1160 0 0 {name=l142 lab=op_H}
C {devices/lab_pin.sym} 2040 1130 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2040 1160 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MH6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l145 lab=op_H}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l146 lab=on_H}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1400 0 0 {name=MH7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l149 lab=on_H}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l150 lab=clk}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MH8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l153 lab=op_H}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l154 lab=clk}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 1400 0 0 {name=MH9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l157 lab=x_H}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l158 lab=clk}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MHa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l161 lab=y_H}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l162 lab=clk}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l164 lab=VDD}
C {sky130_stdcells/nand2_1.sym} 1500 1400 0 0 {name=xHs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1440 1380 0 0 {name=l165 lab=on_H}
C {devices/lab_pin.sym} 1440 1420 0 0 {name=l166 lab=qb_H}
C {devices/lab_pin.sym} 1560 1400 0 0 {name=l167 lab=VHI}
C {sky130_stdcells/nand2_1.sym} 1760 1400 0 0 {name=xHr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1700 1380 0 0 {name=l168 lab=op_H}
C {devices/lab_pin.sym} 1700 1420 0 0 {name=l169 lab=VHI}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l170 lab=qb_H}
