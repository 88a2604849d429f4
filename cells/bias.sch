v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=IB_CP}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=IB_VCO}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=IB_ENV}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=IB_DIV4}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=IB_DIV2}
C {devices/opin.sym} -400 -280 0 0 {name=p9 lab=IB_C2C}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=IB_BUF}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=IB_DAC}
C {devices/opin.sym} -400 -160 0 0 {name=p12 lab=IB_DET}
C {devices/opin.sym} -400 -120 0 0 {name=p13 lab=IB_MON}
T {Bandgap core} 0 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=PG}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 lab=VA}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
T {20 uA, long for output resistance} 40 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l5 lab=PG}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l7 lab=VB}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l8 lab=VDD}
T {matches M1} 340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -300 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l9 lab=VA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l11 lab=VSS}
T {unit emitter} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 300 -200 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l12 lab=VE}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l14 lab=VSS}
T {8 units, VT ln 8 across R0} 340 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 280 -400 0 0 {name=R0 W=1.41 L=26.85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l15 lab=VB}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l16 lab=VE}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l17 lab=VSS}
T {sets the PTAT share} 320 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=R1 W=1.41 L=288.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l18 lab=VA}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l20 lab=VSS}
T {VEB over R1 cancels the PTAT slope} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=R2 W=1.41 L=273.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l21 lab=VB}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l23 lab=VSS}
T {5% short of R1, so the core cannot rest with both PNPs off} 940 -260 0 0 0.2 0.2 {}
T {Error amplifier} 1300 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l24 lab=AD}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l26 lab=AD}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l27 lab=VDD}
T {load, 5 uA} 1340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l28 lab=AD}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l31 lab=VDD}
T {load} 1640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -450 0 0 {name=M5 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l32 lab=VB}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l33 lab=AD}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l34 lab=AT}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l35 lab=VSS}
T {wide for headroom at 0.55 V input} 1340 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -450 0 0 {name=M6 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l36 lab=VA}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l37 lab=PG}
C {devices/lab_pin.sym} 1620 -420 0 0 {name=l38 lab=AT}
C {devices/lab_pin.sym} 1620 -450 0 0 {name=l39 lab=VSS}
T {matches M5} 1640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -300 0 0 {name=M7 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1430 -300 0 0 {name=l40 lab=NB}
C {devices/lab_pin.sym} 1470 -330 0 0 {name=l41 lab=AT}
C {devices/lab_pin.sym} 1470 -270 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1470 -300 0 0 {name=l43 lab=VSS}
T {tail, 10 uA for settling at 125 C} 1490 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 0 {name=M8 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l44 lab=PG}
C {devices/lab_pin.sym} 1920 -630 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1920 -570 0 0 {name=l46 lab=NB}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l47 lab=VDD}
T {half of M1} 1940 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -300 0 0 {name=M9 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l48 lab=NB}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l51 lab=VSS}
T {matches M7} 1940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -500 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -530 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2200 -470 0 0 {name=l53 lab=PG}
T {0.8 pF dominant pole, to VDD for supply rejection} 2240 -460 0 0 0.2 0.2 {}
T {Start-up and enable} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l54 lab=EN}
C {devices/lab_pin.sym} 20 170 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l56 lab=PG}
C {devices/lab_pin.sym} 20 200 0 0 {name=l57 lab=VDD}
T {turns the mirrors off when EN is low} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M11 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l58 lab=PG}
C {devices/lab_pin.sym} 320 170 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 320 230 0 0 {name=l60 lab=SU}
C {devices/lab_pin.sym} 320 200 0 0 {name=l61 lab=VDD}
T {copy of M1 into R3} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R3 W=1.41 L=433 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l62 lab=SU}
C {devices/lab_pin.sym} 300 430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l64 lab=VSS}
T {about 100 k, tracks R1 so start-up lets go below 20 uA} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M12 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l65 lab=SU}
C {devices/lab_pin.sym} 620 170 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l67 lab=ST}
C {devices/lab_pin.sym} 620 200 0 0 {name=l68 lab=VDD}
T {inverter} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l69 lab=SU}
C {devices/lab_pin.sym} 620 370 0 0 {name=l70 lab=ST}
C {devices/lab_pin.sym} 620 430 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l72 lab=VSS}
T {weak, raises the threshold} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 250 0 0 {name=l73 lab=ST}
C {devices/lab_pin.sym} 920 220 0 0 {name=l74 lab=PG}
C {devices/lab_pin.sym} 920 280 0 0 {name=l75 lab=SX}
C {devices/lab_pin.sym} 920 250 0 0 {name=l76 lab=VSS}
T {pulls PG down while the core is off} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l77 lab=EN}
C {devices/lab_pin.sym} 920 370 0 0 {name=l78 lab=SX}
C {devices/lab_pin.sym} 920 430 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=l80 lab=VSS}
T {start-up only when enabled} 940 440 0 0 0.2 0.2 {}
T {Output mirrors} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=M20 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l81 lab=PG}
C {devices/lab_pin.sym} 20 690 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 20 750 0 0 {name=l83 lab=IB_CP}
C {devices/lab_pin.sym} 20 720 0 0 {name=l84 lab=VDD}
T {as M1, in saturation to 1.0 V at 1.71 V} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 720 0 0 {name=M21 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 720 0 0 {name=l85 lab=PG}
C {devices/lab_pin.sym} 320 690 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 320 750 0 0 {name=l87 lab=IB_VCO}
C {devices/lab_pin.sym} 320 720 0 0 {name=l88 lab=VDD}
T {as M1} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 720 0 0 {name=M22 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 720 0 0 {name=l89 lab=PG}
C {devices/lab_pin.sym} 620 690 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 620 750 0 0 {name=l91 lab=IB_ENV}
C {devices/lab_pin.sym} 620 720 0 0 {name=l92 lab=VDD}
T {as M1} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 720 0 0 {name=M23 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 720 0 0 {name=l93 lab=PG}
C {devices/lab_pin.sym} 920 690 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 920 750 0 0 {name=l95 lab=IB_DIV4}
C {devices/lab_pin.sym} 920 720 0 0 {name=l96 lab=VDD}
T {as M1} 940 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 720 0 0 {name=M24 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 720 0 0 {name=l97 lab=PG}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l99 lab=IB_DIV2}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l100 lab=VDD}
T {as M1} 1240 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 720 0 0 {name=M25 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l101 lab=PG}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l103 lab=IB_C2C}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l104 lab=VDD}
T {as M1} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 720 0 0 {name=M26 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l105 lab=PG}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l107 lab=IB_BUF}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l108 lab=VDD}
T {as M1} 1840 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 720 0 0 {name=M27 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l109 lab=PG}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l111 lab=IB_DAC}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l112 lab=VDD}
T {as M1} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 720 0 0 {name=M28 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l113 lab=PG}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l115 lab=IB_DET}
C {devices/lab_pin.sym} 2420 720 0 0 {name=l116 lab=VDD}
T {as M1} 2440 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 720 0 0 {name=M29 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 720 0 0 {name=l117 lab=PG}
C {devices/lab_pin.sym} 2720 690 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2720 750 0 0 {name=l119 lab=IB_MON}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l120 lab=VDD}
T {as M1} 2740 760 0 0 0.2 0.2 {}
