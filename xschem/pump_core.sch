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
T {transfer switches with dynamic n-well bias} -640 -1470 0 0 0.4 0.4 {}
T {160u gives 270 ohm at slow_cold, and
its 0.21 pF gate sets the booster loss} -860 -1350 0 0 0.18 0.18 {}
T {4u each, so the n-well follows
the higher terminal within a
plate edge} -160 -1380 0 0 0.18 0.18 {}
T {same sizes as plate 1} 60 -1380 0 0 0.18 0.18 {}
T {flying capacitors} -1280 -1240 0 0 0.4 0.4 {}
T {nine 75 x 75 um units each (MIM.g), 76 pF per plate} -1280 -1210 0 0 0.18 0.18 {}
T {charge switches in isolated p-wells} -600 -900 0 0 0.4 0.4 {}
T {48u gives 226 ohm at slow_cold, and
the window spans six time constants} -600 -870 0 0 0.18 0.18 {}
T {4u each, so the p-well follows
the lower terminal within a
plate edge} -160 -1140 0 0 0.18 0.18 {}
T {isolated p-well, tied to the
lower terminal; its box and
junctions are in pump_wells} -160 -1080 0 0 0.18 0.18 {}
T {same sizes as plate 1} 60 -1140 0 0 0.18 0.18 {}
T {plate drivers} -1760 -1200 0 0 0.4 0.4 {}
T {The predrivers sit on VDD, so the output stages hold the
bottom plates at VSS while the header is open.} -1760 -1170 0 0 0.18 0.18 {}
T {predriver, 6u/2u, turns the
80 um stage in 0.2 ns} -1720 -800 0 0 0.18 0.18 {}
T {60u gives 44 ohm at slow_cold, and more
width costs predriver current for no gain.
20u gives 36 ohm in the charge path.} -1520 -800 0 0 0.18 0.18 {}
T {same sizes as plate 1} 1420 -800 0 0 0.18 0.18 {}
T {NMOS booster, GN2 high in S1 and GN1 high in S2} -860 -760 0 0 0.4 0.4 {}
T {While EN is low the helpers ground PRE1 and PRE2, so the
booster nodes charge to VDD. While EN is high each PRE node
follows its own booster node, so the precharge PMOS never
conducts back into VDD.} -860 -730 0 0 0.18 0.18 {}
T {17 x 17 um, 0.43 pF, six
times the charge-switch gate} -860 -410 0 0 0.18 0.18 {}
T {clamps, 1u, replace
leakage only} -200 -410 0 0 0.18 0.18 {}
T {Precharge, 1u, reaches VDD within the supply ramp.
Helpers, 0.5u, load only the PRE gate.} -660 -290 0 0 0.18 0.18 {}
T {PMOS booster, GP1 low in S1 and GP2 low in S2} -640 -180 0 0 0.4 0.4 {}
T {29 x 29 um, 1.26 pF, six
times the transfer-switch gate} -640 250 0 0 0.18 0.18 {}
T {clamps, 1u, replace
leakage only} -50 130 0 0 0.18 0.18 {}
T {precharge, 1u, holds the
switches off in power-down} -360 130 0 0 0.18 0.18 {}
T {level shifter, ENH = VMAX while EN is high} 1180 -220 0 0 0.4 0.4 {}
T {4u pull-downs flip the 0.3u cross-coupled
loads at VMAX 2.7 V, VDD 1.08 V, ss, -40 C} 1280 220 0 0 0.18 0.18 {}
T {VMAX = max(VDD, VOUT)} 1180 -680 0 0 0.4 0.4 {}
T {2u each, since VMAX feeds only wells,
clamps and the level shifter} 1180 -370 0 0 0.18 0.18 {}
T {26 x 26 um, 1 pF, holds VMAX
through the gaps} 1600 -280 0 0 0.18 0.18 {}
T {switch-window drivers} -1840 -690 0 0 0.4 0.4 {}
T {These sit on VDD, not behind the header, so the PMOS booster
plates rest at VDD in power-down and no booster node is kicked
above VMAX when EN rises.} -1840 -660 0 0 0.18 0.18 {}
T {1u/0.5u for a light input load, 2u/1u for the NMOS
booster plate, 4u/1.5u for the PMOS booster plate} -1800 -310 0 0 0.18 0.18 {}
T {same sizes as S1} -1800 20 0 0 0.18 0.18 {}
T {enable and driver rail} -1800 90 0 0 0.4 0.4 {}
T {EN inverter, 3u/1u, turns the
1 pF header gate in under 1 ns} -1760 480 0 0 0.18 0.18 {}
T {header, 800u for 36 ohm at slow_cold,
with a static gate that costs only
area and leakage} -1460 360 0 0 0.18 0.18 {}
T {ports} -2140 -1450 0 0 0.4 0.4 {}
N -520 -1360 -520 -1400 {lab=VOUT}
N -520 -1300 -520 -1160 {lab=TOP1}
N -520 -1330 -510 -1330 {lab=NWELL1}
N -510 -1330 -510 -1280 {lab=NWELL1}
N -510 -1280 -350 -1280 {lab=NWELL1}
N -350 -1280 -330 -1280 {lab=NWELL1}
N -330 -1280 -320 -1280 {lab=NWELL1}
N -560 -1330 -580 -1330 {lab=GP1}
N -320 -1360 -320 -1400 {lab=VOUT}
N -320 -1300 -320 -1280 {lab=NWELL1}
N -320 -1330 -330 -1330 {lab=NWELL1}
N -330 -1330 -330 -1280 {lab=NWELL1}
N -280 -1330 -240 -1330 {lab=TOP1}
N -240 -1330 -240 -1160 {lab=TOP1}
N -320 -1260 -320 -1280 {lab=NWELL1}
N -320 -1200 -320 -1160 {lab=TOP1}
N -320 -1230 -330 -1230 {lab=NWELL1}
N -330 -1230 -330 -1280 {lab=NWELL1}
N -280 -1230 -200 -1230 {lab=VOUT}
N -200 -1230 -200 -1400 {lab=VOUT}
N -520 -1120 -520 -1160 {lab=TOP1}
N -520 -1060 -520 -920 {lab=VDD}
N -520 -1090 -510 -1090 {lab=PWELL1}
N -510 -1090 -510 -1040 {lab=PWELL1}
N -510 -1040 -350 -1040 {lab=PWELL1}
N -350 -1040 -330 -1040 {lab=PWELL1}
N -330 -1040 -320 -1040 {lab=PWELL1}
N -560 -1090 -580 -1090 {lab=GN1}
N -320 -1120 -320 -1160 {lab=TOP1}
N -320 -1060 -320 -1040 {lab=PWELL1}
N -320 -1090 -330 -1090 {lab=PWELL1}
N -330 -1090 -330 -1040 {lab=PWELL1}
N -280 -1090 -220 -1090 {lab=VDD}
N -220 -1090 -220 -920 {lab=VDD}
N -320 -1020 -320 -1040 {lab=PWELL1}
N -320 -960 -320 -920 {lab=VDD}
N -320 -990 -330 -990 {lab=PWELL1}
N -330 -990 -330 -1040 {lab=PWELL1}
N -280 -990 -180 -990 {lab=TOP1}
N -180 -990 -180 -1160 {lab=TOP1}
N -560 -920 -520 -920 {lab=VDD}
N -520 -920 -320 -920 {lab=VDD}
N -320 -920 -220 -920 {lab=VDD}
N -1180 -1160 -980 -1160 {lab=TOP1}
N -980 -1160 -780 -1160 {lab=TOP1}
N -780 -1160 -660 -1160 {lab=TOP1}
N -1280 -1100 -1180 -1100 {lab=BOTTOM1}
N -1180 -1100 -980 -1100 {lab=BOTTOM1}
N -980 -1100 -780 -1100 {lab=BOTTOM1}
N -1180 -1020 -980 -1020 {lab=TOP1}
N -980 -1020 -780 -1020 {lab=TOP1}
N -780 -1020 -660 -1020 {lab=TOP1}
N -1280 -960 -1180 -960 {lab=BOTTOM1}
N -1180 -960 -980 -960 {lab=BOTTOM1}
N -980 -960 -780 -960 {lab=BOTTOM1}
N -1180 -880 -980 -880 {lab=TOP1}
N -980 -880 -780 -880 {lab=TOP1}
N -780 -880 -660 -880 {lab=TOP1}
N -1280 -820 -1180 -820 {lab=BOTTOM1}
N -1180 -820 -980 -820 {lab=BOTTOM1}
N -980 -820 -780 -820 {lab=BOTTOM1}
N -660 -1160 -600 -1160 {lab=TOP1}
N -600 -1160 -520 -1160 {lab=TOP1}
N -520 -1160 -320 -1160 {lab=TOP1}
N -320 -1160 -240 -1160 {lab=TOP1}
N -240 -1160 -180 -1160 {lab=TOP1}
N -660 -1160 -660 -1020 {lab=TOP1}
N -660 -1020 -660 -880 {lab=TOP1}
N -1280 -1100 -1280 -960 {lab=BOTTOM1}
N -1280 -960 -1280 -820 {lab=BOTTOM1}
N -1440 -1050 -1440 -1080 {lab=VRAIL}
N -1440 -1020 -1430 -1020 {lab=VRAIL}
N -1430 -1020 -1430 -1080 {lab=VRAIL}
N -1440 -990 -1440 -960 {lab=BOTTOM1}
N -1440 -960 -1440 -930 {lab=BOTTOM1}
N -1440 -870 -1440 -840 {lab=VSS}
N -1440 -900 -1430 -900 {lab=VSS}
N -1430 -900 -1430 -840 {lab=VSS}
N -1480 -1020 -1520 -1020 {lab=P1B}
N -1520 -1020 -1520 -960 {lab=P1B}
N -1520 -960 -1520 -900 {lab=P1B}
N -1520 -900 -1480 -900 {lab=P1B}
N -1640 -1050 -1640 -1080 {lab=VDD}
N -1640 -1020 -1630 -1020 {lab=VDD}
N -1630 -1020 -1630 -1080 {lab=VDD}
N -1640 -990 -1640 -960 {lab=P1B}
N -1640 -960 -1640 -930 {lab=P1B}
N -1640 -870 -1640 -840 {lab=VSS}
N -1640 -900 -1630 -900 {lab=VSS}
N -1630 -900 -1630 -840 {lab=VSS}
N -1680 -1020 -1720 -1020 {lab=P1}
N -1720 -1020 -1720 -960 {lab=P1}
N -1720 -960 -1720 -900 {lab=P1}
N -1720 -900 -1680 -900 {lab=P1}
N -1440 -960 -1290 -960 {lab=BOTTOM1}
N -1290 -960 -1280 -960 {lab=BOTTOM1}
N -1640 -960 -1530 -960 {lab=P1B}
N -1530 -960 -1520 -960 {lab=P1B}
N -1440 -1080 -1430 -1080 {lab=VRAIL}
N -1430 -1080 -1390 -1080 {lab=VRAIL}
N -1680 -1080 -1640 -1080 {lab=VDD}
N -1640 -1080 -1630 -1080 {lab=VDD}
N -1680 -840 -1640 -840 {lab=VSS}
N -1640 -840 -1630 -840 {lab=VSS}
N -1630 -840 -1440 -840 {lab=VSS}
N -1440 -840 -1430 -840 {lab=VSS}
N -1760 -960 -1720 -960 {lab=P1}
N 520 -1360 520 -1400 {lab=VOUT}
N 520 -1300 520 -1160 {lab=TOP2}
N 520 -1330 510 -1330 {lab=NWELL2}
N 510 -1330 510 -1280 {lab=NWELL2}
N 510 -1280 350 -1280 {lab=NWELL2}
N 350 -1280 330 -1280 {lab=NWELL2}
N 330 -1280 320 -1280 {lab=NWELL2}
N 560 -1330 580 -1330 {lab=GP2}
N 320 -1360 320 -1400 {lab=VOUT}
N 320 -1300 320 -1280 {lab=NWELL2}
N 320 -1330 330 -1330 {lab=NWELL2}
N 330 -1330 330 -1280 {lab=NWELL2}
N 280 -1330 240 -1330 {lab=TOP2}
N 240 -1330 240 -1160 {lab=TOP2}
N 320 -1260 320 -1280 {lab=NWELL2}
N 320 -1200 320 -1160 {lab=TOP2}
N 320 -1230 330 -1230 {lab=NWELL2}
N 330 -1230 330 -1280 {lab=NWELL2}
N 280 -1230 200 -1230 {lab=VOUT}
N 200 -1230 200 -1400 {lab=VOUT}
N 520 -1120 520 -1160 {lab=TOP2}
N 520 -1060 520 -920 {lab=VDD}
N 520 -1090 510 -1090 {lab=PWELL2}
N 510 -1090 510 -1040 {lab=PWELL2}
N 510 -1040 350 -1040 {lab=PWELL2}
N 350 -1040 330 -1040 {lab=PWELL2}
N 330 -1040 320 -1040 {lab=PWELL2}
N 560 -1090 580 -1090 {lab=GN2}
N 320 -1120 320 -1160 {lab=TOP2}
N 320 -1060 320 -1040 {lab=PWELL2}
N 320 -1090 330 -1090 {lab=PWELL2}
N 330 -1090 330 -1040 {lab=PWELL2}
N 280 -1090 220 -1090 {lab=VDD}
N 220 -1090 220 -920 {lab=VDD}
N 320 -1020 320 -1040 {lab=PWELL2}
N 320 -960 320 -920 {lab=VDD}
N 320 -990 330 -990 {lab=PWELL2}
N 330 -990 330 -1040 {lab=PWELL2}
N 280 -990 180 -990 {lab=TOP2}
N 180 -990 180 -1160 {lab=TOP2}
N 560 -920 520 -920 {lab=VDD}
N 520 -920 320 -920 {lab=VDD}
N 320 -920 220 -920 {lab=VDD}
N 1180 -1160 980 -1160 {lab=TOP2}
N 980 -1160 780 -1160 {lab=TOP2}
N 780 -1160 660 -1160 {lab=TOP2}
N 1280 -1100 1180 -1100 {lab=BOTTOM2}
N 1180 -1100 980 -1100 {lab=BOTTOM2}
N 980 -1100 780 -1100 {lab=BOTTOM2}
N 1180 -1020 980 -1020 {lab=TOP2}
N 980 -1020 780 -1020 {lab=TOP2}
N 780 -1020 660 -1020 {lab=TOP2}
N 1280 -960 1180 -960 {lab=BOTTOM2}
N 1180 -960 980 -960 {lab=BOTTOM2}
N 980 -960 780 -960 {lab=BOTTOM2}
N 1180 -880 980 -880 {lab=TOP2}
N 980 -880 780 -880 {lab=TOP2}
N 780 -880 660 -880 {lab=TOP2}
N 1280 -820 1180 -820 {lab=BOTTOM2}
N 1180 -820 980 -820 {lab=BOTTOM2}
N 980 -820 780 -820 {lab=BOTTOM2}
N 660 -1160 600 -1160 {lab=TOP2}
N 600 -1160 520 -1160 {lab=TOP2}
N 520 -1160 320 -1160 {lab=TOP2}
N 320 -1160 240 -1160 {lab=TOP2}
N 240 -1160 180 -1160 {lab=TOP2}
N 660 -1160 660 -1020 {lab=TOP2}
N 660 -1020 660 -880 {lab=TOP2}
N 1280 -1100 1280 -960 {lab=BOTTOM2}
N 1280 -960 1280 -820 {lab=BOTTOM2}
N 1440 -1050 1440 -1080 {lab=VRAIL}
N 1440 -1020 1430 -1020 {lab=VRAIL}
N 1430 -1020 1430 -1080 {lab=VRAIL}
N 1440 -990 1440 -960 {lab=BOTTOM2}
N 1440 -960 1440 -930 {lab=BOTTOM2}
N 1440 -870 1440 -840 {lab=VSS}
N 1440 -900 1430 -900 {lab=VSS}
N 1430 -900 1430 -840 {lab=VSS}
N 1480 -1020 1520 -1020 {lab=P2B}
N 1520 -1020 1520 -960 {lab=P2B}
N 1520 -960 1520 -900 {lab=P2B}
N 1520 -900 1480 -900 {lab=P2B}
N 1640 -1050 1640 -1080 {lab=VDD}
N 1640 -1020 1630 -1020 {lab=VDD}
N 1630 -1020 1630 -1080 {lab=VDD}
N 1640 -990 1640 -960 {lab=P2B}
N 1640 -960 1640 -930 {lab=P2B}
N 1640 -870 1640 -840 {lab=VSS}
N 1640 -900 1630 -900 {lab=VSS}
N 1630 -900 1630 -840 {lab=VSS}
N 1680 -1020 1720 -1020 {lab=P2}
N 1720 -1020 1720 -960 {lab=P2}
N 1720 -960 1720 -900 {lab=P2}
N 1720 -900 1680 -900 {lab=P2}
N 1440 -960 1290 -960 {lab=BOTTOM2}
N 1290 -960 1280 -960 {lab=BOTTOM2}
N 1640 -960 1530 -960 {lab=P2B}
N 1530 -960 1520 -960 {lab=P2B}
N 1440 -1080 1430 -1080 {lab=VRAIL}
N 1430 -1080 1390 -1080 {lab=VRAIL}
N 1680 -1080 1640 -1080 {lab=VDD}
N 1640 -1080 1630 -1080 {lab=VDD}
N 1680 -840 1640 -840 {lab=VSS}
N 1640 -840 1630 -840 {lab=VSS}
N 1630 -840 1440 -840 {lab=VSS}
N 1440 -840 1430 -840 {lab=VSS}
N 1760 -960 1720 -960 {lab=P2}
N -520 -1400 -320 -1400 {lab=VOUT}
N -320 -1400 -200 -1400 {lab=VOUT}
N -200 -1400 20 -1400 {lab=VOUT}
N 20 -1400 200 -1400 {lab=VOUT}
N 200 -1400 320 -1400 {lab=VOUT}
N 320 -1400 520 -1400 {lab=VOUT}
N -120 -550 -120 -580 {lab=GN1}
N -120 -580 -120 -600 {lab=GN1}
N -120 -490 -120 -440 {lab=VDD}
N -120 -520 -130 -520 {lab=VSS}
N -130 -520 -130 -470 {lab=VSS}
N -130 -470 -220 -470 {lab=VSS}
N -300 -550 -300 -600 {lab=GN1}
N -300 -490 -300 -440 {lab=VDD}
N -300 -520 -290 -520 {lab=GN1}
N -290 -520 -290 -600 {lab=GN1}
N -340 -440 -300 -440 {lab=VDD}
N -300 -440 -120 -440 {lab=VDD}
N -540 -550 -540 -600 {lab=GN1}
N -540 -520 -530 -520 {lab=GN1}
N -530 -520 -530 -600 {lab=GN1}
N -540 -490 -540 -460 {lab=PRE1}
N -540 -460 -540 -430 {lab=PRE1}
N -540 -370 -540 -320 {lab=VSS}
N -540 -400 -530 -400 {lab=VSS}
N -530 -400 -530 -320 {lab=VSS}
N -580 -320 -540 -320 {lab=VSS}
N -540 -320 -530 -320 {lab=VSS}
N -580 -520 -620 -520 {lab=ENB}
N -620 -520 -620 -460 {lab=ENB}
N -620 -460 -620 -400 {lab=ENB}
N -620 -400 -580 -400 {lab=ENB}
N -660 -460 -620 -460 {lab=ENB}
N -540 -460 -380 -460 {lab=PRE1}
N -380 -460 -360 -460 {lab=PRE1}
N -360 -460 -360 -520 {lab=PRE1}
N -360 -520 -340 -520 {lab=PRE1}
N -780 -550 -780 -600 {lab=GN1}
N -780 -490 -780 -440 {lab=S2N}
N -780 -440 -820 -440 {lab=S2N}
N -820 -600 -780 -600 {lab=GN1}
N -780 -600 -540 -600 {lab=GN1}
N -540 -600 -530 -600 {lab=GN1}
N -530 -600 -300 -600 {lab=GN1}
N -300 -600 -290 -600 {lab=GN1}
N -290 -600 -120 -600 {lab=GN1}
N 120 -550 120 -570 {lab=GN2}
N 120 -570 120 -600 {lab=GN2}
N 120 -490 120 -440 {lab=VDD}
N 120 -520 130 -520 {lab=VSS}
N 130 -520 130 -470 {lab=VSS}
N 130 -470 220 -470 {lab=VSS}
N 300 -550 300 -600 {lab=GN2}
N 300 -490 300 -440 {lab=VDD}
N 300 -520 290 -520 {lab=GN2}
N 290 -520 290 -600 {lab=GN2}
N 340 -440 300 -440 {lab=VDD}
N 300 -440 120 -440 {lab=VDD}
N 540 -550 540 -600 {lab=GN2}
N 540 -520 530 -520 {lab=GN2}
N 530 -520 530 -600 {lab=GN2}
N 540 -490 540 -460 {lab=PRE2}
N 540 -460 540 -430 {lab=PRE2}
N 540 -370 540 -320 {lab=VSS}
N 540 -400 530 -400 {lab=VSS}
N 530 -400 530 -320 {lab=VSS}
N 580 -320 540 -320 {lab=VSS}
N 540 -320 530 -320 {lab=VSS}
N 580 -520 620 -520 {lab=ENB}
N 620 -520 620 -460 {lab=ENB}
N 620 -460 620 -400 {lab=ENB}
N 620 -400 580 -400 {lab=ENB}
N 660 -460 620 -460 {lab=ENB}
N 540 -460 380 -460 {lab=PRE2}
N 380 -460 360 -460 {lab=PRE2}
N 360 -460 360 -520 {lab=PRE2}
N 360 -520 340 -520 {lab=PRE2}
N 780 -550 780 -600 {lab=GN2}
N 780 -490 780 -440 {lab=S1N}
N 780 -440 820 -440 {lab=S1N}
N 820 -600 780 -600 {lab=GN2}
N 780 -600 540 -600 {lab=GN2}
N 540 -600 530 -600 {lab=GN2}
N 530 -600 300 -600 {lab=GN2}
N 300 -600 290 -600 {lab=GN2}
N 290 -600 120 -600 {lab=GN2}
N -80 -520 -30 -520 {lab=GN2}
N -30 -520 -30 -570 {lab=GN2}
N -30 -570 120 -570 {lab=GN2}
N 80 -520 30 -520 {lab=GN1}
N 30 -520 30 -580 {lab=GN1}
N 30 -580 -120 -580 {lab=GN1}
N -120 -10 -120 -60 {lab=VMAX}
N -120 50 -120 80 {lab=GP1}
N -120 80 -120 100 {lab=GP1}
N -120 20 -130 20 {lab=VMAX}
N -130 20 -130 -60 {lab=VMAX}
N -300 -10 -300 -60 {lab=VMAX}
N -300 50 -300 100 {lab=GP1}
N -300 20 -290 20 {lab=VMAX}
N -290 20 -290 -60 {lab=VMAX}
N -340 20 -400 20 {lab=ENH}
N -540 100 -540 120 {lab=GP1}
N -540 180 -540 210 {lab=S1P}
N -540 210 -580 210 {lab=S1P}
N -620 100 -540 100 {lab=GP1}
N -540 100 -300 100 {lab=GP1}
N -300 100 -120 100 {lab=GP1}
N 120 -10 120 -60 {lab=VMAX}
N 120 50 120 70 {lab=GP2}
N 120 70 120 100 {lab=GP2}
N 120 20 130 20 {lab=VMAX}
N 130 20 130 -60 {lab=VMAX}
N 300 -10 300 -60 {lab=VMAX}
N 300 50 300 100 {lab=GP2}
N 300 20 290 20 {lab=VMAX}
N 290 20 290 -60 {lab=VMAX}
N 340 20 400 20 {lab=ENH}
N 540 100 540 120 {lab=GP2}
N 540 180 540 210 {lab=S2P}
N 540 210 580 210 {lab=S2P}
N 620 100 540 100 {lab=GP2}
N 540 100 300 100 {lab=GP2}
N 300 100 120 100 {lab=GP2}
N -80 20 -30 20 {lab=GP2}
N -30 20 -30 70 {lab=GP2}
N -30 70 120 70 {lab=GP2}
N 80 20 30 20 {lab=GP1}
N 30 20 30 80 {lab=GP1}
N 30 80 -120 80 {lab=GP1}
N -300 -60 -290 -60 {lab=VMAX}
N -290 -60 -130 -60 {lab=VMAX}
N -130 -60 -120 -60 {lab=VMAX}
N -120 -60 20 -60 {lab=VMAX}
N 20 -60 120 -60 {lab=VMAX}
N 120 -60 130 -60 {lab=VMAX}
N 130 -60 290 -60 {lab=VMAX}
N 290 -60 300 -60 {lab=VMAX}
N 1280 -70 1280 -120 {lab=VMAX}
N 1280 -40 1270 -40 {lab=VMAX}
N 1270 -40 1270 -120 {lab=VMAX}
N 1280 -10 1280 20 {lab=ENH}
N 1280 20 1280 50 {lab=ENH}
N 1280 50 1280 70 {lab=ENH}
N 1280 130 1280 180 {lab=VSS}
N 1280 100 1290 100 {lab=VSS}
N 1290 100 1290 180 {lab=VSS}
N 1520 -70 1520 -120 {lab=VMAX}
N 1520 -40 1530 -40 {lab=VMAX}
N 1530 -40 1530 -120 {lab=VMAX}
N 1520 -10 1520 10 {lab=ENHB}
N 1520 10 1520 70 {lab=ENHB}
N 1520 130 1520 180 {lab=VSS}
N 1520 100 1510 100 {lab=VSS}
N 1510 100 1510 180 {lab=VSS}
N 1320 -40 1370 -40 {lab=ENHB}
N 1370 -40 1370 10 {lab=ENHB}
N 1370 10 1500 10 {lab=ENHB}
N 1500 10 1520 10 {lab=ENHB}
N 1480 -40 1430 -40 {lab=ENH}
N 1430 -40 1430 20 {lab=ENH}
N 1430 20 1280 20 {lab=ENH}
N 1240 100 1200 100 {lab=ENB}
N 1560 100 1600 100 {lab=EN}
N 1240 -120 1270 -120 {lab=VMAX}
N 1270 -120 1280 -120 {lab=VMAX}
N 1280 -120 1520 -120 {lab=VMAX}
N 1520 -120 1530 -120 {lab=VMAX}
N 1240 180 1280 180 {lab=VSS}
N 1280 180 1290 180 {lab=VSS}
N 1290 180 1510 180 {lab=VSS}
N 1510 180 1520 180 {lab=VSS}
N 1280 50 1220 50 {lab=ENH}
N 1280 -510 1280 -540 {lab=VDD}
N 1280 -540 1280 -560 {lab=VDD}
N 1280 -450 1280 -400 {lab=VMAX}
N 1280 -480 1270 -480 {lab=VMAX}
N 1270 -480 1270 -400 {lab=VMAX}
N 1520 -510 1520 -530 {lab=VOUT}
N 1520 -530 1520 -560 {lab=VOUT}
N 1520 -450 1520 -400 {lab=VMAX}
N 1520 -480 1530 -480 {lab=VMAX}
N 1530 -480 1530 -400 {lab=VMAX}
N 1320 -480 1370 -480 {lab=VOUT}
N 1370 -480 1370 -530 {lab=VOUT}
N 1370 -530 1520 -530 {lab=VOUT}
N 1480 -480 1430 -480 {lab=VDD}
N 1430 -480 1430 -540 {lab=VDD}
N 1430 -540 1280 -540 {lab=VDD}
N 1220 -560 1280 -560 {lab=VDD}
N 1520 -560 1580 -560 {lab=VOUT}
N 1220 -400 1270 -400 {lab=VMAX}
N 1270 -400 1280 -400 {lab=VMAX}
N 1280 -400 1520 -400 {lab=VMAX}
N 1520 -400 1530 -400 {lab=VMAX}
N 1530 -400 1660 -400 {lab=VMAX}
N 1660 -340 1660 -320 {lab=VSS}
N 1660 -320 1700 -320 {lab=VSS}
N -1680 -550 -1680 -580 {lab=VDD}
N -1680 -520 -1670 -520 {lab=VDD}
N -1670 -520 -1670 -580 {lab=VDD}
N -1680 -490 -1680 -460 {lab=S1B}
N -1680 -460 -1680 -430 {lab=S1B}
N -1680 -370 -1680 -340 {lab=VSS}
N -1680 -400 -1670 -400 {lab=VSS}
N -1670 -400 -1670 -340 {lab=VSS}
N -1720 -520 -1760 -520 {lab=S1}
N -1760 -520 -1760 -460 {lab=S1}
N -1760 -460 -1760 -400 {lab=S1}
N -1760 -400 -1720 -400 {lab=S1}
N -1460 -550 -1460 -580 {lab=VDD}
N -1460 -520 -1450 -520 {lab=VDD}
N -1450 -520 -1450 -580 {lab=VDD}
N -1460 -490 -1460 -460 {lab=S1N}
N -1460 -460 -1460 -430 {lab=S1N}
N -1460 -370 -1460 -340 {lab=VSS}
N -1460 -400 -1450 -400 {lab=VSS}
N -1450 -400 -1450 -340 {lab=VSS}
N -1500 -520 -1540 -520 {lab=S1B}
N -1540 -520 -1540 -460 {lab=S1B}
N -1540 -460 -1540 -400 {lab=S1B}
N -1540 -400 -1500 -400 {lab=S1B}
N -1240 -550 -1240 -580 {lab=VDD}
N -1240 -520 -1230 -520 {lab=VDD}
N -1230 -520 -1230 -580 {lab=VDD}
N -1240 -490 -1240 -460 {lab=S1P}
N -1240 -460 -1240 -430 {lab=S1P}
N -1240 -370 -1240 -340 {lab=VSS}
N -1240 -400 -1230 -400 {lab=VSS}
N -1230 -400 -1230 -340 {lab=VSS}
N -1280 -520 -1320 -520 {lab=S1N}
N -1320 -520 -1320 -460 {lab=S1N}
N -1320 -460 -1320 -400 {lab=S1N}
N -1320 -400 -1280 -400 {lab=S1N}
N -1800 -460 -1760 -460 {lab=S1}
N -1680 -460 -1550 -460 {lab=S1B}
N -1550 -460 -1540 -460 {lab=S1B}
N -1460 -460 -1330 -460 {lab=S1N}
N -1330 -460 -1320 -460 {lab=S1N}
N -1240 -460 -1180 -460 {lab=S1P}
N -1740 -580 -1680 -580 {lab=VDD}
N -1680 -580 -1670 -580 {lab=VDD}
N -1670 -580 -1460 -580 {lab=VDD}
N -1460 -580 -1450 -580 {lab=VDD}
N -1450 -580 -1240 -580 {lab=VDD}
N -1240 -580 -1230 -580 {lab=VDD}
N -1740 -340 -1680 -340 {lab=VSS}
N -1680 -340 -1670 -340 {lab=VSS}
N -1670 -340 -1460 -340 {lab=VSS}
N -1460 -340 -1450 -340 {lab=VSS}
N -1450 -340 -1240 -340 {lab=VSS}
N -1240 -340 -1230 -340 {lab=VSS}
N -1680 -220 -1680 -250 {lab=VDD}
N -1680 -190 -1670 -190 {lab=VDD}
N -1670 -190 -1670 -250 {lab=VDD}
N -1680 -160 -1680 -130 {lab=S2B}
N -1680 -130 -1680 -100 {lab=S2B}
N -1680 -40 -1680 -10 {lab=VSS}
N -1680 -70 -1670 -70 {lab=VSS}
N -1670 -70 -1670 -10 {lab=VSS}
N -1720 -190 -1760 -190 {lab=S2}
N -1760 -190 -1760 -130 {lab=S2}
N -1760 -130 -1760 -70 {lab=S2}
N -1760 -70 -1720 -70 {lab=S2}
N -1460 -220 -1460 -250 {lab=VDD}
N -1460 -190 -1450 -190 {lab=VDD}
N -1450 -190 -1450 -250 {lab=VDD}
N -1460 -160 -1460 -130 {lab=S2N}
N -1460 -130 -1460 -100 {lab=S2N}
N -1460 -40 -1460 -10 {lab=VSS}
N -1460 -70 -1450 -70 {lab=VSS}
N -1450 -70 -1450 -10 {lab=VSS}
N -1500 -190 -1540 -190 {lab=S2B}
N -1540 -190 -1540 -130 {lab=S2B}
N -1540 -130 -1540 -70 {lab=S2B}
N -1540 -70 -1500 -70 {lab=S2B}
N -1240 -220 -1240 -250 {lab=VDD}
N -1240 -190 -1230 -190 {lab=VDD}
N -1230 -190 -1230 -250 {lab=VDD}
N -1240 -160 -1240 -130 {lab=S2P}
N -1240 -130 -1240 -100 {lab=S2P}
N -1240 -40 -1240 -10 {lab=VSS}
N -1240 -70 -1230 -70 {lab=VSS}
N -1230 -70 -1230 -10 {lab=VSS}
N -1280 -190 -1320 -190 {lab=S2N}
N -1320 -190 -1320 -130 {lab=S2N}
N -1320 -130 -1320 -70 {lab=S2N}
N -1320 -70 -1280 -70 {lab=S2N}
N -1800 -130 -1760 -130 {lab=S2}
N -1680 -130 -1550 -130 {lab=S2B}
N -1550 -130 -1540 -130 {lab=S2B}
N -1460 -130 -1330 -130 {lab=S2N}
N -1330 -130 -1320 -130 {lab=S2N}
N -1240 -130 -1180 -130 {lab=S2P}
N -1740 -250 -1680 -250 {lab=VDD}
N -1680 -250 -1670 -250 {lab=VDD}
N -1670 -250 -1460 -250 {lab=VDD}
N -1460 -250 -1450 -250 {lab=VDD}
N -1450 -250 -1240 -250 {lab=VDD}
N -1240 -250 -1230 -250 {lab=VDD}
N -1740 -10 -1680 -10 {lab=VSS}
N -1680 -10 -1670 -10 {lab=VSS}
N -1670 -10 -1460 -10 {lab=VSS}
N -1460 -10 -1450 -10 {lab=VSS}
N -1450 -10 -1240 -10 {lab=VSS}
N -1240 -10 -1230 -10 {lab=VSS}
N -1640 230 -1640 200 {lab=VDD}
N -1640 260 -1630 260 {lab=VDD}
N -1630 260 -1630 200 {lab=VDD}
N -1640 290 -1640 320 {lab=ENB}
N -1640 320 -1640 350 {lab=ENB}
N -1640 410 -1640 440 {lab=VSS}
N -1640 380 -1630 380 {lab=VSS}
N -1630 380 -1630 440 {lab=VSS}
N -1680 260 -1720 260 {lab=EN}
N -1720 260 -1720 320 {lab=EN}
N -1720 320 -1720 380 {lab=EN}
N -1720 380 -1680 380 {lab=EN}
N -1760 320 -1720 320 {lab=EN}
N -1400 230 -1400 200 {lab=VDD}
N -1400 260 -1390 260 {lab=VDD}
N -1390 260 -1390 200 {lab=VDD}
N -1640 320 -1490 320 {lab=ENB}
N -1490 320 -1480 320 {lab=ENB}
N -1480 320 -1480 260 {lab=ENB}
N -1480 260 -1440 260 {lab=ENB}
N -1400 290 -1400 320 {lab=VRAIL}
N -1400 320 -1340 320 {lab=VRAIL}
N -1700 200 -1640 200 {lab=VDD}
N -1640 200 -1630 200 {lab=VDD}
N -1630 200 -1400 200 {lab=VDD}
N -1400 200 -1390 200 {lab=VDD}
N -1700 440 -1640 440 {lab=VSS}
N -1640 440 -1630 440 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1660 260 0 0 {name=Menable_p
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -1330 0 0 {name=l1 sig_type=std_logic lab=GP1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 380 0 0 {name=Menable_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1420 260 0 0 {name=Mheader
l=0.4u
w=800u
ng=80
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} -350 -1280 0 0 {name=l2 sig_type=std_logic lab=NWELL1}
C {sg13g2_pr/sg13_lv_pmos.sym} -1660 -1020 0 0 {name=Mpre1_p
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -1090 0 0 {name=l3 sig_type=std_logic lab=GN1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1660 -900 0 0 {name=Mpre1_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1460 -1020 0 0 {name=Mdrive1_p
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} -350 -1040 0 0 {name=l4 sig_type=std_logic lab=PWELL1}
C {devices/lab_pin.sym} -560 -920 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1460 -900 0 0 {name=Mdrive1_n
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -1020 0 1 {name=Mpre2_p
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -900 0 1 {name=Mpre2_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -1020 0 1 {name=Mdrive2_p
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -900 0 1 {name=Mdrive2_n
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -1180 -1130 0 0 {name=Cfly1_1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -980 -1130 0 0 {name=Cfly1_2 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -780 -1130 0 0 {name=Cfly1_3 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1180 -990 0 0 {name=Cfly1_4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -600 -1160 0 0 {name=l6 sig_type=std_logic lab=TOP1}
C {devices/lab_wire.sym} -1290 -960 0 0 {name=l7 sig_type=std_logic lab=BOTTOM1}
C {sg13g2_pr/cap_cmim.sym} -980 -990 0 0 {name=Cfly1_5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -780 -990 0 0 {name=Cfly1_6 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1180 -850 0 0 {name=Cfly1_7 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -980 -850 0 0 {name=Cfly1_8 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} -1530 -960 0 0 {name=l8 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} -1390 -1080 0 1 {name=l9 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -1680 -1080 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1680 -840 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1760 -960 0 0 {name=l12 sig_type=std_logic lab=P1}
C {sg13g2_pr/cap_cmim.sym} -780 -850 0 0 {name=Cfly1_9 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1330 0 1 {name=l13 sig_type=std_logic lab=GP2}
C {sg13g2_pr/cap_cmim.sym} 1180 -1130 0 1 {name=Cfly2_1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -1130 0 1 {name=Cfly2_2 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 350 -1280 0 1 {name=l14 sig_type=std_logic lab=NWELL2}
C {sg13g2_pr/cap_cmim.sym} 780 -1130 0 1 {name=Cfly2_3 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 -1090 0 1 {name=l15 sig_type=std_logic lab=GN2}
C {sg13g2_pr/cap_cmim.sym} 1180 -990 0 1 {name=Cfly2_4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -990 0 1 {name=Cfly2_5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {devices/lab_wire.sym} 350 -1040 0 1 {name=l16 sig_type=std_logic lab=PWELL2}
C {devices/lab_pin.sym} 560 -920 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 780 -990 0 1 {name=Cfly2_6 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1180 -850 0 1 {name=Cfly2_7 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 980 -850 0 1 {name=Cfly2_8 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 -850 0 1 {name=Cfly2_9 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 -1090 2 1 {name=Mcharge1
l=0.45u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -1090 2 0 {name=Mpwell1_top
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -990 0 1 {name=Mpwell1_vdd
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -1090 2 0 {name=Mcharge2
l=0.45u
w=48u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -1090 2 1 {name=Mpwell2_top
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 600 -1160 0 1 {name=l18 sig_type=std_logic lab=TOP2}
C {devices/lab_wire.sym} 1290 -960 0 1 {name=l19 sig_type=std_logic lab=BOTTOM2}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -990 0 0 {name=Mpwell2_vdd
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -540 -1330 2 1 {name=Mtransfer1
l=0.4u
w=160u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -1230 2 0 {name=Mnwell1_top
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -1330 0 1 {name=Mnwell1_out
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1530 -960 0 1 {name=l20 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1390 -1080 0 0 {name=l21 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} 1680 -1080 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -840 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -960 0 1 {name=l24 sig_type=std_logic lab=P2}
C {devices/lab_wire.sym} 20 -1400 0 0 {name=l25 sig_type=std_logic lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -1330 2 0 {name=Mtransfer2
l=0.4u
w=160u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -470 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1230 2 1 {name=Mnwell2_top
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -340 -440 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1330 0 0 {name=Mnwell2_out
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -480 0 1 {name=Mmax_vdd
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -320 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -660 -460 0 0 {name=l29 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} -380 -460 0 0 {name=l30 sig_type=std_logic lab=PRE1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -480 0 0 {name=Mmax_out
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -820 -440 0 0 {name=l31 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} -820 -600 0 0 {name=l32 sig_type=std_logic lab=GN1}
C {sg13g2_pr/cap_cmim.sym} 1660 -370 0 0 {name=Cmax model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -520 0 0 {name=Mwindow1a_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -440 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -400 0 0 {name=Mwindow1a_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -520 0 0 {name=Mwindow1b_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -460 0 1 {name=l36 sig_type=std_logic lab=ENB}
C {devices/lab_wire.sym} 380 -460 0 1 {name=l37 sig_type=std_logic lab=PRE2}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 -400 0 0 {name=Mwindow1b_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l38 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} 820 -600 0 1 {name=l39 sig_type=std_logic lab=GN2}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 -520 0 0 {name=Mwindow1c_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 -400 0 0 {name=Mwindow1c_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -400 20 0 0 {name=l40 sig_type=std_logic lab=ENH}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -190 0 0 {name=Mwindow2a_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 210 0 0 {name=l41 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -620 100 0 0 {name=l42 sig_type=std_logic lab=GP1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -70 0 0 {name=Mwindow2a_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1480 -190 0 0 {name=Mwindow2b_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 20 0 1 {name=l43 sig_type=std_logic lab=ENH}
C {sg13g2_pr/sg13_lv_nmos.sym} -1480 -70 0 0 {name=Mwindow2b_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 210 0 1 {name=l44 sig_type=std_logic lab=S2P}
C {devices/lab_pin.sym} 620 100 0 1 {name=l45 sig_type=std_logic lab=GP2}
C {devices/lab_wire.sym} 20 -60 0 0 {name=l46 sig_type=std_logic lab=VMAX}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 -190 0 0 {name=Mwindow2c_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 -70 0 0 {name=Mwindow2c_n
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 780 -520 0 1 {name=Cboostn2 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -780 -520 0 0 {name=Cboostn1 model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l48 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1240 -120 0 0 {name=l49 sig_type=std_logic lab=VMAX}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l51 sig_type=std_logic lab=ENH}
C {devices/lab_wire.sym} 1500 10 0 0 {name=l52 sig_type=std_logic lab=ENHB}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -520 0 1 {name=Mclampn1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -520 0 0 {name=Mclampn2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -560 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -560 0 1 {name=l54 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l55 sig_type=std_logic lab=VMAX}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -520 2 1 {name=Mprechn1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -320 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 -520 0 0 {name=Mprechn1_p
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -400 0 0 {name=Mprechn1_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -520 2 0 {name=Mprechn2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -520 0 1 {name=Mprechn2_p
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -400 0 1 {name=Mprechn2_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -540 150 0 0 {name=Cboostp1 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -1800 -460 0 0 {name=l57 sig_type=std_logic lab=S1}
C {devices/lab_wire.sym} -1550 -460 0 0 {name=l58 sig_type=std_logic lab=S1B}
C {devices/lab_wire.sym} -1330 -460 0 0 {name=l59 sig_type=std_logic lab=S1N}
C {devices/lab_pin.sym} -1180 -460 0 1 {name=l60 sig_type=std_logic lab=S1P}
C {devices/lab_pin.sym} -1740 -580 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1740 -340 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 540 150 0 1 {name=Cboostp2 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 20 0 1 {name=Mclampp1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 20 0 0 {name=Mclampp2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 20 0 0 {name=Mprechp1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 20 0 1 {name=Mprechp2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -40 0 1 {name=Mshift3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1800 -130 0 0 {name=l63 sig_type=std_logic lab=S2}
C {devices/lab_wire.sym} -1550 -130 0 0 {name=l64 sig_type=std_logic lab=S2B}
C {devices/lab_wire.sym} -1330 -130 0 0 {name=l65 sig_type=std_logic lab=S2N}
C {devices/lab_pin.sym} -1180 -130 0 1 {name=l66 sig_type=std_logic lab=S2P}
C {devices/lab_pin.sym} -1740 -250 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1740 -10 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -40 0 0 {name=Mshift4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 100 0 0 {name=Mshift2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1760 320 0 0 {name=l69 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 100 0 1 {name=Mshift1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} -1490 320 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -1340 320 0 1 {name=l71 sig_type=std_logic lab=VRAIL}
C {devices/lab_pin.sym} -1700 200 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1700 440 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -2100 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -2100 -1370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -2100 -1340 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -2100 -1310 0 0 {name=p4 lab=P1}
C {devices/ipin.sym} -2100 -1280 0 0 {name=p5 lab=P2}
C {devices/ipin.sym} -2100 -1250 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -2100 -1220 0 0 {name=p7 lab=S2}
C {devices/opin.sym} -2100 -1190 0 0 {name=p8 lab=VOUT}
C {devices/iopin.sym} -2100 -1160 0 0 {name=p9 lab=PWELL1}
C {devices/iopin.sym} -2100 -1130 0 0 {name=p10 lab=PWELL2}
C {devices/iopin.sym} -2100 -1100 0 0 {name=p11 lab=NWELL1}
C {devices/iopin.sym} -2100 -1070 0 0 {name=p12 lab=NWELL2}
C {devices/title.sym} -2100 590 0 0 {name=l1 author="fringepump"}
