v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oscillator.sch: trimmed 20 MHz relaxation oscillator} -300 -420 0 0 0.5 0.5 {}
T {A mirror of IBIAS charges CRAMP until it reaches VREF, the same mirror in RREF. The comparator and Schmitt trigger
then pulse RESET, which empties CRAMP, so the period is set by the code, RREF and CRAMP alone. CLK is the inverse of RESET.
EN low opens IBIAS, parks both bias lines, cuts the PMOS header and holds STAGE2 low, so CLK stays low and nothing is drawn.
The PMOS mirror uses one unit finger (w 0.5 um, l 1 um) everywhere the frequency depends on a current ratio.} -300 -370 0 0 0.3 0.3 {}

C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 100 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 140 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=TRIM0}
C {devices/ipin.sym} -300 240 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -300 280 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -300 320 0 0 {name=p8 lab=TRIM3}
C {devices/ipin.sym} -300 360 0 0 {name=p9 lab=TRIM4}
C {devices/opin.sym} -260 440 0 0 {name=p10 lab=CLK}
C {devices/iopin.sym} -300 480 0 0 {name=p11 lab=IREADY}

T {enable and NMOS bias} -20 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 2 0 {name=l4 lab=enb}
T {enable inverter, small} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 0 0 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 270 -30 2 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 270 0 2 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 270 30 2 0 {name=l8 lab=VSS}
T {enable inverter, small} 230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MCUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 520 -30 2 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 520 0 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 30 2 0 {name=l12 lab=nbias}
T {opens IBIAS in power-down,
short channel for low leakage} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MND l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 0 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 770 -30 2 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 770 0 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 770 30 2 0 {name=l16 lab=VSS}
T {reference diode,
12 fingers share 5 uA} 730 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l20 lab=VSS}
T {grounds nbias in power-down} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=MNP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 1270 -30 2 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 1270 0 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1270 30 2 0 {name=l24 lab=VSS}
T {one finger, about 0.6 uA
into the PMOS diode} 1230 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNR l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 1520 -30 2 0 {name=l26 lab=ready}
C {devices/lab_pin.sym} 1520 0 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1520 30 2 0 {name=l28 lab=VSS}
T {two fingers, about 1.1 uA
for the ready detector} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MNRC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l29 lab=EN}
C {devices/lab_pin.sym} 1770 -30 2 0 {name=l30 lab=IREADY}
C {devices/lab_pin.sym} 1770 0 2 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1770 30 2 0 {name=l32 lab=ready}
T {cuts IREADY in power-down} 1730 45 0 0 0.2 0.2 {}

