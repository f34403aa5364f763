v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ready_detector.sch: output ready detector with hysteresis} -500 -1100 0 0 0.5 0.5 {}
L 4 -500 -1060 5500 -1060 {}
T {The cut-off switches are four and seven equal units, so their on-resistance scales with the 7:4 ratio and cancels.
RA lifts the reference so that both trips lie above 1.75 VDD. While READY is low the comparator sees tapr, and once it
is high it sees taprl, so RH sets the hysteresis. The latch loads are weaker than the diodes and add no hysteresis.
The select gates are driven from the buffer, not from rdy, which lingers mid-rail near a trip and left MLO half off.
rdyb switches one stage before READY, so the first charge kick on ref always moves it toward the new reference.
The RC timer holds READY low for 0.23 to 0.5 us after EN rises. The VOUT chain keeps its sleep charge, and while it
drains the VOUT/7 tap overshoots the reference tap, so an unblanked comparator would flag a false READY.
EN reaches the cut-off switches, MBOFF and the timer through an inverter pair on VDD. A high EN below VDD
left the HV switches with too little gate drive at ss and -40 C and moved the VOUT/7 tap.} -500 -1040 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -860 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -800 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -500 -760 0 0 {name=p4 lab=VOUT}
C {devices/iopin.sym} -500 -720 0 0 {name=p5 lab=IREADY}
C {devices/opin.sym} -460 -660 0 0 {name=p6 lab=READY}

