v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_generator.sch: non-overlapping plate phases and switch windows} -300 -760 0 0 0.5 0.5 {}
T {Each phase starts from a NOR of its clock, the other phase's late copy and the enable, so a phase rises
only one guard delay after the other has fallen. The plate phase is the OR of the early and late copies and
the switch window their AND, so every window starts one guard after its plate has risen and ends one guard
before it falls. EN low holds all four outputs low.} -300 -710 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -520 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -460 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 -420 0 0 {name=p4 lab=Q}
C {devices/ipin.sym} -300 -380 0 0 {name=p5 lab=QB}
C {devices/opin.sym} -260 -320 0 0 {name=p6 lab=P1}
C {devices/opin.sym} -260 -280 0 0 {name=p7 lab=P2}
C {devices/opin.sym} -260 -240 0 0 {name=p8 lab=S1}
C {devices/opin.sym} -260 -200 0 0 {name=p9 lab=S2}

T {enable inverter} -20 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 -20 0 0 {name=lp0g lab=EN}
C {devices/lab_pin.sym} 20 -50 2 0 {name=lp0s lab=VDD}
C {devices/lab_pin.sym} 20 -20 2 0 {name=lp0b lab=VDD}
C {devices/lab_pin.sym} 20 10 2 0 {name=lp0d lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 80 0 0 {name=ln0g lab=EN}
C {devices/lab_pin.sym} 20 50 2 0 {name=ln0d lab=enb}
C {devices/lab_pin.sym} 20 80 2 0 {name=ln0b lab=VSS}
C {devices/lab_pin.sym} 20 110 2 0 {name=ln0s lab=VSS}

T {Phase 1 plate window entry NOR, all inputs low to rise} 180 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP1a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=lp1ag lab=QB}
C {devices/lab_pin.sym} 220 -430 2 0 {name=lp1as lab=VDD}
C {devices/lab_pin.sym} 220 -400 2 0 {name=lp1ab lab=VDD}
C {devices/lab_pin.sym} 220 -370 2 0 {name=lp1ad lab=nor1_a}
T {three in series} 240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -400 0 0 {name=MP1b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -400 0 0 {name=lp1bg lab=y2}
C {devices/lab_pin.sym} 370 -430 2 0 {name=lp1bs lab=nor1_a}
C {devices/lab_pin.sym} 370 -400 2 0 {name=lp1bb lab=VDD}
C {devices/lab_pin.sym} 370 -370 2 0 {name=lp1bd lab=nor1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP1c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -400 0 0 {name=lp1cg lab=enb}
C {devices/lab_pin.sym} 520 -430 2 0 {name=lp1cs lab=nor1_b}
C {devices/lab_pin.sym} 520 -400 2 0 {name=lp1cb lab=VDD}
C {devices/lab_pin.sym} 520 -370 2 0 {name=lp1cd lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=ln1ag lab=QB}
C {devices/lab_pin.sym} 220 -230 2 0 {name=ln1ad lab=x1}
C {devices/lab_pin.sym} 220 -200 2 0 {name=ln1ab lab=VSS}
C {devices/lab_pin.sym} 220 -170 2 0 {name=ln1as lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -200 0 0 {name=MN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -200 0 0 {name=ln1bg lab=y2}
C {devices/lab_pin.sym} 370 -230 2 0 {name=ln1bd lab=x1}
C {devices/lab_pin.sym} 370 -200 2 0 {name=ln1bb lab=VSS}
C {devices/lab_pin.sym} 370 -170 2 0 {name=ln1bs lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MN1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 0 {name=ln1cg lab=enb}
C {devices/lab_pin.sym} 520 -230 2 0 {name=ln1cd lab=x1}
C {devices/lab_pin.sym} 520 -200 2 0 {name=ln1cb lab=VSS}
C {devices/lab_pin.sym} 520 -170 2 0 {name=ln1cs lab=VSS}

T {guard delay, two pairs of long-channel inverters} 630 -500 0 0 0.25 0.25 {}
T {L = 1.5 um gives about 2 ns a pair at every corner} 630 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -400 0 0 {name=MP1d l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 630 -400 0 0 {name=lp1dg lab=x1}
C {devices/lab_pin.sym} 670 -430 2 0 {name=lp1ds lab=VDD}
C {devices/lab_pin.sym} 670 -400 2 0 {name=lp1db lab=VDD}
C {devices/lab_pin.sym} 670 -370 2 0 {name=lp1dd lab=delay1_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -200 0 0 {name=MN1d l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 -200 0 0 {name=ln1dg lab=x1}
C {devices/lab_pin.sym} 670 -230 2 0 {name=ln1dd lab=delay1_a}
C {devices/lab_pin.sym} 670 -200 2 0 {name=ln1db lab=VSS}
C {devices/lab_pin.sym} 670 -170 2 0 {name=ln1ds lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP1e l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=lp1eg lab=delay1_a}
C {devices/lab_pin.sym} 820 -430 2 0 {name=lp1es lab=VDD}
C {devices/lab_pin.sym} 820 -400 2 0 {name=lp1eb lab=VDD}
C {devices/lab_pin.sym} 820 -370 2 0 {name=lp1ed lab=x1_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN1e l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=ln1eg lab=delay1_a}
C {devices/lab_pin.sym} 820 -230 2 0 {name=ln1ed lab=x1_late}
C {devices/lab_pin.sym} 820 -200 2 0 {name=ln1eb lab=VSS}
C {devices/lab_pin.sym} 820 -170 2 0 {name=ln1es lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -400 0 0 {name=MP1f l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 -400 0 0 {name=lp1fg lab=x1_late}
C {devices/lab_pin.sym} 970 -430 2 0 {name=lp1fs lab=VDD}
C {devices/lab_pin.sym} 970 -400 2 0 {name=lp1fb lab=VDD}
C {devices/lab_pin.sym} 970 -370 2 0 {name=lp1fd lab=delay1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -200 0 0 {name=MN1f l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 930 -200 0 0 {name=ln1fg lab=x1_late}
C {devices/lab_pin.sym} 970 -230 2 0 {name=ln1fd lab=delay1_b}
C {devices/lab_pin.sym} 970 -200 2 0 {name=ln1fb lab=VSS}
C {devices/lab_pin.sym} 970 -170 2 0 {name=ln1fs lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MP1g l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=lp1gg lab=delay1_b}
C {devices/lab_pin.sym} 1120 -430 2 0 {name=lp1gs lab=VDD}
C {devices/lab_pin.sym} 1120 -400 2 0 {name=lp1gb lab=VDD}
C {devices/lab_pin.sym} 1120 -370 2 0 {name=lp1gd lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MN1g l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=ln1gg lab=delay1_b}
C {devices/lab_pin.sym} 1120 -230 2 0 {name=ln1gd lab=y1}
C {devices/lab_pin.sym} 1120 -200 2 0 {name=ln1gb lab=VSS}
C {devices/lab_pin.sym} 1120 -170 2 0 {name=ln1gs lab=VSS}

T {plate phase, OR of early and late} 1230 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -400 0 0 {name=MP1h l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 -400 0 0 {name=lp1hg lab=x1}
C {devices/lab_pin.sym} 1270 -430 2 0 {name=lp1hs lab=VDD}
C {devices/lab_pin.sym} 1270 -400 2 0 {name=lp1hb lab=VDD}
C {devices/lab_pin.sym} 1270 -370 2 0 {name=lp1hd lab=or1_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP1i l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=lp1ig lab=x1_late}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=lp1is lab=or1_mid}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=lp1ib lab=VDD}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=lp1id lab=plate1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -200 0 0 {name=MN1h l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 -200 0 0 {name=ln1hg lab=x1}
C {devices/lab_pin.sym} 1270 -230 2 0 {name=ln1hd lab=plate1_b}
C {devices/lab_pin.sym} 1270 -200 2 0 {name=ln1hb lab=VSS}
C {devices/lab_pin.sym} 1270 -170 2 0 {name=ln1hs lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MN1i l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=ln1ig lab=x1_late}
C {devices/lab_pin.sym} 1420 -230 2 0 {name=ln1id lab=plate1_b}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=ln1ib lab=VSS}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=ln1is lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -400 0 0 {name=MP1j l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 -400 0 0 {name=lp1jg lab=plate1_b}
C {devices/lab_pin.sym} 1570 -430 2 0 {name=lp1js lab=VDD}
C {devices/lab_pin.sym} 1570 -400 2 0 {name=lp1jb lab=VDD}
C {devices/lab_pin.sym} 1570 -370 2 0 {name=lp1jd lab=P1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=MN1j l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 -200 0 0 {name=ln1jg lab=plate1_b}
C {devices/lab_pin.sym} 1570 -230 2 0 {name=ln1jd lab=P1}
C {devices/lab_pin.sym} 1570 -200 2 0 {name=ln1jb lab=VSS}
C {devices/lab_pin.sym} 1570 -170 2 0 {name=ln1js lab=VSS}
T {drives the core's plate driver} 1590 -160 0 0 0.2 0.2 {}

T {switch window, AND of early and late} 1680 -500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=MP1k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=lp1kg lab=x1}
C {devices/lab_pin.sym} 1720 -430 2 0 {name=lp1ks lab=VDD}
C {devices/lab_pin.sym} 1720 -400 2 0 {name=lp1kb lab=VDD}
C {devices/lab_pin.sym} 1720 -370 2 0 {name=lp1kd lab=window1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -400 0 0 {name=MP1l l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1830 -400 0 0 {name=lp1lg lab=x1_late}
C {devices/lab_pin.sym} 1870 -430 2 0 {name=lp1ls lab=VDD}
C {devices/lab_pin.sym} 1870 -400 2 0 {name=lp1lb lab=VDD}
C {devices/lab_pin.sym} 1870 -370 2 0 {name=lp1ld lab=window1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MN1k l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=ln1kg lab=x1}
C {devices/lab_pin.sym} 1720 -230 2 0 {name=ln1kd lab=window1_b}
C {devices/lab_pin.sym} 1720 -200 2 0 {name=ln1kb lab=VSS}
C {devices/lab_pin.sym} 1720 -170 2 0 {name=ln1ks lab=and1_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -200 0 0 {name=MN1l l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1830 -200 0 0 {name=ln1lg lab=x1_late}
C {devices/lab_pin.sym} 1870 -230 2 0 {name=ln1ld lab=and1_mid}
C {devices/lab_pin.sym} 1870 -200 2 0 {name=ln1lb lab=VSS}
C {devices/lab_pin.sym} 1870 -170 2 0 {name=ln1ls lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MP1m l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=lp1mg lab=window1_b}
C {devices/lab_pin.sym} 2020 -430 2 0 {name=lp1ms lab=VDD}
C {devices/lab_pin.sym} 2020 -400 2 0 {name=lp1mb lab=VDD}
C {devices/lab_pin.sym} 2020 -370 2 0 {name=lp1md lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MN1m l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=ln1mg lab=window1_b}
C {devices/lab_pin.sym} 2020 -230 2 0 {name=ln1md lab=S1}
C {devices/lab_pin.sym} 2020 -200 2 0 {name=ln1mb lab=VSS}
C {devices/lab_pin.sym} 2020 -170 2 0 {name=ln1ms lab=VSS}
T {drives the core's booster drivers} 2040 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 2150 -400 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2150 -430 2 0 {name=lc11a lab=P1}
C {devices/lab_pin.sym} 2150 -370 2 0 {name=lc11b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2150 -200 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2150 -230 2 0 {name=lc12a lab=S1}
C {devices/lab_pin.sym} 2150 -170 2 0 {name=lc12b lab=VSS}
T {routes to the core} 2170 -160 0 0 0.2 0.2 {}

T {Phase 2 plate window entry NOR, all inputs low to rise} 180 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP2a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 200 0 0 {name=lp2ag lab=Q}
C {devices/lab_pin.sym} 220 170 2 0 {name=lp2as lab=VDD}
C {devices/lab_pin.sym} 220 200 2 0 {name=lp2ab lab=VDD}
C {devices/lab_pin.sym} 220 230 2 0 {name=lp2ad lab=nor2_a}
T {three in series} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 200 0 0 {name=MP2b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 330 200 0 0 {name=lp2bg lab=y1}
C {devices/lab_pin.sym} 370 170 2 0 {name=lp2bs lab=nor2_a}
C {devices/lab_pin.sym} 370 200 2 0 {name=lp2bb lab=VDD}
C {devices/lab_pin.sym} 370 230 2 0 {name=lp2bd lab=nor2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP2c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=lp2cg lab=enb}
C {devices/lab_pin.sym} 520 170 2 0 {name=lp2cs lab=nor2_b}
C {devices/lab_pin.sym} 520 200 2 0 {name=lp2cb lab=VDD}
C {devices/lab_pin.sym} 520 230 2 0 {name=lp2cd lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MN2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=ln2ag lab=Q}
C {devices/lab_pin.sym} 220 370 2 0 {name=ln2ad lab=x2}
C {devices/lab_pin.sym} 220 400 2 0 {name=ln2ab lab=VSS}
C {devices/lab_pin.sym} 220 430 2 0 {name=ln2as lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 400 0 0 {name=MN2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 400 0 0 {name=ln2bg lab=y1}
C {devices/lab_pin.sym} 370 370 2 0 {name=ln2bd lab=x2}
C {devices/lab_pin.sym} 370 400 2 0 {name=ln2bb lab=VSS}
C {devices/lab_pin.sym} 370 430 2 0 {name=ln2bs lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MN2c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 400 0 0 {name=ln2cg lab=enb}
C {devices/lab_pin.sym} 520 370 2 0 {name=ln2cd lab=x2}
C {devices/lab_pin.sym} 520 400 2 0 {name=ln2cb lab=VSS}
C {devices/lab_pin.sym} 520 430 2 0 {name=ln2cs lab=VSS}

T {guard delay, two pairs of long-channel inverters} 630 100 0 0 0.25 0.25 {}
T {L = 1.5 um gives about 2 ns a pair at every corner} 630 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 200 0 0 {name=MP2d l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 630 200 0 0 {name=lp2dg lab=x2}
C {devices/lab_pin.sym} 670 170 2 0 {name=lp2ds lab=VDD}
C {devices/lab_pin.sym} 670 200 2 0 {name=lp2db lab=VDD}
C {devices/lab_pin.sym} 670 230 2 0 {name=lp2dd lab=delay2_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=MN2d l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 400 0 0 {name=ln2dg lab=x2}
C {devices/lab_pin.sym} 670 370 2 0 {name=ln2dd lab=delay2_a}
C {devices/lab_pin.sym} 670 400 2 0 {name=ln2db lab=VSS}
C {devices/lab_pin.sym} 670 430 2 0 {name=ln2ds lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP2e l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=lp2eg lab=delay2_a}
C {devices/lab_pin.sym} 820 170 2 0 {name=lp2es lab=VDD}
C {devices/lab_pin.sym} 820 200 2 0 {name=lp2eb lab=VDD}
C {devices/lab_pin.sym} 820 230 2 0 {name=lp2ed lab=x2_late}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN2e l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 0 {name=ln2eg lab=delay2_a}
C {devices/lab_pin.sym} 820 370 2 0 {name=ln2ed lab=x2_late}
C {devices/lab_pin.sym} 820 400 2 0 {name=ln2eb lab=VSS}
C {devices/lab_pin.sym} 820 430 2 0 {name=ln2es lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 200 0 0 {name=MP2f l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 200 0 0 {name=lp2fg lab=x2_late}
C {devices/lab_pin.sym} 970 170 2 0 {name=lp2fs lab=VDD}
C {devices/lab_pin.sym} 970 200 2 0 {name=lp2fb lab=VDD}
C {devices/lab_pin.sym} 970 230 2 0 {name=lp2fd lab=delay2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=MN2f l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 930 400 0 0 {name=ln2fg lab=x2_late}
C {devices/lab_pin.sym} 970 370 2 0 {name=ln2fd lab=delay2_b}
C {devices/lab_pin.sym} 970 400 2 0 {name=ln2fb lab=VSS}
C {devices/lab_pin.sym} 970 430 2 0 {name=ln2fs lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MP2g l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 200 0 0 {name=lp2gg lab=delay2_b}
C {devices/lab_pin.sym} 1120 170 2 0 {name=lp2gs lab=VDD}
C {devices/lab_pin.sym} 1120 200 2 0 {name=lp2gb lab=VDD}
C {devices/lab_pin.sym} 1120 230 2 0 {name=lp2gd lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MN2g l=1.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 400 0 0 {name=ln2gg lab=delay2_b}
C {devices/lab_pin.sym} 1120 370 2 0 {name=ln2gd lab=y2}
C {devices/lab_pin.sym} 1120 400 2 0 {name=ln2gb lab=VSS}
C {devices/lab_pin.sym} 1120 430 2 0 {name=ln2gs lab=VSS}

T {plate phase, OR of early and late} 1230 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MP2h l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 200 0 0 {name=lp2hg lab=x2}
C {devices/lab_pin.sym} 1270 170 2 0 {name=lp2hs lab=VDD}
C {devices/lab_pin.sym} 1270 200 2 0 {name=lp2hb lab=VDD}
C {devices/lab_pin.sym} 1270 230 2 0 {name=lp2hd lab=or2_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP2i l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=lp2ig lab=x2_late}
C {devices/lab_pin.sym} 1420 170 2 0 {name=lp2is lab=or2_mid}
C {devices/lab_pin.sym} 1420 200 2 0 {name=lp2ib lab=VDD}
C {devices/lab_pin.sym} 1420 230 2 0 {name=lp2id lab=plate2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MN2h l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 400 0 0 {name=ln2hg lab=x2}
C {devices/lab_pin.sym} 1270 370 2 0 {name=ln2hd lab=plate2_b}
C {devices/lab_pin.sym} 1270 400 2 0 {name=ln2hb lab=VSS}
C {devices/lab_pin.sym} 1270 430 2 0 {name=ln2hs lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MN2i l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=ln2ig lab=x2_late}
C {devices/lab_pin.sym} 1420 370 2 0 {name=ln2id lab=plate2_b}
C {devices/lab_pin.sym} 1420 400 2 0 {name=ln2ib lab=VSS}
C {devices/lab_pin.sym} 1420 430 2 0 {name=ln2is lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 200 0 0 {name=MP2j l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 200 0 0 {name=lp2jg lab=plate2_b}
C {devices/lab_pin.sym} 1570 170 2 0 {name=lp2js lab=VDD}
C {devices/lab_pin.sym} 1570 200 2 0 {name=lp2jb lab=VDD}
C {devices/lab_pin.sym} 1570 230 2 0 {name=lp2jd lab=P2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 400 0 0 {name=MN2j l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 400 0 0 {name=ln2jg lab=plate2_b}
C {devices/lab_pin.sym} 1570 370 2 0 {name=ln2jd lab=P2}
C {devices/lab_pin.sym} 1570 400 2 0 {name=ln2jb lab=VSS}
C {devices/lab_pin.sym} 1570 430 2 0 {name=ln2js lab=VSS}
T {drives the core's plate driver} 1590 440 0 0 0.2 0.2 {}

T {switch window, AND of early and late} 1680 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MP2k l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 200 0 0 {name=lp2kg lab=x2}
C {devices/lab_pin.sym} 1720 170 2 0 {name=lp2ks lab=VDD}
C {devices/lab_pin.sym} 1720 200 2 0 {name=lp2kb lab=VDD}
C {devices/lab_pin.sym} 1720 230 2 0 {name=lp2kd lab=window2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 200 0 0 {name=MP2l l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1830 200 0 0 {name=lp2lg lab=x2_late}
C {devices/lab_pin.sym} 1870 170 2 0 {name=lp2ls lab=VDD}
C {devices/lab_pin.sym} 1870 200 2 0 {name=lp2lb lab=VDD}
C {devices/lab_pin.sym} 1870 230 2 0 {name=lp2ld lab=window2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MN2k l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 400 0 0 {name=ln2kg lab=x2}
C {devices/lab_pin.sym} 1720 370 2 0 {name=ln2kd lab=window2_b}
C {devices/lab_pin.sym} 1720 400 2 0 {name=ln2kb lab=VSS}
C {devices/lab_pin.sym} 1720 430 2 0 {name=ln2ks lab=and2_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 400 0 0 {name=MN2l l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1830 400 0 0 {name=ln2lg lab=x2_late}
C {devices/lab_pin.sym} 1870 370 2 0 {name=ln2ld lab=and2_mid}
C {devices/lab_pin.sym} 1870 400 2 0 {name=ln2lb lab=VSS}
C {devices/lab_pin.sym} 1870 430 2 0 {name=ln2ls lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP2m l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=lp2mg lab=window2_b}
C {devices/lab_pin.sym} 2020 170 2 0 {name=lp2ms lab=VDD}
C {devices/lab_pin.sym} 2020 200 2 0 {name=lp2mb lab=VDD}
C {devices/lab_pin.sym} 2020 230 2 0 {name=lp2md lab=S2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN2m l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=ln2mg lab=window2_b}
C {devices/lab_pin.sym} 2020 370 2 0 {name=ln2md lab=S2}
C {devices/lab_pin.sym} 2020 400 2 0 {name=ln2mb lab=VSS}
C {devices/lab_pin.sym} 2020 430 2 0 {name=ln2ms lab=VSS}
T {drives the core's booster drivers} 2040 440 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 2150 200 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2150 170 2 0 {name=lc21a lab=P2}
C {devices/lab_pin.sym} 2150 230 2 0 {name=lc21b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2150 400 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2150 370 2 0 {name=lc22a lab=S2}
C {devices/lab_pin.sym} 2150 430 2 0 {name=lc22b lab=VSS}
T {routes to the core} 2170 440 0 0 0.2 0.2 {}
