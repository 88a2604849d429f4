v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -400 4300 -400 {lab=VDD}
N -400 900 4250 900 {lab=VSS}
N 4300 -400 4300 1050 {lab=VDD}
N 0 1050 4300 1050 {lab=VDD}
N -400 1650 4250 1650 {lab=VSS}
N -400 900 -400 1650 {lab=VSS}
N -400 640 80 640 {lab=IB}
N 80 640 120 640 {lab=IB}
N 120 640 120 730 {lab=IB}
N 80 640 80 760 {lab=IB}
N 120 790 120 900 {lab=VSS}
N 80 760 80 700 {lab=IB}
N 80 700 280 700 {lab=IB}
N 280 700 280 760 {lab=IB}
N 320 790 320 900 {lab=VSS}
N 320 -330 320 -400 {lab=VDD}
N 320 -270 320 -240 {lab=PB}
N 280 -300 280 -240 {lab=PB}
N 280 -240 320 -240 {lab=PB}
N 320 -240 320 730 {lab=PB}
N -400 -60 600 -60 {lab=TP}
N -400 30 700 30 {lab=TN}
N 600 0 600 100 {lab=DP}
N 600 100 600 150 {lab=DP}
N 700 90 700 100 {lab=DN}
N 700 100 700 150 {lab=DN}
N 600 210 600 260 {lab=VD}
N 600 260 700 260 {lab=VD}
N 700 260 700 210 {lab=VD}
N 600 100 600 120 {lab=DP}
N 600 120 860 120 {lab=DP}
N 860 120 860 100 {lab=DP}
N 700 100 760 100 {lab=DN}
N 760 100 760 60 {lab=DN}
N 760 60 1040 60 {lab=DN}
N 1040 60 1040 100 {lab=DN}
N 1040 100 1060 100 {lab=DN}
N 900 70 900 20 {lab=ENV}
N 900 20 1100 20 {lab=ENV}
N 1100 20 1100 70 {lab=ENV}
N 900 130 900 900 {lab=VSS}
N 1100 130 1100 900 {lab=VSS}
N 1000 -230 1000 -400 {lab=VDD}
N 1000 -170 1000 20 {lab=ENV}
N 320 -240 960 -240 {lab=PB}
N 960 -240 960 -200 {lab=PB}
N 960 -200 960 -200 {lab=PB}
N 1100 20 1200 20 {lab=ENV}
N 1200 20 1200 50 {lab=ENV}
N 1200 110 1200 900 {lab=VSS}
N 1400 -400 1400 -330 {lab=VDD}
N 1400 -270 1400 -190 {lab=VHI}
N 1400 -130 1400 -50 {lab=VLO}
N 1400 10 1400 90 {lab=VD}
N 1400 150 1400 230 {lab=VR}
N 1400 290 1400 900 {lab=VSS}
N 1400 -110 1560 -110 {lab=VLO}
N 1560 -50 1560 900 {lab=VSS}
N 1400 -250 1660 -250 {lab=VHI}
N 1660 -190 1660 900 {lab=VSS}
N 1400 170 1760 170 {lab=VR}
N 1760 170 1760 180 {lab=VR}
N 1760 180 1780 180 {lab=VR}
N 1820 210 1820 900 {lab=VSS}
N 1820 -230 1820 -400 {lab=VDD}
N 1820 -170 1820 150 {lab=REFS}
N 960 -240 960 -360 {lab=PB}
N 960 -360 1780 -360 {lab=PB}
N 1780 -360 1780 -200 {lab=PB}
N 1200 20 2100 20 {lab=ENV}
N 2100 20 2100 300 {lab=ENV}
N 2100 300 2180 300 {lab=ENV}
N 1820 100 2560 100 {lab=REFS}
N 2560 100 2560 300 {lab=REFS}
N 2560 300 2520 300 {lab=REFS}
N 2220 330 2220 430 {lab=SA}
N 2480 330 2480 430 {lab=SB}
N 2220 380 2270 380 {lab=SA}
N 2270 380 2270 350 {lab=SA}
N 2270 350 2350 350 {lab=SA}
N 2350 410 2430 410 {lab=SB}
N 2430 410 2430 380 {lab=SB}
N 2430 380 2480 380 {lab=SB}
N 2180 460 2180 520 {lab=IB}
N 2520 460 2520 520 {lab=IB}
N 280 700 280 720 {lab=IB}
N 280 720 2180 720 {lab=IB}
N 2180 520 2180 720 {lab=IB}
N 2180 720 2520 720 {lab=IB}
N 2520 720 2520 520 {lab=IB}
N 2220 490 2220 900 {lab=VSS}
N 2480 490 2480 900 {lab=VSS}
N 2220 -30 2220 -400 {lab=VDD}
N 2480 -30 2480 -400 {lab=VDD}
N 2220 30 2220 270 {lab=OA}
N 2180 0 2180 50 {lab=OA}
N 2180 50 2220 50 {lab=OA}
N 2180 0 2180 -60 {lab=OA}
N 2180 -60 2520 -60 {lab=OA}
N 2520 -60 2520 0 {lab=OA}
N 2480 30 2480 200 {lab=VGB}
N 2480 200 2480 270 {lab=VGB}
N 2480 200 4400 200 {lab=VGB}
N 2700 200 2700 230 {lab=VGB}
N 2700 290 2700 900 {lab=VSS}
N 3020 -280 3020 -400 {lab=VDD}
N 3020 -220 3020 -140 {lab=HB}
N -400 -380 2940 -380 {lab=HOLD_VGB}
N 2940 -380 2940 -250 {lab=HOLD_VGB}
N 2940 -250 2980 -250 {lab=HOLD_VGB}
N 2940 -250 2940 -110 {lab=HOLD_VGB}
N 2940 -110 2980 -110 {lab=HOLD_VGB}
N 3020 -80 3020 -50 {lab=VSS}
N 3220 70 3220 -400 {lab=VDD}
N 3020 -180 3120 -180 {lab=HB}
N 3120 -180 3120 100 {lab=HB}
N 3120 100 3180 100 {lab=HB}
N 3220 130 3220 200 {lab=VGB}
N 980 1500 960 1500 {lab=CLK}
N 1020 1530 1020 1650 {lab=VSS}
N 920 1430 920 1450 {lab=TL}
N 920 1450 1120 1450 {lab=TL}
N 1120 1450 1120 1430 {lab=TL}
N 1020 1470 1020 1450 {lab=TL}
N 880 1400 860 1400 {lab=VLO}
N 1160 1400 1180 1400 {lab=VGB}
N 920 1330 920 1370 {lab=XL}
N 1120 1330 1120 1370 {lab=YL}
N 920 1170 920 1050 {lab=VDD}
N 1120 1170 1120 1050 {lab=VDD}
N 920 1230 920 1270 {lab=OL}
N 1120 1230 1120 1270 {lab=OBL}
N 880 1200 880 1300 {lab=OBL}
N 1160 1200 1160 1300 {lab=OL}
N 1120 1250 880 1250 {lab=OBL}
N 920 1240 1160 1240 {lab=OL}
N 820 1170 820 1150 {lab=VDD}
N 780 1200 760 1200 {lab=CLK}
N 820 1230 820 1260 {lab=OL}
N 820 1260 920 1260 {lab=OL}
N 820 1310 820 1290 {lab=VDD}
N 780 1340 760 1340 {lab=CLK}
N 820 1370 920 1370 {lab=XL}
N 1220 1170 1220 1150 {lab=VDD}
N 1260 1200 1280 1200 {lab=CLK}
N 1220 1230 1220 1260 {lab=OBL}
N 1220 1260 1120 1260 {lab=OBL}
N 1220 1310 1220 1290 {lab=VDD}
N 1260 1340 1280 1340 {lab=CLK}
N 1220 1370 1120 1370 {lab=YL}
N 1520 1170 1520 1050 {lab=VDD}
N 1620 1170 1620 1050 {lab=VDD}
N 1520 1230 1520 1260 {lab=VGB_LO}
N 1520 1260 1620 1260 {lab=VGB_LO}
N 1620 1260 1620 1230 {lab=VGB_LO}
N 1520 1260 1520 1290 {lab=VGB_LO}
N 1520 1350 1520 1390 {lab=KVGB_LO}
N 1520 1450 1520 1650 {lab=VSS}
N 1480 1200 1460 1200 {lab=OL}
N 1460 1200 1460 1320 {lab=OL}
N 1460 1320 1480 1320 {lab=OL}
N 1580 1200 1560 1200 {lab=QBL}
N 1560 1200 1560 1160 {lab=QBL}
N 1560 1160 1440 1160 {lab=QBL}
N 1440 1160 1440 1420 {lab=QBL}
N 1440 1420 1480 1420 {lab=QBL}
N 1820 1170 1820 1050 {lab=VDD}
N 1920 1170 1920 1050 {lab=VDD}
N 1820 1230 1820 1260 {lab=QBL}
N 1820 1260 1920 1260 {lab=QBL}
N 1920 1260 1920 1230 {lab=QBL}
N 1820 1260 1820 1290 {lab=QBL}
N 1820 1350 1820 1390 {lab=KQBL}
N 1820 1450 1820 1650 {lab=VSS}
N 1780 1200 1760 1200 {lab=OBL}
N 1760 1200 1760 1320 {lab=OBL}
N 1760 1320 1780 1320 {lab=OBL}
N 1880 1200 1860 1200 {lab=VGB_LO}
N 1860 1200 1860 1160 {lab=VGB_LO}
N 1860 1160 1740 1160 {lab=VGB_LO}
N 1740 1160 1740 1420 {lab=VGB_LO}
N 1740 1420 1780 1420 {lab=VGB_LO}
N 1620 1260 1660 1260 {lab=VGB_LO}
N 1660 1260 1660 1080 {lab=VGB_LO}
N 1660 1080 4200 1080 {lab=VGB_LO}
N 4200 1080 4200 1300 {lab=VGB_LO}
N 4200 1300 4400 1300 {lab=VGB_LO}
N 2580 1500 2560 1500 {lab=CLK}
N 2620 1530 2620 1650 {lab=VSS}
N 2520 1430 2520 1450 {lab=TH}
N 2520 1450 2720 1450 {lab=TH}
N 2720 1450 2720 1430 {lab=TH}
N 2620 1470 2620 1450 {lab=TH}
N 2480 1400 2460 1400 {lab=VGB}
N 2760 1400 2780 1400 {lab=VHI}
N 2520 1330 2520 1370 {lab=XH}
N 2720 1330 2720 1370 {lab=YH}
N 2520 1170 2520 1050 {lab=VDD}
N 2720 1170 2720 1050 {lab=VDD}
N 2520 1230 2520 1270 {lab=OH}
N 2720 1230 2720 1270 {lab=OBH}
N 2480 1200 2480 1300 {lab=OBH}
N 2760 1200 2760 1300 {lab=OH}
N 2720 1250 2480 1250 {lab=OBH}
N 2520 1240 2760 1240 {lab=OH}
N 2420 1170 2420 1150 {lab=VDD}
N 2380 1200 2360 1200 {lab=CLK}
N 2420 1230 2420 1260 {lab=OH}
N 2420 1260 2520 1260 {lab=OH}
N 2420 1310 2420 1290 {lab=VDD}
N 2380 1340 2360 1340 {lab=CLK}
N 2420 1370 2520 1370 {lab=XH}
N 2820 1170 2820 1150 {lab=VDD}
N 2860 1200 2880 1200 {lab=CLK}
N 2820 1230 2820 1260 {lab=OBH}
N 2820 1260 2720 1260 {lab=OBH}
N 2820 1310 2820 1290 {lab=VDD}
N 2860 1340 2880 1340 {lab=CLK}
N 2820 1370 2720 1370 {lab=YH}
N 3120 1170 3120 1050 {lab=VDD}
N 3220 1170 3220 1050 {lab=VDD}
N 3120 1230 3120 1260 {lab=VGB_HI}
N 3120 1260 3220 1260 {lab=VGB_HI}
N 3220 1260 3220 1230 {lab=VGB_HI}
N 3120 1260 3120 1290 {lab=VGB_HI}
N 3120 1350 3120 1390 {lab=KVGB_HI}
N 3120 1450 3120 1650 {lab=VSS}
N 3080 1200 3060 1200 {lab=OH}
N 3060 1200 3060 1320 {lab=OH}
N 3060 1320 3080 1320 {lab=OH}
N 3180 1200 3160 1200 {lab=QBH}
N 3160 1200 3160 1160 {lab=QBH}
N 3160 1160 3040 1160 {lab=QBH}
N 3040 1160 3040 1420 {lab=QBH}
N 3040 1420 3080 1420 {lab=QBH}
N 3420 1170 3420 1050 {lab=VDD}
N 3520 1170 3520 1050 {lab=VDD}
N 3420 1230 3420 1260 {lab=QBH}
N 3420 1260 3520 1260 {lab=QBH}
N 3520 1260 3520 1230 {lab=QBH}
N 3420 1260 3420 1290 {lab=QBH}
N 3420 1350 3420 1390 {lab=KQBH}
N 3420 1450 3420 1650 {lab=VSS}
N 3380 1200 3360 1200 {lab=OBH}
N 3360 1200 3360 1320 {lab=OBH}
N 3360 1320 3380 1320 {lab=OBH}
N 3480 1200 3460 1200 {lab=VGB_HI}
N 3460 1200 3460 1160 {lab=VGB_HI}
N 3460 1160 3340 1160 {lab=VGB_HI}
N 3340 1160 3340 1420 {lab=VGB_HI}
N 3340 1420 3380 1420 {lab=VGB_HI}
N 3220 1260 3260 1260 {lab=VGB_HI}
N 3260 1260 3260 1120 {lab=VGB_HI}
N 3260 1120 4240 1120 {lab=VGB_HI}
N 4240 1120 4240 1500 {lab=VGB_HI}
N 4240 1500 4400 1500 {lab=VGB_HI}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 900 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=TP}
C {devices/ipin.sym} -400 30 0 0 {name=p4 lab=TN}
C {devices/opin.sym} 4400 200 0 0 {name=p5 lab=VGB}
C {devices/ipin.sym} -400 -380 0 0 {name=p6 lab=HOLD_VGB}
C {devices/ipin.sym} -400 850 0 0 {name=p7 lab=CLK}
C {devices/opin.sym} 4400 1300 0 0 {name=p8 lab=VGB_LO}
C {devices/opin.sym} 4400 1500 0 0 {name=p9 lab=VGB_HI}
C {devices/ipin.sym} -400 640 0 0 {name=p10 lab=IB}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=M1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 760 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=M2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 760 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 -240 0 1 {name=l7 lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -30 0 0 {name=C1 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 60 0 0 {name=C2 W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 600 180 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 700 180 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 180 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 680 180 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 650 260 0 0 {name=l14 lab=VD}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l19 lab=ENV}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l21 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 80 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1400 -300 0 0 {name=R3 W=1 L=45.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -160 0 0 {name=R4 W=1 L=33.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 -20 0 0 {name=R5 W=1 L=47.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 120 0 0 {name=R6 W=1 L=45.0 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1400 260 0 0 {name=R7 W=1 L=10.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1400 -250 0 0 {name=l33 lab=VHI}
C {devices/lab_pin.sym} 1400 -110 0 0 {name=l34 lab=VLO}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l35 lab=VD}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l36 lab=VR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -80 0 0 {name=C5 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -220 0 0 {name=C6 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 180 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l43 lab=REFS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=M11 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 300 0 1 {name=M12 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 300 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 460 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 460 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 460 0 1 {name=M7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 460 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2350 380 0 0 {name=R8 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2330 380 0 0 {name=l53 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=M13 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 0 0 1 {name=M14 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l57 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 260 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -250 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -250 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -110 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -110 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 3020 -50 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=M17 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l66 lab=HB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MTL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 960 1500 0 1 {name=l69 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=MAL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1400 0 1 {name=MBL L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1400 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l74 lab=VLO}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l75 lab=VGB}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MCL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1300 0 1 {name=MDL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MEL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1200 0 1 {name=MFL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MRL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 760 1200 0 1 {name=l87 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 800 1340 0 0 {name=MSL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1340 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 820 1290 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 760 1340 0 1 {name=l91 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 1 {name=MUL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l95 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1340 0 1 {name=MVL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1340 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 1280 1340 0 0 {name=l99 lab=CLK}
C {devices/lab_pin.sym} 920 1260 0 1 {name=l100 lab=OL}
C {devices/lab_pin.sym} 1120 1260 0 0 {name=l101 lab=OBL}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MP1VGB_LO L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l103 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MP2VGB_LO L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=MN1VGB_LO L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1420 0 0 {name=MN2VGB_LO L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1420 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1460 1260 0 1 {name=l110 lab=OL}
C {devices/lab_pin.sym} 1440 1360 0 1 {name=l111 lab=QBL}
C {devices/lab_pin.sym} 1620 1260 0 0 {name=l112 lab=VGB_LO}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MP1QBL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1200 0 0 {name=MP2QBL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1200 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MN1QBL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1420 0 0 {name=MN2QBL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1420 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1760 1260 0 1 {name=l121 lab=OBL}
C {devices/lab_pin.sym} 1740 1360 0 1 {name=l122 lab=VGB_LO}
C {devices/lab_pin.sym} 1920 1260 0 0 {name=l123 lab=QBL}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=MTH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1500 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 2560 1500 0 1 {name=l126 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=MAH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1400 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1400 0 1 {name=MBH L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 2460 1400 0 1 {name=l131 lab=VGB}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l132 lab=VHI}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1300 0 0 {name=MCH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1300 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1300 0 1 {name=MDH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1300 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MEH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2740 1200 0 1 {name=MFH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1200 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MRH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=l144 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1340 0 0 {name=MSH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1340 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2420 1290 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2360 1340 0 1 {name=l148 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1200 0 1 {name=MUH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 2820 1150 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l152 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1340 0 1 {name=MVH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1340 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 2820 1290 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2880 1340 0 0 {name=l156 lab=CLK}
C {devices/lab_pin.sym} 2520 1260 0 1 {name=l157 lab=OH}
C {devices/lab_pin.sym} 2720 1260 0 0 {name=l158 lab=OBH}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1200 0 0 {name=MP1VGB_HI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1200 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MP2VGB_HI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1320 0 0 {name=MN1VGB_HI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1320 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1420 0 0 {name=MN2VGB_HI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1420 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 3060 1260 0 1 {name=l167 lab=OH}
C {devices/lab_pin.sym} 3040 1360 0 1 {name=l168 lab=QBH}
C {devices/lab_pin.sym} 3220 1260 0 0 {name=l169 lab=VGB_HI}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1200 0 0 {name=MP1QBH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1200 0 0 {name=l171 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1200 0 0 {name=MP2QBH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 1200 0 0 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1320 0 0 {name=MN1QBH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1320 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1420 0 0 {name=MN2QBH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1420 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 3360 1260 0 1 {name=l178 lab=OBH}
C {devices/lab_pin.sym} 3340 1360 0 1 {name=l179 lab=VGB_HI}
C {devices/lab_pin.sym} 3520 1260 0 0 {name=l180 lab=QBH}
C {devices/lab_pin.sym} -400 850 0 0 {name=l181 lab=CLK}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l182 lab=VGB}
T {IB diode, 20 uA} 20 800 0 0 0.2 0.2 {}
T {20 uA to the pfet diode} 230 800 0 0 0.2 0.2 {}
T {pfet diode} 330 -320 0 0 0.2 0.2 {}
T {detector coupling} 480 -110 0 0 0.2 0.2 {}
T {as C1} 720 70 0 0 0.2 0.2 {}
T {detector gate bias} 470 230 0 0 0.2 0.2 {}
T {as R1} 720 190 0 0 0.2 0.2 {}
T {detector follower} 840 160 0 0 0.2 0.2 {}
T {as M8} 1110 120 0 0 0.2 0.2 {}
T {detector load, 5 uA} 1010 -220 0 0 0.2 0.2 {}
T {envelope hold} 1225 90 0 0 0.2 0.2 {}
T {reference divider, window 0.57 to 0.75 of VDD} 1425 -320 0 0 0.2 0.2 {}
T {window width} 1425 -170 0 0 0.2 0.2 {}
T {VLO to detector bias} 1425 -30 0 0 0.2 0.2 {}
T {swing reference, VD - VR} 1425 110 0 0 0.2 0.2 {}
T {replica bias} 1425 250 0 0 0.2 0.2 {}
T {holds the tap against kickback} 1585 -100 0 0 0.2 0.2 {}
T {as C5} 1685 -240 0 0 0.2 0.2 {}
T {replica follower} 1830 230 0 0 0.2 0.2 {}
T {replica load, 5 uA} 1830 -220 0 0 0.2 0.2 {}
T {amplifier pair, gain 20} 2140 340 0 0 0.2 0.2 {}
T {as M11} 2540 340 0 0 0.2 0.2 {}
T {amplifier tail, 40 uA a side} 2140 500 0 0 0.2 0.2 {}
T {as M6} 2540 500 0 0 0.2 0.2 {}
T {light degeneration} 2290 420 0 0 0.2 0.2 {}
T {mirror load, lvt keeps M11 saturated cold} 2100 -40 0 0 0.2 0.2 {}
T {as M13} 2540 -40 0 0 0.2 0.2 {}
T {dominant pole, also takes comparator kickback} 2725 240 0 0 0.2 0.2 {}
T {hold inverter} 3030 -280 0 0 0.2 0.2 {}
T {hold inverter} 3040 -100 0 0 0.2 0.2 {}
T {hold, 2 mV at 40 uA} 3230 80 0 0 0.2 0.2 {}
T {comparator tail} 1040 1520 0 0 0.2 0.2 {}
T {input pair} 770 1440 0 0 0.2 0.2 {}
T {as input} 1170 1440 0 0 0.2 0.2 {}
T {latch, half the input} 770 1330 0 0 0.2 0.2 {}
T {as latch} 1170 1330 0 0 0.2 0.2 {}
T {latch load} 940 1160 0 0 0.2 0.2 {}
T {as load} 1080 1160 0 0 0.2 0.2 {}
T {reset, minimum} 760 1245 0 0 0.2 0.2 {}
T {reset, minimum} 760 1385 0 0 0.2 0.2 {}
T {reset, minimum} 1200 1245 0 0 0.2 0.2 {}
T {reset, minimum} 1200 1385 0 0 0.2 0.2 {}
T {output latch} 1460 1150 0 0 0.2 0.2 {}
T {minimum} 1630 1150 0 0 0.2 0.2 {}
T {minimum} 1540 1330 0 0 0.2 0.2 {}
T {minimum} 1540 1430 0 0 0.2 0.2 {}
T {latch, minimum} 1760 1150 0 0 0.2 0.2 {}
T {minimum} 1930 1150 0 0 0.2 0.2 {}
T {minimum} 1840 1330 0 0 0.2 0.2 {}
T {minimum} 1840 1430 0 0 0.2 0.2 {}
T {comparator tail} 2640 1520 0 0 0.2 0.2 {}
T {input pair} 2370 1440 0 0 0.2 0.2 {}
T {as input} 2770 1440 0 0 0.2 0.2 {}
T {latch, half the input} 2370 1330 0 0 0.2 0.2 {}
T {as latch} 2770 1330 0 0 0.2 0.2 {}
T {latch load} 2540 1160 0 0 0.2 0.2 {}
T {as load} 2680 1160 0 0 0.2 0.2 {}
T {reset, minimum} 2360 1245 0 0 0.2 0.2 {}
T {reset, minimum} 2360 1385 0 0 0.2 0.2 {}
T {reset, minimum} 2800 1245 0 0 0.2 0.2 {}
T {reset, minimum} 2800 1385 0 0 0.2 0.2 {}
T {output latch} 3060 1150 0 0 0.2 0.2 {}
T {minimum} 3230 1150 0 0 0.2 0.2 {}
T {minimum} 3140 1330 0 0 0.2 0.2 {}
T {minimum} 3140 1430 0 0 0.2 0.2 {}
T {latch, minimum} 3360 1150 0 0 0.2 0.2 {}
T {minimum} 3530 1150 0 0 0.2 0.2 {}
T {minimum} 3440 1330 0 0 0.2 0.2 {}
T {minimum} 3440 1430 0 0 0.2 0.2 {}