T {PMOS bias and reference} -20 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPH l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 20 270 2 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 20 300 2 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 330 2 0 {name=l36 lab=vdd_bias}
T {header of every PMOS branch,
drops a few mV at 6 uA} -20 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 300 0 0 {name=MPOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 300 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 270 270 2 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 270 300 2 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 270 330 2 0 {name=l40 lab=VSS}
T {parks pbias low in power-down,
so the diode recharges it fast} 230 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPD l=1u w=6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 300 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 520 270 2 0 {name=l42 lab=vdd_bias}
C {devices/lab_pin.sym} 520 300 2 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 520 330 2 0 {name=l44 lab=pbias}
T {PMOS diode, 12 unit fingers,
about 50 nA each} 480 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MPR l=1u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 730 300 0 0 {name=l45 lab=pbias}
C {devices/lab_pin.sym} 770 270 2 0 {name=l46 lab=vdd_bias}
C {devices/lab_pin.sym} 770 300 2 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 770 330 2 0 {name=l48 lab=vref}
T {16 unit fingers into RREF} 730 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RREF w=0.5u l=28.2u model=rppd body=VSS spiceprefix=X b=15 m=1}
C {devices/lab_pin.sym} 1000 270 2 0 {name=l49 lab=vref}
C {devices/lab_pin.sym} 1000 330 2 0 {name=l50 lab=VSS}
T {16 segments, about 230 kohm,
so VREF is near 0.2 V} 980 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 300 0 0 {name=CREF model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 270 2 0 {name=l51 lab=vref}
C {devices/lab_pin.sym} 1250 330 2 0 {name=l52 lab=VSS}
T {24 fF, absorbs part of the kick
and still settles within a period} 1230 345 0 0 0.2 0.2 {}

T {ramp current, binary weighted} -20 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPF l=1u w=13u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 20 570 2 0 {name=l54 lab=vdd_bias}
C {devices/lab_pin.sym} 20 600 2 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 20 630 2 0 {name=l56 lab=ramp}
T {fixed part, 26 units, keeps
the code 0 step under 3.5%} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 600 0 0 {name=MP0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 230 600 0 0 {name=l57 lab=pbias}
C {devices/lab_pin.sym} 270 570 2 0 {name=l58 lab=vdd_bias}
C {devices/lab_pin.sym} 270 600 2 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 270 630 2 0 {name=l60 lab=bit0}
T {TRIM0, 1 unit} 230 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP1 l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l61 lab=pbias}
C {devices/lab_pin.sym} 520 570 2 0 {name=l62 lab=vdd_bias}
C {devices/lab_pin.sym} 520 600 2 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 520 630 2 0 {name=l64 lab=bit1}
T {TRIM1, 2 units} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MP2 l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 730 600 0 0 {name=l65 lab=pbias}
C {devices/lab_pin.sym} 770 570 2 0 {name=l66 lab=vdd_bias}
C {devices/lab_pin.sym} 770 600 2 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 770 630 2 0 {name=l68 lab=bit2}
T {TRIM2, 4 units} 730 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP3 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 600 0 0 {name=l69 lab=pbias}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l70 lab=vdd_bias}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l72 lab=bit3}
T {TRIM3, 8 units} 980 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 600 0 0 {name=MP4 l=1u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l73 lab=pbias}
C {devices/lab_pin.sym} 1270 570 2 0 {name=l74 lab=vdd_bias}
C {devices/lab_pin.sym} 1270 600 2 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1270 630 2 0 {name=l76 lab=bit4}
T {TRIM4, 16 units} 1230 645 0 0 0.2 0.2 {}

