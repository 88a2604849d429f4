v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 40 260 80 {lab=VDD}
N 260 80 260 580 {lab=VDD}
N 260 580 260 1080 {lab=VDD}
N 280 540 280 620 {lab=VSS}
N 280 620 280 1040 {lab=VSS}
N 280 1040 280 1120 {lab=VSS}
N 280 1120 280 1540 {lab=VSS}
N 280 1540 280 1620 {lab=VSS}
N 280 1620 280 1900 {lab=VSS}
N 280 1900 280 1980 {lab=VSS}
N 100 20 160 20 {lab=CLK}
N 240 20 320 20 {lab=clk_buf}
N 100 360 440 360 {lab=VCTRL}
N 440 360 500 360 {lab=VCTRL}
N 440 360 440 860 {lab=VCTRL}
N 440 860 440 1360 {lab=VCTRL}
N 440 860 500 860 {lab=VCTRL}
N 440 1360 500 1360 {lab=VCTRL}
N 260 80 380 80 {lab=VDD}
N 380 80 400 80 {lab=VDD}
N 400 80 460 80 {lab=VDD}
N 460 80 480 80 {lab=VDD}
N 480 80 520 80 {lab=VDD}
N 520 80 540 80 {lab=VDD}
N 540 80 660 80 {lab=VDD}
N 660 80 680 80 {lab=VDD}
N 680 80 720 80 {lab=VDD}
N 720 80 740 80 {lab=VDD}
N 740 80 800 80 {lab=VDD}
N 800 80 820 80 {lab=VDD}
N 820 80 900 80 {lab=VDD}
N 280 540 490 540 {lab=VSS}
N 490 540 530 540 {lab=VSS}
N 530 540 580 540 {lab=VSS}
N 580 540 600 540 {lab=VSS}
N 600 540 670 540 {lab=VSS}
N 670 540 710 540 {lab=VSS}
N 710 540 900 540 {lab=VSS}
N 540 190 540 210 {lab=on_H}
N 540 210 540 220 {lab=on_H}
N 540 220 540 230 {lab=on_H}
N 540 290 540 310 {lab=x_H}
N 540 310 540 330 {lab=x_H}
N 540 80 540 130 {lab=VDD}
N 520 160 540 160 {lab=VDD}
N 520 80 520 160 {lab=VDD}
N 490 260 540 260 {lab=VSS}
N 490 260 490 540 {lab=VSS}
N 530 360 540 360 {lab=VSS}
N 530 360 530 540 {lab=VSS}
N 660 190 660 200 {lab=op_H}
N 660 200 660 210 {lab=op_H}
N 660 210 660 230 {lab=op_H}
N 660 290 660 310 {lab=y_H}
N 660 310 660 330 {lab=y_H}
N 660 80 660 130 {lab=VDD}
N 660 160 680 160 {lab=VDD}
N 680 80 680 160 {lab=VDD}
N 660 260 710 260 {lab=VSS}
N 710 260 710 540 {lab=VSS}
N 660 360 670 360 {lab=VSS}
N 670 360 670 540 {lab=VSS}
N 540 390 540 420 {lab=tail_H}
N 540 420 600 420 {lab=tail_H}
N 600 420 660 420 {lab=tail_H}
N 660 390 660 420 {lab=tail_H}
N 600 420 600 440 {lab=tail_H}
N 600 500 600 540 {lab=VSS}
N 580 470 600 470 {lab=VSS}
N 580 470 580 540 {lab=VSS}
N 640 470 650 470 {lab=clk_buf}
N 580 160 580 200 {lab=op_H}
N 580 200 580 260 {lab=op_H}
N 580 200 660 200 {lab=op_H}
N 620 160 620 220 {lab=on_H}
N 620 220 620 260 {lab=on_H}
N 540 220 620 220 {lab=on_H}
N 460 80 460 110 {lab=VDD}
N 460 140 480 140 {lab=VDD}
N 480 80 480 140 {lab=VDD}
N 460 170 460 210 {lab=on_H}
N 460 210 540 210 {lab=on_H}
N 410 140 420 140 {lab=clk_buf}
N 380 80 380 210 {lab=VDD}
N 380 240 400 240 {lab=VDD}
N 400 80 400 240 {lab=VDD}
N 380 270 380 310 {lab=x_H}
N 380 310 540 310 {lab=x_H}
N 320 240 340 240 {lab=clk_buf}
N 740 80 740 110 {lab=VDD}
N 720 140 740 140 {lab=VDD}
N 720 80 720 140 {lab=VDD}
N 740 170 740 210 {lab=op_H}
N 660 210 740 210 {lab=op_H}
N 780 140 790 140 {lab=clk_buf}
N 820 80 820 210 {lab=VDD}
N 800 240 820 240 {lab=VDD}
N 800 80 800 240 {lab=VDD}
N 820 270 820 310 {lab=y_H}
N 660 310 820 310 {lab=y_H}
N 860 240 880 240 {lab=clk_buf}
N 700 360 730 360 {lab=IB}
N 730 360 730 510 {lab=IB}
N 200 510 240 510 {lab=IB}
N 240 510 730 510 {lab=IB}
N 620 100 620 160 {lab=on_H}
N 620 100 940 100 {lab=on_H}
N 940 100 940 220 {lab=on_H}
N 940 220 960 220 {lab=on_H}
N 740 210 740 340 {lab=op_H}
N 740 340 960 340 {lab=op_H}
N 1080 240 1100 240 {lab=VHI}
N 1100 240 1200 240 {lab=VHI}
N 1100 240 1100 290 {lab=VHI}
N 930 290 1100 290 {lab=VHI}
N 930 290 930 380 {lab=VHI}
N 930 380 960 380 {lab=VHI}
N 1080 360 1120 360 {lab=qb_H}
N 1120 320 1120 360 {lab=qb_H}
N 945 320 1120 320 {lab=qb_H}
N 945 260 945 320 {lab=qb_H}
N 945 260 960 260 {lab=qb_H}
N 260 580 380 580 {lab=VDD}
N 380 580 400 580 {lab=VDD}
N 400 580 460 580 {lab=VDD}
N 460 580 480 580 {lab=VDD}
N 480 580 520 580 {lab=VDD}
N 520 580 540 580 {lab=VDD}
N 540 580 660 580 {lab=VDD}
N 660 580 680 580 {lab=VDD}
N 680 580 720 580 {lab=VDD}
N 720 580 740 580 {lab=VDD}
N 740 580 800 580 {lab=VDD}
N 800 580 820 580 {lab=VDD}
N 820 580 900 580 {lab=VDD}
N 280 1040 490 1040 {lab=VSS}
N 490 1040 530 1040 {lab=VSS}
N 530 1040 580 1040 {lab=VSS}
N 580 1040 600 1040 {lab=VSS}
N 600 1040 670 1040 {lab=VSS}
N 670 1040 710 1040 {lab=VSS}
N 710 1040 900 1040 {lab=VSS}
N 540 690 540 710 {lab=on_M}
N 540 710 540 720 {lab=on_M}
N 540 720 540 730 {lab=on_M}
N 540 790 540 810 {lab=x_M}
N 540 810 540 830 {lab=x_M}
N 540 580 540 630 {lab=VDD}
N 520 660 540 660 {lab=VDD}
N 520 580 520 660 {lab=VDD}
N 490 760 540 760 {lab=VSS}
N 490 760 490 1040 {lab=VSS}
N 530 860 540 860 {lab=VSS}
N 530 860 530 1040 {lab=VSS}
N 660 690 660 700 {lab=op_M}
N 660 700 660 710 {lab=op_M}
N 660 710 660 730 {lab=op_M}
N 660 790 660 810 {lab=y_M}
N 660 810 660 830 {lab=y_M}
N 660 580 660 630 {lab=VDD}
N 660 660 680 660 {lab=VDD}
N 680 580 680 660 {lab=VDD}
N 660 760 710 760 {lab=VSS}
N 710 760 710 1040 {lab=VSS}
N 660 860 670 860 {lab=VSS}
N 670 860 670 1040 {lab=VSS}
N 540 890 540 920 {lab=tail_M}
N 540 920 600 920 {lab=tail_M}
N 600 920 660 920 {lab=tail_M}
N 660 890 660 920 {lab=tail_M}
N 600 920 600 940 {lab=tail_M}
N 600 1000 600 1040 {lab=VSS}
N 580 970 600 970 {lab=VSS}
N 580 970 580 1040 {lab=VSS}
N 640 970 650 970 {lab=clk_buf}
N 580 660 580 700 {lab=op_M}
N 580 700 580 760 {lab=op_M}
N 580 700 660 700 {lab=op_M}
N 620 660 620 720 {lab=on_M}
N 620 720 620 760 {lab=on_M}
N 540 720 620 720 {lab=on_M}
N 460 580 460 610 {lab=VDD}
N 460 640 480 640 {lab=VDD}
N 480 580 480 640 {lab=VDD}
N 460 670 460 710 {lab=on_M}
N 460 710 540 710 {lab=on_M}
N 410 640 420 640 {lab=clk_buf}
N 380 580 380 710 {lab=VDD}
N 380 740 400 740 {lab=VDD}
N 400 580 400 740 {lab=VDD}
N 380 770 380 810 {lab=x_M}
N 380 810 540 810 {lab=x_M}
N 320 740 340 740 {lab=clk_buf}
N 740 580 740 610 {lab=VDD}
N 720 640 740 640 {lab=VDD}
N 720 580 720 640 {lab=VDD}
N 740 670 740 710 {lab=op_M}
N 660 710 740 710 {lab=op_M}
N 780 640 790 640 {lab=clk_buf}
N 820 580 820 710 {lab=VDD}
N 800 740 820 740 {lab=VDD}
N 800 580 800 740 {lab=VDD}
N 820 770 820 810 {lab=y_M}
N 660 810 820 810 {lab=y_M}
N 860 740 880 740 {lab=clk_buf}
N 700 860 730 860 {lab=ref_mid}
N 730 860 730 1010 {lab=ref_mid}
N 200 1010 240 1010 {lab=ref_mid}
N 240 1010 730 1010 {lab=ref_mid}
N 620 600 620 660 {lab=on_M}
N 620 600 940 600 {lab=on_M}
N 940 600 940 720 {lab=on_M}
N 940 720 960 720 {lab=on_M}
N 740 710 740 840 {lab=op_M}
N 740 840 960 840 {lab=op_M}
N 1080 740 1100 740 {lab=VMID}
N 1100 740 1200 740 {lab=VMID}
N 1100 740 1100 790 {lab=VMID}
N 930 790 1100 790 {lab=VMID}
N 930 790 930 880 {lab=VMID}
N 930 880 960 880 {lab=VMID}
N 1080 860 1120 860 {lab=qb_M}
N 1120 820 1120 860 {lab=qb_M}
N 945 820 1120 820 {lab=qb_M}
N 945 760 945 820 {lab=qb_M}
N 945 760 960 760 {lab=qb_M}
N 260 1080 380 1080 {lab=VDD}
N 380 1080 400 1080 {lab=VDD}
N 400 1080 460 1080 {lab=VDD}
N 460 1080 480 1080 {lab=VDD}
N 480 1080 520 1080 {lab=VDD}
N 520 1080 540 1080 {lab=VDD}
N 540 1080 660 1080 {lab=VDD}
N 660 1080 680 1080 {lab=VDD}
N 680 1080 720 1080 {lab=VDD}
N 720 1080 740 1080 {lab=VDD}
N 740 1080 800 1080 {lab=VDD}
N 800 1080 820 1080 {lab=VDD}
N 820 1080 900 1080 {lab=VDD}
N 280 1540 490 1540 {lab=VSS}
N 490 1540 530 1540 {lab=VSS}
N 530 1540 580 1540 {lab=VSS}
N 580 1540 600 1540 {lab=VSS}
N 600 1540 670 1540 {lab=VSS}
N 670 1540 710 1540 {lab=VSS}
N 710 1540 900 1540 {lab=VSS}
N 540 1190 540 1210 {lab=on_L}
N 540 1210 540 1220 {lab=on_L}
N 540 1220 540 1230 {lab=on_L}
N 540 1290 540 1310 {lab=x_L}
N 540 1310 540 1330 {lab=x_L}
N 540 1080 540 1130 {lab=VDD}
N 520 1160 540 1160 {lab=VDD}
N 520 1080 520 1160 {lab=VDD}
N 490 1260 540 1260 {lab=VSS}
N 490 1260 490 1540 {lab=VSS}
N 530 1360 540 1360 {lab=VSS}
N 530 1360 530 1540 {lab=VSS}
N 660 1190 660 1200 {lab=op_L}
N 660 1200 660 1210 {lab=op_L}
N 660 1210 660 1230 {lab=op_L}
N 660 1290 660 1310 {lab=y_L}
N 660 1310 660 1330 {lab=y_L}
N 660 1080 660 1130 {lab=VDD}
N 660 1160 680 1160 {lab=VDD}
N 680 1080 680 1160 {lab=VDD}
N 660 1260 710 1260 {lab=VSS}
N 710 1260 710 1540 {lab=VSS}
N 660 1360 670 1360 {lab=VSS}
N 670 1360 670 1540 {lab=VSS}
N 540 1390 540 1420 {lab=tail_L}
N 540 1420 600 1420 {lab=tail_L}
N 600 1420 660 1420 {lab=tail_L}
N 660 1390 660 1420 {lab=tail_L}
N 600 1420 600 1440 {lab=tail_L}
N 600 1500 600 1540 {lab=VSS}
N 580 1470 600 1470 {lab=VSS}
N 580 1470 580 1540 {lab=VSS}
N 640 1470 650 1470 {lab=clk_buf}
N 580 1160 580 1200 {lab=op_L}
N 580 1200 580 1260 {lab=op_L}
N 580 1200 660 1200 {lab=op_L}
N 620 1160 620 1220 {lab=on_L}
N 620 1220 620 1260 {lab=on_L}
N 540 1220 620 1220 {lab=on_L}
N 460 1080 460 1110 {lab=VDD}
N 460 1140 480 1140 {lab=VDD}
N 480 1080 480 1140 {lab=VDD}
N 460 1170 460 1210 {lab=on_L}
N 460 1210 540 1210 {lab=on_L}
N 410 1140 420 1140 {lab=clk_buf}
N 380 1080 380 1210 {lab=VDD}
N 380 1240 400 1240 {lab=VDD}
N 400 1080 400 1240 {lab=VDD}
N 380 1270 380 1310 {lab=x_L}
N 380 1310 540 1310 {lab=x_L}
N 320 1240 340 1240 {lab=clk_buf}
N 740 1080 740 1110 {lab=VDD}
N 720 1140 740 1140 {lab=VDD}
N 720 1080 720 1140 {lab=VDD}
N 740 1170 740 1210 {lab=op_L}
N 660 1210 740 1210 {lab=op_L}
N 780 1140 790 1140 {lab=clk_buf}
N 820 1080 820 1210 {lab=VDD}
N 800 1240 820 1240 {lab=VDD}
N 800 1080 800 1240 {lab=VDD}
N 820 1270 820 1310 {lab=y_L}
N 660 1310 820 1310 {lab=y_L}
N 860 1240 880 1240 {lab=clk_buf}
N 700 1360 730 1360 {lab=ref_low}
N 730 1360 730 1510 {lab=ref_low}
N 200 1510 240 1510 {lab=ref_low}
N 240 1510 730 1510 {lab=ref_low}
N 620 1100 620 1160 {lab=on_L}
N 620 1100 940 1100 {lab=on_L}
N 940 1100 940 1220 {lab=on_L}
N 940 1220 960 1220 {lab=on_L}
N 740 1210 740 1340 {lab=op_L}
N 740 1340 960 1340 {lab=op_L}
N 1080 1240 1100 1240 {lab=VLO}
N 1100 1240 1200 1240 {lab=VLO}
N 1100 1240 1100 1290 {lab=VLO}
N 930 1290 1100 1290 {lab=VLO}
N 930 1290 930 1380 {lab=VLO}
N 930 1380 960 1380 {lab=VLO}
N 1080 1360 1120 1360 {lab=qb_L}
N 1120 1320 1120 1360 {lab=qb_L}
N 945 1320 1120 1320 {lab=qb_L}
N 945 1260 945 1320 {lab=qb_L}
N 945 1260 960 1260 {lab=qb_L}
N 100 510 200 510 {lab=IB}
N 200 510 200 730 {lab=IB}
N 200 790 200 1010 {lab=ref_mid}
N 200 1010 200 1230 {lab=ref_mid}
N 200 1290 200 1510 {lab=ref_low}
N 200 1510 200 1610 {lab=ref_low}
N 200 1670 200 1730 {lab=ladder}
N 200 1790 200 1900 {lab=VSS}
N 200 1900 280 1900 {lab=VSS}
N 160 760 180 760 {lab=VSS}
N 160 760 160 1260 {lab=VSS}
N 160 1260 160 1640 {lab=VSS}
N 160 1640 160 1760 {lab=VSS}
N 160 1760 160 1900 {lab=VSS}
N 160 1900 200 1900 {lab=VSS}
N 160 1260 180 1260 {lab=VSS}
N 160 1640 180 1640 {lab=VSS}
N 160 1760 180 1760 {lab=VSS}
N 240 510 240 540 {lab=IB}
N 240 600 240 620 {lab=VSS}
N 240 620 280 620 {lab=VSS}
N 240 1010 240 1040 {lab=ref_mid}
N 240 1100 240 1120 {lab=VSS}
N 240 1120 280 1120 {lab=VSS}
N 240 1510 240 1540 {lab=ref_low}
N 240 1600 240 1620 {lab=VSS}
N 240 1620 280 1620 {lab=VSS}
C {devices/iopin.sym} 260 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 280 1980 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 360 0 0 {name=p4 lab=VCTRL}
C {devices/ipin.sym} 100 20 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 1200 1240 0 0 {name=p7 lab=VLO}
C {devices/opin.sym} 1200 740 0 0 {name=p6 lab=VMID}
C {devices/opin.sym} 1200 240 0 0 {name=p5 lab=VHI}
C {devices/ipin.sym} 100 510 0 0 {name=p8 lab=IB}
C {sky130_stdcells/buf_2.sym} 200 20 0 0 {name=xck VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 320 20 0 1 {name=l1 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 560 160 0 1 {name=MH5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 1 {name=MH3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 360 0 0 {name=MH1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=MH6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MH4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 360 0 1 {name=MH2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 470 0 1 {name=MH0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 470 0 1 {name=l2 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 440 140 0 0 {name=MH7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 240 0 0 {name=MH9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 140 0 0 {name=l3 lab=clk_buf}
C {devices/lab_pin.sym} 320 240 0 0 {name=l4 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 760 140 0 1 {name=MH8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 1 {name=MHa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 790 140 0 1 {name=l5 lab=clk_buf}
C {devices/lab_pin.sym} 880 240 0 1 {name=l6 lab=clk_buf}
C {sky130_stdcells/nand2_1.sym} 1020 240 0 0 {name=xHs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/nand2_1.sym} 1020 360 0 0 {name=xHr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_fd_pr/pfet_01v8.sym} 560 660 0 1 {name=MM5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 760 0 1 {name=MM3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 860 0 0 {name=MM1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 660 0 0 {name=MM6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 760 0 0 {name=MM4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 860 0 1 {name=MM2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 970 0 1 {name=MM0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 970 0 1 {name=l7 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 440 640 0 0 {name=MM7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 740 0 0 {name=MM9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 640 0 0 {name=l8 lab=clk_buf}
C {devices/lab_pin.sym} 320 740 0 0 {name=l9 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 760 640 0 1 {name=MM8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 740 0 1 {name=MMa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 790 640 0 1 {name=l10 lab=clk_buf}
C {devices/lab_pin.sym} 880 740 0 1 {name=l11 lab=clk_buf}
C {sky130_stdcells/nand2_1.sym} 1020 740 0 0 {name=xMs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/nand2_1.sym} 1020 860 0 0 {name=xMr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_fd_pr/pfet_01v8.sym} 560 1160 0 1 {name=ML5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 1260 0 1 {name=ML3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1360 0 0 {name=ML1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 1160 0 0 {name=ML6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1260 0 0 {name=ML4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1360 0 1 {name=ML2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 1470 0 1 {name=ML0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 1470 0 1 {name=l12 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 440 1140 0 0 {name=ML7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 1240 0 0 {name=ML9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 1140 0 0 {name=l13 lab=clk_buf}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l14 lab=clk_buf}
C {sky130_fd_pr/pfet_01v8.sym} 760 1140 0 1 {name=ML8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 1240 0 1 {name=MLa L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 790 1140 0 1 {name=l15 lab=clk_buf}
C {devices/lab_pin.sym} 880 1240 0 1 {name=l16 lab=clk_buf}
C {sky130_stdcells/nand2_1.sym} 1020 1240 0 0 {name=xLs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/nand2_1.sym} 1020 1360 0 0 {name=xLr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_fd_pr/res_high_po.sym} 200 760 0 0 {name=R1 W=1.41 L=42.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1260 0 0 {name=R2 W=1.41 L=42.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1640 0 0 {name=R3 W=1.41 L=74.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1760 0 0 {name=R4 W=1.41 L=74.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 570 0 0 {name=CR1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1070 0 0 {name=CR2 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1570 0 0 {name=CR3 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 540 190 0 0 {name=l17 lab=on_H}
C {devices/lab_wire.sym} 540 290 0 0 {name=l18 lab=x_H}
C {devices/lab_wire.sym} 660 190 0 0 {name=l19 lab=op_H}
C {devices/lab_wire.sym} 660 290 0 0 {name=l20 lab=y_H}
C {devices/lab_wire.sym} 540 390 0 0 {name=l21 lab=tail_H}
C {devices/lab_wire.sym} 1080 360 0 0 {name=l22 lab=qb_H}
C {devices/lab_wire.sym} 540 690 0 0 {name=l23 lab=on_M}
C {devices/lab_wire.sym} 540 790 0 0 {name=l24 lab=x_M}
C {devices/lab_wire.sym} 660 690 0 0 {name=l25 lab=op_M}
C {devices/lab_wire.sym} 660 790 0 0 {name=l26 lab=y_M}
C {devices/lab_wire.sym} 540 890 0 0 {name=l27 lab=tail_M}
C {devices/lab_wire.sym} 700 860 0 0 {name=l28 lab=ref_mid}
C {devices/lab_wire.sym} 1080 860 0 0 {name=l29 lab=qb_M}
C {devices/lab_wire.sym} 540 1190 0 0 {name=l30 lab=on_L}
C {devices/lab_wire.sym} 540 1290 0 0 {name=l31 lab=x_L}
C {devices/lab_wire.sym} 660 1190 0 0 {name=l32 lab=op_L}
C {devices/lab_wire.sym} 660 1290 0 0 {name=l33 lab=y_L}
C {devices/lab_wire.sym} 540 1390 0 0 {name=l34 lab=tail_L}
C {devices/lab_wire.sym} 700 1360 0 0 {name=l35 lab=ref_low}
C {devices/lab_wire.sym} 1080 1360 0 0 {name=l36 lab=qb_L}
C {devices/lab_wire.sym} 200 1670 0 0 {name=l37 lab=ladder}
T {0.2 V a step at the monitor's 20 uA} 20 880 0 0 0.2 0.2 {}
T {1.1, 0.9 and 0.7 V} 20 920 0 0 0.2 0.2 {}
T {MIM holds the taps against kickback} 20 1140 0 0 0.2 0.2 {}
T {each output high when VCTRL is above its threshold} 700 540 0 0 0.2 0.2 {}
T {precharge devices at half width} 760 100 0 0 0.2 0.2 {}
T {lvt inputs at 1 um keep the tail in saturation with the 0.7 V tap} 700 580 0 0 0.2 0.2 {}
T {2 um tail: a decision well inside the 8 ns high phase} 700 620 0 0 0.2 0.2 {}
