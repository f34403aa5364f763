v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch: toggle flip-flop, divide by two} -120 -500 0 0 0.5 0.5 {}
T {Master-slave transmission-gate flip-flop with D = Q, so each rising CLK edge toggles Q.
EN low forces Q low through the NOR of the master and the NAND of the slave.
Logic devices are near minimum size because the load is one phase generator input.} -120 -450 0 0 0.3 0.3 {}
T {reset inverter} 0 -330 0 0 0.25 0.25 {}
T {clock inverters} 320 -330 0 0 0.25 0.25 {}
T {master input gate, open while CLK is low} 820 -330 0 0 0.25 0.25 {}
T {master NOR, reset} 1300 -330 0 0 0.25 0.25 {}
T {master keeper} 1720 -330 0 0 0.25 0.25 {}
T {slave input gate, open while CLK is high} 2520 -330 0 0 0.25 0.25 {}
T {slave NAND, reset} 3060 -330 0 0 0.25 0.25 {}
T {slave output and keeper gate} 3480 -330 0 0 0.25 0.25 {}
T {output buffers, one stage each} 4280 -330 0 0 0.25 0.25 {}
T {twice MN1,
equal edges} 90 -190 0 0 0.2 0.2 {}
T {minimum, drives
MP6 and MN6} 90 120 0 0 0.2 0.2 {}
T {twice MN2} 410 -190 0 0 0.2 0.2 {}
T {minimum, light
load on CLK} 410 120 0 0 0.2 0.2 {}
T {twice MN3} 590 -190 0 0 0.2 0.2 {}
T {twice minimum,
drives four gates} 590 120 0 0 0.2 0.2 {}
T {minimum} 905 40 0 0 0.2 0.2 {}
T {twice MN4} 1045 40 0 0 0.2 0.2 {}
T {in series,
twice MP1} 1500 -200 0 0 0.2 0.2 {}
T {as MP5} 1500 -100 0 0 0.2 0.2 {}
T {minimum,
in parallel} 1430 120 0 0 0.2 0.2 {}
T {as MN5} 1650 120 0 0 0.2 0.2 {}
T {keeper, small
load on master_b} 1810 -190 0 0 0.2 0.2 {}
T {half minimum,
keeper} 1810 120 0 0 0.2 0.2 {}
T {half minimum} 2025 40 0 0 0.2 0.2 {}
T {twice MN8} 2165 40 0 0 0.2 0.2 {}
T {minimum} 2665 40 0 0 0.2 0.2 {}
T {twice MN9} 2805 40 0 0 0.2 0.2 {}
T {in parallel,
as MP1} 3190 -190 0 0 0.2 0.2 {}
T {as MP10} 3410 -190 0 0 0.2 0.2 {}
T {in series,
twice MN1} 3260 90 0 0 0.2 0.2 {}
T {as MN10} 3260 190 0 0 0.2 0.2 {}
T {twice MN12} 3570 -190 0 0 0.2 0.2 {}
T {minimum} 3570 120 0 0 0.2 0.2 {}
T {half minimum} 3785 40 0 0 0.2 0.2 {}
T {twice MN13} 3925 40 0 0 0.2 0.2 {}
T {drives the phase
generator input
and its wire} 4370 -200 0 0 0.2 0.2 {}
T {half MP14,
equal edges} 4370 120 0 0 0.2 0.2 {}
T {as MP14, so Q
and QB match} 4690 -190 0 0 0.2 0.2 {}
T {as MN14} 4690 120 0 0 0.2 0.2 {}
N 40 -80 40 0 {lab=EN}
N 40 0 40 80 {lab=EN}
N 80 -50 80 0 {lab=rst}
N 80 0 80 50 {lab=rst}
N 80 -240 80 -110 {lab=VDD}
N 80 -110 80 -80 {lab=VDD}
N 80 240 80 110 {lab=VSS}
N 80 110 80 80 {lab=VSS}
N 0 0 40 0 {lab=EN}
N 80 0 180 0 {lab=rst}
N 40 -240 80 -240 {lab=VDD}
N 40 240 80 240 {lab=VSS}
N 360 -80 360 0 {lab=CLK}
N 360 0 360 80 {lab=CLK}
N 400 -50 400 0 {lab=clkb}
N 400 0 400 50 {lab=clkb}
N 400 -240 400 -110 {lab=VDD}
N 400 -110 400 -80 {lab=VDD}
N 400 240 400 110 {lab=VSS}
N 400 110 400 80 {lab=VSS}
N 540 -80 540 0 {lab=clkb}
N 540 0 540 80 {lab=clkb}
N 580 -50 580 0 {lab=clki}
N 580 0 580 50 {lab=clki}
N 580 -240 580 -110 {lab=VDD}
N 580 -110 580 -80 {lab=VDD}
N 580 240 580 110 {lab=VSS}
N 580 110 580 80 {lab=VSS}
N 300 0 360 0 {lab=CLK}
N 400 0 480 0 {lab=clkb}
N 480 0 540 0 {lab=clkb}
N 580 0 660 0 {lab=clki}
N 360 -240 400 -240 {lab=VDD}
N 400 -240 580 -240 {lab=VDD}
N 360 240 400 240 {lab=VSS}
N 400 240 580 240 {lab=VSS}
N 900 -60 900 -80 {lab=qi}
N 900 -80 1180 -80 {lab=qi}
N 1180 -80 1180 -60 {lab=qi}
N 900 0 900 20 {lab=master}
N 900 20 1180 20 {lab=master}
N 1180 20 1180 0 {lab=master}
N 940 -30 960 -30 {lab=clkb}
N 1140 -30 1120 -30 {lab=clki}
N 900 -30 890 -30 {lab=VSS}
N 890 -30 890 240 {lab=VSS}
N 1180 -30 1190 -30 {lab=VDD}
N 1190 -30 1190 -240 {lab=VDD}
N 850 240 890 240 {lab=VSS}
N 1150 -240 1190 -240 {lab=VDD}
N 1420 -240 1420 -210 {lab=VDD}
N 1420 -210 1420 -180 {lab=VDD}
N 1420 -80 1430 -80 {lab=VDD}
N 1430 -80 1430 -180 {lab=VDD}
N 1430 -180 1420 -180 {lab=VDD}
N 1420 -150 1420 -130 {lab=nor_mid}
N 1420 -130 1420 -110 {lab=nor_mid}
N 1420 -50 1420 0 {lab=master_b}
N 1420 0 1420 50 {lab=master_b}
N 1420 0 1640 0 {lab=master_b}
N 1640 0 1640 50 {lab=master_b}
N 1420 240 1420 110 {lab=VSS}
N 1420 110 1420 80 {lab=VSS}
N 1640 240 1640 110 {lab=VSS}
N 1640 110 1640 80 {lab=VSS}
N 1380 -80 1360 -80 {lab=rst}
N 1600 80 1580 80 {lab=rst}
N 1180 20 1290 20 {lab=master}
N 1290 20 1300 20 {lab=master}
N 1300 -280 1300 -180 {lab=master}
N 1300 -180 1380 -180 {lab=master}
N 1300 -180 1300 20 {lab=master}
N 1300 20 1300 80 {lab=master}
N 1300 80 1380 80 {lab=master}
N 1760 -80 1760 0 {lab=master_b}
N 1760 0 1760 80 {lab=master_b}
N 1800 -50 1800 0 {lab=master_fb}
N 1800 0 1800 50 {lab=master_fb}
N 1800 -240 1800 -110 {lab=VDD}
N 1800 -110 1800 -80 {lab=VDD}
N 1800 240 1800 110 {lab=VSS}
N 1800 110 1800 80 {lab=VSS}
N 1640 0 1740 0 {lab=master_b}
N 1740 0 1760 0 {lab=master_b}
N 2020 -60 2020 -80 {lab=master_fb}
N 2020 -80 2300 -80 {lab=master_fb}
N 2300 -80 2300 -60 {lab=master_fb}
N 2020 0 2020 20 {lab=master}
N 2020 20 2300 20 {lab=master}
N 2300 20 2300 0 {lab=master}
N 2060 -30 2080 -30 {lab=clki}
N 2260 -30 2240 -30 {lab=clkb}
N 2020 -30 2010 -30 {lab=VSS}
N 2010 -30 2010 240 {lab=VSS}
N 2300 -30 2310 -30 {lab=VDD}
N 2310 -30 2310 -240 {lab=VDD}
N 1800 0 1910 0 {lab=master_fb}
N 1910 0 1920 0 {lab=master_fb}
N 1920 0 1920 -80 {lab=master_fb}
N 1920 -80 2020 -80 {lab=master_fb}
N 2300 20 2420 20 {lab=master}
N 2420 20 2420 -280 {lab=master}
N 2420 -280 1300 -280 {lab=master}
N 1380 -240 1420 -240 {lab=VDD}
N 1420 -240 1800 -240 {lab=VDD}
N 1800 -240 2310 -240 {lab=VDD}
N 1380 240 1420 240 {lab=VSS}
N 1420 240 1640 240 {lab=VSS}
N 1640 240 1800 240 {lab=VSS}
N 1800 240 2010 240 {lab=VSS}
N 2660 -60 2660 -80 {lab=master_b}
N 2660 -80 2940 -80 {lab=master_b}
N 2940 -80 2940 -60 {lab=master_b}
N 2660 0 2660 20 {lab=slave}
N 2660 20 2940 20 {lab=slave}
N 2940 20 2940 0 {lab=slave}
N 2700 -30 2720 -30 {lab=clki}
N 2900 -30 2880 -30 {lab=clkb}
N 2660 -30 2650 -30 {lab=VSS}
N 2650 -30 2650 240 {lab=VSS}
N 2940 -30 2950 -30 {lab=VDD}
N 2950 -30 2950 -240 {lab=VDD}
N 2580 -80 2660 -80 {lab=master_b}
N 2610 240 2650 240 {lab=VSS}
N 2910 -240 2950 -240 {lab=VDD}
N 3180 -240 3180 -110 {lab=VDD}
N 3180 -110 3180 -80 {lab=VDD}
N 3400 -240 3400 -110 {lab=VDD}
N 3400 -110 3400 -80 {lab=VDD}
N 3180 -50 3180 0 {lab=qbi}
N 3180 0 3180 50 {lab=qbi}
N 3180 0 3400 0 {lab=qbi}
N 3400 0 3400 -50 {lab=qbi}
N 3180 110 3180 130 {lab=nand_mid}
N 3180 130 3180 150 {lab=nand_mid}
N 3180 80 3190 80 {lab=VSS}
N 3190 80 3190 180 {lab=VSS}
N 3190 180 3180 180 {lab=VSS}
N 3180 240 3180 210 {lab=VSS}
N 3180 210 3180 180 {lab=VSS}
N 3360 -80 3340 -80 {lab=EN}
N 3140 180 3120 180 {lab=EN}
N 2940 20 3050 20 {lab=slave}
N 3050 20 3060 20 {lab=slave}
N 3060 -280 3060 -80 {lab=slave}
N 3060 -80 3140 -80 {lab=slave}
N 3060 -80 3060 20 {lab=slave}
N 3060 20 3060 80 {lab=slave}
N 3060 80 3140 80 {lab=slave}
N 3520 -80 3520 0 {lab=qbi}
N 3520 0 3520 80 {lab=qbi}
N 3560 -50 3560 0 {lab=qi}
N 3560 0 3560 50 {lab=qi}
N 3560 -240 3560 -110 {lab=VDD}
N 3560 -110 3560 -80 {lab=VDD}
N 3560 240 3560 110 {lab=VSS}
N 3560 110 3560 80 {lab=VSS}
N 3400 0 3500 0 {lab=qbi}
N 3500 0 3520 0 {lab=qbi}
N 3780 -60 3780 -80 {lab=qi}
N 3780 -80 4060 -80 {lab=qi}
N 4060 -80 4060 -60 {lab=qi}
N 3780 0 3780 20 {lab=slave}
N 3780 20 4060 20 {lab=slave}
N 4060 20 4060 0 {lab=slave}
N 3820 -30 3840 -30 {lab=clkb}
N 4020 -30 4000 -30 {lab=clki}
N 3780 -30 3770 -30 {lab=VSS}
N 3770 -30 3770 240 {lab=VSS}
N 4060 -30 4070 -30 {lab=VDD}
N 4070 -30 4070 -240 {lab=VDD}
N 3560 0 3670 0 {lab=qi}
N 3670 0 3680 0 {lab=qi}
N 3680 0 3680 -80 {lab=qi}
N 3680 -80 3780 -80 {lab=qi}
N 3680 0 3680 280 {lab=qi}
N 3680 280 780 280 {lab=qi}
N 780 280 780 -80 {lab=qi}
N 780 -80 900 -80 {lab=qi}
N 4060 20 4180 20 {lab=slave}
N 4180 20 4180 -280 {lab=slave}
N 4180 -280 3060 -280 {lab=slave}
N 3140 -240 3180 -240 {lab=VDD}
N 3180 -240 3400 -240 {lab=VDD}
N 3400 -240 3560 -240 {lab=VDD}
N 3560 -240 4070 -240 {lab=VDD}
N 3140 240 3180 240 {lab=VSS}
N 3180 240 3560 240 {lab=VSS}
N 3730 240 3770 240 {lab=VSS}
N 4320 -80 4320 0 {lab=qbi}
N 4320 0 4320 80 {lab=qbi}
N 4360 -50 4360 0 {lab=Q}
N 4360 0 4360 50 {lab=Q}
N 4360 -240 4360 -110 {lab=VDD}
N 4360 -110 4360 -80 {lab=VDD}
N 4360 240 4360 110 {lab=VSS}
N 4360 110 4360 80 {lab=VSS}
N 4260 0 4320 0 {lab=qbi}
N 4360 0 4440 0 {lab=Q}
N 4640 -80 4640 0 {lab=qi}
N 4640 0 4640 80 {lab=qi}
N 4680 -50 4680 0 {lab=QB}
N 4680 0 4680 50 {lab=QB}
N 4680 -240 4680 -110 {lab=VDD}
N 4680 -110 4680 -80 {lab=VDD}
N 4680 240 4680 110 {lab=VSS}
N 4680 110 4680 80 {lab=VSS}
N 4580 0 4640 0 {lab=qi}
N 4680 0 4760 0 {lab=QB}
N 4320 -240 4360 -240 {lab=VDD}
N 4360 -240 4680 -240 {lab=VDD}
N 4320 240 4360 240 {lab=VSS}
N 4360 240 4680 240 {lab=VSS}
C {devices/iopin.sym} -200 -220 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} -160 -20 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -160 20 0 0 {name=p6 lab=QB}
C {devices/lab_pin.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 40 -240 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 240 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_wire.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 660 0 0 1 {name=l7 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 360 -240 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 240 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l11 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 850 240 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 -240 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1420 -130 0 0 {name=l14 sig_type=std_logic lab=nor_mid}
C {devices/lab_pin.sym} 1360 -80 0 0 {name=l15 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l16 sig_type=std_logic lab=rst}
C {devices/lab_wire.sym} 1290 20 0 0 {name=l17 sig_type=std_logic lab=master}
C {devices/lab_wire.sym} 1740 0 0 0 {name=l18 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=l19 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l20 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} 1910 0 0 0 {name=l21 sig_type=std_logic lab=master_fb}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l24 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l25 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l26 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 2610 240 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2910 -240 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3180 130 0 0 {name=l29 sig_type=std_logic lab=nand_mid}
C {devices/lab_pin.sym} 3340 -80 0 0 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3120 180 0 0 {name=l31 sig_type=std_logic lab=EN}
C {devices/lab_wire.sym} 3050 20 0 0 {name=l32 sig_type=std_logic lab=slave}
C {devices/lab_wire.sym} 3500 0 0 0 {name=l33 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 3840 -30 0 1 {name=l34 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l35 sig_type=std_logic lab=clki}
C {devices/lab_wire.sym} 3670 0 0 0 {name=l36 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 3140 -240 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3140 240 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3730 240 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4260 0 0 0 {name=l40 sig_type=std_logic lab=qbi}
C {devices/lab_pin.sym} 4440 0 0 1 {name=l41 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l42 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 4760 0 0 1 {name=l43 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 4320 -240 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4320 240 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -80 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -80 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 80 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -80 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 80 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -30 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -30 0 1 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MP5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -80 0 0 {name=MP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 80 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -80 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 80 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -30 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -30 0 1 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -30 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -30 0 1 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -80 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 -80 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 80 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 180 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 -80 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 80 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 -30 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -30 0 1 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -80 0 0 {name=MP14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 80 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -80 0 0 {name=MP15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 80 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/title.sym} -200 430 0 0 {name=l1 author="fringepump"}
