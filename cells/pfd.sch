v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 60 40 200 {lab=VDD}
N 40 200 40 460 {lab=VDD}
N 40 460 40 760 {lab=VDD}
N 40 760 40 1020 {lab=VDD}
N 40 1020 40 1300 {lab=VDD}
N 60 300 60 400 {lab=VSS}
N 60 400 60 660 {lab=VSS}
N 60 660 60 960 {lab=VSS}
N 60 960 60 1220 {lab=VSS}
N 60 1220 60 1860 {lab=VSS}
N 60 1860 60 1900 {lab=VSS}
N 40 200 480 200 {lab=VDD}
N 480 200 720 200 {lab=VDD}
N 720 200 740 200 {lab=VDD}
N 740 200 840 200 {lab=VDD}
N 840 200 860 200 {lab=VDD}
N 860 200 940 200 {lab=VDD}
N 940 200 960 200 {lab=VDD}
N 960 200 1140 200 {lab=VDD}
N 60 400 450 400 {lab=VSS}
N 450 400 720 400 {lab=VSS}
N 720 400 740 400 {lab=VSS}
N 740 400 840 400 {lab=VSS}
N 840 400 860 400 {lab=VSS}
N 860 400 940 400 {lab=VSS}
N 940 400 960 400 {lab=VSS}
N 960 400 1140 400 {lab=VSS}
N 40 460 660 460 {lab=VDD}
N 660 460 760 460 {lab=VDD}
N 760 460 840 460 {lab=VDD}
N 840 460 860 460 {lab=VDD}
N 860 460 940 460 {lab=VDD}
N 940 460 960 460 {lab=VDD}
N 960 460 1140 460 {lab=VDD}
N 60 660 670 660 {lab=VSS}
N 670 660 760 660 {lab=VSS}
N 760 660 840 660 {lab=VSS}
N 840 660 860 660 {lab=VSS}
N 860 660 940 660 {lab=VSS}
N 940 660 960 660 {lab=VSS}
N 960 660 1140 660 {lab=VSS}
N 100 300 160 300 {lab=REF}
N 240 300 280 300 {lab=ref_n}
N 360 300 470 300 {lab=ref_clk}
N 470 300 470 310 {lab=ref_clk}
N 470 310 490 310 {lab=ref_clk}
N 480 270 490 270 {lab=VDD}
N 480 200 480 270 {lab=VDD}
N 450 290 490 290 {lab=VSS}
N 450 290 450 400 {lab=VSS}
N 470 330 490 330 {lab=both}
N 610 330 630 330 {lab=reset_b}
N 610 300 650 300 {lab=up_q}
N 650 300 680 300 {lab=up_q}
N 680 250 680 300 {lab=up_q}
N 680 300 680 350 {lab=up_q}
N 720 280 720 300 {lab=u_a}
N 720 300 720 320 {lab=u_a}
N 720 200 720 220 {lab=VDD}
N 720 380 720 400 {lab=VSS}
N 720 250 740 250 {lab=VDD}
N 740 200 740 250 {lab=VDD}
N 720 350 740 350 {lab=VSS}
N 740 350 740 400 {lab=VSS}
N 720 300 800 300 {lab=u_a}
N 800 250 800 300 {lab=u_a}
N 800 300 800 350 {lab=u_a}
N 840 280 840 300 {lab=UP}
N 840 300 840 320 {lab=UP}
N 840 200 840 220 {lab=VDD}
N 840 380 840 400 {lab=VSS}
N 840 250 860 250 {lab=VDD}
N 860 200 860 250 {lab=VDD}
N 840 350 860 350 {lab=VSS}
N 860 350 860 400 {lab=VSS}
N 840 300 900 300 {lab=UP}
N 900 300 960 300 {lab=UP}
N 1000 250 1000 300 {lab=UPB}
N 1000 300 1000 350 {lab=UPB}
N 960 280 960 300 {lab=UP}
N 960 300 960 320 {lab=UP}
N 960 200 960 220 {lab=VDD}
N 960 380 960 400 {lab=VSS}
N 940 250 960 250 {lab=VDD}
N 940 200 940 250 {lab=VDD}
N 940 350 960 350 {lab=VSS}
N 940 350 940 400 {lab=VSS}
N 1000 300 1040 300 {lab=UPB}
N 900 170 900 300 {lab=UP}
N 900 170 1180 170 {lab=UP}
N 650 300 650 440 {lab=up_q}
N 650 440 740 440 {lab=up_q}
N 740 440 740 480 {lab=up_q}
N 720 480 740 480 {lab=up_q}
N 740 480 740 640 {lab=up_q}
N 720 640 740 640 {lab=up_q}
N 720 540 720 560 {lab=u_b}
N 720 560 720 580 {lab=u_b}
N 670 510 680 510 {lab=VSS}
N 670 510 670 660 {lab=VSS}
N 660 610 680 610 {lab=VDD}
N 660 460 660 610 {lab=VDD}
N 720 510 760 510 {lab=VDD}
N 760 460 760 510 {lab=VDD}
N 720 610 760 610 {lab=VSS}
N 760 610 760 660 {lab=VSS}
N 720 560 800 560 {lab=u_b}
N 800 510 800 560 {lab=u_b}
N 800 560 800 610 {lab=u_b}
N 840 540 840 560 {lab=UPB}
N 840 560 840 580 {lab=UPB}
N 840 460 840 480 {lab=VDD}
N 840 640 840 660 {lab=VSS}
N 840 510 860 510 {lab=VDD}
N 860 460 860 510 {lab=VDD}
N 840 610 860 610 {lab=VSS}
N 860 610 860 660 {lab=VSS}
N 840 560 900 560 {lab=UPB}
N 900 560 960 560 {lab=UPB}
N 1000 510 1000 560 {lab=UP}
N 1000 560 1000 610 {lab=UP}
N 960 540 960 560 {lab=UPB}
N 960 560 960 580 {lab=UPB}
N 960 460 960 480 {lab=VDD}
N 960 640 960 660 {lab=VSS}
N 940 510 960 510 {lab=VDD}
N 940 460 940 510 {lab=VDD}
N 940 610 960 610 {lab=VSS}
N 940 610 940 660 {lab=VSS}
N 1000 560 1040 560 {lab=UP}
N 900 560 900 690 {lab=UPB}
N 900 690 1180 690 {lab=UPB}
N 40 1020 480 1020 {lab=VDD}
N 480 1020 720 1020 {lab=VDD}
N 720 1020 740 1020 {lab=VDD}
N 740 1020 840 1020 {lab=VDD}
N 840 1020 860 1020 {lab=VDD}
N 860 1020 940 1020 {lab=VDD}
N 940 1020 960 1020 {lab=VDD}
N 960 1020 1140 1020 {lab=VDD}
N 60 1220 450 1220 {lab=VSS}
N 450 1220 720 1220 {lab=VSS}
N 720 1220 740 1220 {lab=VSS}
N 740 1220 840 1220 {lab=VSS}
N 840 1220 860 1220 {lab=VSS}
N 860 1220 940 1220 {lab=VSS}
N 940 1220 960 1220 {lab=VSS}
N 960 1220 1140 1220 {lab=VSS}
N 40 760 660 760 {lab=VDD}
N 660 760 760 760 {lab=VDD}
N 760 760 840 760 {lab=VDD}
N 840 760 860 760 {lab=VDD}
N 860 760 940 760 {lab=VDD}
N 940 760 960 760 {lab=VDD}
N 960 760 1140 760 {lab=VDD}
N 60 960 670 960 {lab=VSS}
N 670 960 760 960 {lab=VSS}
N 760 960 840 960 {lab=VSS}
N 840 960 860 960 {lab=VSS}
N 860 960 940 960 {lab=VSS}
N 940 960 960 960 {lab=VSS}
N 960 960 1140 960 {lab=VSS}
N 100 1120 160 1120 {lab=FB}
N 240 1120 280 1120 {lab=fb_n}
N 360 1120 470 1120 {lab=fb_clk}
N 470 1120 470 1130 {lab=fb_clk}
N 470 1130 490 1130 {lab=fb_clk}
N 480 1090 490 1090 {lab=VDD}
N 480 1020 480 1090 {lab=VDD}
N 450 1110 490 1110 {lab=VSS}
N 450 1110 450 1220 {lab=VSS}
N 470 1150 490 1150 {lab=both}
N 610 1150 630 1150 {lab=reset_b}
N 610 1120 650 1120 {lab=dn_q}
N 650 1120 680 1120 {lab=dn_q}
N 680 1070 680 1120 {lab=dn_q}
N 680 1120 680 1170 {lab=dn_q}
N 720 1100 720 1120 {lab=d_a}
N 720 1120 720 1140 {lab=d_a}
N 720 1020 720 1040 {lab=VDD}
N 720 1200 720 1220 {lab=VSS}
N 720 1070 740 1070 {lab=VDD}
N 740 1020 740 1070 {lab=VDD}
N 720 1170 740 1170 {lab=VSS}
N 740 1170 740 1220 {lab=VSS}
N 720 1120 800 1120 {lab=d_a}
N 800 1070 800 1120 {lab=d_a}
N 800 1120 800 1170 {lab=d_a}
N 840 1100 840 1120 {lab=DN}
N 840 1120 840 1140 {lab=DN}
N 840 1020 840 1040 {lab=VDD}
N 840 1200 840 1220 {lab=VSS}
N 840 1070 860 1070 {lab=VDD}
N 860 1020 860 1070 {lab=VDD}
N 840 1170 860 1170 {lab=VSS}
N 860 1170 860 1220 {lab=VSS}
N 840 1120 900 1120 {lab=DN}
N 900 1120 960 1120 {lab=DN}
N 1000 1070 1000 1120 {lab=DNB}
N 1000 1120 1000 1170 {lab=DNB}
N 960 1100 960 1120 {lab=DN}
N 960 1120 960 1140 {lab=DN}
N 960 1020 960 1040 {lab=VDD}
N 960 1200 960 1220 {lab=VSS}
N 940 1070 960 1070 {lab=VDD}
N 940 1020 940 1070 {lab=VDD}
N 940 1170 960 1170 {lab=VSS}
N 940 1170 940 1220 {lab=VSS}
N 1000 1120 1040 1120 {lab=DNB}
N 900 1120 900 1250 {lab=DN}
N 900 1250 1180 1250 {lab=DN}
N 650 740 650 1120 {lab=dn_q}
N 650 740 740 740 {lab=dn_q}
N 740 740 740 780 {lab=dn_q}
N 720 780 740 780 {lab=dn_q}
N 740 780 740 940 {lab=dn_q}
N 720 940 740 940 {lab=dn_q}
N 720 840 720 860 {lab=d_b}
N 720 860 720 880 {lab=d_b}
N 670 810 680 810 {lab=VSS}
N 670 810 670 960 {lab=VSS}
N 660 910 680 910 {lab=VDD}
N 660 760 660 910 {lab=VDD}
N 720 810 760 810 {lab=VDD}
N 760 760 760 810 {lab=VDD}
N 720 910 760 910 {lab=VSS}
N 760 910 760 960 {lab=VSS}
N 720 860 800 860 {lab=d_b}
N 800 810 800 860 {lab=d_b}
N 800 860 800 910 {lab=d_b}
N 840 840 840 860 {lab=DNB}
N 840 860 840 880 {lab=DNB}
N 840 760 840 780 {lab=VDD}
N 840 940 840 960 {lab=VSS}
N 840 810 860 810 {lab=VDD}
N 860 760 860 810 {lab=VDD}
N 840 910 860 910 {lab=VSS}
N 860 910 860 960 {lab=VSS}
N 840 860 900 860 {lab=DNB}
N 900 860 960 860 {lab=DNB}
N 1000 810 1000 860 {lab=DN}
N 1000 860 1000 910 {lab=DN}
N 960 840 960 860 {lab=DNB}
N 960 860 960 880 {lab=DNB}
N 960 760 960 780 {lab=VDD}
N 960 940 960 960 {lab=VSS}
N 940 810 960 810 {lab=VDD}
N 940 760 940 810 {lab=VDD}
N 940 910 960 910 {lab=VSS}
N 940 910 940 960 {lab=VSS}
N 1000 860 1040 860 {lab=DN}
N 900 730 900 860 {lab=DNB}
N 900 730 1180 730 {lab=DNB}
N 1300 620 1320 620 {lab=UP}
N 1320 620 1320 650 {lab=UP}
N 1320 650 1340 650 {lab=UP}
N 1300 700 1320 700 {lab=DN}
N 1320 690 1320 700 {lab=DN}
N 1320 690 1340 690 {lab=DN}
N 1460 670 1480 670 {lab=both_n}
N 1480 650 1480 670 {lab=both_n}
N 1480 650 1500 650 {lab=both_n}
N 1600 670 1620 670 {lab=both}
N 1600 620 1600 670 {lab=both}
N 1700 670 1760 670 {lab=reset_b}
N 40 1300 320 1300 {lab=VDD}
N 320 1300 350 1300 {lab=VDD}
N 350 1300 440 1300 {lab=VDD}
N 440 1300 470 1300 {lab=VDD}
N 470 1300 620 1300 {lab=VDD}
N 620 1300 640 1300 {lab=VDD}
N 640 1300 760 1300 {lab=VDD}
N 760 1300 790 1300 {lab=VDD}
N 790 1300 1020 1300 {lab=VDD}
N 1020 1300 1040 1300 {lab=VDD}
N 1040 1300 1140 1300 {lab=VDD}
N 1140 1300 1160 1300 {lab=VDD}
N 1160 1300 2480 1300 {lab=VDD}
N 60 1860 320 1860 {lab=VSS}
N 320 1860 350 1860 {lab=VSS}
N 350 1860 440 1860 {lab=VSS}
N 440 1860 470 1860 {lab=VSS}
N 470 1860 620 1860 {lab=VSS}
N 620 1860 640 1860 {lab=VSS}
N 640 1860 760 1860 {lab=VSS}
N 760 1860 790 1860 {lab=VSS}
N 790 1860 860 1860 {lab=VSS}
N 860 1860 1020 1860 {lab=VSS}
N 1020 1860 1040 1860 {lab=VSS}
N 1040 1860 1140 1860 {lab=VSS}
N 1140 1860 1160 1860 {lab=VSS}
N 1160 1860 1250 1860 {lab=VSS}
N 1250 1860 2480 1860 {lab=VSS}
N 260 1380 280 1380 {lab=UP}
N 320 1380 350 1380 {lab=VDD}
N 350 1300 350 1380 {lab=VDD}
N 380 1380 400 1380 {lab=DNB}
N 440 1380 470 1380 {lab=VDD}
N 470 1300 470 1380 {lab=VDD}
N 260 1480 280 1480 {lab=UPB}
N 320 1480 350 1480 {lab=VDD}
N 350 1300 350 1380 {lab=VDD}
N 350 1380 350 1480 {lab=VDD}
N 380 1480 400 1480 {lab=DN}
N 440 1480 470 1480 {lab=VDD}
N 470 1300 470 1380 {lab=VDD}
N 470 1380 470 1480 {lab=VDD}
N 320 1300 320 1350 {lab=VDD}
N 440 1300 440 1350 {lab=VDD}
N 320 1410 320 1430 {lab=x3}
N 320 1430 440 1430 {lab=x3}
N 440 1410 440 1430 {lab=x3}
N 320 1430 320 1450 {lab=x3}
N 440 1430 440 1450 {lab=x3}
N 320 1510 320 1540 {lab=diff_b}
N 320 1540 440 1540 {lab=diff_b}
N 440 1510 440 1540 {lab=diff_b}
N 260 1610 280 1610 {lab=UP}
N 320 1610 350 1610 {lab=VSS}
N 350 1610 350 1710 {lab=VSS}
N 350 1710 350 1860 {lab=VSS}
N 260 1710 280 1710 {lab=DNB}
N 320 1710 350 1710 {lab=VSS}
N 350 1710 350 1860 {lab=VSS}
N 380 1610 400 1610 {lab=DN}
N 440 1610 470 1610 {lab=VSS}
N 470 1610 470 1710 {lab=VSS}
N 470 1710 470 1860 {lab=VSS}
N 380 1710 400 1710 {lab=UPB}
N 440 1710 470 1710 {lab=VSS}
N 470 1710 470 1860 {lab=VSS}
N 320 1540 320 1580 {lab=diff_b}
N 440 1540 440 1580 {lab=diff_b}
N 320 1640 320 1680 {lab=x1}
N 440 1640 440 1680 {lab=x2}
N 320 1740 320 1860 {lab=VSS}
N 440 1740 440 1860 {lab=VSS}
N 440 1540 560 1540 {lab=diff_b}
N 560 1540 560 1580 {lab=diff_b}
N 580 1530 580 1580 {lab=diff_b}
N 580 1580 580 1630 {lab=diff_b}
N 620 1560 620 1580 {lab=diff}
N 620 1580 620 1600 {lab=diff}
N 620 1300 620 1500 {lab=VDD}
N 620 1660 620 1860 {lab=VSS}
N 620 1530 640 1530 {lab=VDD}
N 640 1300 640 1530 {lab=VDD}
N 620 1630 640 1630 {lab=VSS}
N 640 1630 640 1860 {lab=VSS}
N 560 1580 580 1580 {lab=diff_b}
N 620 1580 700 1580 {lab=diff}
N 700 1500 700 1580 {lab=diff}
N 700 1500 720 1500 {lab=diff}
N 760 1300 760 1470 {lab=VDD}
N 760 1500 790 1500 {lab=VDD}
N 790 1300 790 1500 {lab=VDD}
N 760 1730 760 1860 {lab=VSS}
N 760 1700 790 1700 {lab=VSS}
N 790 1700 790 1860 {lab=VSS}
N 760 1530 760 1600 {lab=ramp}
N 760 1600 760 1670 {lab=ramp}
N 100 1700 160 1700 {lab=IB}
N 160 1700 160 1800 {lab=IB}
N 160 1800 700 1800 {lab=IB}
N 700 1700 700 1800 {lab=IB}
N 700 1700 720 1700 {lab=IB}
N 760 1600 860 1600 {lab=ramp}
N 860 1600 860 1650 {lab=ramp}
N 860 1710 860 1860 {lab=VSS}
N 860 1600 960 1600 {lab=ramp}
N 960 1580 960 1600 {lab=ramp}
N 960 1580 980 1580 {lab=ramp}
N 980 1530 980 1580 {lab=ramp}
N 980 1580 980 1630 {lab=ramp}
N 1020 1560 1020 1580 {lab=late}
N 1020 1580 1020 1600 {lab=late}
N 1020 1300 1020 1500 {lab=VDD}
N 1020 1660 1020 1860 {lab=VSS}
N 1020 1530 1040 1530 {lab=VDD}
N 1040 1300 1040 1530 {lab=VDD}
N 1020 1630 1040 1630 {lab=VSS}
N 1040 1630 1040 1860 {lab=VSS}
N 1020 1580 1100 1580 {lab=late}
N 1100 1530 1100 1580 {lab=late}
N 1100 1580 1100 1630 {lab=late}
N 1140 1560 1140 1580 {lab=set_b}
N 1140 1580 1140 1600 {lab=set_b}
N 1140 1300 1140 1500 {lab=VDD}
N 1140 1660 1140 1860 {lab=VSS}
N 1140 1530 1160 1530 {lab=VDD}
N 1160 1300 1160 1530 {lab=VDD}
N 1140 1630 1160 1630 {lab=VSS}
N 1160 1630 1160 1860 {lab=VSS}
N 1140 1580 1280 1580 {lab=set_b}
N 1280 1560 1280 1580 {lab=set_b}
N 1280 1560 1310 1560 {lab=set_b}
N 1250 1540 1310 1540 {lab=VSS}
N 1250 1540 1250 1860 {lab=VSS}
N 100 1820 1230 1820 {lab=CLK62}
N 1230 1520 1230 1820 {lab=CLK62}
N 1230 1520 1310 1520 {lab=CLK62}
N 1230 1820 1560 1820 {lab=CLK62}
N 1560 1530 1560 1820 {lab=CLK62}
N 1560 1530 1610 1530 {lab=CLK62}
N 1490 1520 1540 1520 {lab=seen}
N 1540 1520 1540 1550 {lab=seen}
N 1540 1550 1610 1550 {lab=seen}
N 1790 1530 1900 1530 {lab=LOCK_WIN}
C {devices/iopin.sym} 40 60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 1900 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 100 300 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} 100 1120 0 0 {name=p6 lab=FB}
C {devices/ipin.sym} 100 1820 0 0 {name=p10 lab=CLK62}
C {devices/opin.sym} 1180 170 0 0 {name=p4 lab=UP}
C {devices/opin.sym} 1180 690 0 0 {name=p5 lab=UPB}
C {devices/opin.sym} 1180 1250 0 0 {name=p7 lab=DN}
C {devices/opin.sym} 1180 730 0 0 {name=p8 lab=DNB}
C {devices/opin.sym} 1900 1530 0 0 {name=p11 lab=LOCK_WIN}
C {devices/ipin.sym} 100 1700 0 0 {name=p9 lab=IB}
C {sky130_stdcells/inv_2.sym} 200 300 0 0 {name=xri1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/inv_4.sym} 320 300 0 0 {name=xri2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {pfd_flop.sym} 550 300 0 0 {name=xup}
C {devices/lab_pin.sym} 470 330 0 0 {name=l1 lab=both}
C {devices/lab_pin.sym} 630 330 0 1 {name=l2 lab=reset_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=MBu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 350 0 0 {name=MAu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 250 0 0 {name=MDu L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 350 0 0 {name=MCu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 250 0 1 {name=MKu L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 350 0 1 {name=MJu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l3 lab=UPB}
C {sky130_fd_pr/pfet_01v8.sym} 700 510 0 0 {name=MFu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 610 0 0 {name=MEu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 510 0 0 {name=MHu L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 610 0 0 {name=MGu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 510 0 1 {name=MMu L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 610 0 1 {name=MLu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 560 0 0 {name=l4 lab=UP}
C {sky130_stdcells/inv_2.sym} 200 1120 0 0 {name=xfi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/inv_4.sym} 320 1120 0 0 {name=xfi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {pfd_flop.sym} 550 1120 0 0 {name=xdn}
C {devices/lab_pin.sym} 470 1150 0 0 {name=l5 lab=both}
C {devices/lab_pin.sym} 630 1150 0 1 {name=l6 lab=reset_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 1070 0 0 {name=MBd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1170 0 0 {name=MAd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 1070 0 0 {name=MDd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 1170 0 0 {name=MCd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 1070 0 1 {name=MKd L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 1170 0 1 {name=MJd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1120 0 0 {name=l7 lab=DNB}
C {sky130_fd_pr/pfet_01v8.sym} 700 810 0 0 {name=MFd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 910 0 0 {name=MEd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 810 0 0 {name=MHd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 910 0 0 {name=MGd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 810 0 1 {name=MMd L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 910 0 1 {name=MLd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 860 0 0 {name=l8 lab=DN}
C {devices/lab_pin.sym} 1300 620 0 0 {name=l9 lab=UP}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l10 lab=DN}
C {sky130_stdcells/nand2_1.sym} 1400 670 0 0 {name=xrn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/nand2_1.sym} 1560 670 0 0 {name=xrd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l41 lab=ref_seen}
C {sky130_stdcells/inv_1.sym} 1660 670 0 0 {name=xrd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 1600 620 0 0 {name=l11 lab=both}
C {devices/lab_pin.sym} 1760 670 0 1 {name=l12 lab=reset_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 1380 0 0 {name=MX5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1380 0 0 {name=l13 lab=UP}
C {sky130_fd_pr/pfet_01v8.sym} 420 1380 0 0 {name=MX6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1380 0 0 {name=l14 lab=DNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 1480 0 0 {name=MX7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1480 0 0 {name=l15 lab=UPB}
C {sky130_fd_pr/pfet_01v8.sym} 420 1480 0 0 {name=MX8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l16 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 300 1610 0 0 {name=MX1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1610 0 0 {name=l17 lab=UP}
C {sky130_fd_pr/nfet_01v8.sym} 300 1710 0 0 {name=MX2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1710 0 0 {name=l18 lab=DNB}
C {sky130_fd_pr/nfet_01v8.sym} 420 1610 0 0 {name=MX3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1610 0 0 {name=l19 lab=DN}
C {sky130_fd_pr/nfet_01v8.sym} 420 1710 0 0 {name=MX4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1710 0 0 {name=l20 lab=UPB}
C {sky130_fd_pr/pfet_01v8.sym} 600 1530 0 0 {name=MX10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1630 0 0 {name=MX9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 1500 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1700 0 0 {name=MR2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 1680 0 0 {name=CR W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1530 0 0 {name=MR4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1630 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1530 0 0 {name=MR6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1630 0 0 {name=MR5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/dfstp_1.sym} 1400 1540 0 0 {name=xls VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {sky130_stdcells/dfxtp_1.sym} 1700 1540 0 0 {name=xlw VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_wire.sym} 240 300 0 0 {name=l21 lab=ref_n}
C {devices/lab_wire.sym} 360 300 0 0 {name=l22 lab=ref_clk}
C {devices/lab_wire.sym} 610 300 0 0 {name=l23 lab=up_q}
C {devices/lab_wire.sym} 720 280 0 0 {name=l24 lab=u_a}
C {devices/lab_wire.sym} 720 540 0 0 {name=l25 lab=u_b}
C {devices/lab_wire.sym} 240 1120 0 0 {name=l26 lab=fb_n}
C {devices/lab_wire.sym} 360 1120 0 0 {name=l27 lab=fb_clk}
C {devices/lab_wire.sym} 610 1120 0 0 {name=l28 lab=dn_q}
C {devices/lab_wire.sym} 720 1100 0 0 {name=l29 lab=d_a}
C {devices/lab_wire.sym} 720 840 0 0 {name=l30 lab=d_b}
C {devices/lab_wire.sym} 1460 670 0 0 {name=l31 lab=both_n}
C {devices/lab_wire.sym} 320 1410 0 0 {name=l32 lab=x3}
C {devices/lab_wire.sym} 320 1510 0 0 {name=l33 lab=diff_b}
C {devices/lab_wire.sym} 320 1640 0 0 {name=l34 lab=x1}
C {devices/lab_wire.sym} 440 1640 0 0 {name=l35 lab=x2}
C {devices/lab_wire.sym} 620 1560 0 0 {name=l36 lab=diff}
C {devices/lab_wire.sym} 760 1530 0 0 {name=l37 lab=ramp}
C {devices/lab_wire.sym} 1020 1560 0 0 {name=l38 lab=late}
C {devices/lab_wire.sym} 1140 1560 0 0 {name=l39 lab=set_b}
C {devices/lab_wire.sym} 1490 1520 0 0 {name=l40 lab=seen}
T {same chain and load on REF and FB, cells of four and two widths for matching} 160 360 0 0 0.2 0.2 {}
T {outputs cross mid-rail: two inverters against pass gate and inverter} 620 160 0 0 0.2 0.2 {}
T {cross pair at a fifth of the drive} 920 420 0 0 0.2 0.2 {}
T {1/2 um then 2/4 um: fan-out of two into the pump's switch gates} 620 440 0 0 0.2 0.2 {}
T {two gates of delay avoid the dead zone; R clears the arming nodes a gate ahead of RB} 1340 740 0 0 0.2 0.2 {}
T {UP XOR DN at 0.84/1 um, equal load on all four outputs} 240 1900 0 0 0.2 0.2 {}
T {twice the pump's IB diode, 40 uA} 600 1760 0 0 0.2 0.2 {}
T {with the node's own 8 fF, about 0.5 ns to the trip point} 820 1740 0 0 0.2 0.2 {}
T {small first stage barely loads the ramp, trips near mid-rail} 940 1420 0 0 0.2 0.2 {}
T {asynchronous set holds over the clearing edge} 1320 1460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2200 120 0 0 {name=xwr1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2160 120 0 0 {name=l42 lab=REF}
C {devices/lab_pin.sym} 2240 120 0 1 {name=l43 lab=ref_inv1}
C {sky130_stdcells/inv_1.sym} 2360 120 0 0 {name=xwr2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l44 lab=ref_inv1}
C {devices/lab_pin.sym} 2400 120 0 1 {name=l45 lab=ref_buf2}
C {sky130_stdcells/inv_1.sym} 2520 120 0 0 {name=xwr3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2480 120 0 0 {name=l46 lab=ref_buf2}
C {devices/lab_pin.sym} 2560 120 0 1 {name=l47 lab=ref_inv3}
C {sky130_stdcells/inv_1.sym} 2680 120 0 0 {name=xwr4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2640 120 0 0 {name=l48 lab=ref_inv3}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l49 lab=ref_buf4}
C {sky130_stdcells/inv_1.sym} 2200 260 0 0 {name=xwf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2160 260 0 0 {name=l50 lab=FB}
C {devices/lab_pin.sym} 2240 260 0 1 {name=l51 lab=fb_inv1}
C {sky130_stdcells/inv_2.sym} 2360 260 0 0 {name=xwf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l52 lab=fb_inv1}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l53 lab=fb_watch}
T {inv_1 on REF and on FB alike, so the matched pins see equal loads} 2140 30 0 0 0.2 0.2 {}
T {inv_2: the four watch flops' clocks, about 30 fF} 2140 300 0 0 0.2 0.2 {}
C {pfd_flop.sym} 2240 420 0 0 {name=xlow1}
C {devices/lab_pin.sym} 2180 390 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 2180 410 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2180 430 0 0 {name=l56 lab=fb_watch}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l57 lab=ref_buf2}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l58 lab=ref_inv3}
C {devices/lab_pin.sym} 2300 420 0 1 {name=l59 lab=low_q1}
C {sky130_stdcells/nand2_1.sym} 2440 520 0 0 {name=xlowr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l60 lab=low_q1}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l61 lab=ref_inv1}
C {devices/lab_pin.sym} 2500 520 0 1 {name=l62 lab=low_r2}
C {pfd_flop.sym} 2640 420 0 0 {name=xlow2}
C {devices/lab_pin.sym} 2580 390 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2580 410 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2580 430 0 0 {name=l65 lab=fb_watch}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l66 lab=low_r2}
C {devices/lab_pin.sym} 2700 450 0 1 {name=l67 lab=ref_inv3}
C {devices/lab_pin.sym} 2700 420 0 1 {name=l68 lab=low_q2}
C {pfd_flop.sym} 2240 640 0 0 {name=xhigh1}
C {devices/lab_pin.sym} 2180 610 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2180 630 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2180 650 0 0 {name=l71 lab=fb_watch}
C {devices/lab_pin.sym} 2180 670 0 0 {name=l72 lab=ref_inv3}
C {devices/lab_pin.sym} 2300 670 0 1 {name=l73 lab=ref_buf4}
C {devices/lab_pin.sym} 2300 640 0 1 {name=l74 lab=high_q1}
C {sky130_stdcells/nand2_1.sym} 2440 740 0 0 {name=xhighr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2380 720 0 0 {name=l75 lab=high_q1}
C {devices/lab_pin.sym} 2380 760 0 0 {name=l76 lab=ref_buf2}
C {devices/lab_pin.sym} 2500 740 0 1 {name=l77 lab=high_r2}
C {pfd_flop.sym} 2640 640 0 0 {name=xhigh2}
C {devices/lab_pin.sym} 2580 610 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2580 630 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2580 650 0 0 {name=l80 lab=fb_watch}
C {devices/lab_pin.sym} 2580 670 0 0 {name=l81 lab=high_r2}
C {devices/lab_pin.sym} 2700 670 0 1 {name=l82 lab=ref_buf4}
C {devices/lab_pin.sym} 2700 640 0 1 {name=l83 lab=high_q2}
C {sky130_stdcells/nor2_1.sym} 2880 540 0 0 {name=xclear VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 2820 520 0 0 {name=l84 lab=low_q2}
C {devices/lab_pin.sym} 2820 560 0 0 {name=l85 lab=high_q2}
C {devices/lab_pin.sym} 2940 540 0 1 {name=l86 lab=chains_clear}
T {Each REF level clears one chain, with R a gate ahead of RB as in the detector.} 2140 800 0 0 0.2 0.2 {}
T {A second stage arms only after its first has fired, so it fires on a second FB edge} 2140 830 0 0 0.2 0.2 {}
T {within one REF level. That takes an FB period under 4 ns, so only a stopped REF does it.} 2140 860 0 0 0.2 0.2 {}
T {ref_seen low holds both flops in reset, so the pump idles and the filter holds VCTRL} 1340 780 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 3100 640 0 0 {name=xrelease VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 3040 620 0 0 {name=l87 lab=chains_clear}
C {devices/lab_pin.sym} 3040 660 0 0 {name=l88 lab=ref_inv3}
C {devices/lab_pin.sym} 3160 640 0 1 {name=l89 lab=release_b}
C {sky130_stdcells/nand2_1.sym} 3300 480 0 0 {name=xlatch1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 3240 460 0 0 {name=l90 lab=chains_clear}
C {devices/lab_pin.sym} 3240 500 0 0 {name=l91 lab=ref_seen}
C {devices/lab_pin.sym} 3360 480 0 1 {name=l92 lab=watch_hold}
C {sky130_stdcells/nand2_1.sym} 3300 620 0 0 {name=xlatch2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=hd_}
C {devices/lab_pin.sym} 3240 600 0 0 {name=l93 lab=watch_hold}
C {devices/lab_pin.sym} 3240 640 0 0 {name=l94 lab=release_b}
C {devices/lab_pin.sym} 3360 620 0 1 {name=l95 lab=ref_seen}
T {hold latch} 3040 400 0 0 0.2 0.2 {}
T {The latch lets go only while REF is low, half a period from its next rising edge, so the} 2800 900 0 0 0.2 0.2 {}
T {detector restarts idle and reads the phase the short way. REF low at power-up clears it.} 2800 930 0 0 0.2 0.2 {}
T {FB edges while REF is low} 2180 350 0 0 0.2 0.2 {}
T {FB edges while REF is high} 2180 570 0 0 0.2 0.2 {}
