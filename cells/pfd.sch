v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} 40 220 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} 40 260 0 0 {name=p5 lab=CLK62}
C {devices/opin.sym} 40 300 0 0 {name=p6 lab=UP}
C {devices/opin.sym} 40 340 0 0 {name=p7 lab=UPB}
C {devices/opin.sym} 40 380 0 0 {name=p8 lab=DN}
C {devices/opin.sym} 40 420 0 0 {name=p9 lab=DNB}
C {devices/opin.sym} 40 460 0 0 {name=p10 lab=LOCK_WIN}
C {sky130_stdcells/inv_1.sym} 200 200 0 0 {name=xri1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 160 200 0 0 {name=l1 lab=REF}
C {devices/lab_pin.sym} 240 200 0 0 {name=l2 lab=ref_n}
T {same chain and load as FB} 140 270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 460 200 0 0 {name=xri2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 420 200 0 0 {name=l3 lab=ref_n}
C {devices/lab_pin.sym} 500 200 0 0 {name=l4 lab=ref_clk}
C {sky130_stdcells/inv_1.sym} 720 200 0 0 {name=xfi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 680 200 0 0 {name=l5 lab=FB}
C {devices/lab_pin.sym} 760 200 0 0 {name=l6 lab=fb_n}
C {sky130_stdcells/inv_2.sym} 980 200 0 0 {name=xfi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 940 200 0 0 {name=l7 lab=fb_n}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l8 lab=fb_clk}
C {sky130_stdcells/dfrtp_1.sym} 1240 200 0 0 {name=xup VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1150 180 0 0 {name=l9 lab=ref_clk}
C {devices/lab_pin.sym} 1150 200 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1150 220 0 0 {name=l11 lab=reset_b}
C {devices/lab_pin.sym} 1330 180 0 0 {name=l12 lab=up_q}
C {sky130_stdcells/dfrtp_1.sym} 1500 200 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1410 180 0 0 {name=l13 lab=fb_clk}
C {devices/lab_pin.sym} 1410 200 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1410 220 0 0 {name=l15 lab=reset_b}
C {devices/lab_pin.sym} 1590 180 0 0 {name=l16 lab=dn_q}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MAu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l17 lab=u_a}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l18 lab=up_q}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l20 lab=VSS}
T {two inverters against pass gate and inverter; the weak cross pair makes both outputs cross mid-rail} 1700 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=MBu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l21 lab=u_a}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l22 lab=up_q}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MCu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l25 lab=UP}
C {devices/lab_pin.sym} 180 440 0 0 {name=l26 lab=u_a}
C {devices/lab_pin.sym} 220 470 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 440 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 440 0 0 {name=MDu L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l29 lab=UP}
C {devices/lab_pin.sym} 440 440 0 0 {name=l30 lab=u_a}
C {devices/lab_pin.sym} 480 410 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 480 440 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MEu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 410 0 0 {name=l33 lab=u_b}
C {devices/lab_pin.sym} 700 440 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 740 470 0 0 {name=l35 lab=up_q}
C {devices/lab_pin.sym} 740 440 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=MFu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l37 lab=u_b}
C {devices/lab_pin.sym} 960 440 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l39 lab=up_q}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 440 0 0 {name=MGu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l41 lab=UPB}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l42 lab=u_b}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=MHu L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l45 lab=UPB}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l46 lab=u_b}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 440 0 0 {name=MJu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l49 lab=UP}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l50 lab=UPB}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l52 lab=VSS}
T {cross pair, a fifth of the drive} 1700 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 440 0 0 {name=MKu L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l53 lab=UP}
C {devices/lab_pin.sym} 2000 440 0 0 {name=l54 lab=UPB}
C {devices/lab_pin.sym} 2040 410 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 2040 440 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MLu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 650 0 0 {name=l57 lab=UPB}
C {devices/lab_pin.sym} 180 680 0 0 {name=l58 lab=UP}
C {devices/lab_pin.sym} 220 710 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 220 680 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 680 0 0 {name=MMu L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 710 0 0 {name=l61 lab=UPB}
C {devices/lab_pin.sym} 440 680 0 0 {name=l62 lab=UP}
C {devices/lab_pin.sym} 480 650 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 480 680 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 680 0 0 {name=MAd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 650 0 0 {name=l65 lab=d_a}
C {devices/lab_pin.sym} 700 680 0 0 {name=l66 lab=dn_q}
C {devices/lab_pin.sym} 740 710 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 740 680 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 680 0 0 {name=MBd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 710 0 0 {name=l69 lab=d_a}
C {devices/lab_pin.sym} 960 680 0 0 {name=l70 lab=dn_q}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1000 680 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 680 0 0 {name=MCd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 650 0 0 {name=l73 lab=DN}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l74 lab=d_a}
C {devices/lab_pin.sym} 1260 710 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1260 680 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 680 0 0 {name=MDd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 710 0 0 {name=l77 lab=DN}
C {devices/lab_pin.sym} 1480 680 0 0 {name=l78 lab=d_a}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 680 0 0 {name=MEd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 650 0 0 {name=l81 lab=d_b}
C {devices/lab_pin.sym} 1740 680 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1780 710 0 0 {name=l83 lab=dn_q}
C {devices/lab_pin.sym} 1780 680 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 680 0 0 {name=MFd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 710 0 0 {name=l85 lab=d_b}
C {devices/lab_pin.sym} 2000 680 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2040 650 0 0 {name=l87 lab=dn_q}
C {devices/lab_pin.sym} 2040 680 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MGd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l89 lab=DNB}
C {devices/lab_pin.sym} 180 920 0 0 {name=l90 lab=d_b}
C {devices/lab_pin.sym} 220 950 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 220 920 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 920 0 0 {name=MHd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 950 0 0 {name=l93 lab=DNB}
C {devices/lab_pin.sym} 440 920 0 0 {name=l94 lab=d_b}
C {devices/lab_pin.sym} 480 890 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 480 920 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=MJd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 890 0 0 {name=l97 lab=DN}
C {devices/lab_pin.sym} 700 920 0 0 {name=l98 lab=DNB}
C {devices/lab_pin.sym} 740 950 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 740 920 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 920 0 0 {name=MKd L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l101 lab=DN}
C {devices/lab_pin.sym} 960 920 0 0 {name=l102 lab=DNB}
C {devices/lab_pin.sym} 1000 890 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1000 920 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 920 0 0 {name=MLd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 890 0 0 {name=l105 lab=DNB}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l106 lab=DN}
C {devices/lab_pin.sym} 1260 950 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1260 920 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 920 0 0 {name=MMd L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l109 lab=DNB}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l110 lab=DN}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l112 lab=VDD}
C {sky130_stdcells/nand2_1.sym} 1760 920 0 0 {name=xrn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l113 lab=UP}
C {devices/lab_pin.sym} 1700 940 0 0 {name=l114 lab=DN}
C {devices/lab_pin.sym} 1820 920 0 0 {name=l115 lab=both_n}
C {sky130_stdcells/inv_1.sym} 2020 920 0 0 {name=xrd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1980 920 0 0 {name=l116 lab=both_n}
C {devices/lab_pin.sym} 2060 920 0 0 {name=l117 lab=both}
T {two gates of delay widen the reset pulse} 1960 990 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 1160 0 0 {name=xrd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 160 1160 0 0 {name=l118 lab=both}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l119 lab=reset_b}
C {sky130_fd_pr/nfet_01v8.sym} 460 1160 0 0 {name=MW1 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l120 lab=even}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l121 lab=UP}
C {devices/lab_pin.sym} 480 1190 0 0 {name=l122 lab=w1}
C {devices/lab_pin.sym} 480 1160 0 0 {name=l123 lab=VSS}
T {weak pull-down sets the 0.5 ns threshold} 400 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1160 0 0 {name=MW2 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l124 lab=w1}
C {devices/lab_pin.sym} 700 1160 0 0 {name=l125 lab=DNB}
C {devices/lab_pin.sym} 740 1190 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1160 0 0 {name=MW3 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l128 lab=even}
C {devices/lab_pin.sym} 960 1160 0 0 {name=l129 lab=DN}
C {devices/lab_pin.sym} 1000 1190 0 0 {name=l130 lab=w2}
C {devices/lab_pin.sym} 1000 1160 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1160 0 0 {name=MW4 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l132 lab=w2}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l133 lab=UPB}
C {devices/lab_pin.sym} 1260 1190 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1260 1160 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1160 0 0 {name=MW5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1190 0 0 {name=l136 lab=w3}
C {devices/lab_pin.sym} 1480 1160 0 0 {name=l137 lab=UP}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l139 lab=VDD}
T {fast restore between pulses} 1440 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1160 0 0 {name=MW6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1190 0 0 {name=l140 lab=even}
C {devices/lab_pin.sym} 1740 1160 0 0 {name=l141 lab=DN}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l142 lab=w3}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l143 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1160 0 0 {name=MW7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1190 0 0 {name=l144 lab=w4}
C {devices/lab_pin.sym} 2000 1160 0 0 {name=l145 lab=UPB}
C {devices/lab_pin.sym} 2040 1130 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2040 1160 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MW8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l148 lab=even}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l149 lab=DNB}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l150 lab=w4}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l151 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=MW9N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l152 lab=long}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l153 lab=even}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l155 lab=VSS}
T {low threshold, trips late} 400 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MW9P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l156 lab=long}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l157 lab=even}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MW10N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l160 lab=long_b}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l161 lab=long}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=MW10P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l164 lab=long_b}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l165 lab=long}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l167 lab=VDD}
C {sky130_stdcells/dfstp_1.sym} 1500 1400 0 0 {name=xls VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1410 1380 0 0 {name=l168 lab=CLK62}
C {devices/lab_pin.sym} 1410 1400 0 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1410 1420 0 0 {name=l170 lab=long_b}
C {devices/lab_pin.sym} 1590 1380 0 0 {name=l171 lab=seen}
T {asynchronous set wins over the clearing edge} 1440 1470 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1760 1400 0 0 {name=xlw VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1670 1390 0 0 {name=l172 lab=CLK62}
C {devices/lab_pin.sym} 1670 1410 0 0 {name=l173 lab=seen}
C {devices/lab_pin.sym} 1850 1390 0 0 {name=l174 lab=LOCK_WIN}
