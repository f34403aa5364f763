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
T {enable and NMOS bias} -60 40 0 0 0.3 0.3 {}
T {enable inverter, small} 110 170 0 0 0.2 0.2 {}
T {enable inverter, small} 110 290 0 0 0.2 0.2 {}
T {opens IBIAS in power-down,
short channel for low leakage} 450 170 0 0 0.2 0.2 {}
T {reference diode,
12 fingers share 5 uA} 260 390 0 0 0.2 0.2 {}
T {grounds nbias in power-down} 500 390 0 0 0.2 0.2 {}
T {one finger, about 0.6 uA
into the PMOS diode} 680 390 0 0 0.2 0.2 {}
T {two fingers, about 1.1 uA
for the ready detector} 840 390 0 0 0.2 0.2 {}
T {cuts IREADY in power-down} 975 150 0 0 0.2 0.2 {}
T {PMOS bias and reference} 960 -230 0 0 0.3 0.3 {}
T {header of every PMOS branch,
drops a few mV at 6 uA} 960 -120 0 0 0.2 0.2 {}
T {PMOS diode, 12 unit fingers,
about 50 nA each} 1340 -130 0 0 0.2 0.2 {}
T {parks pbias low in power-down,
so the diode recharges it fast} 1310 150 0 0 0.2 0.2 {}
T {ramp current, binary weighted} 1500 -230 0 0 0.3 0.3 {}
T {fixed part, 26 units, keeps
the code 0 step under 3.5%} 1560 -130 0 0 0.2 0.2 {}
T {TRIM0, 1 unit} 1780 -130 0 0 0.2 0.2 {}
T {the ramp stays under 0.3 V,
so one small NMOS passes it} 1780 110 0 0 0.2 0.2 {}
T {TRIM1, 2 units} 2000 -130 0 0 0.2 0.2 {}
T {as MS0} 2000 110 0 0 0.2 0.2 {}
T {TRIM2, 4 units} 2220 -130 0 0 0.2 0.2 {}
T {as MS0} 2220 110 0 0 0.2 0.2 {}
T {TRIM3, 8 units} 2440 -130 0 0 0.2 0.2 {}
T {as MS0} 2440 110 0 0 0.2 0.2 {}
T {TRIM4, 16 units} 2660 -130 0 0 0.2 0.2 {}
T {1 uA of TRIM4 drops under 10 mV} 2660 110 0 0 0.2 0.2 {}
T {trim switches, ramp capacitor and reset} 1720 400 0 0 0.3 0.3 {}
T {empties CRAMP in under 1 ns,
well inside the 4 ns pulse} 2720 390 0 0 0.2 0.2 {}
T {0.15 pF with the drawn wiring puts
code 15 near 20 MHz.
Bottom plate on VSS, so its
substrate capacitance is shorted} 2900 390 0 0 0.2 0.2 {}
T {comparator, PMOS input pair} 3220 -230 0 0 0.3 0.3 {}
T {tail, about 5 uA, so the drawn
nodes switch in a few ns} 3380 -130 0 0 0.2 0.2 {}
T {small gate limits kickback,
well on the tail for headroom} 2990 130 0 0 0.2 0.2 {}
T {matches MPA} 3510 190 0 0 0.2 0.2 {}
T {mirror load} 3200 390 0 0 0.2 0.2 {}
T {matches MNLA} 3420 390 0 0 0.2 0.2 {}
T {second stage load, 4 uA while
it lifts STAGE2 in reset} 3640 -130 0 0 0.2 0.2 {}
T {second stage, small gate
to keep STAGE1 fast} 3580 390 0 0 0.2 0.2 {}
T {holds STAGE2 low in power-down,
so RESET stays high and CLK low} 3760 390 0 0 0.2 0.2 {}
T {16 unit fingers into RREF} 4040 -130 0 0 0.2 0.2 {}
T {24 fF, absorbs part of the kick
and still settles within a period} 3960 390 0 0 0.2 0.2 {}
T {16 segments, about 230 kohm,
so VREF is near 0.2 V} 4220 250 0 0 0.2 0.2 {}
T {Schmitt trigger} 2800 580 0 0 0.3 0.3 {}
T {small input load on STAGE2} 2800 690 0 0 0.2 0.2 {}
T {as MSP1} 2900 790 0 0 0.2 0.2 {}
T {as MSN1} 2900 930 0 0 0.2 0.2 {}
T {small input load on STAGE2} 2800 1030 0 0 0.2 0.2 {}
T {feedback, sets the
upper threshold} 3200 680 0 0 0.2 0.2 {}
T {feedback, sets the
lower threshold} 3440 950 0 0 0.2 0.2 {}
T {reset and clock buffers} 3600 580 0 0 0.3 0.3 {}
T {light load on SQUARE} 3740 670 0 0 0.2 0.2 {}
T {light load on SQUARE} 3680 1110 0 0 0.2 0.2 {}
T {drives MRST and the CLK stage} 3940 670 0 0 0.2 0.2 {}
T {drives MRST and the CLK stage} 3880 1110 0 0 0.2 0.2 {}
T {sharp edges into 10 fF} 4140 670 0 0 0.2 0.2 {}
T {sharp edges into 10 fF} 4080 1110 0 0 0.2 0.2 {}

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

