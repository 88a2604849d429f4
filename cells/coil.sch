v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=N}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=CT}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {devices/ind.sym} 0 0 0 0 {name=L1 m=1 value=1n}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=HP}
T {half winding, 1 nH} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 240 0 0 0 {name=R1 W=10 L=823 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l3 lab=HP}
C {devices/lab_pin.sym} 240 30 0 0 {name=l4 lab=CT}
T {top metal, Q 11 at 4 GHz} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 480 0 0 0 {name=R2 W=10 L=823 model=res_generic_m5 mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=CT}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6 lab=HN}
T {top metal, Q 11 at 4 GHz} 420 50 0 0 0.2 0.2 {}
C {devices/ind.sym} 720 0 0 0 {name=L2 m=1 value=1n}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=HN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 lab=N}
T {half winding, 1 nH} 660 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 0 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l9 lab=P}
C {devices/lab_pin.sym} 960 30 0 0 {name=l10 lab=VSS}
T {coil oxide to substrate, plain C} 900 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=N}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=VSS}
T {coil oxide to substrate, plain C} 1140 50 0 0 0.2 0.2 {}