T {VOUT divider} -340 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -280 -560 0 0 {name=RO1 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, 0.7/146 um, about 320k} -130 -570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -590 0 0 {name=l1 lab=VOUT}
C {sg13g2_pr/rhigh.sym} -280 -480 0 0 {name=RO2 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} -130 -490 0 0 0.2 0.2 {}
N -280 -530 -280 -510 {lab=no1}
C {devices/lab_wire.sym} -280 -510 0 0 {name=l2 lab=no1}
C {sg13g2_pr/rhigh.sym} -280 -400 0 0 {name=RO3 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} -130 -410 0 0 0.2 0.2 {}
N -280 -450 -280 -430 {lab=no2}
C {devices/lab_wire.sym} -280 -430 0 0 {name=l3 lab=no2}
C {sg13g2_pr/rhigh.sym} -280 -320 0 0 {name=RO4 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} -130 -330 0 0 0.2 0.2 {}
N -280 -370 -280 -350 {lab=no3}
C {devices/lab_wire.sym} -280 -350 0 0 {name=l4 lab=no3}
C {sg13g2_pr/rhigh.sym} -280 -240 0 0 {name=RO5 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} -130 -250 0 0 0.2 0.2 {}
N -280 -290 -280 -270 {lab=no4}
C {devices/lab_wire.sym} -280 -270 0 0 {name=l5 lab=no4}
C {sg13g2_pr/rhigh.sym} -280 -160 0 0 {name=RO6 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} -130 -170 0 0 0.2 0.2 {}
N -280 -210 -280 -190 {lab=no5}
C {devices/lab_wire.sym} -280 -190 0 0 {name=l6 lab=no5}
N -280 -130 -280 -60 {lab=dout}
C {devices/lab_wire.sym} -280 -110 0 0 {name=l7 lab=dout}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MSO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -280 -30 -280 -60 {lab=dout}
N -280 30 -280 60 {lab=tapo}
N -280 0 -270 0 {lab=VSS}
N -270 0 -270 -90 {lab=VSS}
N -320 0 -340 0 {lab=en_rail}
N -340 0 -340 90 {lab=en_rail}
T {HV, sees VOUT in sleep} -340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 0 0 0 {name=MSO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -120 -30 -120 -60 {lab=dout}
N -120 30 -120 60 {lab=tapo}
N -120 0 -110 0 {lab=VSS}
N -110 0 -110 -90 {lab=VSS}
N -160 0 -180 0 {lab=en_rail}
N -180 0 -180 90 {lab=en_rail}
T {unit, as MSO1} -180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 0 0 0 {name=MSO3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 -30 40 -60 {lab=dout}
N 40 30 40 60 {lab=tapo}
N 40 0 50 0 {lab=VSS}
N 50 0 50 -90 {lab=VSS}
N 0 0 -20 0 {lab=en_rail}
N -20 0 -20 90 {lab=en_rail}
T {unit, as MSO1} -20 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 0 0 0 {name=MSO4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 -30 200 -60 {lab=dout}
N 200 30 200 60 {lab=tapo}
N 200 0 210 0 {lab=VSS}
N 210 0 210 -90 {lab=VSS}
N 160 0 140 0 {lab=en_rail}
N 140 0 140 90 {lab=en_rail}
T {unit, as MSO1} 140 110 0 0 0.2 0.2 {}
N -280 -60 -120 -60 {lab=dout}
N -280 60 -120 60 {lab=tapo}
N -270 -90 -110 -90 {lab=VSS}
N -340 90 -180 90 {lab=en_rail}
N -120 -60 40 -60 {lab=dout}
N -120 60 40 60 {lab=tapo}
N -110 -90 50 -90 {lab=VSS}
N -180 90 -20 90 {lab=en_rail}
N 40 -60 200 -60 {lab=dout}
N 40 60 200 60 {lab=tapo}
N 50 -90 210 -90 {lab=VSS}
N -20 90 140 90 {lab=en_rail}
C {devices/lab_pin.sym} 210 -90 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -340 90 0 0 {name=l9 lab=en_rail}
N 200 60 320 60 {lab=tapo}
C {sg13g2_pr/rhigh.sym} 320 220 0 1 {name=RO7 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 320 300 0 1 {name=RO8 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 420 220 0 0 {name=RO9 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 420 300 0 0 {name=RO10 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 320 250 320 270 {lab=nob1}
C {devices/lab_wire.sym} 320 270 0 1 {name=l10 lab=nob1}
N 420 250 420 270 {lab=nob2}
C {devices/lab_wire.sym} 420 270 0 0 {name=l11 lab=nob2}
N 320 160 320 190 {lab=tapo}
N 320 160 420 160 {lab=tapo}
N 420 160 420 190 {lab=tapo}
N 320 330 370 330 {lab=VSS}
N 370 330 420 330 {lab=VSS}
N 370 330 370 360 {lab=VSS}
C {devices/lab_pin.sym} 370 360 0 1 {name=l12 lab=VSS}
N 320 60 320 160 {lab=tapo}
N 320 60 560 60 {lab=tapo}
C {devices/lab_pin.sym} 560 60 0 1 {name=l13 lab=tapo}
T {bottom unit as two by two units:
the bottom carries most of the
ratio error, so four times the area
halves its share; pulls the tap to
VSS in sleep} 260 400 0 0 0.2 0.2 {}

T {VDD divider} 660 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 720 -320 0 0 {name=RR1 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} 870 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/rhigh.sym} 720 -240 0 0 {name=RR2 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} 870 -250 0 0 0.2 0.2 {}
N 720 -290 720 -270 {lab=nr1}
C {devices/lab_wire.sym} 720 -270 0 0 {name=l15 lab=nr1}
C {sg13g2_pr/rhigh.sym} 720 -160 0 0 {name=RR3 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RO1} 870 -170 0 0 0.2 0.2 {}
N 720 -210 720 -190 {lab=nr2}
C {devices/lab_wire.sym} 720 -190 0 0 {name=l16 lab=nr2}
N 720 -130 720 -60 {lab=dref}
C {devices/lab_wire.sym} 720 -110 0 0 {name=l17 lab=dref}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MSR1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 -30 720 -60 {lab=dref}
N 720 30 720 60 {lab=tapr}
N 720 0 730 0 {lab=VSS}
N 730 0 730 -90 {lab=VSS}
N 680 0 660 0 {lab=en_rail}
N 660 0 660 90 {lab=en_rail}
T {HV to match MSO} 660 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 0 0 0 {name=MSR2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 880 -30 880 -60 {lab=dref}
N 880 30 880 60 {lab=tapr}
N 880 0 890 0 {lab=VSS}
N 890 0 890 -90 {lab=VSS}
N 840 0 820 0 {lab=en_rail}
N 820 0 820 90 {lab=en_rail}
T {unit, as MSO1} 820 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=MSR3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1040 -30 1040 -60 {lab=dref}
N 1040 30 1040 60 {lab=tapr}
N 1040 0 1050 0 {lab=VSS}
N 1050 0 1050 -90 {lab=VSS}
N 1000 0 980 0 {lab=en_rail}
N 980 0 980 90 {lab=en_rail}
T {unit, as MSO1} 980 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 0 0 0 {name=MSR4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1200 -30 1200 -60 {lab=dref}
N 1200 30 1200 60 {lab=tapr}
N 1200 0 1210 0 {lab=VSS}
N 1210 0 1210 -90 {lab=VSS}
N 1160 0 1140 0 {lab=en_rail}
N 1140 0 1140 90 {lab=en_rail}
T {unit, as MSO1} 1140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 0 0 0 {name=MSR5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1360 -30 1360 -60 {lab=dref}
N 1360 30 1360 60 {lab=tapr}
N 1360 0 1370 0 {lab=VSS}
N 1370 0 1370 -90 {lab=VSS}
N 1320 0 1300 0 {lab=en_rail}
N 1300 0 1300 90 {lab=en_rail}
T {unit, as MSO1} 1300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MSR6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 -30 1520 -60 {lab=dref}
N 1520 30 1520 60 {lab=tapr}
N 1520 0 1530 0 {lab=VSS}
N 1530 0 1530 -90 {lab=VSS}
N 1480 0 1460 0 {lab=en_rail}
N 1460 0 1460 90 {lab=en_rail}
T {unit, as MSO1} 1460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 0 0 0 {name=MSR7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1680 -30 1680 -60 {lab=dref}
N 1680 30 1680 60 {lab=tapr}
N 1680 0 1690 0 {lab=VSS}
N 1690 0 1690 -90 {lab=VSS}
N 1640 0 1620 0 {lab=en_rail}
N 1620 0 1620 90 {lab=en_rail}
T {unit, as MSO1} 1620 110 0 0 0.2 0.2 {}
N 720 -60 880 -60 {lab=dref}
N 720 60 880 60 {lab=tapr}
N 730 -90 890 -90 {lab=VSS}
N 660 90 820 90 {lab=en_rail}
N 880 -60 1040 -60 {lab=dref}
N 880 60 1040 60 {lab=tapr}
N 890 -90 1050 -90 {lab=VSS}
N 820 90 980 90 {lab=en_rail}
N 1040 -60 1200 -60 {lab=dref}
N 1040 60 1200 60 {lab=tapr}
N 1050 -90 1210 -90 {lab=VSS}
N 980 90 1140 90 {lab=en_rail}
N 1200 -60 1360 -60 {lab=dref}
N 1200 60 1360 60 {lab=tapr}
N 1210 -90 1370 -90 {lab=VSS}
N 1140 90 1300 90 {lab=en_rail}
N 1360 -60 1520 -60 {lab=dref}
N 1360 60 1520 60 {lab=tapr}
N 1370 -90 1530 -90 {lab=VSS}
N 1300 90 1460 90 {lab=en_rail}
N 1520 -60 1680 -60 {lab=dref}
N 1520 60 1680 60 {lab=tapr}
N 1530 -90 1690 -90 {lab=VSS}
N 1460 90 1620 90 {lab=en_rail}
C {devices/lab_pin.sym} 1690 -90 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 660 90 0 0 {name=l19 lab=en_rail}

T {trip offset and hysteresis} 1860 130 0 0 0.3 0.3 {}
N 1680 60 1800 60 {lab=tapr}
C {sg13g2_pr/rhigh.sym} 1800 520 0 1 {name=RR4 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 600 0 1 {name=RR5 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1800 60 1800 130 {lab=tapr}
C {devices/lab_wire.sym} 1800 110 0 1 {name=l20 lab=tapr}
N 1800 190 1800 210 {lab=taprl}
N 1800 210 1800 230 {lab=taprl}
C {devices/lab_wire.sym} 1800 210 0 1 {name=l21 lab=taprl}
T {1.05% of a unit, 0.019 VDD of hysteresis} 1420 150 0 0 0.2 0.2 {}
T {4.52% of a unit, falling trip at 1.804 VDD;
twice the unit width to keep its mismatch small} 1360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 520 0 0 {name=RR6 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1900 600 0 0 {name=RR7 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1800 210 1980 210 {lab=taprl}
N 1980 210 1980 290 {lab=taprl}
N 1800 60 2200 60 {lab=tapr}
N 2200 60 2200 290 {lab=tapr}
N 1980 350 1980 380 {lab=ref}
N 2200 350 2200 380 {lab=ref}
N 1980 380 2200 380 {lab=ref}
N 2200 380 2320 380 {lab=ref}
C {devices/lab_pin.sym} 2320 380 0 1 {name=l22 lab=ref}
N 1980 320 1970 320 {lab=VSS}
N 1970 320 1970 410 {lab=VSS}
N 2200 320 2190 320 {lab=VSS}
N 2190 320 2190 410 {lab=VSS}
N 1970 410 2190 410 {lab=VSS}
C {devices/lab_pin.sym} 2190 410 0 1 {name=l23 lab=VSS}
N 2020 320 2040 320 {lab=READY}
C {devices/lab_pin.sym} 2040 320 0 1 {name=l24 lab=READY}
N 2240 320 2260 320 {lab=rdyb}
C {devices/lab_pin.sym} 2260 320 0 1 {name=l25 lab=rdyb}
T {minimum, carries no DC current} 2120 430 0 0 0.2 0.2 {}
T {as MHI} 1900 430 0 0 0.2 0.2 {}
N 1800 290 1800 380 {lab=nra}
C {devices/lab_wire.sym} 1800 340 0 1 {name=l26 lab=nra}

C {sg13g2_pr/rhigh.sym} 1800 160 0 1 {name=RH w=1.4e-6 l=3.05e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1800 260 0 1 {name=RA w=1.4e-6 l=13.50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 320 0 1 {name=MHI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 1 {name=MLO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 550 1800 570 {lab=nrb1}
C {devices/lab_wire.sym} 1800 570 0 1 {name=l27 lab=nrb1}
N 1900 550 1900 570 {lab=nrb2}
C {devices/lab_wire.sym} 1900 570 0 0 {name=l28 lab=nrb2}
N 1800 460 1800 490 {lab=nra}
N 1800 460 1900 460 {lab=nra}
N 1900 460 1900 490 {lab=nra}
N 1800 630 1850 630 {lab=VSS}
N 1850 630 1900 630 {lab=VSS}
N 1850 630 1850 660 {lab=VSS}
C {devices/lab_pin.sym} 1850 660 0 1 {name=l29 lab=VSS}
N 1800 380 1800 460 {lab=nra}
T {bottom unit as two by two units, as RO7 to RO10} 1700 700 0 0 0.2 0.2 {}

T {bias mirror} 2700 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -360 0 1 {name=MB l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -360 0 0 {name=MBOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -360 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3140 -360 3140 -390 {lab=VDD}
N 3140 -390 3140 -420 {lab=VDD}
N 2940 -360 2940 -390 {lab=VDD}
N 2940 -390 2940 -420 {lab=VDD}
N 2760 -360 2760 -390 {lab=VDD}
N 2760 -390 2760 -420 {lab=VDD}
N 2760 -420 2940 -420 {lab=VDD}
N 2940 -420 3140 -420 {lab=VDD}
C {devices/lab_pin.sym} 2760 -420 0 0 {name=l30 lab=VDD}
N 2980 -360 3000 -360 {lab=IREADY}
N 3000 -360 3100 -360 {lab=IREADY}
N 2940 -330 2940 -300 {lab=IREADY}
N 2940 -300 3000 -300 {lab=IREADY}
N 3000 -300 3000 -360 {lab=IREADY}
N 2760 -330 2760 -300 {lab=IREADY}
N 2760 -300 2940 -300 {lab=IREADY}
C {devices/lab_wire.sym} 2860 -300 0 0 {name=l31 lab=IREADY}
N 2720 -360 2700 -360 {lab=en_rail}
C {devices/lab_pin.sym} 2700 -360 0 0 {name=l32 lab=en_rail}
T {diode for the 1 uA sink} 2860 -460 0 0 0.2 0.2 {}
T {minimum, mirror off in sleep} 2700 -460 0 0 0.2 0.2 {}
T {tail, 1:1 with MB} 3140 -460 0 0 0.2 0.2 {}

T {input pair} 2600 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -200 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 -200 0 1 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2880 -200 2880 -230 {lab=cs}
N 2880 -230 2880 -260 {lab=cs}
N 3400 -200 3400 -230 {lab=cs}
N 3400 -230 3400 -260 {lab=cs}
N 2880 -260 3140 -260 {lab=cs}
N 3140 -260 3400 -260 {lab=cs}
N 3140 -330 3140 -260 {lab=cs}
C {devices/lab_wire.sym} 3140 -280 0 0 {name=l33 lab=cs}
N 2840 -200 2820 -200 {lab=tapo}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l34 lab=tapo}
N 3440 -200 3460 -200 {lab=ref}
C {devices/lab_pin.sym} 3460 -200 0 1 {name=l35 lab=ref}
T {weak inversion at 0.27 V, 20 um2 for offset} 2640 -150 0 0 0.2 0.2 {}
T {as M1} 3320 -150 0 0 0.2 0.2 {}

T {load} 2700 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 1 {name=M3 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 0 0 1 {name=M5 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 0 0 0 {name=M6 l=16u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 0 0 0 {name=M4 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MCLR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2880 0 2880 30 {lab=VSS}
N 2880 30 2880 60 {lab=VSS}
N 3040 0 3040 30 {lab=VSS}
N 3040 30 3040 60 {lab=VSS}
N 3240 0 3240 30 {lab=VSS}
N 3240 30 3240 60 {lab=VSS}
N 3400 0 3400 30 {lab=VSS}
N 3400 30 3400 60 {lab=VSS}
N 3620 0 3620 30 {lab=VSS}
N 3620 30 3620 60 {lab=VSS}
N 2880 60 3040 60 {lab=VSS}
N 3040 60 3240 60 {lab=VSS}
N 3240 60 3400 60 {lab=VSS}
N 3400 60 3620 60 {lab=VSS}
C {devices/lab_pin.sym} 3620 60 0 1 {name=l36 lab=VSS}
N 2880 -170 2880 -60 {lab=da}
C {devices/lab_wire.sym} 2880 -100 0 0 {name=l37 lab=da}
N 2880 -30 2880 -60 {lab=da}
N 2920 0 2920 -60 {lab=da}
N 2880 -60 2920 -60 {lab=da}
N 2920 -60 3040 -60 {lab=da}
N 3040 -30 3040 -40 {lab=da}
N 3040 -40 3040 -60 {lab=da}
N 3200 0 3180 0 {lab=da}
N 3180 0 3180 -40 {lab=da}
N 3180 -40 3040 -40 {lab=da}
N 3080 0 3100 0 {lab=db}
N 3100 0 3100 -80 {lab=db}
N 3100 -80 3240 -80 {lab=db}
N 3240 -80 3240 -60 {lab=db}
N 3240 -30 3240 -60 {lab=db}
N 3240 -60 3340 -60 {lab=db}
N 3340 -60 3400 -60 {lab=db}
N 3400 -60 3620 -60 {lab=db}
N 3360 0 3340 0 {lab=db}
N 3340 0 3340 -60 {lab=db}
N 3400 -170 3400 -60 {lab=db}
N 3400 -30 3400 -60 {lab=db}
N 3620 -30 3620 -60 {lab=db}
C {devices/lab_wire.sym} 3400 -100 0 0 {name=l38 lab=db}
N 3580 0 3560 0 {lab=notarm}
C {devices/lab_pin.sym} 3560 0 0 0 {name=l39 lab=notarm}
T {long, low gm keeps its offset share small} 2680 80 0 0 0.2 0.2 {}
T {0.8 x M4, gain without a latch} 2960 110 0 0 0.2 0.2 {}
T {0.8 x M3, as M5} 3200 80 0 0 0.2 0.2 {}
T {as M3} 3360 110 0 0 0.2 0.2 {}
T {minimum, holds db low until armed} 3540 80 0 0 0.2 0.2 {}

T {output stage} 3740 -310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 -200 0 1 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -200 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 0 0 0 {name=M7 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 0 0 1 {name=M8 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3840 -200 3840 -230 {lab=VDD}
N 3840 -230 3840 -260 {lab=VDD}
N 4120 -200 4120 -230 {lab=VDD}
N 4120 -230 4120 -260 {lab=VDD}
N 3840 -260 4120 -260 {lab=VDD}
C {devices/lab_pin.sym} 4120 -260 0 1 {name=l40 lab=VDD}
N 3840 0 3840 30 {lab=VSS}
N 3840 30 3840 60 {lab=VSS}
N 4120 0 4120 30 {lab=VSS}
N 4120 30 4120 60 {lab=VSS}
N 3840 60 4120 60 {lab=VSS}
C {devices/lab_pin.sym} 4120 60 0 1 {name=l41 lab=VSS}
N 3880 -200 3920 -200 {lab=pg}
N 3920 -200 4080 -200 {lab=pg}
N 3920 -200 3920 -140 {lab=pg}
N 3920 -140 3840 -140 {lab=pg}
N 3840 -170 3840 -140 {lab=pg}
N 3840 -140 3840 -30 {lab=pg}
C {devices/lab_wire.sym} 3840 -60 0 0 {name=l42 lab=pg}
N 4120 -170 4120 -100 {lab=cout}
N 4120 -100 4120 -30 {lab=cout}
N 4120 -100 4180 -100 {lab=cout}
C {devices/lab_pin.sym} 4180 -100 0 1 {name=l43 lab=cout}
N 3800 0 3780 0 {lab=da}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l44 lab=da}
N 4160 0 4180 0 {lab=db}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l45 lab=db}
T {1/1 um mirror diode} 3680 -150 0 0 0.2 0.2 {}
T {as M9} 4160 -150 0 0 0.2 0.2 {}
T {as M3, mirrors da} 3740 80 0 0 0.2 0.2 {}
T {as M4, mirrors db} 4080 80 0 0 0.2 0.2 {}

T {blanking timer} 4400 -750 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 4500 -640 0 0 {name=RT1 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, the RC tracks the tap settling} 4650 -650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4500 -670 0 0 {name=l46 lab=en_rail}
C {sg13g2_pr/rhigh.sym} 4500 -560 0 0 {name=RT2 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RT1} 4650 -570 0 0 0.2 0.2 {}
N 4500 -610 4500 -590 {lab=t1}
C {devices/lab_wire.sym} 4500 -590 0 0 {name=l47 lab=t1}
C {sg13g2_pr/rhigh.sym} 4500 -480 0 0 {name=RT3 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RT1} 4650 -490 0 0 0.2 0.2 {}
N 4500 -530 4500 -510 {lab=t2}
C {devices/lab_wire.sym} 4500 -510 0 0 {name=l48 lab=t2}
C {sg13g2_pr/rhigh.sym} 4500 -400 0 0 {name=RT4 w=0.7e-6 l=146e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {unit, as RT1} 4650 -410 0 0 0.2 0.2 {}
N 4500 -450 4500 -430 {lab=t3}
C {devices/lab_wire.sym} 4500 -430 0 0 {name=l49 lab=t3}
N 4500 -370 4500 -140 {lab=tim}
C {devices/lab_wire.sym} 4500 -180 0 0 {name=l50 lab=tim}
C {sg13g2_pr/cap_cmim.sym} 4600 -80 0 0 {name=CT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4820 -80 0 0 {name=MTR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4500 -140 4600 -140 {lab=tim}
N 4600 -140 4840 -140 {lab=tim}
N 4840 -140 4920 -140 {lab=tim}
N 4600 -140 4600 -110 {lab=tim}
N 4840 -140 4840 -110 {lab=tim}
N 4840 -80 4840 -50 {lab=VSS}
N 4840 -50 4840 -10 {lab=VSS}
N 4600 -50 4600 -10 {lab=VSS}
N 4600 -10 4840 -10 {lab=VSS}
N 4800 -80 4780 -80 {lab=enb}
C {devices/lab_pin.sym} 4780 -80 0 0 {name=l51 lab=enb}
T {0.49 pF, arms at twice the tap settling;
bottom plate on VSS, so no plate load} 4520 10 0 0 0.2 0.2 {}
T {minimum, clears the timer fast} 4760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -210 0 0 {name=MTP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 -70 0 0 {name=MTN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4980 -210 4980 -240 {lab=VDD}
N 4980 -240 4980 -270 {lab=VDD}
N 4980 -70 4980 -40 {lab=VSS}
N 4980 -40 4980 -10 {lab=VSS}
N 4940 -210 4920 -210 {lab=tim}
N 4920 -210 4920 -140 {lab=tim}
N 4920 -140 4920 -70 {lab=tim}
N 4920 -70 4940 -70 {lab=tim}
N 4980 -180 4980 -140 {lab=notarm}
N 4980 -140 4980 -100 {lab=notarm}
N 4920 -140 4920 -140 {lab=tim}
N 4840 -10 4980 -10 {lab=VSS}
C {devices/lab_pin.sym} 4980 -10 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 4980 -270 0 1 {name=l53 lab=VDD}
N 4980 -140 5060 -140 {lab=notarm}
C {devices/lab_pin.sym} 5060 -140 0 1 {name=l54 lab=notarm}
T {long, limits crowbar on the slow ramp} 4700 -280 0 0 0.2 0.2 {}
T {as MTP} 5000 10 0 0 0.2 0.2 {}

T {enable inverter} 5120 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -150 0 0 {name=MEP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 -10 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5220 -150 5220 -180 {lab=VDD}
N 5220 -180 5220 -210 {lab=VDD}
N 5220 -10 5220 20 {lab=VSS}
N 5220 20 5220 50 {lab=VSS}
N 5180 -150 5160 -150 {lab=EN}
N 5160 -150 5160 -80 {lab=EN}
N 5160 -80 5160 -10 {lab=EN}
N 5160 -10 5180 -10 {lab=EN}
N 5220 -120 5220 -80 {lab=enb}
N 5220 -80 5220 -40 {lab=enb}
N 5160 -80 5120 -80 {lab=EN}
C {devices/lab_pin.sym} 5120 -80 0 0 {name=l55 lab=EN}
N 5220 -80 5280 -80 {lab=enb}
C {devices/lab_pin.sym} 5280 -80 0 1 {name=l56 lab=enb}
C {devices/lab_pin.sym} 5220 -210 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 5220 50 0 1 {name=l58 lab=VSS}
T {minimum, drives one gate} 5240 -240 0 0 0.2 0.2 {}
T {minimum} 5240 70 0 0 0.2 0.2 {}

T {ready gate, NOR of cout and notarm} 4420 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 300 0 0 {name=MGP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 440 0 0 {name=MGP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 600 0 0 {name=MGN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 600 0 0 {name=MGN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4520 300 4520 270 {lab=VDD}
N 4520 270 4520 240 {lab=VDD}
N 4520 240 4620 240 {lab=VDD}
N 4520 440 4530 440 {lab=VDD}
N 4530 440 4530 390 {lab=VDD}
N 4530 390 4620 390 {lab=VDD}
N 4620 390 4620 240 {lab=VDD}
C {devices/lab_pin.sym} 4520 240 0 0 {name=l59 lab=VDD}
N 4520 330 4520 410 {lab=norp}
C {devices/lab_wire.sym} 4520 370 0 0 {name=l60 lab=norp}
N 4520 470 4520 540 {lab=rdy}
N 4520 540 4520 570 {lab=rdy}
N 4520 540 4740 540 {lab=rdy}
N 4740 540 4740 570 {lab=rdy}
C {devices/lab_wire.sym} 4740 540 0 0 {name=l61 lab=rdy}
N 4480 300 4460 300 {lab=cout}
C {devices/lab_pin.sym} 4460 300 0 0 {name=l62 lab=cout}
N 4480 440 4460 440 {lab=notarm}
N 4460 440 4460 600 {lab=notarm}
N 4460 600 4480 600 {lab=notarm}
N 4460 520 4420 520 {lab=notarm}
C {devices/lab_pin.sym} 4420 520 0 0 {name=l63 lab=notarm}
N 4700 600 4680 600 {lab=cout}
C {devices/lab_pin.sym} 4680 600 0 0 {name=l64 lab=cout}
N 4740 600 4740 630 {lab=VSS}
N 4740 630 4740 660 {lab=VSS}
N 4520 600 4520 630 {lab=VSS}
N 4520 630 4520 660 {lab=VSS}
N 4520 660 4740 660 {lab=VSS}
C {devices/lab_pin.sym} 4740 660 0 1 {name=l65 lab=VSS}
T {two in series} 4640 320 0 0 0.2 0.2 {}
T {as MGP1} 4620 460 0 0 0.2 0.2 {}
T {minimum} 4480 680 0 0 0.2 0.2 {}
T {minimum} 4700 680 0 0 0.2 0.2 {}

T {output buffer} 4920 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 470 0 0 {name=MQP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 610 0 0 {name=MQN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5020 470 5020 440 {lab=VDD}
N 5020 440 5020 410 {lab=VDD}
N 5020 610 5020 640 {lab=VSS}
N 5020 640 5020 670 {lab=VSS}
N 4980 470 4960 470 {lab=rdy}
N 4960 470 4960 540 {lab=rdy}
N 4960 540 4960 610 {lab=rdy}
N 4960 610 4980 610 {lab=rdy}
N 5020 500 5020 540 {lab=rdyb}
N 5020 540 5020 580 {lab=rdyb}
C {sg13g2_pr/sg13_lv_pmos.sym} 5220 470 0 0 {name=MQP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5220 610 0 0 {name=MQN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5240 470 5240 440 {lab=VDD}
N 5240 440 5240 410 {lab=VDD}
N 5240 610 5240 640 {lab=VSS}
N 5240 640 5240 670 {lab=VSS}
N 5200 470 5180 470 {lab=rdyb}
N 5180 470 5180 540 {lab=rdyb}
N 5180 540 5180 610 {lab=rdyb}
N 5180 610 5200 610 {lab=rdyb}
N 5240 500 5240 540 {lab=READY}
N 5240 540 5240 580 {lab=READY}
N 4740 540 4960 540 {lab=rdy}
N 5020 540 5180 540 {lab=rdyb}
C {devices/lab_wire.sym} 5140 540 0 0 {name=l66 lab=rdyb}
N 5240 540 5320 540 {lab=READY}
C {devices/lab_pin.sym} 5320 540 0 1 {name=l67 lab=READY}
N 5020 410 5240 410 {lab=VDD}
C {devices/lab_pin.sym} 5240 410 0 1 {name=l68 lab=VDD}
N 5020 670 5240 670 {lab=VSS}
C {devices/lab_pin.sym} 5240 670 0 1 {name=l69 lab=VSS}
T {small first stage} 5040 370 0 0 0.2 0.2 {}
T {minimum} 5040 690 0 0 0.2 0.2 {}
T {drives the READY route} 5260 370 0 0 0.2 0.2 {}
T {as MQP2} 5260 690 0 0 0.2 0.2 {}


T {EN buffer} 5520 -290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -150 0 0 {name=MEBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -10 0 0 {name=MEBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -150 0 0 {name=MEBP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 -10 0 0 {name=MEBN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5620 -150 5620 -180 {lab=VDD}
N 5620 -180 5620 -210 {lab=VDD}
N 5620 -10 5620 20 {lab=VSS}
N 5620 20 5620 50 {lab=VSS}
N 5580 -150 5560 -150 {lab=EN}
N 5560 -150 5560 -80 {lab=EN}
N 5560 -80 5560 -10 {lab=EN}
N 5560 -10 5580 -10 {lab=EN}
N 5560 -80 5520 -80 {lab=EN}
C {devices/lab_pin.sym} 5520 -80 0 0 {name=l77 lab=EN}
N 5620 -120 5620 -80 {lab=en_rail_b}
N 5620 -80 5620 -40 {lab=en_rail_b}
N 5620 -80 5760 -80 {lab=en_rail_b}
C {devices/lab_wire.sym} 5700 -80 0 0 {name=l78 lab=en_rail_b}
N 5820 -150 5820 -180 {lab=VDD}
N 5820 -180 5820 -210 {lab=VDD}
N 5820 -10 5820 20 {lab=VSS}
N 5820 20 5820 50 {lab=VSS}
N 5780 -150 5760 -150 {lab=en_rail_b}
N 5760 -150 5760 -80 {lab=en_rail_b}
N 5760 -80 5760 -10 {lab=en_rail_b}
N 5760 -10 5780 -10 {lab=en_rail_b}
N 5820 -120 5820 -80 {lab=en_rail}
N 5820 -80 5820 -40 {lab=en_rail}
N 5820 -80 5880 -80 {lab=en_rail}
C {devices/lab_pin.sym} 5880 -80 0 1 {name=l79 lab=en_rail}
N 5620 -210 5820 -210 {lab=VDD}
N 5620 50 5820 50 {lab=VSS}
C {devices/lab_pin.sym} 5820 -210 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 5820 50 0 1 {name=l81 lab=VSS}
T {as MEP, one EN threshold} 5500 -260 0 0 0.2 0.2 {}
T {as MEN} 5560 70 0 0 0.2 0.2 {}
T {drives eleven switches, MBOFF and the timer} 5760 -260 0 0 0.2 0.2 {}
T {half of MEBP2} 5780 70 0 0 0.2 0.2 {}

C {devices/title.sym} -560 1200 0 0 {name=l100 author="fringepump"}
