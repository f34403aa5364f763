v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider.sch: toggle flip-flop, divide by two} -120 -420 0 0 0.5 0.5 {}
T {Master-slave transmission-gate flip-flop with D = Q, so each rising CLK edge toggles Q.
EN low forces Q low through the NOR of the master and the NAND of the slave.
Logic devices are near minimum size because the load is one phase generator input.} -120 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -220 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=CLK}
C {devices/opin.sym} -160 -20 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -160 20 0 0 {name=p6 lab=QB}

T {reset inverter} -20 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lp1g lab=EN}
C {devices/lab_pin.sym} 20 -130 2 0 {name=lp1s lab=VDD}
C {devices/lab_pin.sym} 20 -100 2 0 {name=lp1b lab=VDD}
C {devices/lab_pin.sym} 20 -70 2 0 {name=lp1d lab=rst}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=ln1g lab=EN}
C {devices/lab_pin.sym} 20 70 2 0 {name=ln1d lab=rst}
C {devices/lab_pin.sym} 20 100 2 0 {name=ln1b lab=VSS}
C {devices/lab_pin.sym} 20 130 2 0 {name=ln1s lab=VSS}

T {clock inverters} 230 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 230 -100 0 0 {name=lp2g lab=CLK}
C {devices/lab_pin.sym} 270 -130 2 0 {name=lp2s lab=VDD}
C {devices/lab_pin.sym} 270 -100 2 0 {name=lp2b lab=VDD}
C {devices/lab_pin.sym} 270 -70 2 0 {name=lp2d lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 100 0 0 {name=ln2g lab=CLK}
C {devices/lab_pin.sym} 270 70 2 0 {name=ln2d lab=clkb}
C {devices/lab_pin.sym} 270 100 2 0 {name=ln2b lab=VSS}
C {devices/lab_pin.sym} 270 130 2 0 {name=ln2s lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=lp3g lab=clkb}
C {devices/lab_pin.sym} 420 -130 2 0 {name=lp3s lab=VDD}
C {devices/lab_pin.sym} 420 -100 2 0 {name=lp3b lab=VDD}
C {devices/lab_pin.sym} 420 -70 2 0 {name=lp3d lab=clki}
T {drives four gates} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=ln3g lab=clkb}
C {devices/lab_pin.sym} 420 70 2 0 {name=ln3d lab=clki}
C {devices/lab_pin.sym} 420 100 2 0 {name=ln3b lab=VSS}
C {devices/lab_pin.sym} 420 130 2 0 {name=ln3s lab=VSS}

T {master input gate, open while CLK is low} 530 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lp4g lab=clki}
C {devices/lab_pin.sym} 620 -130 2 0 {name=lp4s lab=qi}
C {devices/lab_pin.sym} 620 -100 2 0 {name=lp4b lab=VDD}
C {devices/lab_pin.sym} 620 -70 2 0 {name=lp4d lab=master}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=ln4g lab=clkb}
C {devices/lab_pin.sym} 620 70 2 0 {name=ln4d lab=qi}
C {devices/lab_pin.sym} 620 100 2 0 {name=ln4b lab=VSS}
C {devices/lab_pin.sym} 620 130 2 0 {name=ln4s lab=master}

