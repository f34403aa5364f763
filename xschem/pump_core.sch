v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* pump_core.sch: cross-coupled doubler core with gate boosters
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ports} -1740 -1450 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1700 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -1700 -1370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -1700 -1340 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -1700 -1310 0 0 {name=p4 lab=P1}
C {devices/ipin.sym} -1700 -1280 0 0 {name=p5 lab=P2}
C {devices/ipin.sym} -1700 -1250 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -1700 -1220 0 0 {name=p7 lab=S2}
C {devices/opin.sym} -1700 -1190 0 0 {name=p8 lab=VOUT}
C {devices/iopin.sym} -1700 -1160 0 0 {name=p9 lab=PWELL1}
C {devices/iopin.sym} -1700 -1130 0 0 {name=p10 lab=PWELL2}
C {devices/iopin.sym} -1700 -1100 0 0 {name=p11 lab=NWELL1}
C {devices/iopin.sym} -1700 -1070 0 0 {name=p12 lab=NWELL2}

T {enable and driver rail} -1460 -1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -1380 0 0 {name=Menable_p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -1410 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1420 -1380 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1380 -1350 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1380 -1380 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -1280 0 0 {name=Menable_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -1310 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1420 -1280 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -1380 -1250 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -1280 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {EN inverter, 3u/1u, turns the
1 pF header gate in under 1 ns} -1460 -1230 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1150 -1380 0 0 {name=Mheader
l=0.4u
w=800u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1130 -1410 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1170 -1380 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1130 -1350 0 1 {name=l11 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -1130 -1380 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {header, 800u for 36 ohm at slow_cold,
with a static gate that costs only
area and leakage} -1210 -1330 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} -1000 -1410 0 0 {name=l13 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -1000 -1350 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1000 -1310 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1000 -1250 0 0 {name=l16 sig_type=std_logic lab=VSS}

T {plate drivers} -1460 -1140 0 0 0.4 0.4 {}
T {The predrivers sit on VDD, so the output stages hold the
bottom plates at VSS while the header is open.} -1460 -1115 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -1050 0 0 {name=Mpre1_p
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -1080 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1420 -1050 0 0 {name=l18 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -1380 -1020 0 1 {name=l19 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} -1380 -1050 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -950 0 0 {name=Mpre1_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -980 0 1 {name=l21 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} -1420 -950 0 0 {name=l22 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} -1380 -920 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -950 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {predriver, 6u/2u, turns the
80 um stage in 0.2 ns} -1460 -900 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 -1050 0 0 {name=Mdrive1_p
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1130 -1080 0 1 {name=l25 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -1170 -1050 0 0 {name=l26 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} -1130 -1020 0 1 {name=l27 sig_type=std_logic lab=BOTTOM1}
C {devices/lab_pin.sym} -1130 -1050 0 1 {name=l28 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 -950 0 0 {name=Mdrive1_n
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1130 -980 0 1 {name=l29 sig_type=std_logic lab=BOTTOM1}
C {devices/lab_pin.sym} -1170 -950 0 0 {name=l30 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} -1130 -920 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1130 -950 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {60u gives 44 ohm at slow_cold, and more
width costs predriver current for no gain.
20u gives 36 ohm in the charge path.} -1210 -900 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} -1000 -1030 0 0 {name=l33 sig_type=std_logic lab=BOTTOM1}
C {devices/lab_pin.sym} -1000 -970 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -800 0 0 {name=Mpre2_p
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -830 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1420 -800 0 0 {name=l36 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -1380 -770 0 1 {name=l37 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} -1380 -800 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -700 0 0 {name=Mpre2_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -730 0 1 {name=l39 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} -1420 -700 0 0 {name=l40 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -1380 -670 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -700 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1150 -800 0 0 {name=Mdrive2_p
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1130 -830 0 1 {name=l43 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -1170 -800 0 0 {name=l44 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} -1130 -770 0 1 {name=l45 sig_type=std_logic lab=BOTTOM2}
C {devices/lab_pin.sym} -1130 -800 0 1 {name=l46 sig_type=std_logic lab=VRAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} -1150 -700 0 0 {name=Mdrive2_n
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1130 -730 0 1 {name=l47 sig_type=std_logic lab=BOTTOM2}
C {devices/lab_pin.sym} -1170 -700 0 0 {name=l48 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} -1130 -670 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1130 -700 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {same sizes as plate 1} -1210 -650 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} -1000 -780 0 0 {name=l51 sig_type=std_logic lab=BOTTOM2}
C {devices/lab_pin.sym} -1000 -720 0 0 {name=l52 sig_type=std_logic lab=VSS}

T {flying capacitors} -880 -1140 0 0 0.4 0.4 {}
T {nine 75 x 75 um units each (MIM.g), 76 pF per plate} -880 -1110 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -850 -1000 0 0 {name=Cfly1_1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -850 -1030 0 0 {name=l53 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -850 -970 0 0 {name=l54 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -770 -1000 0 0 {name=Cfly1_2 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -770 -1030 0 0 {name=l55 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -770 -970 0 0 {name=l56 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -690 -1000 0 0 {name=Cfly1_3 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -690 -1030 0 0 {name=l57 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -690 -970 0 0 {name=l58 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -610 -1000 0 0 {name=Cfly1_4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -610 -1030 0 0 {name=l59 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -610 -970 0 0 {name=l60 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -530 -1000 0 0 {name=Cfly1_5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -530 -1030 0 0 {name=l61 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -530 -970 0 0 {name=l62 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -450 -1000 0 0 {name=Cfly1_6 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -450 -1030 0 0 {name=l63 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -450 -970 0 0 {name=l64 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -370 -1000 0 0 {name=Cfly1_7 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -370 -1030 0 0 {name=l65 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -370 -970 0 0 {name=l66 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -290 -1000 0 0 {name=Cfly1_8 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -290 -1030 0 0 {name=l67 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -290 -970 0 0 {name=l68 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -210 -1000 0 0 {name=Cfly1_9 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -210 -1030 0 0 {name=l69 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -210 -970 0 0 {name=l70 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -850 -750 0 0 {name=Cfly2_1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -850 -780 0 0 {name=l71 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -850 -720 0 0 {name=l72 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -770 -750 0 0 {name=Cfly2_2 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -770 -780 0 0 {name=l73 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -770 -720 0 0 {name=l74 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -690 -750 0 0 {name=Cfly2_3 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -690 -780 0 0 {name=l75 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -690 -720 0 0 {name=l76 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -610 -750 0 0 {name=Cfly2_4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -610 -780 0 0 {name=l77 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -610 -720 0 0 {name=l78 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -530 -750 0 0 {name=Cfly2_5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -530 -780 0 0 {name=l79 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -530 -720 0 0 {name=l80 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -450 -750 0 0 {name=Cfly2_6 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -450 -780 0 0 {name=l81 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -450 -720 0 0 {name=l82 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -370 -750 0 0 {name=Cfly2_7 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -370 -780 0 0 {name=l83 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -370 -720 0 0 {name=l84 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -290 -750 0 0 {name=Cfly2_8 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -290 -780 0 0 {name=l85 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -290 -720 0 0 {name=l86 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/cap_cmim.sym} -210 -750 0 0 {name=Cfly2_9 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -210 -780 0 0 {name=l87 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -210 -720 0 0 {name=l88 sig_type=std_logic lab=BOTTOM2}
C {devices/lab_pin.sym} -130 -1030 0 0 {name=l89 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} -130 -970 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -130 -780 0 0 {name=l91 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} -130 -720 0 0 {name=l92 sig_type=std_logic lab=VSS}

T {charge switches in isolated p-wells} -10 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -1000 0 0 {name=Mcharge1
l=0.45u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 70 -1030 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 30 -1000 0 0 {name=l94 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} 70 -970 0 1 {name=l95 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 70 -1000 0 1 {name=l96 sig_type=std_logic lab=PWELL1}
T {48u gives 226 ohm at slow_cold, and
the window spans six time constants} -10 -950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -1000 0 0 {name=Mpwell1_top
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -1030 0 1 {name=l97 sig_type=std_logic lab=PWELL1}
C {devices/lab_pin.sym} 200 -1000 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -970 0 1 {name=l99 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 240 -1000 0 1 {name=l100 sig_type=std_logic lab=PWELL1}
C {sg13g2_pr/sg13_hv_nmos.sym} 390 -1000 0 0 {name=Mpwell1_vdd
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 410 -1030 0 1 {name=l101 sig_type=std_logic lab=PWELL1}
C {devices/lab_pin.sym} 370 -1000 0 0 {name=l102 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 410 -970 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 410 -1000 0 1 {name=l104 sig_type=std_logic lab=PWELL1}
T {4u each, so the p-well follows
the lower terminal within a
plate edge} 180 -950 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 540 -1060 0 1 {name=l105 sig_type=std_logic lab=PWELL1}
C {devices/lab_pin.sym} 540 -1000 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -940 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {isolated p-well, tied to the
lower terminal; its box and
junctions are in pump_wells} 500 -920 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 -750 0 0 {name=Mcharge2
l=0.45u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 70 -780 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 30 -750 0 0 {name=l109 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} 70 -720 0 1 {name=l110 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 70 -750 0 1 {name=l111 sig_type=std_logic lab=PWELL2}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -750 0 0 {name=Mpwell2_top
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -780 0 1 {name=l112 sig_type=std_logic lab=PWELL2}
C {devices/lab_pin.sym} 200 -750 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -720 0 1 {name=l114 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 240 -750 0 1 {name=l115 sig_type=std_logic lab=PWELL2}
C {sg13g2_pr/sg13_hv_nmos.sym} 390 -750 0 0 {name=Mpwell2_vdd
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 410 -780 0 1 {name=l116 sig_type=std_logic lab=PWELL2}
C {devices/lab_pin.sym} 370 -750 0 0 {name=l117 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 410 -720 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 410 -750 0 1 {name=l119 sig_type=std_logic lab=PWELL2}
C {devices/lab_pin.sym} 540 -810 0 1 {name=l120 sig_type=std_logic lab=PWELL2}
C {devices/lab_pin.sym} 540 -750 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -690 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {same sizes as plate 1} 180 -680 0 0 0.18 0.18 {}

T {transfer switches with dynamic n-well bias} 640 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1000 0 0 {name=Mtransfer1
l=0.4u
w=160u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -1030 0 1 {name=l123 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 680 -1000 0 0 {name=l124 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 720 -970 0 1 {name=l125 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 720 -1000 0 1 {name=l126 sig_type=std_logic lab=NWELL1}
T {160u gives 270 ohm at slow_cold, and
its 0.21 pF gate sets the booster loss} 640 -950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 -1000 0 0 {name=Mnwell1_top
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 890 -1030 0 1 {name=l127 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 850 -1000 0 0 {name=l128 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 890 -970 0 1 {name=l129 sig_type=std_logic lab=NWELL1}
C {devices/lab_pin.sym} 890 -1000 0 1 {name=l130 sig_type=std_logic lab=NWELL1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -1000 0 0 {name=Mnwell1_out
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -1030 0 1 {name=l131 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1020 -1000 0 0 {name=l132 sig_type=std_logic lab=TOP1}
C {devices/lab_pin.sym} 1060 -970 0 1 {name=l133 sig_type=std_logic lab=NWELL1}
C {devices/lab_pin.sym} 1060 -1000 0 1 {name=l134 sig_type=std_logic lab=NWELL1}
T {4u each, so the n-well follows
the higher terminal within a
plate edge} 830 -950 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1170 -1030 0 0 {name=l135 sig_type=std_logic lab=NWELL1}
C {devices/lab_pin.sym} 1170 -970 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -750 0 0 {name=Mtransfer2
l=0.4u
w=160u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -780 0 1 {name=l137 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 680 -750 0 0 {name=l138 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 720 -720 0 1 {name=l139 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 720 -750 0 1 {name=l140 sig_type=std_logic lab=NWELL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 870 -750 0 0 {name=Mnwell2_top
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 890 -780 0 1 {name=l141 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 850 -750 0 0 {name=l142 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 890 -720 0 1 {name=l143 sig_type=std_logic lab=NWELL2}
C {devices/lab_pin.sym} 890 -750 0 1 {name=l144 sig_type=std_logic lab=NWELL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -750 0 0 {name=Mnwell2_out
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -780 0 1 {name=l145 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1020 -750 0 0 {name=l146 sig_type=std_logic lab=TOP2}
C {devices/lab_pin.sym} 1060 -720 0 1 {name=l147 sig_type=std_logic lab=NWELL2}
C {devices/lab_pin.sym} 1060 -750 0 1 {name=l148 sig_type=std_logic lab=NWELL2}
T {same sizes as plate 1} 830 -680 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 1170 -780 0 0 {name=l149 sig_type=std_logic lab=NWELL2}
C {devices/lab_pin.sym} 1170 -720 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 -900 0 0 {name=l151 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1270 -840 0 0 {name=l152 sig_type=std_logic lab=VSS}

T {VMAX = max(VDD, VOUT)} 1340 -1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1000 0 0 {name=Mmax_vdd
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1030 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -1000 0 0 {name=l154 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1420 -970 0 1 {name=l155 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 1420 -1000 0 1 {name=l156 sig_type=std_logic lab=VMAX}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 -1000 0 0 {name=Mmax_out
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1590 -1030 0 1 {name=l157 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1550 -1000 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1590 -970 0 1 {name=l159 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 1590 -1000 0 1 {name=l160 sig_type=std_logic lab=VMAX}
T {2u each, since VMAX feeds only wells,
clamps and the level shifter} 1340 -950 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -1000 0 0 {name=Cmax model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -1030 0 0 {name=l161 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 1700 -970 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {26 x 26 um, 1 pF, holds VMAX
through the gaps} 1660 -950 0 0 0.18 0.18 {}

T {switch-window drivers} -1460 -600 0 0 0.4 0.4 {}
T {These sit on VDD, not behind the header, so the PMOS booster
plates rest at VDD in power-down and no booster node is kicked
above VMAX when EN rises.} -1460 -575 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -500 0 0 {name=Mwindow1a_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -530 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1420 -500 0 0 {name=l164 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -1380 -470 0 1 {name=l165 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -1380 -500 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -400 0 0 {name=Mwindow1a_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -430 0 1 {name=l167 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -1420 -400 0 0 {name=l168 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} -1380 -370 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -400 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 -500 0 0 {name=Mwindow1b_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1230 -530 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1270 -500 0 0 {name=l172 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -1230 -470 0 1 {name=l173 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -1230 -500 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 -400 0 0 {name=Mwindow1b_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1230 -430 0 1 {name=l175 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -1270 -400 0 0 {name=l176 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -1230 -370 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1230 -400 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -500 0 0 {name=Mwindow1c_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -530 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1120 -500 0 0 {name=l180 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -1080 -470 0 1 {name=l181 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -1080 -500 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -400 0 0 {name=Mwindow1c_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -430 0 1 {name=l183 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -1120 -400 0 0 {name=l184 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -1080 -370 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 -400 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {1u/0.5u for a light input load, 2u/1u for the NMOS
booster plate, 4u/1.5u for the PMOS booster plate} -1460 -350 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -250 0 0 {name=Mwindow2a_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -280 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1420 -250 0 0 {name=l188 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} -1380 -220 0 1 {name=l189 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} -1380 -250 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -150 0 0 {name=Mwindow2a_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1380 -180 0 1 {name=l191 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} -1420 -150 0 0 {name=l192 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} -1380 -120 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1380 -150 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 -250 0 0 {name=Mwindow2b_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1230 -280 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1270 -250 0 0 {name=l196 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} -1230 -220 0 1 {name=l197 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} -1230 -250 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1250 -150 0 0 {name=Mwindow2b_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1230 -180 0 1 {name=l199 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} -1270 -150 0 0 {name=l200 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} -1230 -120 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1230 -150 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -250 0 0 {name=Mwindow2c_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -280 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1120 -250 0 0 {name=l204 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} -1080 -220 0 1 {name=l205 sig_type=std_logic lab=S2P}
C {devices/lab_pin.sym} -1080 -250 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -150 0 0 {name=Mwindow2c_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -180 0 1 {name=l207 sig_type=std_logic lab=S2P}
C {devices/lab_pin.sym} -1120 -150 0 0 {name=l208 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} -1080 -120 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 -150 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {same sizes as S1} -1460 -100 0 0 0.18 0.18 {}

T {NMOS booster, GN2 high in S1 and GN1 high in S2} -940 -600 0 0 0.4 0.4 {}
T {While EN is low the helpers ground PRE1 and PRE2, so the
booster nodes charge to VDD. While EN is high each PRE node
follows its own booster node, so the precharge PMOS never
conducts back into VDD.} -940 -575 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -900 -450 0 0 {name=Cboostn2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -480 0 0 {name=l211 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} -900 -420 0 0 {name=l212 sig_type=std_logic lab=S1N}
C {sg13g2_pr/cap_cmim.sym} -900 -200 0 0 {name=Cboostn1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -230 0 0 {name=l213 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} -900 -170 0 0 {name=l214 sig_type=std_logic lab=S2N}
T {17 x 17 um, 0.43 pF, six
times the charge-switch gate} -940 -150 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} -820 -480 0 0 {name=l215 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -820 -420 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 -230 0 0 {name=l217 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} -820 -170 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 -450 0 0 {name=Mclampn1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -660 -480 0 1 {name=l219 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} -700 -450 0 0 {name=l220 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} -660 -420 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -660 -450 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 -200 0 0 {name=Mclampn2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -660 -230 0 1 {name=l223 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} -700 -200 0 0 {name=l224 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} -660 -170 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -660 -200 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {clamps, 1u, replace
leakage only} -720 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -530 -450 0 0 {name=Mprechn1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -510 -480 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -550 -450 0 0 {name=l228 sig_type=std_logic lab=PRE1}
C {devices/lab_pin.sym} -510 -420 0 1 {name=l229 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} -510 -450 0 1 {name=l230 sig_type=std_logic lab=GN1}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -450 0 0 {name=Mprechn1_p
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -480 0 1 {name=l231 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} -400 -450 0 0 {name=l232 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -360 -420 0 1 {name=l233 sig_type=std_logic lab=PRE1}
C {devices/lab_pin.sym} -360 -450 0 1 {name=l234 sig_type=std_logic lab=GN1}
C {sg13g2_pr/sg13_hv_nmos.sym} -230 -450 0 0 {name=Mprechn1_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -210 -480 0 1 {name=l235 sig_type=std_logic lab=PRE1}
C {devices/lab_pin.sym} -250 -450 0 0 {name=l236 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -210 -420 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -210 -450 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -530 -200 0 0 {name=Mprechn2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -510 -230 0 1 {name=l239 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -550 -200 0 0 {name=l240 sig_type=std_logic lab=PRE2}
C {devices/lab_pin.sym} -510 -170 0 1 {name=l241 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} -510 -200 0 1 {name=l242 sig_type=std_logic lab=GN2}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -200 0 0 {name=Mprechn2_p
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -230 0 1 {name=l243 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} -400 -200 0 0 {name=l244 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -360 -170 0 1 {name=l245 sig_type=std_logic lab=PRE2}
C {devices/lab_pin.sym} -360 -200 0 1 {name=l246 sig_type=std_logic lab=GN2}
C {sg13g2_pr/sg13_hv_nmos.sym} -230 -200 0 0 {name=Mprechn2_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -210 -230 0 1 {name=l247 sig_type=std_logic lab=PRE2}
C {devices/lab_pin.sym} -250 -200 0 0 {name=l248 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -210 -170 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -210 -200 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {Precharge, 1u, reaches VDD within the supply ramp.
Helpers, 0.5u, load only the PRE gate.} -570 -150 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} -100 -480 0 0 {name=l251 sig_type=std_logic lab=GN1}
C {devices/lab_pin.sym} -100 -420 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 -230 0 0 {name=l253 sig_type=std_logic lab=GN2}
C {devices/lab_pin.sym} -100 -170 0 0 {name=l254 sig_type=std_logic lab=VSS}

T {PMOS booster, GP1 low in S1 and GP2 low in S2} 10 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 50 -450 0 0 {name=Cboostp1 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 50 -480 0 0 {name=l255 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 50 -420 0 0 {name=l256 sig_type=std_logic lab=S1P}
C {sg13g2_pr/cap_cmim.sym} 50 -200 0 0 {name=Cboostp2 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 50 -230 0 0 {name=l257 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 50 -170 0 0 {name=l258 sig_type=std_logic lab=S2P}
T {29 x 29 um, 1.26 pF, six
times the transfer-switch gate} 10 -150 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 130 -480 0 0 {name=l259 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} 130 -420 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 -230 0 0 {name=l261 sig_type=std_logic lab=S2P}
C {devices/lab_pin.sym} 130 -170 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -450 0 0 {name=Mclampp1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 290 -480 0 1 {name=l263 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 250 -450 0 0 {name=l264 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 290 -420 0 1 {name=l265 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 290 -450 0 1 {name=l266 sig_type=std_logic lab=VMAX}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -200 0 0 {name=Mclampp2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 290 -230 0 1 {name=l267 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 250 -200 0 0 {name=l268 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 290 -170 0 1 {name=l269 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 290 -200 0 1 {name=l270 sig_type=std_logic lab=VMAX}
T {clamps, 1u, replace
leakage only} 230 -150 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -450 0 0 {name=Mprechp1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -480 0 1 {name=l271 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l272 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l273 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 440 -450 0 1 {name=l274 sig_type=std_logic lab=VMAX}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 0 {name=Mprechp2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -230 0 1 {name=l275 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l276 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l277 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l278 sig_type=std_logic lab=VMAX}
T {precharge, 1u, holds the
switches off in power-down} 380 -150 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 550 -480 0 0 {name=l279 sig_type=std_logic lab=GP1}
C {devices/lab_pin.sym} 550 -420 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 -230 0 0 {name=l281 sig_type=std_logic lab=GP2}
C {devices/lab_pin.sym} 550 -170 0 0 {name=l282 sig_type=std_logic lab=VSS}

T {level shifter, ENH = VMAX while EN is high} 690 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -450 0 0 {name=Mshift3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -480 0 1 {name=l283 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 730 -450 0 0 {name=l284 sig_type=std_logic lab=ENHB}
C {devices/lab_pin.sym} 770 -420 0 1 {name=l285 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 770 -450 0 1 {name=l286 sig_type=std_logic lab=VMAX}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -450 0 0 {name=Mshift4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 -480 0 1 {name=l287 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 930 -450 0 0 {name=l288 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 970 -420 0 1 {name=l289 sig_type=std_logic lab=ENHB}
C {devices/lab_pin.sym} 970 -450 0 1 {name=l290 sig_type=std_logic lab=VMAX}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -200 0 0 {name=Mshift2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -230 0 1 {name=l291 sig_type=std_logic lab=ENH}
C {devices/lab_pin.sym} 730 -200 0 0 {name=l292 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 770 -170 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 -200 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 950 -200 0 0 {name=Mshift1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 -230 0 1 {name=l295 sig_type=std_logic lab=ENHB}
C {devices/lab_pin.sym} 930 -200 0 0 {name=l296 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 970 -170 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {1u pull-downs overpower
the 0.3u cross-coupled loads} 710 -150 0 0 0.18 0.18 {}
