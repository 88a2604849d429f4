v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -160 0 -160 {lab=CT}
N 0 -160 200 -160 {lab=CT}
N 0 -160 0 -130 {lab=CT}
N 200 -160 200 -130 {lab=CT}
N 0 -70 0 -30 {lab=HP}
N 200 -70 200 -30 {lab=HN}
N -160 60 0 60 {lab=P}
N 0 30 0 60 {lab=P}
N 0 60 0 80 {lab=P}
N 200 30 200 60 {lab=N}
N 200 60 360 60 {lab=N}
N 200 60 200 80 {lab=N}
N 0 140 0 180 {lab=VSS}
N 200 140 200 180 {lab=VSS}
N -60 180 0 180 {lab=VSS}
N 0 180 200 180 {lab=VSS}
C {devices/iopin.sym} -160 60 0 1 {name=p1 lab=P}
C {devices/iopin.sym} 360 60 0 0 {name=p2 lab=N}
C {devices/iopin.sym} -60 -160 0 1 {name=p3 lab=CT}
C {devices/iopin.sym} -60 180 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/res_generic_m5.sym} 0 -100 0 0 {name=R1 W=10 L=823 model=res_generic_m5 mult=1}
T {top metal, Q 11 at 4 GHz} -180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 200 -100 0 0 {name=R2 W=10 L=823 model=res_generic_m5 mult=1}
T {top metal, Q 11 at 4 GHz} 220 -110 0 0 0.2 0.2 {}
C {devices/ind.sym} 0 0 2 0 {name=L1 m=1 value=0.606n}
T {half winding, 2 nH differential with k} -180 -10 0 0 0.2 0.2 {}
C {devices/ind.sym} 200 0 0 0 {name=L2 m=1 value=0.606n}
C {devices/k.sym} 100 0 0 0 {name=K1 K=0.65 L1=L1 L2=L2}
T {centre-tapped spiral, 0.1 nH common mode} 40 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 110 0 0 {name=C1 m=1 value=20f}
T {oxide to substrate} -150 100 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 110 0 0 {name=C2 m=1 value=20f}
T {oxide to substrate} 220 100 0 0 0.2 0.2 {}
