v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=VCTRL}
C {devices/iopin.sym} 40 140 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 W=1.41 L=68.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=VCTRL}
C {devices/lab_pin.sym} 200 230 0 0 {name=l2 lab=zero}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=VSS}
T {16 k, same width as the bias reference} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=C1a W=61 L=61 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l4 lab=zero}
C {devices/lab_pin.sym} 460 230 0 0 {name=l5 lab=VSS}
T {C1 quarter, 7.5 pF} 400 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C1b W=61 L=61 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l6 lab=zero}
C {devices/lab_pin.sym} 720 230 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 200 0 0 {name=C1c W=61 L=61 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 0 {name=l8 lab=zero}
C {devices/lab_pin.sym} 980 230 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=C1d W=61 L=61 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l10 lab=zero}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l12 lab=VCTRL}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l13 lab=VSS}
T {1.0 pF; varactor port and pump add 0.15 pF} 1440 270 0 0 0.2 0.2 {}
