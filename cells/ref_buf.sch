v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 40 140 40 {lab=VDD}
N 100 400 140 400 {lab=VSS}
N 100 160 200 160 {lab=REF_IN}
N 280 160 320 160 {lab=ref_n}
N 320 160 360 160 {lab=ref_n}
N 440 160 800 160 {lab=REF}
N 320 160 320 280 {lab=ref_n}
N 320 280 360 280 {lab=ref_n}
N 440 280 470 280 {lab=div_clk}
N 650 300 670 300 {lab=half_n}
N 670 300 670 350 {lab=half_n}
N 450 350 670 350 {lab=half_n}
N 450 300 450 350 {lab=half_n}
N 450 300 470 300 {lab=half_n}
N 650 280 700 280 {lab=half}
N 780 280 840 280 {lab=CLK62}
C {devices/iopin.sym} 100 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 100 400 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 160 0 0 {name=p3 lab=REF_IN}
C {devices/opin.sym} 800 160 0 0 {name=p4 lab=REF}
C {devices/opin.sym} 840 280 0 0 {name=p5 lab=CLK62}
C {devices/lab_pin.sym} 140 40 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 140 400 0 1 {name=l2 lab=VSS}
C {sky130_stdcells/inv_1.sym} 240 160 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/inv_2.sym} 400 160 0 0 {name=xi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/inv_1.sym} 400 280 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/dfxbp_1.sym} 560 290 0 0 {name=xdiv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/buf_2.sym} 740 280 0 0 {name=xo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_wire.sym} 280 160 0 0 {name=l3 lab=ref_n}
C {devices/lab_wire.sym} 440 280 0 0 {name=l4 lab=div_clk}
C {devices/lab_wire.sym} 650 300 0 0 {name=l5 lab=half_n}
C {devices/lab_wire.sym} 650 280 0 0 {name=l6 lab=half}
T {light load on the 50 ohm line} 180 100 0 0 0.2 0.2 {}
T {drives REF's wire into pfd} 360 100 0 0 0.2 0.2 {}
T {drives logic and comparators} 700 230 0 0 0.2 0.2 {}
