v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ready_detector.sch: output ready detector with hysteresis} -500 -1100 0 0 0.5 0.5 {}
L 4 -500 -1060 2800 -1060 {}
T {The cut-off switches are four and seven equal units, so their on-resistance scales with the 7:4 ratio and cancels.
RA lifts the reference so that both trips lie above 1.75 VDD. While READY is low the comparator sees tapr, and once it
is high it sees taprl, so RH sets the hysteresis. The latch loads are weaker than the diodes and add no hysteresis.
The select gates are driven from the buffer, not from rdy, which lingers mid-rail near a trip and left MLO half off.
rdyb switches one stage before READY, so the first charge kick on ref always moves it toward the new reference.
The RC timer holds READY low for 0.23 to 0.5 us after EN rises. The VOUT chain keeps its sleep charge, and while it
drains the VOUT/7 tap overshoots the reference tap, so an unblanked comparator would flag a false READY.} -500 -1040 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -800 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -500 -760 0 0 {name=p4 lab=VOUT}
C {devices/iopin.sym} -500 -720 0 0 {name=p5 lab=IREADY}
C {devices/opin.sym} -460 -660 0 0 {name=p6 lab=READY}

T {VOUT divider} -20 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -800 0 0 {name=RO1 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -830 0 0 {name=lro1p lab=VOUT}
C {devices/lab_pin.sym} 0 -770 0 0 {name=lro1m lab=no1}
T {unit, 0.7/146 um, about 320k} 110 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -700 0 0 {name=RO2 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -730 0 0 {name=lro2p lab=no1}
C {devices/lab_pin.sym} 0 -670 0 0 {name=lro2m lab=no2}
T {unit, as RO1} 110 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -600 0 0 {name=RO3 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -630 0 0 {name=lro3p lab=no2}
C {devices/lab_pin.sym} 0 -570 0 0 {name=lro3m lab=no3}
T {unit, as RO1} 110 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -500 0 0 {name=RO4 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -530 0 0 {name=lro4p lab=no3}
C {devices/lab_pin.sym} 0 -470 0 0 {name=lro4m lab=no4}
T {unit, as RO1} 110 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RO5 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=lro5p lab=no4}
C {devices/lab_pin.sym} 0 -370 0 0 {name=lro5m lab=no5}
T {unit, as RO1} 110 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -300 0 0 {name=RO6 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=lro6p lab=no5}
C {devices/lab_pin.sym} 0 -270 0 0 {name=lro6m lab=dout}
T {unit, as RO1} 110 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -20 -180 0 0 {name=MSO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -210 2 0 {name=lso1d lab=dout}
C {devices/lab_pin.sym} -40 -180 0 0 {name=lso1g lab=EN}
C {devices/lab_pin.sym} 0 -180 2 0 {name=lso1b lab=VSS}
C {devices/lab_pin.sym} 0 -150 2 0 {name=lso1s lab=tapo}
T {HV, sees VOUT in sleep} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -180 0 0 {name=MSO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 2 0 {name=lso2d lab=dout}
C {devices/lab_pin.sym} 80 -180 0 0 {name=lso2g lab=EN}
C {devices/lab_pin.sym} 120 -180 2 0 {name=lso2b lab=VSS}
C {devices/lab_pin.sym} 120 -150 2 0 {name=lso2s lab=tapo}
T {unit, as MSO1} 80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -180 0 0 {name=MSO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -210 2 0 {name=lso3d lab=dout}
C {devices/lab_pin.sym} 200 -180 0 0 {name=lso3g lab=EN}
C {devices/lab_pin.sym} 240 -180 2 0 {name=lso3b lab=VSS}
C {devices/lab_pin.sym} 240 -150 2 0 {name=lso3s lab=tapo}
T {unit, as MSO1} 200 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -180 0 0 {name=MSO4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -210 2 0 {name=lso4d lab=dout}
C {devices/lab_pin.sym} 320 -180 0 0 {name=lso4g lab=EN}
C {devices/lab_pin.sym} 360 -180 2 0 {name=lso4b lab=VSS}
C {devices/lab_pin.sym} 360 -150 2 0 {name=lso4s lab=tapo}
T {unit, as MSO1} 320 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 0 -40 0 0 {name=RO7 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -70 0 0 {name=lro7p lab=tapo}
C {devices/lab_pin.sym} 0 -10 0 0 {name=lro7m lab=nob1}
C {sg13g2_pr/rhigh.sym} 0 60 0 0 {name=RO8 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 30 0 0 {name=lro8p lab=nob1}
C {devices/lab_pin.sym} 0 90 0 0 {name=lro8m lab=VSS}
C {sg13g2_pr/rhigh.sym} 150 -40 0 0 {name=RO9 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 -70 0 0 {name=lro9p lab=tapo}
C {devices/lab_pin.sym} 150 -10 0 0 {name=lro9m lab=nob2}
C {sg13g2_pr/rhigh.sym} 150 60 0 0 {name=RO10 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 30 0 0 {name=lro10p lab=nob2}
C {devices/lab_pin.sym} 150 90 0 0 {name=lro10m lab=VSS}
T {bottom unit as two by two units:
the bottom carries most of the
ratio error, so four times the area
halves its share; pulls the tap to
VSS in sleep} 280 -60 0 0 0.2 0.2 {}

T {VDD divider} 680 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 700 -500 0 0 {name=RR1 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -530 0 0 {name=lrr1p lab=VDD}
C {devices/lab_pin.sym} 700 -470 0 0 {name=lrr1m lab=nr1}
T {unit, as RO1} 810 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -400 0 0 {name=RR2 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -430 0 0 {name=lrr2p lab=nr1}
C {devices/lab_pin.sym} 700 -370 0 0 {name=lrr2m lab=nr2}
T {unit, as RO1} 810 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -300 0 0 {name=RR3 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=lrr3p lab=nr2}
C {devices/lab_pin.sym} 700 -270 0 0 {name=lrr3m lab=dref}
T {unit, as RO1} 810 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 680 -180 0 0 {name=MSR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -210 2 0 {name=lsr1d lab=dref}
C {devices/lab_pin.sym} 660 -180 0 0 {name=lsr1g lab=EN}
C {devices/lab_pin.sym} 700 -180 2 0 {name=lsr1b lab=VSS}
C {devices/lab_pin.sym} 700 -150 2 0 {name=lsr1s lab=tapr}
T {HV to match MSO} 660 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -180 0 0 {name=MSR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -210 2 0 {name=lsr2d lab=dref}
C {devices/lab_pin.sym} 780 -180 0 0 {name=lsr2g lab=EN}
C {devices/lab_pin.sym} 820 -180 2 0 {name=lsr2b lab=VSS}
C {devices/lab_pin.sym} 820 -150 2 0 {name=lsr2s lab=tapr}
T {unit, as MSO1} 780 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -180 0 0 {name=MSR3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -210 2 0 {name=lsr3d lab=dref}
C {devices/lab_pin.sym} 900 -180 0 0 {name=lsr3g lab=EN}
C {devices/lab_pin.sym} 940 -180 2 0 {name=lsr3b lab=VSS}
C {devices/lab_pin.sym} 940 -150 2 0 {name=lsr3s lab=tapr}
T {unit, as MSO1} 900 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -180 0 0 {name=MSR4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -210 2 0 {name=lsr4d lab=dref}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=lsr4g lab=EN}
C {devices/lab_pin.sym} 1060 -180 2 0 {name=lsr4b lab=VSS}
C {devices/lab_pin.sym} 1060 -150 2 0 {name=lsr4s lab=tapr}
T {unit, as MSO1} 1020 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -180 0 0 {name=MSR5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 -210 2 0 {name=lsr5d lab=dref}
C {devices/lab_pin.sym} 1140 -180 0 0 {name=lsr5g lab=EN}
C {devices/lab_pin.sym} 1180 -180 2 0 {name=lsr5b lab=VSS}
C {devices/lab_pin.sym} 1180 -150 2 0 {name=lsr5s lab=tapr}
T {unit, as MSO1} 1140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -180 0 0 {name=MSR6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -210 2 0 {name=lsr6d lab=dref}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=lsr6g lab=EN}
C {devices/lab_pin.sym} 1300 -180 2 0 {name=lsr6b lab=VSS}
C {devices/lab_pin.sym} 1300 -150 2 0 {name=lsr6s lab=tapr}
T {unit, as MSO1} 1260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -180 0 0 {name=MSR7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -210 2 0 {name=lsr7d lab=dref}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=lsr7g lab=EN}
C {devices/lab_pin.sym} 1420 -180 2 0 {name=lsr7b lab=VSS}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=lsr7s lab=tapr}
T {unit, as MSO1} 1380 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} 700 -40 0 0 {name=RR4 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -70 0 0 {name=lrr4p lab=nra}
C {devices/lab_pin.sym} 700 -10 0 0 {name=lrr4m lab=nrb1}
C {sg13g2_pr/rhigh.sym} 700 60 0 0 {name=RR5 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 30 0 0 {name=lrr5p lab=nrb1}
C {devices/lab_pin.sym} 700 90 0 0 {name=lrr5m lab=VSS}
C {sg13g2_pr/rhigh.sym} 850 -40 0 0 {name=RR6 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 -70 0 0 {name=lrr6p lab=nra}
C {devices/lab_pin.sym} 850 -10 0 0 {name=lrr6m lab=nrb2}
C {sg13g2_pr/rhigh.sym} 850 60 0 0 {name=RR7 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 30 0 0 {name=lrr7p lab=nrb2}
C {devices/lab_pin.sym} 850 90 0 0 {name=lrr7m lab=VSS}
T {bottom unit as two by two units, as RO7 to RO10} 980 -50 0 0 0.2 0.2 {}

T {trip offset and hysteresis} 1280 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=RH w=1.4e-6 l=3.05e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=lrhp lab=tapr}
C {devices/lab_pin.sym} 1300 30 0 0 {name=lrhm lab=taprl}
T {1.05% of a unit, 0.019 VDD of hysteresis} 1410 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 100 0 0 {name=RA w=1.4e-6 l=13.50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=lrap lab=taprl}
C {devices/lab_pin.sym} 1300 130 0 0 {name=lram lab=nra}
T {4.52% of a unit, falling trip at 1.804 VDD;
twice the unit width to keep its mismatch small} 1410 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MHI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=lmhid lab=tapr}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lmhig lab=rdyb}
C {devices/lab_pin.sym} 1620 0 2 0 {name=lmhib lab=VSS}
C {devices/lab_pin.sym} 1620 30 2 0 {name=lmhis lab=ref}
T {minimum, carries no DC current} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MLO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 2 0 {name=lmlod lab=taprl}
C {devices/lab_pin.sym} 1730 0 0 0 {name=lmlog lab=READY}
C {devices/lab_pin.sym} 1770 0 2 0 {name=lmlob lab=VSS}
C {devices/lab_pin.sym} 1770 30 2 0 {name=lmlos lab=ref}
T {as MHI} 1730 50 0 0 0.2 0.2 {}

T {bias mirror} 1680 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -800 0 0 {name=MB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -830 2 0 {name=lmbs lab=VDD}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=lmbg lab=IREADY}
C {devices/lab_pin.sym} 1720 -800 2 0 {name=lmbb lab=VDD}
C {devices/lab_pin.sym} 1720 -770 2 0 {name=lmbd lab=IREADY}
T {diode for the 1 uA sink} 1660 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -800 0 0 {name=MBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 -830 2 0 {name=lmos lab=VDD}
C {devices/lab_pin.sym} 1830 -800 0 0 {name=lmog lab=EN}
C {devices/lab_pin.sym} 1870 -800 2 0 {name=lmob lab=VDD}
C {devices/lab_pin.sym} 1870 -770 2 0 {name=lmod lab=IREADY}
T {minimum, mirror off in sleep} 1830 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -830 2 0 {name=lmts lab=VDD}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=lmtg lab=IREADY}
C {devices/lab_pin.sym} 2020 -800 2 0 {name=lmtb lab=VDD}
C {devices/lab_pin.sym} 2020 -770 2 0 {name=lmtd lab=cs}
T {tail, 1:1 with MB} 1980 -750 0 0 0.2 0.2 {}

T {input pair} 1780 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 2 0 {name=lm1s lab=cs}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=lm1g lab=tapo}
C {devices/lab_pin.sym} 1820 -600 2 0 {name=lm1b lab=cs}
C {devices/lab_pin.sym} 1820 -570 2 0 {name=lm1d lab=da}
T {weak inversion at 0.27 V, 20 um2 for offset} 1760 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 2 0 {name=lm2s lab=cs}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=lm2g lab=ref}
C {devices/lab_pin.sym} 2020 -600 2 0 {name=lm2b lab=cs}
C {devices/lab_pin.sym} 2020 -570 2 0 {name=lm2d lab=db}
T {as M1} 1980 -550 0 0 0.2 0.2 {}

T {load} 1680 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -400 0 0 {name=M3 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 2 0 {name=lm3d lab=da}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=lm3g lab=da}
C {devices/lab_pin.sym} 1720 -400 2 0 {name=lm3b lab=VSS}
C {devices/lab_pin.sym} 1720 -370 2 0 {name=lm3s lab=VSS}
T {long, low gm keeps its offset share small} 1660 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -400 0 0 {name=M5 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1870 -430 2 0 {name=lm5d lab=da}
C {devices/lab_pin.sym} 1830 -400 0 0 {name=lm5g lab=db}
C {devices/lab_pin.sym} 1870 -400 2 0 {name=lm5b lab=VSS}
C {devices/lab_pin.sym} 1870 -370 2 0 {name=lm5s lab=VSS}
T {0.8 x M4, gain without a latch} 1830 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=M6 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 2 0 {name=lm6d lab=db}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=lm6g lab=da}
C {devices/lab_pin.sym} 2020 -400 2 0 {name=lm6b lab=VSS}
C {devices/lab_pin.sym} 2020 -370 2 0 {name=lm6s lab=VSS}
T {0.8 x M3, as M5} 1980 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -400 0 0 {name=M4 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2170 -430 2 0 {name=lm4d lab=db}
C {devices/lab_pin.sym} 2130 -400 0 0 {name=lm4g lab=db}
C {devices/lab_pin.sym} 2170 -400 2 0 {name=lm4b lab=VSS}
C {devices/lab_pin.sym} 2170 -370 2 0 {name=lm4s lab=VSS}
T {as M3} 2130 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -400 0 0 {name=MCLR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -430 2 0 {name=lmcd lab=db}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=lmcg lab=notarm}
C {devices/lab_pin.sym} 2320 -400 2 0 {name=lmcb lab=VSS}
C {devices/lab_pin.sym} 2320 -370 2 0 {name=lmcs lab=VSS}
T {minimum, holds db low until armed} 2280 -350 0 0 0.2 0.2 {}

T {output stage} 2530 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 -600 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 -630 2 0 {name=lm9s lab=VDD}
C {devices/lab_pin.sym} 2530 -600 0 0 {name=lm9g lab=pg}
C {devices/lab_pin.sym} 2570 -600 2 0 {name=lm9b lab=VDD}
C {devices/lab_pin.sym} 2570 -570 2 0 {name=lm9d lab=pg}
T {1/1 um mirror diode} 2530 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -600 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -630 2 0 {name=lm10s lab=VDD}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=lm10g lab=pg}
C {devices/lab_pin.sym} 2720 -600 2 0 {name=lm10b lab=VDD}
C {devices/lab_pin.sym} 2720 -570 2 0 {name=lm10d lab=cout}
T {as M9} 2680 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 -400 0 0 {name=M7 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2570 -430 2 0 {name=lm7d lab=pg}
C {devices/lab_pin.sym} 2530 -400 0 0 {name=lm7g lab=da}
C {devices/lab_pin.sym} 2570 -400 2 0 {name=lm7b lab=VSS}
C {devices/lab_pin.sym} 2570 -370 2 0 {name=lm7s lab=VSS}
T {as M3, mirrors da} 2530 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=M8 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 -430 2 0 {name=lm8d lab=cout}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=lm8g lab=db}
C {devices/lab_pin.sym} 2720 -400 2 0 {name=lm8b lab=VSS}
C {devices/lab_pin.sym} 2720 -370 2 0 {name=lm8s lab=VSS}
T {as M4, mirrors db} 2680 -350 0 0 0.2 0.2 {}

T {blanking timer} -20 200 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=RT1 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=lrt1p lab=EN}
C {devices/lab_pin.sym} 0 330 0 0 {name=lrt1m lab=t1}
T {unit, the RC tracks the tap settling} 110 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RT2 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=lrt2p lab=t1}
C {devices/lab_pin.sym} 0 430 0 0 {name=lrt2m lab=t2}
T {unit, as RT1} 110 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=RT3 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=lrt3p lab=t2}
C {devices/lab_pin.sym} 0 530 0 0 {name=lrt3m lab=t3}
T {unit, as RT1} 110 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RT4 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=lrt4p lab=t3}
C {devices/lab_pin.sym} 0 630 0 0 {name=lrt4m lab=tim}
T {unit, as RT1} 110 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 700 0 0 {name=CT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 670 0 0 {name=lctp lab=tim}
C {devices/lab_pin.sym} 150 730 0 0 {name=lctm lab=VSS}
T {0.49 pF, arms at twice the tap settling;
bottom plate on VSS, so no plate load} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 2 0 {name=lmtrd lab=tim}
C {devices/lab_pin.sym} 280 700 0 0 {name=lmtrg lab=enb}
C {devices/lab_pin.sym} 320 700 2 0 {name=lmtrb lab=VSS}
C {devices/lab_pin.sym} 320 730 2 0 {name=lmtrs lab=VSS}
T {minimum, clears the timer fast} 280 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MTP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 470 2 0 {name=lmtps lab=VDD}
C {devices/lab_pin.sym} 480 500 0 0 {name=lmtpg lab=tim}
C {devices/lab_pin.sym} 520 500 2 0 {name=lmtpb lab=VDD}
C {devices/lab_pin.sym} 520 530 2 0 {name=lmtpd lab=notarm}
T {long, limits crowbar on the slow ramp} 480 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=MTN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 670 2 0 {name=lmtnd lab=notarm}
C {devices/lab_pin.sym} 480 700 0 0 {name=lmtng lab=tim}
C {devices/lab_pin.sym} 520 700 2 0 {name=lmtnb lab=VSS}
C {devices/lab_pin.sym} 520 730 2 0 {name=lmtns lab=VSS}
T {as MTP} 480 750 0 0 0.2 0.2 {}

T {enable inverter} 780 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 2 0 {name=lmeps lab=VDD}
C {devices/lab_pin.sym} 780 500 0 0 {name=lmepg lab=EN}
C {devices/lab_pin.sym} 820 500 2 0 {name=lmepb lab=VDD}
C {devices/lab_pin.sym} 820 530 2 0 {name=lmepd lab=enb}
T {minimum, drives one gate} 780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 2 0 {name=lmend lab=enb}
C {devices/lab_pin.sym} 780 700 0 0 {name=lmeng lab=EN}
C {devices/lab_pin.sym} 820 700 2 0 {name=lmenb lab=VSS}
C {devices/lab_pin.sym} 820 730 2 0 {name=lmens lab=VSS}
T {minimum} 780 750 0 0 0.2 0.2 {}

T {ready gate, NOR of cout and notarm} 1080 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 370 2 0 {name=lmgp1s lab=VDD}
C {devices/lab_pin.sym} 1080 400 0 0 {name=lmgp1g lab=cout}
C {devices/lab_pin.sym} 1120 400 2 0 {name=lmgp1b lab=VDD}
C {devices/lab_pin.sym} 1120 430 2 0 {name=lmgp1d lab=norp}
T {two in series} 1150 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 550 0 0 {name=MGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 2 0 {name=lmgp2s lab=norp}
C {devices/lab_pin.sym} 1080 550 0 0 {name=lmgp2g lab=notarm}
C {devices/lab_pin.sym} 1120 550 2 0 {name=lmgp2b lab=VDD}
C {devices/lab_pin.sym} 1120 580 2 0 {name=lmgp2d lab=rdy}
T {as MGP1} 1150 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MGN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 2 0 {name=lmgn1d lab=rdy}
C {devices/lab_pin.sym} 1080 700 0 0 {name=lmgn1g lab=cout}
C {devices/lab_pin.sym} 1120 700 2 0 {name=lmgn1b lab=VSS}
C {devices/lab_pin.sym} 1120 730 2 0 {name=lmgn1s lab=VSS}
T {minimum} 1080 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 700 0 0 {name=MGN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 670 2 0 {name=lmgn2d lab=rdy}
C {devices/lab_pin.sym} 1230 700 0 0 {name=lmgn2g lab=notarm}
C {devices/lab_pin.sym} 1270 700 2 0 {name=lmgn2b lab=VSS}
C {devices/lab_pin.sym} 1270 730 2 0 {name=lmgn2s lab=VSS}
T {minimum} 1230 750 0 0 0.2 0.2 {}

T {output buffer} 1430 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 500 0 0 {name=MQP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 470 2 0 {name=lmqp1s lab=VDD}
C {devices/lab_pin.sym} 1430 500 0 0 {name=lmqp1g lab=rdy}
C {devices/lab_pin.sym} 1470 500 2 0 {name=lmqp1b lab=VDD}
C {devices/lab_pin.sym} 1470 530 2 0 {name=lmqp1d lab=rdyb}
T {small first stage} 1430 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 700 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 670 2 0 {name=lmqn1d lab=rdyb}
C {devices/lab_pin.sym} 1430 700 0 0 {name=lmqn1g lab=rdy}
C {devices/lab_pin.sym} 1470 700 2 0 {name=lmqn1b lab=VSS}
C {devices/lab_pin.sym} 1470 730 2 0 {name=lmqn1s lab=VSS}
T {minimum} 1430 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 500 0 0 {name=MQP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 470 2 0 {name=lmqp2s lab=VDD}
C {devices/lab_pin.sym} 1630 500 0 0 {name=lmqp2g lab=rdyb}
C {devices/lab_pin.sym} 1670 500 2 0 {name=lmqp2b lab=VDD}
C {devices/lab_pin.sym} 1670 530 2 0 {name=lmqp2d lab=READY}
T {drives the READY route} 1630 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 700 0 0 {name=MQN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 670 2 0 {name=lmqn2d lab=READY}
C {devices/lab_pin.sym} 1630 700 0 0 {name=lmqn2g lab=rdyb}
C {devices/lab_pin.sym} 1670 700 2 0 {name=lmqn2b lab=VSS}
C {devices/lab_pin.sym} 1670 730 2 0 {name=lmqn2s lab=VSS}
T {as MQP2} 1630 750 0 0 0.2 0.2 {}

T {estimated wire loads} 1980 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 0 {name=lcw1p lab=EN}
C {devices/lab_pin.sym} 2000 530 0 0 {name=lcw1m lab=VSS}
T {EN, to eleven switches} 1960 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2150 500 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2150 470 0 0 {name=lcw2p lab=tapo}
C {devices/lab_pin.sym} 2150 530 0 0 {name=lcw2m lab=VSS}
T {tap route} 2110 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 500 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2300 470 0 0 {name=lcw3p lab=tapr}
C {devices/lab_pin.sym} 2300 530 0 0 {name=lcw3m lab=VSS}
T {tap route} 2260 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2750 500 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2750 470 0 0 {name=lcw6p lab=ref}
C {devices/lab_pin.sym} 2750 530 0 0 {name=lcw6m lab=VSS}
T {reference route} 2710 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2450 500 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2450 470 0 0 {name=lcw4p lab=IREADY}
C {devices/lab_pin.sym} 2450 530 0 0 {name=lcw4m lab=VSS}
T {bias route} 2410 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 500 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2600 470 0 0 {name=lcw5p lab=READY}
C {devices/lab_pin.sym} 2600 530 0 0 {name=lcw5m lab=VSS}
T {output route} 2560 560 0 0 0.2 0.2 {}
