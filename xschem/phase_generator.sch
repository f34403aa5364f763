v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_generator.sch: non-overlapping plate phases and switch windows} -300 -760 0 0 0.5 0.5 {}
T {Each phase starts from a NOR of its clock, the other phase's late copy and armb, so a phase rises
only one guard delay after the other has fallen. The plate phase is the OR of the early and late copies and
the switch window their AND, so every window starts one guard after its plate has risen and ends one guard
before it falls. EN low clears the arming latch and holds all four outputs low. The latch is set by the
divider's first Q edge after EN, so no output moves before it: with the plain enable, phase 2 rose with EN
and overlapped phase 1 when Q followed within the guard delay.} -300 -710 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -520 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -460 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -420 0 0 {name=p4 lab=Q}
C {devices/ipin.sym} -300 -380 0 0 {name=p5 lab=QB}
C {devices/opin.sym} -260 -320 0 0 {name=p6 lab=P1}
C {devices/opin.sym} -260 -280 0 0 {name=p7 lab=P2}
C {devices/opin.sym} -260 -240 0 0 {name=p8 lab=S1}
C {devices/opin.sym} -260 -200 0 0 {name=p9 lab=S2}

T {enable inverter} -60 -560 0 0 0.25 0.25 {}
T {Phase 1 plate window entry NOR, all inputs low to rise, armb for the enable} 140 -560 0 0 0.25 0.25 {}
T {three in series} 680 -400 0 0 0.2 0.2 {}
T {guard delay, two pairs of long-channel inverters} 740 -560 0 0 0.25 0.25 {}
T {L = 1.3 um gives gaps of 2.2 to 5.3 ns with the drawn wiring} 740 -530 0 0 0.2 0.2 {}
T {plate phase, OR of early and late} 1420 -560 0 0 0.25 0.25 {}
T {drives the core's plate driver} 1960 0 0 0 0.2 0.2 {}
T {switch window, AND of early and late} 2060 -560 0 0 0.25 0.25 {}
T {drives the core's booster drivers} 2600 0 0 0 0.2 0.2 {}
T {Phase 2 plate window entry NOR, all inputs low to rise, armb for the enable} 140 180 0 0 0.25 0.25 {}
T {three in series} 680 340 0 0 0.2 0.2 {}
T {guard delay, two pairs of long-channel inverters} 740 180 0 0 0.25 0.25 {}
T {L = 1.3 um gives gaps of 2.2 to 5.3 ns with the drawn wiring} 740 210 0 0 0.2 0.2 {}
T {plate phase, OR of early and late} 1420 180 0 0 0.25 0.25 {}
T {drives the core's plate driver} 1960 740 0 0 0.2 0.2 {}
T {switch window, AND of early and late} 2060 180 0 0 0.25 0.25 {}
T {drives the core's booster drivers} 2600 740 0 0 0.2 0.2 {}
N 20 -270 20 -300 {lab=VDD}
N 20 -300 20 -500 {lab=VDD}
N 20 -240 30 -240 {lab=VDD}
N 30 -240 30 -300 {lab=VDD}
N 30 -300 20 -300 {lab=VDD}
N 20 -90 20 -60 {lab=VSS}
N 20 -60 20 40 {lab=VSS}
N 20 -120 30 -120 {lab=VSS}
N 30 -120 30 -60 {lab=VSS}
N 30 -60 20 -60 {lab=VSS}
N -20 -240 -40 -240 {lab=EN}
N -40 -240 -40 -180 {lab=EN}
N -40 -180 -40 -120 {lab=EN}
N -40 -120 -20 -120 {lab=EN}
N 20 -210 20 -180 {lab=enb}
N 20 -180 20 -150 {lab=enb}
N -80 -180 -40 -180 {lab=EN}
N 20 -180 80 -180 {lab=enb}
N 620 -440 160 -440 {lab=QB}
N 160 -440 160 -120 {lab=QB}
N 160 -120 180 -120 {lab=QB}
N 220 -150 220 -180 {lab=x1}
N 220 -90 220 -60 {lab=VSS}
N 220 -60 220 40 {lab=VSS}
N 220 -120 230 -120 {lab=VSS}
N 230 -120 230 -60 {lab=VSS}
N 230 -60 220 -60 {lab=VSS}
N 620 -340 320 -340 {lab=y2}
N 320 -340 320 -120 {lab=y2}
N 320 -120 340 -120 {lab=y2}
N 380 -150 380 -180 {lab=x1}
N 380 -90 380 -60 {lab=VSS}
N 380 -60 380 40 {lab=VSS}
N 380 -120 390 -120 {lab=VSS}
N 390 -120 390 -60 {lab=VSS}
N 390 -60 380 -60 {lab=VSS}
N 620 -240 480 -240 {lab=armb}
N 480 -240 480 -120 {lab=armb}
N 480 -120 500 -120 {lab=armb}
N 540 -150 540 -180 {lab=x1}
N 540 -90 540 -60 {lab=VSS}
N 540 -60 540 40 {lab=VSS}
N 540 -120 550 -120 {lab=VSS}
N 550 -120 550 -60 {lab=VSS}
N 550 -60 540 -60 {lab=VSS}
N 660 -470 660 -500 {lab=VDD}
N 660 -410 660 -390 {lab=nor1_a}
N 660 -390 660 -370 {lab=nor1_a}
N 660 -310 660 -290 {lab=nor1_b}
N 660 -290 660 -270 {lab=nor1_b}
N 660 -240 670 -240 {lab=VDD}
N 670 -240 670 -340 {lab=VDD}
N 670 -340 670 -440 {lab=VDD}
N 670 -440 670 -500 {lab=VDD}
N 660 -340 670 -340 {lab=VDD}
N 660 -440 670 -440 {lab=VDD}
N 660 -210 660 -180 {lab=x1}
N 220 -180 380 -180 {lab=x1}
N 380 -180 540 -180 {lab=x1}
N 540 -180 660 -180 {lab=x1}
N 660 -180 720 -180 {lab=x1}
N 720 -180 760 -180 {lab=x1}
N 820 -270 820 -300 {lab=VDD}
N 820 -300 820 -500 {lab=VDD}
N 820 -240 830 -240 {lab=VDD}
N 830 -240 830 -300 {lab=VDD}
N 830 -300 820 -300 {lab=VDD}
N 820 -90 820 -60 {lab=VSS}
N 820 -60 820 40 {lab=VSS}
N 820 -120 830 -120 {lab=VSS}
N 830 -120 830 -60 {lab=VSS}
N 830 -60 820 -60 {lab=VSS}
N 780 -240 760 -240 {lab=x1}
N 760 -240 760 -180 {lab=x1}
N 760 -180 760 -120 {lab=x1}
N 760 -120 780 -120 {lab=x1}
N 820 -210 820 -180 {lab=delay1_a}
N 820 -180 820 -150 {lab=delay1_a}
N 820 -180 910 -180 {lab=delay1_a}
N 910 -180 920 -180 {lab=delay1_a}
N 980 -270 980 -300 {lab=VDD}
N 980 -300 980 -500 {lab=VDD}
N 980 -240 990 -240 {lab=VDD}
N 990 -240 990 -300 {lab=VDD}
N 990 -300 980 -300 {lab=VDD}
N 980 -90 980 -60 {lab=VSS}
N 980 -60 980 40 {lab=VSS}
N 980 -120 990 -120 {lab=VSS}
N 990 -120 990 -60 {lab=VSS}
N 990 -60 980 -60 {lab=VSS}
N 940 -240 920 -240 {lab=delay1_a}
N 920 -240 920 -180 {lab=delay1_a}
N 920 -180 920 -120 {lab=delay1_a}
N 920 -120 940 -120 {lab=delay1_a}
N 980 -210 980 -180 {lab=x1_late}
N 980 -180 980 -150 {lab=x1_late}
N 980 -180 1070 -180 {lab=x1_late}
N 1070 -180 1080 -180 {lab=x1_late}
N 1140 -270 1140 -300 {lab=VDD}
N 1140 -300 1140 -500 {lab=VDD}
N 1140 -240 1150 -240 {lab=VDD}
N 1150 -240 1150 -300 {lab=VDD}
N 1150 -300 1140 -300 {lab=VDD}
N 1140 -90 1140 -60 {lab=VSS}
N 1140 -60 1140 40 {lab=VSS}
N 1140 -120 1150 -120 {lab=VSS}
N 1150 -120 1150 -60 {lab=VSS}
N 1150 -60 1140 -60 {lab=VSS}
N 1100 -240 1080 -240 {lab=x1_late}
N 1080 -240 1080 -180 {lab=x1_late}
N 1080 -180 1080 -120 {lab=x1_late}
N 1080 -120 1100 -120 {lab=x1_late}
N 1140 -210 1140 -180 {lab=delay1_b}
N 1140 -180 1140 -150 {lab=delay1_b}
N 1140 -180 1230 -180 {lab=delay1_b}
N 1230 -180 1240 -180 {lab=delay1_b}
N 1300 -270 1300 -300 {lab=VDD}
N 1300 -300 1300 -500 {lab=VDD}
N 1300 -240 1310 -240 {lab=VDD}
N 1310 -240 1310 -300 {lab=VDD}
N 1310 -300 1300 -300 {lab=VDD}
N 1300 -90 1300 -60 {lab=VSS}
N 1300 -60 1300 40 {lab=VSS}
N 1300 -120 1310 -120 {lab=VSS}
N 1310 -120 1310 -60 {lab=VSS}
N 1310 -60 1300 -60 {lab=VSS}
N 1260 -240 1240 -240 {lab=delay1_b}
N 1240 -240 1240 -180 {lab=delay1_b}
N 1240 -180 1240 -120 {lab=delay1_b}
N 1240 -120 1260 -120 {lab=delay1_b}
N 1300 -210 1300 -180 {lab=y1}
N 1300 -180 1300 -150 {lab=y1}
N 1300 -180 1360 -180 {lab=y1}
N 1740 -340 1440 -340 {lab=x1}
N 1440 -340 1440 -120 {lab=x1}
N 1440 -120 1460 -120 {lab=x1}
N 1500 -150 1500 -180 {lab=plate1_b}
N 1500 -90 1500 -60 {lab=VSS}
N 1500 -60 1500 40 {lab=VSS}
N 1500 -120 1510 -120 {lab=VSS}
N 1510 -120 1510 -60 {lab=VSS}
N 1510 -60 1500 -60 {lab=VSS}
N 1740 -240 1600 -240 {lab=x1_late}
N 1600 -240 1600 -120 {lab=x1_late}
N 1600 -120 1620 -120 {lab=x1_late}
N 1660 -150 1660 -180 {lab=plate1_b}
N 1660 -90 1660 -60 {lab=VSS}
N 1660 -60 1660 40 {lab=VSS}
N 1660 -120 1670 -120 {lab=VSS}
N 1670 -120 1670 -60 {lab=VSS}
N 1670 -60 1660 -60 {lab=VSS}
N 1780 -370 1780 -500 {lab=VDD}
N 1780 -310 1780 -290 {lab=or1_mid}
N 1780 -290 1780 -270 {lab=or1_mid}
N 1780 -240 1790 -240 {lab=VDD}
N 1790 -240 1790 -340 {lab=VDD}
N 1790 -340 1790 -500 {lab=VDD}
N 1780 -340 1790 -340 {lab=VDD}
N 1780 -210 1780 -180 {lab=plate1_b}
N 1500 -180 1660 -180 {lab=plate1_b}
N 1660 -180 1780 -180 {lab=plate1_b}
N 1780 -180 1870 -180 {lab=plate1_b}
N 1870 -180 1880 -180 {lab=plate1_b}
N 1940 -270 1940 -300 {lab=VDD}
N 1940 -300 1940 -500 {lab=VDD}
N 1940 -240 1950 -240 {lab=VDD}
N 1950 -240 1950 -300 {lab=VDD}
N 1950 -300 1940 -300 {lab=VDD}
N 1940 -90 1940 -60 {lab=VSS}
N 1940 -60 1940 40 {lab=VSS}
N 1940 -120 1950 -120 {lab=VSS}
N 1950 -120 1950 -60 {lab=VSS}
N 1950 -60 1940 -60 {lab=VSS}
N 1900 -240 1880 -240 {lab=plate1_b}
N 1880 -240 1880 -180 {lab=plate1_b}
N 1880 -180 1880 -120 {lab=plate1_b}
N 1880 -120 1900 -120 {lab=plate1_b}
N 1940 -210 1940 -180 {lab=P1}
N 1940 -180 1940 -150 {lab=P1}
N 1940 -180 2000 -180 {lab=P1}
N 2100 -240 2080 -240 {lab=x1_late}
N 2080 -240 2080 -20 {lab=x1_late}
N 2080 -20 2380 -20 {lab=x1_late}
N 2140 -210 2140 -180 {lab=window1_b}
N 2140 -270 2140 -300 {lab=VDD}
N 2140 -300 2140 -500 {lab=VDD}
N 2140 -240 2150 -240 {lab=VDD}
N 2150 -240 2150 -300 {lab=VDD}
N 2150 -300 2140 -300 {lab=VDD}
N 2260 -240 2240 -240 {lab=x1}
N 2240 -240 2240 -120 {lab=x1}
N 2240 -120 2380 -120 {lab=x1}
N 2300 -210 2300 -180 {lab=window1_b}
N 2300 -270 2300 -300 {lab=VDD}
N 2300 -300 2300 -500 {lab=VDD}
N 2300 -240 2310 -240 {lab=VDD}
N 2310 -240 2310 -300 {lab=VDD}
N 2310 -300 2300 -300 {lab=VDD}
N 2420 -150 2420 -180 {lab=window1_b}
N 2420 -90 2420 -70 {lab=and1_mid}
N 2420 -70 2420 -50 {lab=and1_mid}
N 2420 10 2420 40 {lab=VSS}
N 2420 -120 2430 -120 {lab=VSS}
N 2430 -120 2430 -20 {lab=VSS}
N 2430 -20 2430 40 {lab=VSS}
N 2420 -20 2430 -20 {lab=VSS}
N 2140 -180 2300 -180 {lab=window1_b}
N 2300 -180 2420 -180 {lab=window1_b}
N 2420 -180 2510 -180 {lab=window1_b}
N 2510 -180 2520 -180 {lab=window1_b}
N 2580 -270 2580 -300 {lab=VDD}
N 2580 -300 2580 -500 {lab=VDD}
N 2580 -240 2590 -240 {lab=VDD}
N 2590 -240 2590 -300 {lab=VDD}
N 2590 -300 2580 -300 {lab=VDD}
N 2580 -90 2580 -60 {lab=VSS}
N 2580 -60 2580 40 {lab=VSS}
N 2580 -120 2590 -120 {lab=VSS}
N 2590 -120 2590 -60 {lab=VSS}
N 2590 -60 2580 -60 {lab=VSS}
N 2540 -240 2520 -240 {lab=window1_b}
N 2520 -240 2520 -180 {lab=window1_b}
N 2520 -180 2520 -120 {lab=window1_b}
N 2520 -120 2540 -120 {lab=window1_b}
N 2580 -210 2580 -180 {lab=S1}
N 2580 -180 2580 -150 {lab=S1}
N 2580 -180 2640 -180 {lab=S1}
N -120 -500 20 -500 {lab=VDD}
N 20 -500 30 -500 {lab=VDD}
N 30 -500 660 -500 {lab=VDD}
N 660 -500 670 -500 {lab=VDD}
N 670 -500 820 -500 {lab=VDD}
N 820 -500 980 -500 {lab=VDD}
N 980 -500 1140 -500 {lab=VDD}
N 1140 -500 1300 -500 {lab=VDD}
N 1300 -500 1780 -500 {lab=VDD}
N 1780 -500 1790 -500 {lab=VDD}
N 1790 -500 1940 -500 {lab=VDD}
N 1940 -500 2140 -500 {lab=VDD}
N 2140 -500 2300 -500 {lab=VDD}
N 2300 -500 2580 -500 {lab=VDD}
N -120 40 20 40 {lab=VSS}
N 20 40 30 40 {lab=VSS}
N 30 40 220 40 {lab=VSS}
N 220 40 380 40 {lab=VSS}
N 380 40 540 40 {lab=VSS}
N 540 40 820 40 {lab=VSS}
N 820 40 980 40 {lab=VSS}
N 980 40 1140 40 {lab=VSS}
N 1140 40 1300 40 {lab=VSS}
N 1300 40 1500 40 {lab=VSS}
N 1500 40 1660 40 {lab=VSS}
N 1660 40 1940 40 {lab=VSS}
N 1940 40 2420 40 {lab=VSS}
N 2420 40 2430 40 {lab=VSS}
N 2430 40 2580 40 {lab=VSS}
N 620 300 160 300 {lab=Q}
N 160 300 160 620 {lab=Q}
N 160 620 180 620 {lab=Q}
N 220 590 220 560 {lab=x2}
N 220 650 220 680 {lab=VSS}
N 220 680 220 780 {lab=VSS}
N 220 620 230 620 {lab=VSS}
N 230 620 230 680 {lab=VSS}
N 230 680 220 680 {lab=VSS}
N 620 400 320 400 {lab=y1}
N 320 400 320 620 {lab=y1}
N 320 620 340 620 {lab=y1}
N 380 590 380 560 {lab=x2}
N 380 650 380 680 {lab=VSS}
N 380 680 380 780 {lab=VSS}
N 380 620 390 620 {lab=VSS}
N 390 620 390 680 {lab=VSS}
N 390 680 380 680 {lab=VSS}
N 620 500 480 500 {lab=armb}
N 480 500 480 620 {lab=armb}
N 480 620 500 620 {lab=armb}
N 540 590 540 560 {lab=x2}
N 540 650 540 680 {lab=VSS}
N 540 680 540 780 {lab=VSS}
N 540 620 550 620 {lab=VSS}
N 550 620 550 680 {lab=VSS}
N 550 680 540 680 {lab=VSS}
N 660 270 660 240 {lab=VDD}
N 660 330 660 350 {lab=nor2_a}
N 660 350 660 370 {lab=nor2_a}
N 660 430 660 450 {lab=nor2_b}
N 660 450 660 470 {lab=nor2_b}
N 660 500 670 500 {lab=VDD}
N 670 500 670 400 {lab=VDD}
N 670 400 670 300 {lab=VDD}
N 670 300 670 240 {lab=VDD}
N 660 400 670 400 {lab=VDD}
N 660 300 670 300 {lab=VDD}
N 660 530 660 560 {lab=x2}
N 220 560 380 560 {lab=x2}
N 380 560 540 560 {lab=x2}
N 540 560 660 560 {lab=x2}
N 660 560 720 560 {lab=x2}
N 720 560 760 560 {lab=x2}
N 820 470 820 440 {lab=VDD}
N 820 440 820 240 {lab=VDD}
N 820 500 830 500 {lab=VDD}
N 830 500 830 440 {lab=VDD}
N 830 440 820 440 {lab=VDD}
N 820 650 820 680 {lab=VSS}
N 820 680 820 780 {lab=VSS}
N 820 620 830 620 {lab=VSS}
N 830 620 830 680 {lab=VSS}
N 830 680 820 680 {lab=VSS}
N 780 500 760 500 {lab=x2}
N 760 500 760 560 {lab=x2}
N 760 560 760 620 {lab=x2}
N 760 620 780 620 {lab=x2}
N 820 530 820 560 {lab=delay2_a}
N 820 560 820 590 {lab=delay2_a}
N 820 560 910 560 {lab=delay2_a}
N 910 560 920 560 {lab=delay2_a}
N 980 470 980 440 {lab=VDD}
N 980 440 980 240 {lab=VDD}
N 980 500 990 500 {lab=VDD}
N 990 500 990 440 {lab=VDD}
N 990 440 980 440 {lab=VDD}
N 980 650 980 680 {lab=VSS}
N 980 680 980 780 {lab=VSS}
N 980 620 990 620 {lab=VSS}
N 990 620 990 680 {lab=VSS}
N 990 680 980 680 {lab=VSS}
N 940 500 920 500 {lab=delay2_a}
N 920 500 920 560 {lab=delay2_a}
N 920 560 920 620 {lab=delay2_a}
N 920 620 940 620 {lab=delay2_a}
N 980 530 980 560 {lab=x2_late}
N 980 560 980 590 {lab=x2_late}
N 980 560 1070 560 {lab=x2_late}
N 1070 560 1080 560 {lab=x2_late}
N 1140 470 1140 440 {lab=VDD}
N 1140 440 1140 240 {lab=VDD}
N 1140 500 1150 500 {lab=VDD}
N 1150 500 1150 440 {lab=VDD}
N 1150 440 1140 440 {lab=VDD}
N 1140 650 1140 680 {lab=VSS}
N 1140 680 1140 780 {lab=VSS}
N 1140 620 1150 620 {lab=VSS}
N 1150 620 1150 680 {lab=VSS}
N 1150 680 1140 680 {lab=VSS}
N 1100 500 1080 500 {lab=x2_late}
N 1080 500 1080 560 {lab=x2_late}
N 1080 560 1080 620 {lab=x2_late}
N 1080 620 1100 620 {lab=x2_late}
N 1140 530 1140 560 {lab=delay2_b}
N 1140 560 1140 590 {lab=delay2_b}
N 1140 560 1230 560 {lab=delay2_b}
N 1230 560 1240 560 {lab=delay2_b}
N 1300 470 1300 440 {lab=VDD}
N 1300 440 1300 240 {lab=VDD}
N 1300 500 1310 500 {lab=VDD}
N 1310 500 1310 440 {lab=VDD}
N 1310 440 1300 440 {lab=VDD}
N 1300 650 1300 680 {lab=VSS}
N 1300 680 1300 780 {lab=VSS}
N 1300 620 1310 620 {lab=VSS}
N 1310 620 1310 680 {lab=VSS}
N 1310 680 1300 680 {lab=VSS}
N 1260 500 1240 500 {lab=delay2_b}
N 1240 500 1240 560 {lab=delay2_b}
N 1240 560 1240 620 {lab=delay2_b}
N 1240 620 1260 620 {lab=delay2_b}
N 1300 530 1300 560 {lab=y2}
N 1300 560 1300 590 {lab=y2}
N 1300 560 1360 560 {lab=y2}
N 1740 400 1440 400 {lab=x2}
N 1440 400 1440 620 {lab=x2}
N 1440 620 1460 620 {lab=x2}
N 1500 590 1500 560 {lab=plate2_b}
N 1500 650 1500 680 {lab=VSS}
N 1500 680 1500 780 {lab=VSS}
N 1500 620 1510 620 {lab=VSS}
N 1510 620 1510 680 {lab=VSS}
N 1510 680 1500 680 {lab=VSS}
N 1740 500 1600 500 {lab=x2_late}
N 1600 500 1600 620 {lab=x2_late}
N 1600 620 1620 620 {lab=x2_late}
N 1660 590 1660 560 {lab=plate2_b}
N 1660 650 1660 680 {lab=VSS}
N 1660 680 1660 780 {lab=VSS}
N 1660 620 1670 620 {lab=VSS}
N 1670 620 1670 680 {lab=VSS}
N 1670 680 1660 680 {lab=VSS}
N 1780 370 1780 240 {lab=VDD}
N 1780 430 1780 450 {lab=or2_mid}
N 1780 450 1780 470 {lab=or2_mid}
N 1780 500 1790 500 {lab=VDD}
N 1790 500 1790 400 {lab=VDD}
N 1790 400 1790 240 {lab=VDD}
N 1780 400 1790 400 {lab=VDD}
N 1780 530 1780 560 {lab=plate2_b}
N 1500 560 1660 560 {lab=plate2_b}
N 1660 560 1780 560 {lab=plate2_b}
N 1780 560 1870 560 {lab=plate2_b}
N 1870 560 1880 560 {lab=plate2_b}
N 1940 470 1940 440 {lab=VDD}
N 1940 440 1940 240 {lab=VDD}
N 1940 500 1950 500 {lab=VDD}
N 1950 500 1950 440 {lab=VDD}
N 1950 440 1940 440 {lab=VDD}
N 1940 650 1940 680 {lab=VSS}
N 1940 680 1940 780 {lab=VSS}
N 1940 620 1950 620 {lab=VSS}
N 1950 620 1950 680 {lab=VSS}
N 1950 680 1940 680 {lab=VSS}
N 1900 500 1880 500 {lab=plate2_b}
N 1880 500 1880 560 {lab=plate2_b}
N 1880 560 1880 620 {lab=plate2_b}
N 1880 620 1900 620 {lab=plate2_b}
N 1940 530 1940 560 {lab=P2}
N 1940 560 1940 590 {lab=P2}
N 1940 560 2000 560 {lab=P2}
N 2100 500 2080 500 {lab=x2_late}
N 2080 500 2080 720 {lab=x2_late}
N 2080 720 2380 720 {lab=x2_late}
N 2140 530 2140 560 {lab=window2_b}
N 2140 470 2140 440 {lab=VDD}
N 2140 440 2140 240 {lab=VDD}
N 2140 500 2150 500 {lab=VDD}
N 2150 500 2150 440 {lab=VDD}
N 2150 440 2140 440 {lab=VDD}
N 2260 500 2240 500 {lab=x2}
N 2240 500 2240 620 {lab=x2}
N 2240 620 2380 620 {lab=x2}
N 2300 530 2300 560 {lab=window2_b}
N 2300 470 2300 440 {lab=VDD}
N 2300 440 2300 240 {lab=VDD}
N 2300 500 2310 500 {lab=VDD}
N 2310 500 2310 440 {lab=VDD}
N 2310 440 2300 440 {lab=VDD}
N 2420 590 2420 560 {lab=window2_b}
N 2420 650 2420 670 {lab=and2_mid}
N 2420 670 2420 690 {lab=and2_mid}
N 2420 750 2420 780 {lab=VSS}
N 2420 620 2430 620 {lab=VSS}
N 2430 620 2430 720 {lab=VSS}
N 2430 720 2430 780 {lab=VSS}
N 2420 720 2430 720 {lab=VSS}
N 2140 560 2300 560 {lab=window2_b}
N 2300 560 2420 560 {lab=window2_b}
N 2420 560 2510 560 {lab=window2_b}
N 2510 560 2520 560 {lab=window2_b}
N 2580 470 2580 440 {lab=VDD}
N 2580 440 2580 240 {lab=VDD}
N 2580 500 2590 500 {lab=VDD}
N 2590 500 2590 440 {lab=VDD}
N 2590 440 2580 440 {lab=VDD}
N 2580 650 2580 680 {lab=VSS}
N 2580 680 2580 780 {lab=VSS}
N 2580 620 2590 620 {lab=VSS}
N 2590 620 2590 680 {lab=VSS}
N 2590 680 2580 680 {lab=VSS}
N 2540 500 2520 500 {lab=window2_b}
N 2520 500 2520 560 {lab=window2_b}
N 2520 560 2520 620 {lab=window2_b}
N 2520 620 2540 620 {lab=window2_b}
N 2580 530 2580 560 {lab=S2}
N 2580 560 2580 590 {lab=S2}
N 2580 560 2640 560 {lab=S2}
N 100 240 660 240 {lab=VDD}
N 660 240 670 240 {lab=VDD}
N 670 240 820 240 {lab=VDD}
N 820 240 980 240 {lab=VDD}
N 980 240 1140 240 {lab=VDD}
N 1140 240 1300 240 {lab=VDD}
N 1300 240 1780 240 {lab=VDD}
N 1780 240 1790 240 {lab=VDD}
N 1790 240 1940 240 {lab=VDD}
N 1940 240 2140 240 {lab=VDD}
N 2140 240 2300 240 {lab=VDD}
N 2300 240 2580 240 {lab=VDD}
N 100 780 220 780 {lab=VSS}
N 220 780 380 780 {lab=VSS}
N 380 780 540 780 {lab=VSS}
N 540 780 820 780 {lab=VSS}
N 820 780 980 780 {lab=VSS}
N 980 780 1140 780 {lab=VSS}
N 1140 780 1300 780 {lab=VSS}
N 1300 780 1500 780 {lab=VSS}
N 1500 780 1660 780 {lab=VSS}
N 1660 780 1940 780 {lab=VSS}
N 1940 780 2420 780 {lab=VSS}
N 2420 780 2430 780 {lab=VSS}
N 2430 780 2580 780 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -440 0 0 {name=MP1a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=MP1b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 0 {name=MP1c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -120 0 0 {name=MN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -120 0 0 {name=MN1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MP1d l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MN1d l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -240 0 0 {name=MP1e l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -120 0 0 {name=MN1e l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -240 0 0 {name=MP1f l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -120 0 0 {name=MN1f l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -240 0 0 {name=MP1g l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -120 0 0 {name=MN1g l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -340 0 0 {name=MP1h l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -240 0 0 {name=MP1i l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -120 0 0 {name=MN1h l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -120 0 0 {name=MN1i l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -240 0 0 {name=MP1j l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -120 0 0 {name=MN1j l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -240 0 0 {name=MP1k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -240 0 0 {name=MP1l l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -120 0 0 {name=MN1k l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -20 0 0 {name=MN1l l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -240 0 0 {name=MP1m l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -120 0 0 {name=MN1m l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 300 0 0 {name=MP2a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=MP2b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 500 0 0 {name=MP2c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 620 0 0 {name=MN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 620 0 0 {name=MN2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MP2d l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=MN2d l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 500 0 0 {name=MP2e l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=MN2e l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 500 0 0 {name=MP2f l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 620 0 0 {name=MN2f l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 500 0 0 {name=MP2g l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 620 0 0 {name=MN2g l=1.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=MP2h l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 500 0 0 {name=MP2i l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 620 0 0 {name=MN2h l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 620 0 0 {name=MN2i l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 500 0 0 {name=MP2j l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 620 0 0 {name=MN2j l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 500 0 0 {name=MP2k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 500 0 0 {name=MP2l l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 620 0 0 {name=MN2k l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 720 0 0 {name=MN2l l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 500 0 0 {name=MP2m l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 620 0 0 {name=MN2m l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 80 -180 0 1 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 160 -440 0 0 {name=l3 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l4 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l5 sig_type=std_logic lab=armb}
C {devices/lab_wire.sym} 660 -390 0 0 {name=l6 sig_type=std_logic lab=nor1_a}
C {devices/lab_wire.sym} 660 -290 0 0 {name=l7 sig_type=std_logic lab=nor1_b}
C {devices/lab_wire.sym} 720 -180 0 0 {name=l8 sig_type=std_logic lab=x1}
C {devices/lab_wire.sym} 910 -180 0 0 {name=l9 sig_type=std_logic lab=delay1_a}
C {devices/lab_wire.sym} 1070 -180 0 0 {name=l10 sig_type=std_logic lab=x1_late}
C {devices/lab_wire.sym} 1230 -180 0 0 {name=l11 sig_type=std_logic lab=delay1_b}
C {devices/lab_pin.sym} 1360 -180 0 1 {name=l12 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 1440 -340 0 0 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1600 -240 0 0 {name=l14 sig_type=std_logic lab=x1_late}
C {devices/lab_wire.sym} 1780 -290 0 0 {name=l15 sig_type=std_logic lab=or1_mid}
C {devices/lab_wire.sym} 1870 -180 0 0 {name=l16 sig_type=std_logic lab=plate1_b}
C {devices/lab_pin.sym} 2000 -180 0 1 {name=l17 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l18 sig_type=std_logic lab=x1_late}
C {devices/lab_pin.sym} 2240 -120 0 0 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_wire.sym} 2420 -70 0 0 {name=l20 sig_type=std_logic lab=and1_mid}
C {devices/lab_wire.sym} 2510 -180 0 0 {name=l21 sig_type=std_logic lab=window1_b}
C {devices/lab_pin.sym} 2640 -180 0 1 {name=l22 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -120 -500 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 300 0 0 {name=l27 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 320 400 0 0 {name=l28 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 480 500 0 0 {name=l29 sig_type=std_logic lab=armb}
C {devices/lab_wire.sym} 660 350 0 0 {name=l30 sig_type=std_logic lab=nor2_a}
C {devices/lab_wire.sym} 660 450 0 0 {name=l31 sig_type=std_logic lab=nor2_b}
C {devices/lab_wire.sym} 720 560 0 0 {name=l32 sig_type=std_logic lab=x2}
C {devices/lab_wire.sym} 910 560 0 0 {name=l33 sig_type=std_logic lab=delay2_a}
C {devices/lab_wire.sym} 1070 560 0 0 {name=l34 sig_type=std_logic lab=x2_late}
C {devices/lab_wire.sym} 1230 560 0 0 {name=l35 sig_type=std_logic lab=delay2_b}
C {devices/lab_pin.sym} 1360 560 0 1 {name=l36 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 1440 400 0 0 {name=l37 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l38 sig_type=std_logic lab=x2_late}
C {devices/lab_wire.sym} 1780 450 0 0 {name=l39 sig_type=std_logic lab=or2_mid}
C {devices/lab_wire.sym} 1870 560 0 0 {name=l40 sig_type=std_logic lab=plate2_b}
C {devices/lab_pin.sym} 2000 560 0 1 {name=l41 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l42 sig_type=std_logic lab=x2_late}
C {devices/lab_pin.sym} 2240 620 0 0 {name=l43 sig_type=std_logic lab=x2}
C {devices/lab_wire.sym} 2420 670 0 0 {name=l44 sig_type=std_logic lab=and2_mid}
C {devices/lab_wire.sym} 2510 560 0 0 {name=l45 sig_type=std_logic lab=window2_b}
C {devices/lab_pin.sym} 2640 560 0 1 {name=l46 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 100 240 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {arming latch, set by the divider's first Q edge, cleared by EN low} -1560 -560 0 0 0.25 0.25 {}
T {Q reaches the latch through two inverters, so Q has shut the phase 2 NOR's pull-up before armb falls.} -1560 -530 0 0 0.2 0.2 {}
T {Q buffer} -1560 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -360 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1480 -390 -1480 -410 {lab=VDD}
C {devices/lab_pin.sym} -1480 -410 0 1 {name=l101 sig_type=std_logic lab=VDD}
N -1480 -330 -1480 -310 {lab=q_buf_b}
C {devices/lab_pin.sym} -1480 -310 0 1 {name=l102 sig_type=std_logic lab=q_buf_b}
N -1520 -360 -1550 -360 {lab=Q}
C {devices/lab_pin.sym} -1550 -360 0 0 {name=l103 sig_type=std_logic lab=Q}
N -1480 -360 -1450 -360 {lab=VDD}
C {devices/lab_pin.sym} -1450 -360 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {minimum, one gate load} -1430 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -200 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1480 -230 -1480 -250 {lab=q_buf_b}
C {devices/lab_pin.sym} -1480 -250 0 1 {name=l105 sig_type=std_logic lab=q_buf_b}
N -1480 -170 -1480 -150 {lab=VSS}
C {devices/lab_pin.sym} -1480 -150 0 1 {name=l106 sig_type=std_logic lab=VSS}
N -1520 -200 -1550 -200 {lab=Q}
C {devices/lab_pin.sym} -1550 -200 0 0 {name=l107 sig_type=std_logic lab=Q}
N -1480 -200 -1450 -200 {lab=VSS}
C {devices/lab_pin.sym} -1450 -200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {minimum} -1430 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -360 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1080 -390 -1080 -410 {lab=VDD}
C {devices/lab_pin.sym} -1080 -410 0 1 {name=l109 sig_type=std_logic lab=VDD}
N -1080 -330 -1080 -310 {lab=q_buf}
C {devices/lab_pin.sym} -1080 -310 0 1 {name=l110 sig_type=std_logic lab=q_buf}
N -1120 -360 -1150 -360 {lab=q_buf_b}
C {devices/lab_pin.sym} -1150 -360 0 0 {name=l111 sig_type=std_logic lab=q_buf_b}
N -1080 -360 -1050 -360 {lab=VDD}
C {devices/lab_pin.sym} -1050 -360 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {minimum, one gate load} -1030 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -200 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1080 -230 -1080 -250 {lab=q_buf}
C {devices/lab_pin.sym} -1080 -250 0 1 {name=l113 sig_type=std_logic lab=q_buf}
N -1080 -170 -1080 -150 {lab=VSS}
C {devices/lab_pin.sym} -1080 -150 0 1 {name=l114 sig_type=std_logic lab=VSS}
N -1120 -200 -1150 -200 {lab=q_buf_b}
C {devices/lab_pin.sym} -1150 -200 0 0 {name=l115 sig_type=std_logic lab=q_buf_b}
N -1080 -200 -1050 -200 {lab=VSS}
C {devices/lab_pin.sym} -1050 -200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {minimum} -1030 -210 0 0 0.2 0.2 {}
T {set NOR, armb = NOR(q_buf, arm)} -1560 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 60 0 0 {name=MPA3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1480 30 -1480 10 {lab=VDD}
C {devices/lab_pin.sym} -1480 10 0 1 {name=l117 sig_type=std_logic lab=VDD}
N -1480 90 -1480 110 {lab=set_mid}
C {devices/lab_pin.sym} -1480 110 0 1 {name=l118 sig_type=std_logic lab=set_mid}
N -1520 60 -1550 60 {lab=q_buf}
C {devices/lab_pin.sym} -1550 60 0 0 {name=l119 sig_type=std_logic lab=q_buf}
N -1480 60 -1450 60 {lab=VDD}
C {devices/lab_pin.sym} -1450 60 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {two in series, as the phase NORs} -1430 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 220 0 0 {name=MPA4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1480 190 -1480 170 {lab=set_mid}
C {devices/lab_pin.sym} -1480 170 0 1 {name=l121 sig_type=std_logic lab=set_mid}
N -1480 250 -1480 270 {lab=armb}
C {devices/lab_pin.sym} -1480 270 0 1 {name=l122 sig_type=std_logic lab=armb}
N -1520 220 -1550 220 {lab=arm}
C {devices/lab_pin.sym} -1550 220 0 0 {name=l123 sig_type=std_logic lab=arm}
N -1480 220 -1450 220 {lab=VDD}
C {devices/lab_pin.sym} -1450 220 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {two in series} -1430 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 60 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1080 30 -1080 10 {lab=armb}
C {devices/lab_pin.sym} -1080 10 0 1 {name=l125 sig_type=std_logic lab=armb}
N -1080 90 -1080 110 {lab=VSS}
C {devices/lab_pin.sym} -1080 110 0 1 {name=l126 sig_type=std_logic lab=VSS}
N -1120 60 -1150 60 {lab=q_buf}
C {devices/lab_pin.sym} -1150 60 0 0 {name=l127 sig_type=std_logic lab=q_buf}
N -1080 60 -1050 60 {lab=VSS}
C {devices/lab_pin.sym} -1050 60 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {minimum} -1030 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 220 0 0 {name=MNA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1080 190 -1080 170 {lab=armb}
C {devices/lab_pin.sym} -1080 170 0 1 {name=l129 sig_type=std_logic lab=armb}
N -1080 250 -1080 270 {lab=VSS}
C {devices/lab_pin.sym} -1080 270 0 1 {name=l130 sig_type=std_logic lab=VSS}
N -1120 220 -1150 220 {lab=arm}
C {devices/lab_pin.sym} -1150 220 0 0 {name=l131 sig_type=std_logic lab=arm}
N -1080 220 -1050 220 {lab=VSS}
C {devices/lab_pin.sym} -1050 220 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {minimum} -1030 210 0 0 0.2 0.2 {}
T {clear NOR, arm = NOR(enb, armb)} -1560 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 480 0 0 {name=MPA5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1480 450 -1480 430 {lab=VDD}
C {devices/lab_pin.sym} -1480 430 0 1 {name=l133 sig_type=std_logic lab=VDD}
N -1480 510 -1480 530 {lab=clear_mid}
C {devices/lab_pin.sym} -1480 530 0 1 {name=l134 sig_type=std_logic lab=clear_mid}
N -1520 480 -1550 480 {lab=enb}
C {devices/lab_pin.sym} -1550 480 0 0 {name=l135 sig_type=std_logic lab=enb}
N -1480 480 -1450 480 {lab=VDD}
C {devices/lab_pin.sym} -1450 480 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {two in series} -1430 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 640 0 0 {name=MPA6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1480 610 -1480 590 {lab=clear_mid}
C {devices/lab_pin.sym} -1480 590 0 1 {name=l137 sig_type=std_logic lab=clear_mid}
N -1480 670 -1480 690 {lab=arm}
C {devices/lab_pin.sym} -1480 690 0 1 {name=l138 sig_type=std_logic lab=arm}
N -1520 640 -1550 640 {lab=armb}
C {devices/lab_pin.sym} -1550 640 0 0 {name=l139 sig_type=std_logic lab=armb}
N -1480 640 -1450 640 {lab=VDD}
C {devices/lab_pin.sym} -1450 640 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {two in series} -1430 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 480 0 0 {name=MNA5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1080 450 -1080 430 {lab=arm}
C {devices/lab_pin.sym} -1080 430 0 1 {name=l141 sig_type=std_logic lab=arm}
N -1080 510 -1080 530 {lab=VSS}
C {devices/lab_pin.sym} -1080 530 0 1 {name=l142 sig_type=std_logic lab=VSS}
N -1120 480 -1150 480 {lab=enb}
C {devices/lab_pin.sym} -1150 480 0 0 {name=l143 sig_type=std_logic lab=enb}
N -1080 480 -1050 480 {lab=VSS}
C {devices/lab_pin.sym} -1050 480 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {minimum} -1030 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 640 0 0 {name=MNA6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1080 610 -1080 590 {lab=arm}
C {devices/lab_pin.sym} -1080 590 0 1 {name=l145 sig_type=std_logic lab=arm}
N -1080 670 -1080 690 {lab=VSS}
C {devices/lab_pin.sym} -1080 690 0 1 {name=l146 sig_type=std_logic lab=VSS}
N -1120 640 -1150 640 {lab=armb}
C {devices/lab_pin.sym} -1150 640 0 0 {name=l147 sig_type=std_logic lab=armb}
N -1080 640 -1050 640 {lab=VSS}
C {devices/lab_pin.sym} -1050 640 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {minimum} -1030 630 0 0 0.2 0.2 {}
C {devices/title.sym} -300 930 0 0 {name=l1 author="fringepump"}
