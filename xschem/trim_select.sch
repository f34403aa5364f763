v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_select.sch: trim code multiplexer and sequencer supply header} -400 -560 0 0 0.5 0.5 {}
T {TRIM follows SEARCH while TEST is high and FUSE otherwise. The sequencer runs from VTEST, which the
header feeds only in test mode, so its leakage is absent in normal use and power-down.} -400 -510 0 0 0.3 0.3 {}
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

T {test inverter} 1180 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lp5g lab=TEST}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=lp5s lab=VDD}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=lp5b lab=VDD}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=lp5d lab=test_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=ln5g lab=TEST}
C {devices/lab_pin.sym} 1220 -180 2 0 {name=ln5d lab=test_b}
C {devices/lab_pin.sym} 1220 -150 2 0 {name=ln5b lab=VSS}
C {devices/lab_pin.sym} 1220 -120 2 0 {name=ln5s lab=VSS}
T {drives ten gates and the header} 1240 -110 0 0 0.2 0.2 {}

T {sequencer supply header} 1380 -400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MH l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=lhg lab=test_b}
C {devices/lab_pin.sym} 1420 -330 2 0 {name=lhs lab=VDD}
C {devices/lab_pin.sym} 1420 -300 2 0 {name=lhb lab=VDD}
C {devices/lab_pin.sym} 1420 -270 2 0 {name=lhd lab=VTEST}
T {thick oxide leaks about two decades less than thin when off;
wide for a small drop at the sequencer current at slow_cold} 1440 -260 0 0 0.2 0.2 {}