C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MENP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MENN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 180 0 1 {name=MCUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 1 {name=MND l=1u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=MNOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 300 0 0 {name=MNR l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 0 0 {name=MNRC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -110 0 0 {name=MPH l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MPOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPD l=1u w=6u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MPR l=1u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4200 190 0 0 {name=RREF w=0.5u l=28.2u model=rppd body=VSS spiceprefix=X b=15 m=1}
C {sg13g2_pr/cap_cmim.sym} 4080 190 0 0 {name=CREF model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MPF l=1u w=13u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 0 0 0 {name=MP0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=MP1 l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=MP2 l=1u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP3 l=1u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 0 0 0 {name=MP4 l=1u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 200 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 200 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 200 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2920 330 0 1 {name=CRAMP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 330 0 0 {name=MRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 0 0 0 {name=MPT l=0.5u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 170 0 0 {name=MPA l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 170 0 1 {name=MPB l=0.3u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 300 0 1 {name=MNLA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 300 0 0 {name=MNLB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPL l=0.5u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MNG l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 300 0 0 {name=MGOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 700 0 0 {name=MSP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=MSP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 780 0 0 {name=MSP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1040 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 940 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 960 0 0 {name=MSN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 760 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 880 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 760 0 0 {name=MB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 880 0 0 {name=MB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 760 0 0 {name=MB3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 880 0 0 {name=MB3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -60 240 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 80 240 2 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 320 100 0 0 {name=l4 lab=IBIAS}
C {devices/lab_pin.sym} 400 180 2 0 {name=l5 lab=EN}
C {devices/lab_pin.sym} 520 300 0 0 {name=l6 lab=enb}
C {devices/lab_wire.sym} 640 240 0 0 {name=l7 lab=nbias}
C {devices/lab_wire.sym} 880 230 3 0 {name=l8 lab=ready}
C {devices/lab_pin.sym} 840 160 0 0 {name=l9 lab=EN}
C {devices/lab_pin.sym} 940 100 2 0 {name=l10 lab=IREADY}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1180 -110 0 0 {name=l12 lab=enb}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l13 lab=enb}
C {devices/lab_wire.sym} 1760 80 3 0 {name=l14 lab=bit0}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l15 lab=TRIM0}
C {devices/lab_wire.sym} 1980 80 3 0 {name=l16 lab=bit1}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l17 lab=TRIM1}
C {devices/lab_wire.sym} 2200 80 3 0 {name=l18 lab=bit2}
C {devices/lab_pin.sym} 2160 200 0 0 {name=l19 lab=TRIM2}
C {devices/lab_wire.sym} 2420 80 3 0 {name=l20 lab=bit3}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l21 lab=TRIM3}
C {devices/lab_wire.sym} 2640 80 3 0 {name=l22 lab=bit4}
C {devices/lab_pin.sym} 2600 200 0 0 {name=l23 lab=TRIM4}
C {devices/lab_pin.sym} 2720 330 0 0 {name=l24 lab=reset}
C {devices/lab_wire.sym} 3100 280 0 0 {name=l25 lab=ramp}
C {devices/lab_wire.sym} 3330 100 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 3500 170 2 0 {name=l27 lab=vref}
C {devices/lab_wire.sym} 3400 300 0 0 {name=l28 lab=mirror}
C {devices/lab_wire.sym} 3560 230 0 0 {name=l29 lab=stage1}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 3880 230 2 0 {name=l31 lab=stage2}
C {devices/lab_wire.sym} 4160 120 0 0 {name=l32 lab=vref}
C {devices/lab_wire.sym} 1480 -60 0 0 {name=l33 lab=vdd_bias}
C {devices/lab_wire.sym} 1480 60 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 20 380 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2920 870 0 0 {name=l36 lab=stage2}
C {devices/lab_wire.sym} 3120 750 0 0 {name=l37 lab=schmitt_p}
C {devices/lab_wire.sym} 3120 870 0 0 {name=l38 lab=square}
C {devices/lab_wire.sym} 3160 990 0 0 {name=l39 lab=schmitt_n}
C {devices/lab_wire.sym} 3860 820 0 0 {name=l40 lab=square_b}
C {devices/lab_wire.sym} 4060 820 0 0 {name=l41 lab=reset}
C {devices/lab_pin.sym} 4180 820 2 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 3640 820 0 0 {name=l43 lab=square}
C {devices/lab_pin.sym} 3020 640 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 3020 1100 0 0 {name=l45 lab=VSS}
N 20 150 20 120 {lab=VDD}
N 20 180 30 180 {lab=VDD}
N 30 180 30 120 {lab=VDD}
N 30 120 20 120 {lab=VDD}
N 20 330 20 380 {lab=VSS}
N 20 300 30 300 {lab=VSS}
N 30 300 30 380 {lab=VSS}
N -20 180 -20 300 {lab=EN}
N -60 240 -20 240 {lab=EN}
N 20 210 20 270 {lab=enb}
N 20 240 80 240 {lab=enb}
N 360 150 360 100 {lab=IBIAS}
N 360 100 320 100 {lab=IBIAS}
N 360 180 350 180 {lab=VSS}
N 350 180 350 380 {lab=VSS}
N 360 300 350 300 {lab=VSS}
N 360 210 360 270 {lab=nbias}
N 400 300 400 240 {lab=nbias}
N 400 240 360 240 {lab=nbias}
N 360 330 360 380 {lab=VSS}
N 560 270 560 240 {lab=nbias}
N 560 330 560 380 {lab=VSS}
N 560 300 570 300 {lab=VSS}
N 570 300 570 380 {lab=VSS}
N 680 300 680 240 {lab=nbias}
N 720 270 720 60 {lab=pbias}
N 720 330 720 380 {lab=VSS}
N 720 300 730 300 {lab=VSS}
N 730 300 730 380 {lab=VSS}
N 840 300 840 240 {lab=nbias}
N 880 330 880 380 {lab=VSS}
N 880 300 890 300 {lab=VSS}
N 400 240 840 240 {lab=nbias}
N 880 190 880 270 {lab=ready}
N 880 160 890 160 {lab=VSS}
N 890 160 890 380 {lab=VSS}
N 880 130 880 100 {lab=IREADY}
N 880 100 940 100 {lab=IREADY}
N 1220 -140 1220 -160 {lab=VDD}
N 1220 -80 1220 -60 {lab=vdd_bias}
N 1220 -110 1230 -110 {lab=VDD}
N 1230 -110 1230 -160 {lab=VDD}
N 1320 -30 1320 -60 {lab=vdd_bias}
N 1320 0 1330 0 {lab=VDD}
N 1330 0 1330 -160 {lab=VDD}
N 1280 0 1280 60 {lab=pbias}
N 1320 30 1320 60 {lab=pbias}
N 1220 130 1220 60 {lab=pbias}
N 1220 190 1220 380 {lab=VSS}
N 1220 160 1230 160 {lab=VSS}
N 1230 160 1230 380 {lab=VSS}
N 1540 -30 1540 -60 {lab=vdd_bias}
N 1540 0 1550 0 {lab=VDD}
N 1550 0 1550 -160 {lab=VDD}
N 1500 0 1500 60 {lab=pbias}
N 1540 30 1540 280 {lab=ramp}
N 1760 -30 1760 -60 {lab=vdd_bias}
N 1760 0 1770 0 {lab=VDD}
N 1770 0 1770 -160 {lab=VDD}
N 1720 0 1720 60 {lab=pbias}
N 1760 30 1760 170 {lab=bit0}
N 1760 230 1760 280 {lab=ramp}
N 1760 200 1770 200 {lab=VSS}
N 1770 200 1770 380 {lab=VSS}
N 1980 -30 1980 -60 {lab=vdd_bias}
N 1980 0 1990 0 {lab=VDD}
N 1990 0 1990 -160 {lab=VDD}
N 1940 0 1940 60 {lab=pbias}
N 1980 30 1980 170 {lab=bit1}
N 1980 230 1980 280 {lab=ramp}
N 1980 200 1990 200 {lab=VSS}
N 1990 200 1990 380 {lab=VSS}
N 2200 -30 2200 -60 {lab=vdd_bias}
N 2200 0 2210 0 {lab=VDD}
N 2210 0 2210 -160 {lab=VDD}
N 2160 0 2160 60 {lab=pbias}
N 2200 30 2200 170 {lab=bit2}
N 2200 230 2200 280 {lab=ramp}
N 2200 200 2210 200 {lab=VSS}
N 2210 200 2210 380 {lab=VSS}
N 2420 -30 2420 -60 {lab=vdd_bias}
N 2420 0 2430 0 {lab=VDD}
N 2430 0 2430 -160 {lab=VDD}
N 2380 0 2380 60 {lab=pbias}
N 2420 30 2420 170 {lab=bit3}
N 2420 230 2420 280 {lab=ramp}
N 2420 200 2430 200 {lab=VSS}
N 2430 200 2430 380 {lab=VSS}
N 2640 -30 2640 -60 {lab=vdd_bias}
N 2640 0 2650 0 {lab=VDD}
N 2650 0 2650 -160 {lab=VDD}
N 2600 0 2600 60 {lab=pbias}
N 2640 30 2640 170 {lab=bit4}
N 2640 230 2640 280 {lab=ramp}
N 2640 200 2650 200 {lab=VSS}
N 2650 200 2650 380 {lab=VSS}
N 2760 300 2760 280 {lab=ramp}
N 2760 360 2760 380 {lab=VSS}
N 2760 330 2770 330 {lab=VSS}
N 2770 330 2770 380 {lab=VSS}
N 2920 300 2920 280 {lab=ramp}
N 2920 360 2920 380 {lab=VSS}
N 1540 280 3160 280 {lab=ramp}
N 3360 -30 3360 -60 {lab=vdd_bias}
N 3360 0 3370 0 {lab=VDD}
N 3370 0 3370 -160 {lab=VDD}
N 3320 0 3320 60 {lab=pbias}
N 3360 30 3360 100 {lab=tail}
N 3260 100 3460 100 {lab=tail}
N 3260 140 3260 100 {lab=tail}
N 3460 140 3460 100 {lab=tail}
N 3260 170 3270 170 {lab=tail}
N 3270 170 3270 100 {lab=tail}
N 3460 170 3450 170 {lab=tail}
N 3450 170 3450 100 {lab=tail}
N 3160 280 3160 170 {lab=ramp}
N 3160 170 3220 170 {lab=ramp}
N 3260 200 3260 270 {lab=mirror}
N 3300 300 3300 240 {lab=mirror}
N 3300 240 3260 240 {lab=mirror}
N 3300 300 3420 300 {lab=mirror}
N 3260 330 3260 380 {lab=VSS}
N 3460 330 3460 380 {lab=VSS}
N 3260 300 3250 300 {lab=VSS}
N 3250 300 3250 380 {lab=VSS}
N 3460 300 3470 300 {lab=VSS}
N 3470 300 3470 380 {lab=VSS}
N 3460 200 3460 270 {lab=stage1}
N 3620 -30 3620 -60 {lab=vdd_bias}
N 3620 0 3630 0 {lab=VDD}
N 3630 0 3630 -160 {lab=VDD}
N 3580 0 3580 60 {lab=pbias}
N 3620 30 3620 270 {lab=stage2}
N 3460 230 3580 230 {lab=stage1}
N 3580 230 3580 300 {lab=stage1}
N 3620 330 3620 380 {lab=VSS}
N 3620 300 3630 300 {lab=VSS}
N 3630 300 3630 380 {lab=VSS}
N 3820 330 3820 380 {lab=VSS}
N 3820 300 3830 300 {lab=VSS}
N 3830 300 3830 380 {lab=VSS}
N 3620 230 3820 230 {lab=stage2}
N 3820 270 3820 230 {lab=stage2}
N 3820 230 3880 230 {lab=stage2}
N 4020 -30 4020 -60 {lab=vdd_bias}
N 4020 0 4030 0 {lab=VDD}
N 4030 0 4030 -160 {lab=VDD}
N 3980 0 3980 60 {lab=pbias}
N 4020 30 4020 120 {lab=vref}
N 4020 120 4200 120 {lab=vref}
N 4200 120 4200 160 {lab=vref}
N 4080 160 4080 120 {lab=vref}
N 4080 220 4080 380 {lab=VSS}
N 4200 220 4200 380 {lab=VSS}
N 1220 -160 4030 -160 {lab=VDD}
N 1220 -60 4020 -60 {lab=vdd_bias}
N 720 60 3980 60 {lab=pbias}
N 20 380 4200 380 {lab=VSS}
N 3020 670 3020 640 {lab=VDD}
N 3020 700 3030 700 {lab=VDD}
N 3030 700 3030 640 {lab=VDD}
N 3020 800 3030 800 {lab=VDD}
N 3030 800 3030 700 {lab=VDD}
N 3020 1070 3020 1100 {lab=VSS}
N 3020 1040 3030 1040 {lab=VSS}
N 3030 1040 3030 1100 {lab=VSS}
N 3020 940 3030 940 {lab=VSS}
N 3030 940 3030 1040 {lab=VSS}
N 2980 700 2980 1040 {lab=stage2}
N 2920 870 2980 870 {lab=stage2}
N 3020 730 3020 770 {lab=schmitt_p}
N 3020 830 3020 910 {lab=square}
N 3020 970 3020 1010 {lab=schmitt_n}
N 3020 750 3180 750 {lab=schmitt_p}
N 3180 810 3180 1100 {lab=VSS}
N 3180 780 3190 780 {lab=VDD}
N 3190 780 3190 640 {lab=VDD}
N 3020 870 3140 870 {lab=square}
N 3140 870 3140 780 {lab=square}
N 3140 870 3300 870 {lab=square}
N 3300 870 3300 960 {lab=square}
N 3020 990 3340 990 {lab=schmitt_n}
N 3340 930 3340 640 {lab=VDD}
N 3340 960 3350 960 {lab=VSS}
N 3350 960 3350 1100 {lab=VSS}
N 3720 730 3720 640 {lab=VDD}
N 3720 760 3730 760 {lab=VDD}
N 3730 760 3730 640 {lab=VDD}
N 3720 910 3720 1100 {lab=VSS}
N 3720 880 3730 880 {lab=VSS}
N 3730 880 3730 1100 {lab=VSS}
N 3680 760 3680 880 {lab=square}
N 3720 790 3720 850 {lab=square_b}
N 3720 820 3880 820 {lab=square_b}
N 3920 730 3920 640 {lab=VDD}
N 3920 760 3930 760 {lab=VDD}
N 3930 760 3930 640 {lab=VDD}
N 3920 910 3920 1100 {lab=VSS}
N 3920 880 3930 880 {lab=VSS}
N 3930 880 3930 1100 {lab=VSS}
N 3880 760 3880 880 {lab=square_b}
N 3920 790 3920 850 {lab=reset}
N 3920 820 4080 820 {lab=reset}
N 4120 730 4120 640 {lab=VDD}
N 4120 760 4130 760 {lab=VDD}
N 4130 760 4130 640 {lab=VDD}
N 4120 910 4120 1100 {lab=VSS}
N 4120 880 4130 880 {lab=VSS}
N 4130 880 4130 1100 {lab=VSS}
N 4080 760 4080 880 {lab=reset}
N 4120 790 4120 850 {lab=CLK}
N 4120 820 4180 820 {lab=CLK}
N 3640 820 3680 820 {lab=square}
N 3020 640 4130 640 {lab=VDD}
N 3020 1100 4130 1100 {lab=VSS}
C {devices/title.sym} -160 1200 0 0 {name=l99 author="fringepump"}