T {trim switches, ramp capacitor and reset} -20 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 900 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 900 0 0 {name=l77 lab=TRIM0}
C {devices/lab_pin.sym} 270 870 2 0 {name=l78 lab=bit0}
C {devices/lab_pin.sym} 270 900 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 270 930 2 0 {name=l80 lab=ramp}
T {the ramp stays under 0.3 V,
so one small NMOS passes it} 230 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 900 0 0 {name=l81 lab=TRIM1}
C {devices/lab_pin.sym} 520 870 2 0 {name=l82 lab=bit1}
C {devices/lab_pin.sym} 520 900 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 520 930 2 0 {name=l84 lab=ramp}
T {as MS0} 480 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 900 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 900 0 0 {name=l85 lab=TRIM2}
C {devices/lab_pin.sym} 770 870 2 0 {name=l86 lab=bit2}
C {devices/lab_pin.sym} 770 900 2 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 770 930 2 0 {name=l88 lab=ramp}
T {as MS0} 730 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l89 lab=TRIM3}
C {devices/lab_pin.sym} 1020 870 2 0 {name=l90 lab=bit3}
C {devices/lab_pin.sym} 1020 900 2 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1020 930 2 0 {name=l92 lab=ramp}
T {as MS0} 980 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 900 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l93 lab=TRIM4}
C {devices/lab_pin.sym} 1270 870 2 0 {name=l94 lab=bit4}
C {devices/lab_pin.sym} 1270 900 2 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1270 930 2 0 {name=l96 lab=ramp}
T {1 uA of TRIM4 drops under 10 mV} 1230 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=CRAMP model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 2 0 {name=l97 lab=ramp}
C {devices/lab_pin.sym} 1500 930 2 0 {name=l98 lab=VSS}
T {0.38 pF puts code 16 near 20 MHz.
Bottom plate on VSS, so its
substrate capacitance is shorted} 1480 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 900 0 0 {name=MRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 900 0 0 {name=l99 lab=reset}
C {devices/lab_pin.sym} 1770 870 2 0 {name=l100 lab=ramp}
C {devices/lab_pin.sym} 1770 900 2 0 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1770 930 2 0 {name=l102 lab=VSS}
T {empties CRAMP in under 1 ns,
well inside the 4 ns pulse} 1730 945 0 0 0.2 0.2 {}

T {comparator, PMOS input pair} -20 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPT l=0.5u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l103 lab=pbias}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l104 lab=vdd_bias}
C {devices/lab_pin.sym} 20 1200 2 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l106 lab=tail}
T {tail, about 2 uA for a
delay of a few ns} -20 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1200 0 0 {name=MPA l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l107 lab=ramp}
C {devices/lab_pin.sym} 270 1170 2 0 {name=l108 lab=tail}
C {devices/lab_pin.sym} 270 1200 2 0 {name=l109 lab=tail}
C {devices/lab_pin.sym} 270 1230 2 0 {name=l110 lab=mirror}
T {small gate limits kickback,
well on the tail for headroom} 230 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPB l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l111 lab=vref}
C {devices/lab_pin.sym} 520 1170 2 0 {name=l112 lab=tail}
C {devices/lab_pin.sym} 520 1200 2 0 {name=l113 lab=tail}
C {devices/lab_pin.sym} 520 1230 2 0 {name=l114 lab=stage1}
T {matches MPA} 480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=MNLA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l115 lab=mirror}
C {devices/lab_pin.sym} 770 1170 2 0 {name=l116 lab=mirror}
C {devices/lab_pin.sym} 770 1200 2 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 770 1230 2 0 {name=l118 lab=VSS}
T {mirror load} 730 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNLB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l119 lab=mirror}
C {devices/lab_pin.sym} 1020 1170 2 0 {name=l120 lab=stage1}
C {devices/lab_pin.sym} 1020 1200 2 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1020 1230 2 0 {name=l122 lab=VSS}
T {matches MNLA} 980 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1200 0 0 {name=MPL l=0.5u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l123 lab=pbias}
C {devices/lab_pin.sym} 1270 1170 2 0 {name=l124 lab=vdd_bias}
C {devices/lab_pin.sym} 1270 1200 2 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 1270 1230 2 0 {name=l126 lab=stage2}
T {second stage load, 2 uA while
it lifts STAGE2 in reset} 1230 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNG l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l127 lab=stage1}
C {devices/lab_pin.sym} 1520 1170 2 0 {name=l128 lab=stage2}
C {devices/lab_pin.sym} 1520 1200 2 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1520 1230 2 0 {name=l130 lab=VSS}
T {second stage, small gate
to keep STAGE1 fast} 1480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1200 0 0 {name=MGOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l131 lab=enb}
C {devices/lab_pin.sym} 1770 1170 2 0 {name=l132 lab=stage2}
C {devices/lab_pin.sym} 1770 1200 2 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1770 1230 2 0 {name=l134 lab=VSS}
T {holds STAGE2 low in power-down,
so RESET stays high and CLK low} 1730 1245 0 0 0.2 0.2 {}

