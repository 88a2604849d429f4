v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=REF_IN}
C {devices/opin.sym} 40 220 0 0 {name=p4 lab=REF}
C {devices/opin.sym} 40 260 0 0 {name=p5 lab=CLK62}
C {sky130_stdcells/inv_1.sym} 200 200 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 160 200 0 0 {name=l1 lab=REF_IN}
C {devices/lab_pin.sym} 240 200 0 0 {name=l2 lab=ref_n}
T {light load on the 50 ohm line} 140 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 460 200 0 0 {name=xi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 420 200 0 0 {name=l3 lab=ref_n}
C {devices/lab_pin.sym} 500 200 0 0 {name=l4 lab=REF}
T {matches the TSPC drive into pfd} 400 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 720 200 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 680 200 0 0 {name=l5 lab=ref_n}
C {devices/lab_pin.sym} 760 200 0 0 {name=l6 lab=div_clk}
C {sky130_stdcells/dfxbp_1.sym} 980 200 0 0 {name=xdiv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 890 190 0 0 {name=l7 lab=div_clk}
C {devices/lab_pin.sym} 890 210 0 0 {name=l8 lab=half_n}
C {devices/lab_pin.sym} 1070 190 0 0 {name=l9 lab=half}
C {devices/lab_pin.sym} 1070 210 0 0 {name=l10 lab=half_n}
C {sky130_stdcells/buf_2.sym} 1240 200 0 0 {name=xo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1200 200 0 0 {name=l11 lab=half}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l12 lab=CLK62}
T {drives logic and comparators} 1180 270 0 0 0.2 0.2 {}
