v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_select.sch: trim code multiplexer and sequencer supply header} -400 -560 0 0 0.5 0.5 {}
T {TRIM follows SEARCH while TEST is high and FUSE otherwise. The sequencer runs from VTEST, which the
header feeds only in test mode, so its leakage is absent in normal use and power-down.} -400 -510 0 0 0.3 0.3 {}
T {test inverter} -120 -420 0 0 0.25 0.25 {}
T {drives ten gates and the header} 70 -240 0 0 0.2 0.2 {}
T {sequencer supply header} 240 -420 0 0 0.25 0.25 {}
T {thick oxide leaks about two decades less than thin when off;
wide for a small drop at the sequencer current at slow_cold} 240 -140 0 0 0.2 0.2 {}
T {VTEST decoupling beside the sequencer's decap cells, for the charge of the counter's largest carry.
Thin-oxide NMOS in inversion, 6.2 pF each at slow_cold, so 25 pF in 2048 um2 with no MIM.
Channels of 4 um keep the inversion layer's RC near 0.1 ns. The gates leak only in test mode.} 240 -20 0 0 0.2 0.2 {}
T {bit 0: TEST ? SEARCH0 : FUSE0} 620 -420 0 0 0.25 0.25 {}
T {TEST low opens this stack, so a floating SEARCH draws no current} 620 -20 0 0 0.2 0.2 {}
T {bit 1: TEST ? SEARCH1 : FUSE1} 620 40 0 0 0.25 0.25 {}
T {TEST low opens this stack, so a floating SEARCH draws no current} 620 440 0 0 0.2 0.2 {}
T {bit 2: TEST ? SEARCH2 : FUSE2} 620 500 0 0 0.25 0.25 {}
T {TEST low opens this stack, so a floating SEARCH draws no current} 620 900 0 0 0.2 0.2 {}
T {bit 3: TEST ? SEARCH3 : FUSE3} 620 960 0 0 0.25 0.25 {}
T {TEST low opens this stack, so a floating SEARCH draws no current} 620 1360 0 0 0.2 0.2 {}
T {bit 4: TEST ? SEARCH4 : FUSE4} 620 1420 0 0 0.25 0.25 {}
T {TEST low opens this stack, so a floating SEARCH draws no current} 620 1820 0 0 0.2 0.2 {}
N -80 -360 -20 -360 {lab=VDD}
N -20 -360 300 -360 {lab=VDD}
N -20 -360 -20 -330 {lab=VDD}
N -20 -330 -20 -300 {lab=VDD}
N -20 -200 -20 -170 {lab=VSS}
N -20 -170 -20 -140 {lab=VSS}
N -80 -140 -20 -140 {lab=VSS}
N -60 -300 -80 -300 {lab=TEST}
N -80 -300 -80 -250 {lab=TEST}
N -80 -250 -80 -200 {lab=TEST}
N -80 -200 -60 -200 {lab=TEST}
N -80 -250 -100 -250 {lab=TEST}
N -20 -270 -20 -250 {lab=test_b}
N -20 -250 -20 -230 {lab=test_b}
N -20 -250 120 -250 {lab=test_b}
N 120 -250 260 -250 {lab=test_b}
N 300 -360 300 -280 {lab=VDD}
N 300 -280 300 -250 {lab=VDD}
N 300 -220 300 -180 {lab=VTEST}
N 300 -180 380 -180 {lab=VTEST}
N 620 -360 780 -360 {lab=VDD}
N 780 -360 960 -360 {lab=VDD}
N 960 -360 1320 -360 {lab=VDD}
N 1320 -360 1500 -360 {lab=VDD}
N 1500 -360 1780 -360 {lab=VDD}
N 1780 -360 1960 -360 {lab=VDD}
N 620 -40 780 -40 {lab=VSS}
N 780 -40 1320 -40 {lab=VSS}
N 1320 -40 1780 -40 {lab=VSS}
N 780 -360 780 -330 {lab=VDD}
N 780 -330 780 -300 {lab=VDD}
N 960 -360 960 -330 {lab=VDD}
N 960 -330 960 -300 {lab=VDD}
N 780 -100 780 -70 {lab=VSS}
N 780 -70 780 -40 {lab=VSS}
N 780 -200 790 -200 {lab=VSS}
N 790 -200 790 -100 {lab=VSS}
N 790 -100 780 -100 {lab=VSS}
N 780 -270 780 -250 {lab=search0_b}
N 780 -250 780 -230 {lab=search0_b}
N 960 -270 960 -250 {lab=search0_b}
N 780 -250 960 -250 {lab=search0_b}
N 780 -170 780 -150 {lab=search0_mid}
N 780 -150 780 -130 {lab=search0_mid}
N 740 -300 720 -300 {lab=SEARCH0}
N 720 -300 720 -250 {lab=SEARCH0}
N 720 -250 720 -200 {lab=SEARCH0}
N 720 -200 740 -200 {lab=SEARCH0}
N 720 -250 700 -250 {lab=SEARCH0}
N 1000 -300 1020 -300 {lab=TEST}
N 740 -100 720 -100 {lab=TEST}
N 960 -250 1020 -250 {lab=search0_b}
N 1320 -360 1320 -330 {lab=VDD}
N 1320 -330 1320 -300 {lab=VDD}
N 1500 -360 1500 -330 {lab=VDD}
N 1500 -330 1500 -300 {lab=VDD}
N 1320 -100 1320 -70 {lab=VSS}
N 1320 -70 1320 -40 {lab=VSS}
N 1320 -200 1330 -200 {lab=VSS}
N 1330 -200 1330 -100 {lab=VSS}
N 1330 -100 1320 -100 {lab=VSS}
N 1320 -270 1320 -250 {lab=fuse0_b}
N 1320 -250 1320 -230 {lab=fuse0_b}
N 1500 -270 1500 -250 {lab=fuse0_b}
N 1320 -250 1500 -250 {lab=fuse0_b}
N 1320 -170 1320 -150 {lab=fuse0_mid}
N 1320 -150 1320 -130 {lab=fuse0_mid}
N 1280 -300 1260 -300 {lab=FUSE0}
N 1260 -300 1260 -250 {lab=FUSE0}
N 1260 -250 1260 -200 {lab=FUSE0}
N 1260 -200 1280 -200 {lab=FUSE0}
N 1260 -250 1240 -250 {lab=FUSE0}
N 1540 -300 1560 -300 {lab=test_b}
N 1280 -100 1260 -100 {lab=test_b}
N 1500 -250 1580 -250 {lab=fuse0_b}
N 1580 -250 1580 -100 {lab=fuse0_b}
N 1580 -100 1640 -100 {lab=fuse0_b}
N 1640 -100 1720 -100 {lab=fuse0_b}
N 1720 -100 1740 -100 {lab=fuse0_b}
N 1780 -360 1780 -330 {lab=VDD}
N 1780 -330 1780 -300 {lab=VDD}
N 1960 -360 1960 -330 {lab=VDD}
N 1960 -330 1960 -300 {lab=VDD}
N 1780 -100 1780 -70 {lab=VSS}
N 1780 -70 1780 -40 {lab=VSS}
N 1780 -200 1790 -200 {lab=VSS}
N 1790 -200 1790 -100 {lab=VSS}
N 1790 -100 1780 -100 {lab=VSS}
N 1780 -270 1780 -250 {lab=TRIM0}
N 1780 -250 1780 -230 {lab=TRIM0}
N 1960 -270 1960 -250 {lab=TRIM0}
N 1780 -250 1960 -250 {lab=TRIM0}
N 1780 -170 1780 -150 {lab=out0_mid}
N 1780 -150 1780 -130 {lab=out0_mid}
N 1740 -300 1720 -300 {lab=search0_b}
N 1720 -300 1720 -250 {lab=search0_b}
N 1720 -250 1720 -200 {lab=search0_b}
N 1720 -200 1740 -200 {lab=search0_b}
N 1720 -250 1700 -250 {lab=search0_b}
N 2000 -300 2020 -300 {lab=fuse0_b}
N 1960 -250 2020 -250 {lab=TRIM0}
N 620 100 780 100 {lab=VDD}
N 780 100 960 100 {lab=VDD}
N 960 100 1320 100 {lab=VDD}
N 1320 100 1500 100 {lab=VDD}
N 1500 100 1780 100 {lab=VDD}
N 1780 100 1960 100 {lab=VDD}
N 620 420 780 420 {lab=VSS}
N 780 420 1320 420 {lab=VSS}
N 1320 420 1780 420 {lab=VSS}
N 780 100 780 130 {lab=VDD}
N 780 130 780 160 {lab=VDD}
N 960 100 960 130 {lab=VDD}
N 960 130 960 160 {lab=VDD}
N 780 360 780 390 {lab=VSS}
N 780 390 780 420 {lab=VSS}
N 780 260 790 260 {lab=VSS}
N 790 260 790 360 {lab=VSS}
N 790 360 780 360 {lab=VSS}
N 780 190 780 210 {lab=search1_b}
N 780 210 780 230 {lab=search1_b}
N 960 190 960 210 {lab=search1_b}
N 780 210 960 210 {lab=search1_b}
N 780 290 780 310 {lab=search1_mid}
N 780 310 780 330 {lab=search1_mid}
N 740 160 720 160 {lab=SEARCH1}
N 720 160 720 210 {lab=SEARCH1}
N 720 210 720 260 {lab=SEARCH1}
N 720 260 740 260 {lab=SEARCH1}
N 720 210 700 210 {lab=SEARCH1}
N 1000 160 1020 160 {lab=TEST}
N 740 360 720 360 {lab=TEST}
N 960 210 1020 210 {lab=search1_b}
N 1320 100 1320 130 {lab=VDD}
N 1320 130 1320 160 {lab=VDD}
N 1500 100 1500 130 {lab=VDD}
N 1500 130 1500 160 {lab=VDD}
N 1320 360 1320 390 {lab=VSS}
N 1320 390 1320 420 {lab=VSS}
N 1320 260 1330 260 {lab=VSS}
N 1330 260 1330 360 {lab=VSS}
N 1330 360 1320 360 {lab=VSS}
N 1320 190 1320 210 {lab=fuse1_b}
N 1320 210 1320 230 {lab=fuse1_b}
N 1500 190 1500 210 {lab=fuse1_b}
N 1320 210 1500 210 {lab=fuse1_b}
N 1320 290 1320 310 {lab=fuse1_mid}
N 1320 310 1320 330 {lab=fuse1_mid}
N 1280 160 1260 160 {lab=FUSE1}
N 1260 160 1260 210 {lab=FUSE1}
N 1260 210 1260 260 {lab=FUSE1}
N 1260 260 1280 260 {lab=FUSE1}
N 1260 210 1240 210 {lab=FUSE1}
N 1540 160 1560 160 {lab=test_b}
N 1280 360 1260 360 {lab=test_b}
N 1500 210 1580 210 {lab=fuse1_b}
N 1580 210 1580 360 {lab=fuse1_b}
N 1580 360 1640 360 {lab=fuse1_b}
N 1640 360 1720 360 {lab=fuse1_b}
N 1720 360 1740 360 {lab=fuse1_b}
N 1780 100 1780 130 {lab=VDD}
N 1780 130 1780 160 {lab=VDD}
N 1960 100 1960 130 {lab=VDD}
N 1960 130 1960 160 {lab=VDD}
N 1780 360 1780 390 {lab=VSS}
N 1780 390 1780 420 {lab=VSS}
N 1780 260 1790 260 {lab=VSS}
N 1790 260 1790 360 {lab=VSS}
N 1790 360 1780 360 {lab=VSS}
N 1780 190 1780 210 {lab=TRIM1}
N 1780 210 1780 230 {lab=TRIM1}
N 1960 190 1960 210 {lab=TRIM1}
N 1780 210 1960 210 {lab=TRIM1}
N 1780 290 1780 310 {lab=out1_mid}
N 1780 310 1780 330 {lab=out1_mid}
N 1740 160 1720 160 {lab=search1_b}
N 1720 160 1720 210 {lab=search1_b}
N 1720 210 1720 260 {lab=search1_b}
N 1720 260 1740 260 {lab=search1_b}
N 1720 210 1700 210 {lab=search1_b}
N 2000 160 2020 160 {lab=fuse1_b}
N 1960 210 2020 210 {lab=TRIM1}
N 620 560 780 560 {lab=VDD}
N 780 560 960 560 {lab=VDD}
N 960 560 1320 560 {lab=VDD}
N 1320 560 1500 560 {lab=VDD}
N 1500 560 1780 560 {lab=VDD}
N 1780 560 1960 560 {lab=VDD}
N 620 880 780 880 {lab=VSS}
N 780 880 1320 880 {lab=VSS}
N 1320 880 1780 880 {lab=VSS}
N 780 560 780 590 {lab=VDD}
N 780 590 780 620 {lab=VDD}
N 960 560 960 590 {lab=VDD}
N 960 590 960 620 {lab=VDD}
N 780 820 780 850 {lab=VSS}
N 780 850 780 880 {lab=VSS}
N 780 720 790 720 {lab=VSS}
N 790 720 790 820 {lab=VSS}
N 790 820 780 820 {lab=VSS}
N 780 650 780 670 {lab=search2_b}
N 780 670 780 690 {lab=search2_b}
N 960 650 960 670 {lab=search2_b}
N 780 670 960 670 {lab=search2_b}
N 780 750 780 770 {lab=search2_mid}
N 780 770 780 790 {lab=search2_mid}
N 740 620 720 620 {lab=SEARCH2}
N 720 620 720 670 {lab=SEARCH2}
N 720 670 720 720 {lab=SEARCH2}
N 720 720 740 720 {lab=SEARCH2}
N 720 670 700 670 {lab=SEARCH2}
N 1000 620 1020 620 {lab=TEST}
N 740 820 720 820 {lab=TEST}
N 960 670 1020 670 {lab=search2_b}
N 1320 560 1320 590 {lab=VDD}
N 1320 590 1320 620 {lab=VDD}
N 1500 560 1500 590 {lab=VDD}
N 1500 590 1500 620 {lab=VDD}
N 1320 820 1320 850 {lab=VSS}
N 1320 850 1320 880 {lab=VSS}
N 1320 720 1330 720 {lab=VSS}
N 1330 720 1330 820 {lab=VSS}
N 1330 820 1320 820 {lab=VSS}
N 1320 650 1320 670 {lab=fuse2_b}
N 1320 670 1320 690 {lab=fuse2_b}
N 1500 650 1500 670 {lab=fuse2_b}
N 1320 670 1500 670 {lab=fuse2_b}
N 1320 750 1320 770 {lab=fuse2_mid}
N 1320 770 1320 790 {lab=fuse2_mid}
N 1280 620 1260 620 {lab=FUSE2}
N 1260 620 1260 670 {lab=FUSE2}
N 1260 670 1260 720 {lab=FUSE2}
N 1260 720 1280 720 {lab=FUSE2}
N 1260 670 1240 670 {lab=FUSE2}
N 1540 620 1560 620 {lab=test_b}
N 1280 820 1260 820 {lab=test_b}
N 1500 670 1580 670 {lab=fuse2_b}
N 1580 670 1580 820 {lab=fuse2_b}
N 1580 820 1640 820 {lab=fuse2_b}
N 1640 820 1720 820 {lab=fuse2_b}
N 1720 820 1740 820 {lab=fuse2_b}
N 1780 560 1780 590 {lab=VDD}
N 1780 590 1780 620 {lab=VDD}
N 1960 560 1960 590 {lab=VDD}
N 1960 590 1960 620 {lab=VDD}
N 1780 820 1780 850 {lab=VSS}
N 1780 850 1780 880 {lab=VSS}
N 1780 720 1790 720 {lab=VSS}
N 1790 720 1790 820 {lab=VSS}
N 1790 820 1780 820 {lab=VSS}
N 1780 650 1780 670 {lab=TRIM2}
N 1780 670 1780 690 {lab=TRIM2}
N 1960 650 1960 670 {lab=TRIM2}
N 1780 670 1960 670 {lab=TRIM2}
N 1780 750 1780 770 {lab=out2_mid}
N 1780 770 1780 790 {lab=out2_mid}
N 1740 620 1720 620 {lab=search2_b}
N 1720 620 1720 670 {lab=search2_b}
N 1720 670 1720 720 {lab=search2_b}
N 1720 720 1740 720 {lab=search2_b}
N 1720 670 1700 670 {lab=search2_b}
N 2000 620 2020 620 {lab=fuse2_b}
N 1960 670 2020 670 {lab=TRIM2}
N 620 1020 780 1020 {lab=VDD}
N 780 1020 960 1020 {lab=VDD}
N 960 1020 1320 1020 {lab=VDD}
N 1320 1020 1500 1020 {lab=VDD}
N 1500 1020 1780 1020 {lab=VDD}
N 1780 1020 1960 1020 {lab=VDD}
N 620 1340 780 1340 {lab=VSS}
N 780 1340 1320 1340 {lab=VSS}
N 1320 1340 1780 1340 {lab=VSS}
N 780 1020 780 1050 {lab=VDD}
N 780 1050 780 1080 {lab=VDD}
N 960 1020 960 1050 {lab=VDD}
N 960 1050 960 1080 {lab=VDD}
N 780 1280 780 1310 {lab=VSS}
N 780 1310 780 1340 {lab=VSS}
N 780 1180 790 1180 {lab=VSS}
N 790 1180 790 1280 {lab=VSS}
N 790 1280 780 1280 {lab=VSS}
N 780 1110 780 1130 {lab=search3_b}
N 780 1130 780 1150 {lab=search3_b}
N 960 1110 960 1130 {lab=search3_b}
N 780 1130 960 1130 {lab=search3_b}
N 780 1210 780 1230 {lab=search3_mid}
N 780 1230 780 1250 {lab=search3_mid}
N 740 1080 720 1080 {lab=SEARCH3}
N 720 1080 720 1130 {lab=SEARCH3}
N 720 1130 720 1180 {lab=SEARCH3}
N 720 1180 740 1180 {lab=SEARCH3}
N 720 1130 700 1130 {lab=SEARCH3}
N 1000 1080 1020 1080 {lab=TEST}
N 740 1280 720 1280 {lab=TEST}
N 960 1130 1020 1130 {lab=search3_b}
N 1320 1020 1320 1050 {lab=VDD}
N 1320 1050 1320 1080 {lab=VDD}
N 1500 1020 1500 1050 {lab=VDD}
N 1500 1050 1500 1080 {lab=VDD}
N 1320 1280 1320 1310 {lab=VSS}
N 1320 1310 1320 1340 {lab=VSS}
N 1320 1180 1330 1180 {lab=VSS}
N 1330 1180 1330 1280 {lab=VSS}
N 1330 1280 1320 1280 {lab=VSS}
N 1320 1110 1320 1130 {lab=fuse3_b}
N 1320 1130 1320 1150 {lab=fuse3_b}
N 1500 1110 1500 1130 {lab=fuse3_b}
N 1320 1130 1500 1130 {lab=fuse3_b}
N 1320 1210 1320 1230 {lab=fuse3_mid}
N 1320 1230 1320 1250 {lab=fuse3_mid}
N 1280 1080 1260 1080 {lab=FUSE3}
N 1260 1080 1260 1130 {lab=FUSE3}
N 1260 1130 1260 1180 {lab=FUSE3}
N 1260 1180 1280 1180 {lab=FUSE3}
N 1260 1130 1240 1130 {lab=FUSE3}
N 1540 1080 1560 1080 {lab=test_b}
N 1280 1280 1260 1280 {lab=test_b}
N 1500 1130 1580 1130 {lab=fuse3_b}
N 1580 1130 1580 1280 {lab=fuse3_b}
N 1580 1280 1640 1280 {lab=fuse3_b}
N 1640 1280 1720 1280 {lab=fuse3_b}
N 1720 1280 1740 1280 {lab=fuse3_b}
N 1780 1020 1780 1050 {lab=VDD}
N 1780 1050 1780 1080 {lab=VDD}
N 1960 1020 1960 1050 {lab=VDD}
N 1960 1050 1960 1080 {lab=VDD}
N 1780 1280 1780 1310 {lab=VSS}
N 1780 1310 1780 1340 {lab=VSS}
N 1780 1180 1790 1180 {lab=VSS}
N 1790 1180 1790 1280 {lab=VSS}
N 1790 1280 1780 1280 {lab=VSS}
N 1780 1110 1780 1130 {lab=TRIM3}
N 1780 1130 1780 1150 {lab=TRIM3}
N 1960 1110 1960 1130 {lab=TRIM3}
N 1780 1130 1960 1130 {lab=TRIM3}
N 1780 1210 1780 1230 {lab=out3_mid}
N 1780 1230 1780 1250 {lab=out3_mid}
N 1740 1080 1720 1080 {lab=search3_b}
N 1720 1080 1720 1130 {lab=search3_b}
N 1720 1130 1720 1180 {lab=search3_b}
N 1720 1180 1740 1180 {lab=search3_b}
N 1720 1130 1700 1130 {lab=search3_b}
N 2000 1080 2020 1080 {lab=fuse3_b}
N 1960 1130 2020 1130 {lab=TRIM3}
N 620 1480 780 1480 {lab=VDD}
N 780 1480 960 1480 {lab=VDD}
N 960 1480 1320 1480 {lab=VDD}
N 1320 1480 1500 1480 {lab=VDD}
N 1500 1480 1780 1480 {lab=VDD}
N 1780 1480 1960 1480 {lab=VDD}
N 620 1800 780 1800 {lab=VSS}
N 780 1800 1320 1800 {lab=VSS}
N 1320 1800 1780 1800 {lab=VSS}
N 780 1480 780 1510 {lab=VDD}
N 780 1510 780 1540 {lab=VDD}
N 960 1480 960 1510 {lab=VDD}
N 960 1510 960 1540 {lab=VDD}
N 780 1740 780 1770 {lab=VSS}
N 780 1770 780 1800 {lab=VSS}
N 780 1640 790 1640 {lab=VSS}
N 790 1640 790 1740 {lab=VSS}
N 790 1740 780 1740 {lab=VSS}
N 780 1570 780 1590 {lab=search4_b}
N 780 1590 780 1610 {lab=search4_b}
N 960 1570 960 1590 {lab=search4_b}
N 780 1590 960 1590 {lab=search4_b}
N 780 1670 780 1690 {lab=search4_mid}
N 780 1690 780 1710 {lab=search4_mid}
N 740 1540 720 1540 {lab=SEARCH4}
N 720 1540 720 1590 {lab=SEARCH4}
N 720 1590 720 1640 {lab=SEARCH4}
N 720 1640 740 1640 {lab=SEARCH4}
N 720 1590 700 1590 {lab=SEARCH4}
N 1000 1540 1020 1540 {lab=TEST}
N 740 1740 720 1740 {lab=TEST}
N 960 1590 1020 1590 {lab=search4_b}
N 1320 1480 1320 1510 {lab=VDD}
N 1320 1510 1320 1540 {lab=VDD}
N 1500 1480 1500 1510 {lab=VDD}
N 1500 1510 1500 1540 {lab=VDD}
N 1320 1740 1320 1770 {lab=VSS}
N 1320 1770 1320 1800 {lab=VSS}
N 1320 1640 1330 1640 {lab=VSS}
N 1330 1640 1330 1740 {lab=VSS}
N 1330 1740 1320 1740 {lab=VSS}
N 1320 1570 1320 1590 {lab=fuse4_b}
N 1320 1590 1320 1610 {lab=fuse4_b}
N 1500 1570 1500 1590 {lab=fuse4_b}
N 1320 1590 1500 1590 {lab=fuse4_b}
N 1320 1670 1320 1690 {lab=fuse4_mid}
N 1320 1690 1320 1710 {lab=fuse4_mid}
N 1280 1540 1260 1540 {lab=FUSE4}
N 1260 1540 1260 1590 {lab=FUSE4}
N 1260 1590 1260 1640 {lab=FUSE4}
N 1260 1640 1280 1640 {lab=FUSE4}
N 1260 1590 1240 1590 {lab=FUSE4}
N 1540 1540 1560 1540 {lab=test_b}
N 1280 1740 1260 1740 {lab=test_b}
N 1500 1590 1580 1590 {lab=fuse4_b}
N 1580 1590 1580 1740 {lab=fuse4_b}
N 1580 1740 1640 1740 {lab=fuse4_b}
N 1640 1740 1720 1740 {lab=fuse4_b}
N 1720 1740 1740 1740 {lab=fuse4_b}
N 1780 1480 1780 1510 {lab=VDD}
N 1780 1510 1780 1540 {lab=VDD}
N 1960 1480 1960 1510 {lab=VDD}
N 1960 1510 1960 1540 {lab=VDD}
N 1780 1740 1780 1770 {lab=VSS}
N 1780 1770 1780 1800 {lab=VSS}
N 1780 1640 1790 1640 {lab=VSS}
N 1790 1640 1790 1740 {lab=VSS}
N 1790 1740 1780 1740 {lab=VSS}
N 1780 1570 1780 1590 {lab=TRIM4}
N 1780 1590 1780 1610 {lab=TRIM4}
N 1960 1570 1960 1590 {lab=TRIM4}
N 1780 1590 1960 1590 {lab=TRIM4}
N 1780 1670 1780 1690 {lab=out4_mid}
N 1780 1690 1780 1710 {lab=out4_mid}
N 1740 1540 1720 1540 {lab=search4_b}
N 1720 1540 1720 1590 {lab=search4_b}
N 1720 1590 1720 1640 {lab=search4_b}
N 1720 1640 1740 1640 {lab=search4_b}
N 1720 1590 1700 1590 {lab=search4_b}
N 2000 1540 2020 1540 {lab=fuse4_b}
N 1960 1590 2020 1590 {lab=TRIM4}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=TEST}
C {devices/ipin.sym} -400 -260 0 0 {name=p4 lab=FUSE0}
C {devices/ipin.sym} -400 -230 0 0 {name=p5 lab=FUSE1}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=FUSE2}
C {devices/ipin.sym} -400 -170 0 0 {name=p7 lab=FUSE3}
C {devices/ipin.sym} -400 -140 0 0 {name=p8 lab=FUSE4}
C {devices/ipin.sym} -400 -100 0 0 {name=p9 lab=SEARCH0}
C {devices/ipin.sym} -400 -70 0 0 {name=p10 lab=SEARCH1}
C {devices/ipin.sym} -400 -40 0 0 {name=p11 lab=SEARCH2}
C {devices/ipin.sym} -400 -10 0 0 {name=p12 lab=SEARCH3}
C {devices/ipin.sym} -400 20 0 0 {name=p13 lab=SEARCH4}
C {devices/iopin.sym} -360 60 0 0 {name=p14 lab=VTEST}
C {devices/opin.sym} -360 100 0 0 {name=p15 lab=TRIM0}
C {devices/opin.sym} -360 130 0 0 {name=p16 lab=TRIM1}
C {devices/opin.sym} -360 160 0 0 {name=p17 lab=TRIM2}
C {devices/opin.sym} -360 190 0 0 {name=p18 lab=TRIM3}
C {devices/opin.sym} -360 220 0 0 {name=p19 lab=TRIM4}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -140 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 -250 0 0 {name=l3 sig_type=std_logic lab=TEST}
C {devices/lab_wire.sym} 120 -250 0 0 {name=l4 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l5 sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 620 -360 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 -150 0 0 {name=l8 sig_type=std_logic lab=search0_mid}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l9 sig_type=std_logic lab=SEARCH0}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l10 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l11 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l12 sig_type=std_logic lab=search0_b}
C {devices/lab_wire.sym} 1320 -150 0 0 {name=l13 sig_type=std_logic lab=fuse0_mid}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l14 sig_type=std_logic lab=FUSE0}
C {devices/lab_pin.sym} 1560 -300 0 1 {name=l15 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l16 sig_type=std_logic lab=test_b}
C {devices/lab_wire.sym} 1640 -100 0 0 {name=l17 sig_type=std_logic lab=fuse0_b}
C {devices/lab_wire.sym} 1780 -150 0 0 {name=l18 sig_type=std_logic lab=out0_mid}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l19 sig_type=std_logic lab=search0_b}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l20 sig_type=std_logic lab=fuse0_b}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l21 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 620 100 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 420 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 310 0 0 {name=l24 sig_type=std_logic lab=search1_mid}
C {devices/lab_pin.sym} 700 210 0 0 {name=l25 sig_type=std_logic lab=SEARCH1}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l26 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 720 360 0 0 {name=l27 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l28 sig_type=std_logic lab=search1_b}
C {devices/lab_wire.sym} 1320 310 0 0 {name=l29 sig_type=std_logic lab=fuse1_mid}
C {devices/lab_pin.sym} 1240 210 0 0 {name=l30 sig_type=std_logic lab=FUSE1}
C {devices/lab_pin.sym} 1560 160 0 1 {name=l31 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} 1260 360 0 0 {name=l32 sig_type=std_logic lab=test_b}
C {devices/lab_wire.sym} 1640 360 0 0 {name=l33 sig_type=std_logic lab=fuse1_b}
C {devices/lab_wire.sym} 1780 310 0 0 {name=l34 sig_type=std_logic lab=out1_mid}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l35 sig_type=std_logic lab=search1_b}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l36 sig_type=std_logic lab=fuse1_b}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l37 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 620 560 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 880 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 770 0 0 {name=l40 sig_type=std_logic lab=search2_mid}
C {devices/lab_pin.sym} 700 670 0 0 {name=l41 sig_type=std_logic lab=SEARCH2}
C {devices/lab_pin.sym} 1020 620 0 1 {name=l42 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 720 820 0 0 {name=l43 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l44 sig_type=std_logic lab=search2_b}
C {devices/lab_wire.sym} 1320 770 0 0 {name=l45 sig_type=std_logic lab=fuse2_mid}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l46 sig_type=std_logic lab=FUSE2}
C {devices/lab_pin.sym} 1560 620 0 1 {name=l47 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} 1260 820 0 0 {name=l48 sig_type=std_logic lab=test_b}
C {devices/lab_wire.sym} 1640 820 0 0 {name=l49 sig_type=std_logic lab=fuse2_b}
C {devices/lab_wire.sym} 1780 770 0 0 {name=l50 sig_type=std_logic lab=out2_mid}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l51 sig_type=std_logic lab=search2_b}
C {devices/lab_pin.sym} 2020 620 0 1 {name=l52 sig_type=std_logic lab=fuse2_b}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l53 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1340 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 1230 0 0 {name=l56 sig_type=std_logic lab=search3_mid}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l57 sig_type=std_logic lab=SEARCH3}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l58 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 720 1280 0 0 {name=l59 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1020 1130 0 1 {name=l60 sig_type=std_logic lab=search3_b}
C {devices/lab_wire.sym} 1320 1230 0 0 {name=l61 sig_type=std_logic lab=fuse3_mid}
C {devices/lab_pin.sym} 1240 1130 0 0 {name=l62 sig_type=std_logic lab=FUSE3}
C {devices/lab_pin.sym} 1560 1080 0 1 {name=l63 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} 1260 1280 0 0 {name=l64 sig_type=std_logic lab=test_b}
C {devices/lab_wire.sym} 1640 1280 0 0 {name=l65 sig_type=std_logic lab=fuse3_b}
C {devices/lab_wire.sym} 1780 1230 0 0 {name=l66 sig_type=std_logic lab=out3_mid}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l67 sig_type=std_logic lab=search3_b}
C {devices/lab_pin.sym} 2020 1080 0 1 {name=l68 sig_type=std_logic lab=fuse3_b}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l69 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 620 1480 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 1690 0 0 {name=l72 sig_type=std_logic lab=search4_mid}
C {devices/lab_pin.sym} 700 1590 0 0 {name=l73 sig_type=std_logic lab=SEARCH4}
C {devices/lab_pin.sym} 1020 1540 0 1 {name=l74 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 720 1740 0 0 {name=l75 sig_type=std_logic lab=TEST}
C {devices/lab_pin.sym} 1020 1590 0 1 {name=l76 sig_type=std_logic lab=search4_b}
C {devices/lab_wire.sym} 1320 1690 0 0 {name=l77 sig_type=std_logic lab=fuse4_mid}
C {devices/lab_pin.sym} 1240 1590 0 0 {name=l78 sig_type=std_logic lab=FUSE4}
C {devices/lab_pin.sym} 1560 1540 0 1 {name=l79 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} 1260 1740 0 0 {name=l80 sig_type=std_logic lab=test_b}
C {devices/lab_wire.sym} 1640 1740 0 0 {name=l81 sig_type=std_logic lab=fuse4_b}
C {devices/lab_wire.sym} 1780 1690 0 0 {name=l82 sig_type=std_logic lab=out4_mid}
C {devices/lab_pin.sym} 1700 1590 0 0 {name=l83 sig_type=std_logic lab=search4_b}
C {devices/lab_pin.sym} 2020 1540 0 1 {name=l84 sig_type=std_logic lab=fuse4_b}
C {devices/lab_pin.sym} 2020 1590 0 1 {name=l85 sig_type=std_logic lab=TRIM4}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -300 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -200 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -250 0 0 {name=MH l=0.45u w=120u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -300 0 1 {name=MP0a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -300 0 0 {name=MP0b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 0 {name=MN0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=MN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 1 {name=MP0c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MP0d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MN0c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=MN0d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -300 0 0 {name=MP0e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -300 0 1 {name=MP0f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -200 0 0 {name=MN0e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -100 0 0 {name=MN0f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 160 0 1 {name=MP1a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 160 0 0 {name=MP1b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 260 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=MN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 160 0 1 {name=MP1c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=MP1d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MN1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 360 0 0 {name=MN1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 160 0 0 {name=MP1e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 160 0 1 {name=MP1f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 260 0 0 {name=MN1e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 360 0 0 {name=MN1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 620 0 1 {name=MP2a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 620 0 0 {name=MP2b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 720 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 820 0 0 {name=MN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 620 0 1 {name=MP2c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 620 0 0 {name=MP2d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 720 0 0 {name=MN2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 820 0 0 {name=MN2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 620 0 0 {name=MP2e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 620 0 1 {name=MP2f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 720 0 0 {name=MN2e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 820 0 0 {name=MN2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1080 0 1 {name=MP3a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1080 0 0 {name=MP3b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1180 0 0 {name=MN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1280 0 0 {name=MN3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1080 0 1 {name=MP3c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1080 0 0 {name=MP3d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1180 0 0 {name=MN3c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1280 0 0 {name=MN3d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1080 0 0 {name=MP3e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1080 0 1 {name=MP3f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1180 0 0 {name=MN3e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1280 0 0 {name=MN3f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1540 0 1 {name=MP4a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1540 0 0 {name=MP4b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1640 0 0 {name=MN4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1740 0 0 {name=MN4b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1540 0 1 {name=MP4c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1540 0 0 {name=MP4d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1640 0 0 {name=MN4c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1740 0 0 {name=MN4d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1540 0 0 {name=MP4e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1540 0 1 {name=MP4f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1640 0 0 {name=MN4e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1740 0 0 {name=MN4f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MC1 l=4u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=lmc1g sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 320 70 0 1 {name=lmc1d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=lmc1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 130 0 1 {name=lmc1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=MC2 l=4u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 100 0 0 {name=lmc2g sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 400 70 0 1 {name=lmc2d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 100 0 1 {name=lmc2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 130 0 1 {name=lmc2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=MC3 l=4u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 100 0 0 {name=lmc3g sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 480 70 0 1 {name=lmc3d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 100 0 1 {name=lmc3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 130 0 1 {name=lmc3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 100 0 0 {name=MC4 l=4u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 100 0 0 {name=lmc4g sig_type=std_logic lab=VTEST}
C {devices/lab_pin.sym} 560 70 0 1 {name=lmc4d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 100 0 1 {name=lmc4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 130 0 1 {name=lmc4s sig_type=std_logic lab=VSS}
C {devices/title.sym} -400 1950 0 0 {name=l1 author="fringepump"}
