# ready_detector: READY after a supply step and with EN below VDD

## 1. Observation

Two benches were written before the detector was changed. ready_step holds VOUT at 2.07 V through 1 kohm, starts VDD at 1.08 V and raises it to 1.32 V in 100 ns, with EN and the bench's own supply following VDD. READY must fall within 0.5 us of the start of the step, because 2.07 V is only 1.568 VDD after it. ready_en_level runs two detectors on the same VOUT at VDD = 1.32 V, one with EN high at 1.08 V and one with EN at VDD. With VOUT at 1.93 VDD, READY of the first must have no low time from 2 to 5 us after EN, and its rising trip on a slow ramp (0.001 VDD/us from 1.78 to 1.89 VDD) must lie within 0.005 VDD of the second's.

On the former detector the supply step was met at every corner, but READY with EN at 1.08 V stayed low at slow_cold. The figures are given in the following table.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| ready_step_response | at most 0.5 us | 0.214 us | 0.230 us | 0.161 us |
| ready_en_level_hold | at most 0 us | 0 us | 2.989 us | 0 us |
| ready_en_level_trip | at most 0.005 | 0.00021 | no figure | 0.000011 |

At slow_cold the detector with EN at 1.08 V never rose inside the slow window, so no trip was printed. A copy of the bench with the ramp taken on to 2.2 VDD at 0.005 VDD/us put that trip at 2.11 VDD, against 1.82 VDD with EN at VDD.

## 2. Cause

The eleven HV cut-off switches of both dividers and the blanking timer's resistor took the EN pin directly. With EN at 1.08 V and the taps near 0.33 V, the switches had 0.75 V of gate drive, which leaves the HV NMOS barely on at ss and -40 C. With VOUT at 1.93 VDD the four VOUT switches then dropped 0.226 V, against 0.030 V across the seven VDD switches (0.001 V with EN at VDD). Each VOUT switch carries about 1.8 times the current of a VDD switch, and the 7:4 count cancels the on-resistance only while the switches are well on. The VOUT/7 tap sat below the reference, so READY stayed low.

The supply step is answered mainly by the comparator. At slow_cold the reference tap crossed the VOUT/7 tap 73 ns after the step began, against 24 ns for an ideal divider, and READY fell 157 ns later. The VOUT divider does not move in this bench, and the VDD divider lags by only about 50 ns.

## 3. Fix

EN now reaches the cut-off switches, MBOFF and the timer through an inverter pair on VDD (MEBP1/MEBN1 at minimum size, as MEP and MEN, then MEBP2/MEBN2 at 1.2/0.6 um). A high EN below VDD still puts VDD on every switch gate and charges the timer towards VDD. The new devices are placed at the end of the schematic, so every former device keeps its place in the netlist. In sleep the buffer adds about 5.6 nA at fast_hot (ready_wake prints idd_sleep_na = 23.5 nA against 17.8 nA before).

The divider paths were not changed. In a scratch copy, a MIM capacitor from VDD to the reference tap was tried at slow_cold. At 4 x 4 um (about 24 fF) READY fell after 0.206 us against 0.230 us. At 6 x 6 um and above the tap overshot its settled value by 17 mV or more, so supply transients would move the reference further than the divider's own lag does. Clearing READY on a fast supply rise was not tried, because the whole step is 0.24 V and a capacitive sensor would have to sit within that margin of a threshold at every corner. The row is met with at least 0.27 us to spare.

## 4. Results

The figures after the change are given in the following table.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| ready_step_response | at most 0.5 us | 0.214 us | 0.230 us | 0.161 us |
| ready_en_level_hold | at most 0 us | 0 us | 0 us | 0 us |
| ready_en_level_trip | at most 0.005 | 0.0000030 | 0.0000045 | 0.0000053 |

They come from the following runs, one for each corner:

    signoff sim signoff/review_cases.toml ready_step --corner typical
    signoff sim signoff/review_cases.toml ready_en_level --corner typical

One ready_step run takes 2.9 to 4.2 s of CPU and one ready_en_level run 8.3 to 11.2 s, signoff's own start-up included.

The rows that held the detector before still hold. The lowest trips over ten samples at 1.08 and 1.32 V are given below (`signoff sim signoff/fringepump.toml ready --corner CORNER` for the rising trip, `signoff sim signoff/review_cases.toml ready --corner CORNER` for the falling trip).

| Corner | Rising trip, lowest | Falling trip, lowest |
|---|---|---|
| typical | 1.8071 | 1.7882 |
| slow_cold | 1.8064 | 1.7876 |
| fast_hot | 1.8089 | 1.7901 |

ready_wake gave false_ready = 0, tap_sleep_v at most 0.012 V and idiv_sleep_na at most 0.15 nA at the three corners (`signoff sim signoff/review_cases.toml ready_wake --corner CORNER`).

The whole circuit at slow_cold and 1.08 V, with the extracted core, gave t_ready_us = 0.915 us, the same as before the change, and vout_error_pct = 0.389% (`signoff sim signoff/fringepump.toml pump --corner slow_cold --at vdd=1.08`, 626 s of CPU). The pump bench was not run at the other corners, and the power-down bench was not run, so the buffer's sleep current is counted only in ready_wake.