T {bit 0: TEST ? SEARCH0 : FUSE0} -20 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=lp0ag lab=TEST}
C {devices/lab_pin.sym} 20 -30 2 0 {name=lp0as lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=lp0ab lab=VDD}
C {devices/lab_pin.sym} 20 30 2 0 {name=lp0ad lab=search0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP0b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 0 0 0 {name=lp0bg lab=SEARCH0}
C {devices/lab_pin.sym} 170 -30 2 0 {name=lp0bs lab=VDD}
C {devices/lab_pin.sym} 170 0 2 0 {name=lp0bb lab=VDD}
C {devices/lab_pin.sym} 170 30 2 0 {name=lp0bd lab=search0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=ln0ag lab=SEARCH0}
C {devices/lab_pin.sym} 20 120 2 0 {name=ln0ad lab=search0_b}
C {devices/lab_pin.sym} 20 150 2 0 {name=ln0ab lab=VSS}
C {devices/lab_pin.sym} 20 180 2 0 {name=ln0as lab=search0_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 250 0 0 {name=ln0bg lab=TEST}
C {devices/lab_pin.sym} 20 220 2 0 {name=ln0bd lab=search0_mid}
C {devices/lab_pin.sym} 20 250 2 0 {name=ln0bb lab=VSS}
C {devices/lab_pin.sym} 20 280 2 0 {name=ln0bs lab=VSS}
T {TEST low opens this stack, so a floating SEARCH draws no current} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP0c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=lp0cg lab=test_b}
C {devices/lab_pin.sym} 420 -30 2 0 {name=lp0cs lab=VDD}
C {devices/lab_pin.sym} 420 0 2 0 {name=lp0cb lab=VDD}
C {devices/lab_pin.sym} 420 30 2 0 {name=lp0cd lab=fuse0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MP0d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 0 0 0 {name=lp0dg lab=FUSE0}
C {devices/lab_pin.sym} 570 -30 2 0 {name=lp0ds lab=VDD}
C {devices/lab_pin.sym} 570 0 2 0 {name=lp0db lab=VDD}
C {devices/lab_pin.sym} 570 30 2 0 {name=lp0dd lab=fuse0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN0c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 150 0 0 {name=ln0cg lab=FUSE0}
C {devices/lab_pin.sym} 420 120 2 0 {name=ln0cd lab=fuse0_b}
C {devices/lab_pin.sym} 420 150 2 0 {name=ln0cb lab=VSS}
C {devices/lab_pin.sym} 420 180 2 0 {name=ln0cs lab=fuse0_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MN0d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 250 0 0 {name=ln0dg lab=test_b}
C {devices/lab_pin.sym} 420 220 2 0 {name=ln0dd lab=fuse0_mid}
C {devices/lab_pin.sym} 420 250 2 0 {name=ln0db lab=VSS}
C {devices/lab_pin.sym} 420 280 2 0 {name=ln0ds lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=lp0eg lab=search0_b}
C {devices/lab_pin.sym} 820 -30 2 0 {name=lp0es lab=VDD}
C {devices/lab_pin.sym} 820 0 2 0 {name=lp0eb lab=VDD}
C {devices/lab_pin.sym} 820 30 2 0 {name=lp0ed lab=TRIM0}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=MP0f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 0 0 0 {name=lp0fg lab=fuse0_b}
C {devices/lab_pin.sym} 970 -30 2 0 {name=lp0fs lab=VDD}
C {devices/lab_pin.sym} 970 0 2 0 {name=lp0fb lab=VDD}
C {devices/lab_pin.sym} 970 30 2 0 {name=lp0fd lab=TRIM0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN0e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 0 {name=ln0eg lab=search0_b}
C {devices/lab_pin.sym} 820 120 2 0 {name=ln0ed lab=TRIM0}
C {devices/lab_pin.sym} 820 150 2 0 {name=ln0eb lab=VSS}
C {devices/lab_pin.sym} 820 180 2 0 {name=ln0es lab=out0_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN0f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 250 0 0 {name=ln0fg lab=fuse0_b}
C {devices/lab_pin.sym} 820 220 2 0 {name=ln0fd lab=out0_mid}
C {devices/lab_pin.sym} 820 250 2 0 {name=ln0fb lab=VSS}
C {devices/lab_pin.sym} 820 280 2 0 {name=ln0fs lab=VSS}

T {bit 1: TEST ? SEARCH1 : FUSE1} -20 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=lp1ag lab=TEST}
C {devices/lab_pin.sym} 20 370 2 0 {name=lp1as lab=VDD}
C {devices/lab_pin.sym} 20 400 2 0 {name=lp1ab lab=VDD}
C {devices/lab_pin.sym} 20 430 2 0 {name=lp1ad lab=search1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MP1b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 400 0 0 {name=lp1bg lab=SEARCH1}
C {devices/lab_pin.sym} 170 370 2 0 {name=lp1bs lab=VDD}
C {devices/lab_pin.sym} 170 400 2 0 {name=lp1bb lab=VDD}
C {devices/lab_pin.sym} 170 430 2 0 {name=lp1bd lab=search1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 550 0 0 {name=ln1ag lab=SEARCH1}
C {devices/lab_pin.sym} 20 520 2 0 {name=ln1ad lab=search1_b}
C {devices/lab_pin.sym} 20 550 2 0 {name=ln1ab lab=VSS}
C {devices/lab_pin.sym} 20 580 2 0 {name=ln1as lab=search1_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 650 0 0 {name=ln1bg lab=TEST}
C {devices/lab_pin.sym} 20 620 2 0 {name=ln1bd lab=search1_mid}
C {devices/lab_pin.sym} 20 650 2 0 {name=ln1bb lab=VSS}
C {devices/lab_pin.sym} 20 680 2 0 {name=ln1bs lab=VSS}
T {TEST low opens this stack, so a floating SEARCH draws no current} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MP1c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=lp1cg lab=test_b}
C {devices/lab_pin.sym} 420 370 2 0 {name=lp1cs lab=VDD}
C {devices/lab_pin.sym} 420 400 2 0 {name=lp1cb lab=VDD}
C {devices/lab_pin.sym} 420 430 2 0 {name=lp1cd lab=fuse1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=MP1d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 400 0 0 {name=lp1dg lab=FUSE1}
C {devices/lab_pin.sym} 570 370 2 0 {name=lp1ds lab=VDD}
C {devices/lab_pin.sym} 570 400 2 0 {name=lp1db lab=VDD}
C {devices/lab_pin.sym} 570 430 2 0 {name=lp1dd lab=fuse1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MN1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 550 0 0 {name=ln1cg lab=FUSE1}
C {devices/lab_pin.sym} 420 520 2 0 {name=ln1cd lab=fuse1_b}
C {devices/lab_pin.sym} 420 550 2 0 {name=ln1cb lab=VSS}
C {devices/lab_pin.sym} 420 580 2 0 {name=ln1cs lab=fuse1_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=MN1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 650 0 0 {name=ln1dg lab=test_b}
C {devices/lab_pin.sym} 420 620 2 0 {name=ln1dd lab=fuse1_mid}
C {devices/lab_pin.sym} 420 650 2 0 {name=ln1db lab=VSS}
C {devices/lab_pin.sym} 420 680 2 0 {name=ln1ds lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP1e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=lp1eg lab=search1_b}
C {devices/lab_pin.sym} 820 370 2 0 {name=lp1es lab=VDD}
C {devices/lab_pin.sym} 820 400 2 0 {name=lp1eb lab=VDD}
C {devices/lab_pin.sym} 820 430 2 0 {name=lp1ed lab=TRIM1}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 400 0 0 {name=MP1f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 400 0 0 {name=lp1fg lab=fuse1_b}
C {devices/lab_pin.sym} 970 370 2 0 {name=lp1fs lab=VDD}
C {devices/lab_pin.sym} 970 400 2 0 {name=lp1fb lab=VDD}
C {devices/lab_pin.sym} 970 430 2 0 {name=lp1fd lab=TRIM1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MN1e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 550 0 0 {name=ln1eg lab=search1_b}
C {devices/lab_pin.sym} 820 520 2 0 {name=ln1ed lab=TRIM1}
C {devices/lab_pin.sym} 820 550 2 0 {name=ln1eb lab=VSS}
C {devices/lab_pin.sym} 820 580 2 0 {name=ln1es lab=out1_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MN1f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 650 0 0 {name=ln1fg lab=fuse1_b}
C {devices/lab_pin.sym} 820 620 2 0 {name=ln1fd lab=out1_mid}
C {devices/lab_pin.sym} 820 650 2 0 {name=ln1fb lab=VSS}
C {devices/lab_pin.sym} 820 680 2 0 {name=ln1fs lab=VSS}

T {bit 2: TEST ? SEARCH2 : FUSE2} -20 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=lp2ag lab=TEST}
C {devices/lab_pin.sym} 20 770 2 0 {name=lp2as lab=VDD}
C {devices/lab_pin.sym} 20 800 2 0 {name=lp2ab lab=VDD}
C {devices/lab_pin.sym} 20 830 2 0 {name=lp2ad lab=search2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 800 0 0 {name=MP2b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 800 0 0 {name=lp2bg lab=SEARCH2}
C {devices/lab_pin.sym} 170 770 2 0 {name=lp2bs lab=VDD}
C {devices/lab_pin.sym} 170 800 2 0 {name=lp2bb lab=VDD}
C {devices/lab_pin.sym} 170 830 2 0 {name=lp2bd lab=search2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 950 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 950 0 0 {name=ln2ag lab=SEARCH2}
C {devices/lab_pin.sym} 20 920 2 0 {name=ln2ad lab=search2_b}
C {devices/lab_pin.sym} 20 950 2 0 {name=ln2ab lab=VSS}
C {devices/lab_pin.sym} 20 980 2 0 {name=ln2as lab=search2_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1050 0 0 {name=ln2bg lab=TEST}
C {devices/lab_pin.sym} 20 1020 2 0 {name=ln2bd lab=search2_mid}
C {devices/lab_pin.sym} 20 1050 2 0 {name=ln2bb lab=VSS}
C {devices/lab_pin.sym} 20 1080 2 0 {name=ln2bs lab=VSS}
T {TEST low opens this stack, so a floating SEARCH draws no current} 40 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP2c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=lp2cg lab=test_b}
C {devices/lab_pin.sym} 420 770 2 0 {name=lp2cs lab=VDD}
C {devices/lab_pin.sym} 420 800 2 0 {name=lp2cb lab=VDD}
C {devices/lab_pin.sym} 420 830 2 0 {name=lp2cd lab=fuse2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 800 0 0 {name=MP2d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 800 0 0 {name=lp2dg lab=FUSE2}
C {devices/lab_pin.sym} 570 770 2 0 {name=lp2ds lab=VDD}
C {devices/lab_pin.sym} 570 800 2 0 {name=lp2db lab=VDD}
C {devices/lab_pin.sym} 570 830 2 0 {name=lp2dd lab=fuse2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 950 0 0 {name=MN2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 950 0 0 {name=ln2cg lab=FUSE2}
C {devices/lab_pin.sym} 420 920 2 0 {name=ln2cd lab=fuse2_b}
C {devices/lab_pin.sym} 420 950 2 0 {name=ln2cb lab=VSS}
C {devices/lab_pin.sym} 420 980 2 0 {name=ln2cs lab=fuse2_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=MN2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1050 0 0 {name=ln2dg lab=test_b}
C {devices/lab_pin.sym} 420 1020 2 0 {name=ln2dd lab=fuse2_mid}
C {devices/lab_pin.sym} 420 1050 2 0 {name=ln2db lab=VSS}
C {devices/lab_pin.sym} 420 1080 2 0 {name=ln2ds lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP2e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=lp2eg lab=search2_b}
C {devices/lab_pin.sym} 820 770 2 0 {name=lp2es lab=VDD}
C {devices/lab_pin.sym} 820 800 2 0 {name=lp2eb lab=VDD}
C {devices/lab_pin.sym} 820 830 2 0 {name=lp2ed lab=TRIM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 800 0 0 {name=MP2f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 800 0 0 {name=lp2fg lab=fuse2_b}
C {devices/lab_pin.sym} 970 770 2 0 {name=lp2fs lab=VDD}
C {devices/lab_pin.sym} 970 800 2 0 {name=lp2fb lab=VDD}
C {devices/lab_pin.sym} 970 830 2 0 {name=lp2fd lab=TRIM2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 950 0 0 {name=MN2e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 950 0 0 {name=ln2eg lab=search2_b}
C {devices/lab_pin.sym} 820 920 2 0 {name=ln2ed lab=TRIM2}
C {devices/lab_pin.sym} 820 950 2 0 {name=ln2eb lab=VSS}
C {devices/lab_pin.sym} 820 980 2 0 {name=ln2es lab=out2_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1050 0 0 {name=MN2f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1050 0 0 {name=ln2fg lab=fuse2_b}
C {devices/lab_pin.sym} 820 1020 2 0 {name=ln2fd lab=out2_mid}
C {devices/lab_pin.sym} 820 1050 2 0 {name=ln2fb lab=VSS}
C {devices/lab_pin.sym} 820 1080 2 0 {name=ln2fs lab=VSS}

T {bit 3: TEST ? SEARCH3 : FUSE3} -20 1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP3a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lp3ag lab=TEST}
C {devices/lab_pin.sym} 20 1170 2 0 {name=lp3as lab=VDD}
C {devices/lab_pin.sym} 20 1200 2 0 {name=lp3ab lab=VDD}
C {devices/lab_pin.sym} 20 1230 2 0 {name=lp3ad lab=search3_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1200 0 0 {name=MP3b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 1200 0 0 {name=lp3bg lab=SEARCH3}
C {devices/lab_pin.sym} 170 1170 2 0 {name=lp3bs lab=VDD}
C {devices/lab_pin.sym} 170 1200 2 0 {name=lp3bb lab=VDD}
C {devices/lab_pin.sym} 170 1230 2 0 {name=lp3bd lab=search3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=MN3a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1350 0 0 {name=ln3ag lab=SEARCH3}
C {devices/lab_pin.sym} 20 1320 2 0 {name=ln3ad lab=search3_b}
C {devices/lab_pin.sym} 20 1350 2 0 {name=ln3ab lab=VSS}
C {devices/lab_pin.sym} 20 1380 2 0 {name=ln3as lab=search3_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1450 0 0 {name=MN3b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1450 0 0 {name=ln3bg lab=TEST}
C {devices/lab_pin.sym} 20 1420 2 0 {name=ln3bd lab=search3_mid}
C {devices/lab_pin.sym} 20 1450 2 0 {name=ln3bb lab=VSS}
C {devices/lab_pin.sym} 20 1480 2 0 {name=ln3bs lab=VSS}
T {TEST low opens this stack, so a floating SEARCH draws no current} 40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP3c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lp3cg lab=test_b}
C {devices/lab_pin.sym} 420 1170 2 0 {name=lp3cs lab=VDD}
C {devices/lab_pin.sym} 420 1200 2 0 {name=lp3cb lab=VDD}
C {devices/lab_pin.sym} 420 1230 2 0 {name=lp3cd lab=fuse3_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1200 0 0 {name=MP3d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 1200 0 0 {name=lp3dg lab=FUSE3}
C {devices/lab_pin.sym} 570 1170 2 0 {name=lp3ds lab=VDD}
C {devices/lab_pin.sym} 570 1200 2 0 {name=lp3db lab=VDD}
C {devices/lab_pin.sym} 570 1230 2 0 {name=lp3dd lab=fuse3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1350 0 0 {name=MN3c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1350 0 0 {name=ln3cg lab=FUSE3}
C {devices/lab_pin.sym} 420 1320 2 0 {name=ln3cd lab=fuse3_b}
C {devices/lab_pin.sym} 420 1350 2 0 {name=ln3cb lab=VSS}
C {devices/lab_pin.sym} 420 1380 2 0 {name=ln3cs lab=fuse3_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1450 0 0 {name=MN3d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1450 0 0 {name=ln3dg lab=test_b}
C {devices/lab_pin.sym} 420 1420 2 0 {name=ln3dd lab=fuse3_mid}
C {devices/lab_pin.sym} 420 1450 2 0 {name=ln3db lab=VSS}
C {devices/lab_pin.sym} 420 1480 2 0 {name=ln3ds lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP3e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=lp3eg lab=search3_b}
C {devices/lab_pin.sym} 820 1170 2 0 {name=lp3es lab=VDD}
C {devices/lab_pin.sym} 820 1200 2 0 {name=lp3eb lab=VDD}
C {devices/lab_pin.sym} 820 1230 2 0 {name=lp3ed lab=TRIM3}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1200 0 0 {name=MP3f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 1200 0 0 {name=lp3fg lab=fuse3_b}
C {devices/lab_pin.sym} 970 1170 2 0 {name=lp3fs lab=VDD}
C {devices/lab_pin.sym} 970 1200 2 0 {name=lp3fb lab=VDD}
C {devices/lab_pin.sym} 970 1230 2 0 {name=lp3fd lab=TRIM3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=MN3e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1350 0 0 {name=ln3eg lab=search3_b}
C {devices/lab_pin.sym} 820 1320 2 0 {name=ln3ed lab=TRIM3}
C {devices/lab_pin.sym} 820 1350 2 0 {name=ln3eb lab=VSS}
C {devices/lab_pin.sym} 820 1380 2 0 {name=ln3es lab=out3_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1450 0 0 {name=MN3f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1450 0 0 {name=ln3fg lab=fuse3_b}
C {devices/lab_pin.sym} 820 1420 2 0 {name=ln3fd lab=out3_mid}
C {devices/lab_pin.sym} 820 1450 2 0 {name=ln3fb lab=VSS}
C {devices/lab_pin.sym} 820 1480 2 0 {name=ln3fs lab=VSS}

T {bit 4: TEST ? SEARCH4 : FUSE4} -20 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP4a l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lp4ag lab=TEST}
C {devices/lab_pin.sym} 20 1570 2 0 {name=lp4as lab=VDD}
C {devices/lab_pin.sym} 20 1600 2 0 {name=lp4ab lab=VDD}
C {devices/lab_pin.sym} 20 1630 2 0 {name=lp4ad lab=search4_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1600 0 0 {name=MP4b l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 130 1600 0 0 {name=lp4bg lab=SEARCH4}
C {devices/lab_pin.sym} 170 1570 2 0 {name=lp4bs lab=VDD}
C {devices/lab_pin.sym} 170 1600 2 0 {name=lp4bb lab=VDD}
C {devices/lab_pin.sym} 170 1630 2 0 {name=lp4bd lab=search4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=MN4a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1750 0 0 {name=ln4ag lab=SEARCH4}
C {devices/lab_pin.sym} 20 1720 2 0 {name=ln4ad lab=search4_b}
C {devices/lab_pin.sym} 20 1750 2 0 {name=ln4ab lab=VSS}
C {devices/lab_pin.sym} 20 1780 2 0 {name=ln4as lab=search4_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MN4b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1850 0 0 {name=ln4bg lab=TEST}
C {devices/lab_pin.sym} 20 1820 2 0 {name=ln4bd lab=search4_mid}
C {devices/lab_pin.sym} 20 1850 2 0 {name=ln4bb lab=VSS}
C {devices/lab_pin.sym} 20 1880 2 0 {name=ln4bs lab=VSS}
T {TEST low opens this stack, so a floating SEARCH draws no current} 40 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MP4c l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1600 0 0 {name=lp4cg lab=test_b}
C {devices/lab_pin.sym} 420 1570 2 0 {name=lp4cs lab=VDD}
C {devices/lab_pin.sym} 420 1600 2 0 {name=lp4cb lab=VDD}
C {devices/lab_pin.sym} 420 1630 2 0 {name=lp4cd lab=fuse4_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 1600 0 0 {name=MP4d l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 1600 0 0 {name=lp4dg lab=FUSE4}
C {devices/lab_pin.sym} 570 1570 2 0 {name=lp4ds lab=VDD}
C {devices/lab_pin.sym} 570 1600 2 0 {name=lp4db lab=VDD}
C {devices/lab_pin.sym} 570 1630 2 0 {name=lp4dd lab=fuse4_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1750 0 0 {name=MN4c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1750 0 0 {name=ln4cg lab=FUSE4}
C {devices/lab_pin.sym} 420 1720 2 0 {name=ln4cd lab=fuse4_b}
C {devices/lab_pin.sym} 420 1750 2 0 {name=ln4cb lab=VSS}
C {devices/lab_pin.sym} 420 1780 2 0 {name=ln4cs lab=fuse4_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1850 0 0 {name=MN4d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 1850 0 0 {name=ln4dg lab=test_b}
C {devices/lab_pin.sym} 420 1820 2 0 {name=ln4dd lab=fuse4_mid}
C {devices/lab_pin.sym} 420 1850 2 0 {name=ln4db lab=VSS}
C {devices/lab_pin.sym} 420 1880 2 0 {name=ln4ds lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MP4e l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1600 0 0 {name=lp4eg lab=search4_b}
C {devices/lab_pin.sym} 820 1570 2 0 {name=lp4es lab=VDD}
C {devices/lab_pin.sym} 820 1600 2 0 {name=lp4eb lab=VDD}
C {devices/lab_pin.sym} 820 1630 2 0 {name=lp4ed lab=TRIM4}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1600 0 0 {name=MP4f l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 1600 0 0 {name=lp4fg lab=fuse4_b}
C {devices/lab_pin.sym} 970 1570 2 0 {name=lp4fs lab=VDD}
C {devices/lab_pin.sym} 970 1600 2 0 {name=lp4fb lab=VDD}
C {devices/lab_pin.sym} 970 1630 2 0 {name=lp4fd lab=TRIM4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1750 0 0 {name=MN4e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1750 0 0 {name=ln4eg lab=search4_b}
C {devices/lab_pin.sym} 820 1720 2 0 {name=ln4ed lab=TRIM4}
C {devices/lab_pin.sym} 820 1750 2 0 {name=ln4eb lab=VSS}
C {devices/lab_pin.sym} 820 1780 2 0 {name=ln4es lab=out4_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1850 0 0 {name=MN4f l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1850 0 0 {name=ln4fg lab=fuse4_b}
C {devices/lab_pin.sym} 820 1820 2 0 {name=ln4fd lab=out4_mid}
C {devices/lab_pin.sym} 820 1850 2 0 {name=ln4fb lab=VSS}
C {devices/lab_pin.sym} 820 1880 2 0 {name=ln4fs lab=VSS}