T {Schmitt trigger} -20 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MSP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l135 lab=stage2}
C {devices/lab_pin.sym} 20 1470 2 0 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 20 1500 2 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 20 1530 2 0 {name=l138 lab=schmitt_p}
T {small input load on STAGE2} -20 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1500 0 0 {name=MSP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l139 lab=stage2}
C {devices/lab_pin.sym} 270 1470 2 0 {name=l140 lab=schmitt_p}
C {devices/lab_pin.sym} 270 1500 2 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 270 1530 2 0 {name=l142 lab=square}
T {as MSP1} 230 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MSP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l143 lab=square}
C {devices/lab_pin.sym} 520 1470 2 0 {name=l144 lab=schmitt_p}
C {devices/lab_pin.sym} 520 1500 2 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 520 1530 2 0 {name=l146 lab=VSS}
T {feedback, sets the
upper threshold} 480 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=MSN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l147 lab=stage2}
C {devices/lab_pin.sym} 770 1470 2 0 {name=l148 lab=schmitt_n}
C {devices/lab_pin.sym} 770 1500 2 0 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 770 1530 2 0 {name=l150 lab=VSS}
T {small input load on STAGE2} 730 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MSN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l151 lab=stage2}
C {devices/lab_pin.sym} 1020 1470 2 0 {name=l152 lab=square}
C {devices/lab_pin.sym} 1020 1500 2 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1020 1530 2 0 {name=l154 lab=schmitt_n}
T {as MSN1} 980 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1500 0 0 {name=MSN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 1500 0 0 {name=l155 lab=square}
C {devices/lab_pin.sym} 1270 1470 2 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 1270 1500 2 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 1270 1530 2 0 {name=l158 lab=schmitt_n}
T {feedback, sets the
lower threshold} 1230 1545 0 0 0.2 0.2 {}

T {reset and clock buffers} -20 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l159 lab=square}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 20 1800 2 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l162 lab=square_b}
T {light load on SQUARE} -20 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1800 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 230 1800 0 0 {name=l163 lab=square}
C {devices/lab_pin.sym} 270 1770 2 0 {name=l164 lab=square_b}
C {devices/lab_pin.sym} 270 1800 2 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 270 1830 2 0 {name=l166 lab=VSS}
T {light load on SQUARE} 230 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l167 lab=square_b}
C {devices/lab_pin.sym} 520 1770 2 0 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 520 1800 2 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 520 1830 2 0 {name=l170 lab=reset}
T {drives MRST and the CLK stage} 480 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1800 0 0 {name=MB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 1800 0 0 {name=l171 lab=square_b}
C {devices/lab_pin.sym} 770 1770 2 0 {name=l172 lab=reset}
C {devices/lab_pin.sym} 770 1800 2 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 770 1830 2 0 {name=l174 lab=VSS}
T {drives MRST and the CLK stage} 730 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l175 lab=reset}
C {devices/lab_pin.sym} 1020 1770 2 0 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 1020 1800 2 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 1020 1830 2 0 {name=l178 lab=CLK}
T {sharp edges into 10 fF} 980 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1800 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1230 1800 0 0 {name=l179 lab=reset}
C {devices/lab_pin.sym} 1270 1770 2 0 {name=l180 lab=CLK}
C {devices/lab_pin.sym} 1270 1800 2 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1270 1830 2 0 {name=l182 lab=VSS}
T {sharp edges into 10 fF} 1230 1845 0 0 0.2 0.2 {}

T {estimated wire loads} -20 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2070 2 0 {name=l183 lab=pbias}
C {devices/lab_pin.sym} 0 2130 2 0 {name=l184 lab=VSS}
T {pbias spans the mirror bank} -20 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2100 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 2070 2 0 {name=l185 lab=nbias}
C {devices/lab_pin.sym} 200 2130 2 0 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 2070 2 0 {name=l187 lab=ramp}
C {devices/lab_pin.sym} 400 2130 2 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2100 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 2070 2 0 {name=l189 lab=vref}
C {devices/lab_pin.sym} 600 2130 2 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 2070 2 0 {name=l191 lab=stage1}
C {devices/lab_pin.sym} 800 2130 2 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2100 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2070 2 0 {name=l193 lab=stage2}
C {devices/lab_pin.sym} 1000 2130 2 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 2 0 {name=l195 lab=square}
C {devices/lab_pin.sym} 1200 2130 2 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2100 0 0 {name=CW8 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1400 2070 2 0 {name=l197 lab=schmitt_p}
C {devices/lab_pin.sym} 1400 2130 2 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CW9 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2070 2 0 {name=l199 lab=schmitt_n}
C {devices/lab_pin.sym} 1600 2130 2 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 2100 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 2070 2 0 {name=l201 lab=square_b}
C {devices/lab_pin.sym} 1800 2130 2 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 2070 2 0 {name=l203 lab=reset}
C {devices/lab_pin.sym} 2000 2130 2 0 {name=l204 lab=VSS}