T {master NOR, reset} 780 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MP5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -160 0 0 {name=lp5g lab=master}
C {devices/lab_pin.sym} 820 -190 2 0 {name=lp5s lab=VDD}
C {devices/lab_pin.sym} 820 -160 2 0 {name=lp5b lab=VDD}
C {devices/lab_pin.sym} 820 -130 2 0 {name=lp5d lab=nor_mid}
T {two in series} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=lp6g lab=rst}
C {devices/lab_pin.sym} 820 -90 2 0 {name=lp6s lab=nor_mid}
C {devices/lab_pin.sym} 820 -60 2 0 {name=lp6b lab=VDD}
C {devices/lab_pin.sym} 820 -30 2 0 {name=lp6d lab=master_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=ln5g lab=master}
C {devices/lab_pin.sym} 820 70 2 0 {name=ln5d lab=master_b}
C {devices/lab_pin.sym} 820 100 2 0 {name=ln5b lab=VSS}
C {devices/lab_pin.sym} 820 130 2 0 {name=ln5s lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 930 100 0 0 {name=ln6g lab=rst}
C {devices/lab_pin.sym} 970 70 2 0 {name=ln6d lab=master_b}
C {devices/lab_pin.sym} 970 100 2 0 {name=ln6b lab=VSS}
C {devices/lab_pin.sym} 970 130 2 0 {name=ln6s lab=VSS}

T {master keeper} 1080 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=lp7g lab=master_b}
C {devices/lab_pin.sym} 1120 -130 2 0 {name=lp7s lab=VDD}
C {devices/lab_pin.sym} 1120 -100 2 0 {name=lp7b lab=VDD}
C {devices/lab_pin.sym} 1120 -70 2 0 {name=lp7d lab=master_fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=ln7g lab=master_b}
C {devices/lab_pin.sym} 1120 70 2 0 {name=ln7d lab=master_fb}
C {devices/lab_pin.sym} 1120 100 2 0 {name=ln7b lab=VSS}
C {devices/lab_pin.sym} 1120 130 2 0 {name=ln7s lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 -100 0 0 {name=lp8g lab=clkb}
C {devices/lab_pin.sym} 1270 -130 2 0 {name=lp8s lab=master_fb}
C {devices/lab_pin.sym} 1270 -100 2 0 {name=lp8b lab=VDD}
C {devices/lab_pin.sym} 1270 -70 2 0 {name=lp8d lab=master}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 100 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 100 0 0 {name=ln8g lab=clki}
C {devices/lab_pin.sym} 1270 70 2 0 {name=ln8d lab=master_fb}
C {devices/lab_pin.sym} 1270 100 2 0 {name=ln8b lab=VSS}
C {devices/lab_pin.sym} 1270 130 2 0 {name=ln8s lab=master}
T {keeper gates, open while the input gate is shut} 1080 160 0 0 0.2 0.2 {}

T {slave input gate, open while CLK is high} 1380 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -100 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1430 -100 0 0 {name=lp9g lab=clkb}
C {devices/lab_pin.sym} 1470 -130 2 0 {name=lp9s lab=master_b}
C {devices/lab_pin.sym} 1470 -100 2 0 {name=lp9b lab=VDD}
C {devices/lab_pin.sym} 1470 -70 2 0 {name=lp9d lab=slave}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 100 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1430 100 0 0 {name=ln9g lab=clki}
C {devices/lab_pin.sym} 1470 70 2 0 {name=ln9d lab=master_b}
C {devices/lab_pin.sym} 1470 100 2 0 {name=ln9b lab=VSS}
C {devices/lab_pin.sym} 1470 130 2 0 {name=ln9s lab=slave}

T {slave NAND, reset} 1630 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -100 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1630 -100 0 0 {name=lp10g lab=slave}
C {devices/lab_pin.sym} 1670 -130 2 0 {name=lp10s lab=VDD}
C {devices/lab_pin.sym} 1670 -100 2 0 {name=lp10b lab=VDD}
C {devices/lab_pin.sym} 1670 -70 2 0 {name=lp10d lab=qbi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=lp11g lab=EN}
C {devices/lab_pin.sym} 1820 -130 2 0 {name=lp11s lab=VDD}
C {devices/lab_pin.sym} 1820 -100 2 0 {name=lp11b lab=VDD}
C {devices/lab_pin.sym} 1820 -70 2 0 {name=lp11d lab=qbi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 60 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1630 60 0 0 {name=ln10g lab=slave}
C {devices/lab_pin.sym} 1670 30 2 0 {name=ln10d lab=qbi}
C {devices/lab_pin.sym} 1670 60 2 0 {name=ln10b lab=VSS}
C {devices/lab_pin.sym} 1670 90 2 0 {name=ln10s lab=nand_mid}
T {two in series} 1690 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 160 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1630 160 0 0 {name=ln11g lab=EN}
C {devices/lab_pin.sym} 1670 130 2 0 {name=ln11d lab=nand_mid}
C {devices/lab_pin.sym} 1670 160 2 0 {name=ln11b lab=VSS}
C {devices/lab_pin.sym} 1670 190 2 0 {name=ln11s lab=VSS}

T {slave output and keeper gate} 1930 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -100 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1930 -100 0 0 {name=lp12g lab=qbi}
C {devices/lab_pin.sym} 1970 -130 2 0 {name=lp12s lab=VDD}
C {devices/lab_pin.sym} 1970 -100 2 0 {name=lp12b lab=VDD}
C {devices/lab_pin.sym} 1970 -70 2 0 {name=lp12d lab=qi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 100 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1930 100 0 0 {name=ln12g lab=qbi}
C {devices/lab_pin.sym} 1970 70 2 0 {name=ln12d lab=qi}
C {devices/lab_pin.sym} 1970 100 2 0 {name=ln12b lab=VSS}
C {devices/lab_pin.sym} 1970 130 2 0 {name=ln12s lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=lp13g lab=clki}
C {devices/lab_pin.sym} 2120 -130 2 0 {name=lp13s lab=qi}
C {devices/lab_pin.sym} 2120 -100 2 0 {name=lp13b lab=VDD}
C {devices/lab_pin.sym} 2120 -70 2 0 {name=lp13d lab=slave}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 100 0 0 {name=ln13g lab=clkb}
C {devices/lab_pin.sym} 2120 70 2 0 {name=ln13d lab=qi}
C {devices/lab_pin.sym} 2120 100 2 0 {name=ln13b lab=VSS}
C {devices/lab_pin.sym} 2120 130 2 0 {name=ln13s lab=slave}

T {output buffers, one stage each} 2230 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -100 0 0 {name=MP14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2230 -100 0 0 {name=lp14g lab=qbi}
C {devices/lab_pin.sym} 2270 -130 2 0 {name=lp14s lab=VDD}
C {devices/lab_pin.sym} 2270 -100 2 0 {name=lp14b lab=VDD}
C {devices/lab_pin.sym} 2270 -70 2 0 {name=lp14d lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 100 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2230 100 0 0 {name=ln14g lab=qbi}
C {devices/lab_pin.sym} 2270 70 2 0 {name=ln14d lab=Q}
C {devices/lab_pin.sym} 2270 100 2 0 {name=ln14b lab=VSS}
C {devices/lab_pin.sym} 2270 130 2 0 {name=ln14s lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MP15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=lp15g lab=qi}
C {devices/lab_pin.sym} 2420 -130 2 0 {name=lp15s lab=VDD}
C {devices/lab_pin.sym} 2420 -100 2 0 {name=lp15b lab=VDD}
C {devices/lab_pin.sym} 2420 -70 2 0 {name=lp15d lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=ln15g lab=qi}
C {devices/lab_pin.sym} 2420 70 2 0 {name=ln15d lab=QB}
C {devices/lab_pin.sym} 2420 100 2 0 {name=ln15b lab=VSS}
C {devices/lab_pin.sym} 2420 130 2 0 {name=ln15s lab=VSS}
T {drive the phase generator inputs} 2230 160 0 0 0.2 0.2 {}

T {estimated wire loads} 2530 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2550 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2550 -130 2 0 {name=lc1a lab=clki}
C {devices/lab_pin.sym} 2550 -70 2 0 {name=lc1b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2650 -100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2650 -130 2 0 {name=lc2a lab=clkb}
C {devices/lab_pin.sym} 2650 -70 2 0 {name=lc2b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2550 100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2550 70 2 0 {name=lc3a lab=Q}
C {devices/lab_pin.sym} 2550 130 2 0 {name=lc3b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2650 100 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2650 70 2 0 {name=lc4a lab=QB}
C {devices/lab_pin.sym} 2650 130 2 0 {name=lc4b lab=VSS}
