# pump_core: the VMAX level shifter with VOUT left high

## 1. Observation

The level shifter makes ENH, which releases the PMOS booster's precharge devices, on VMAX. With VOUT left at 2.64 V by an earlier run at 1.32 V and the supply at 1.08 V, its 1 um HV NMOS pull-downs (gate drive 1.08 V, near threshold at ss and -40 C) fight 0.3 um PMOS loads that see the whole of VMAX. The core bench benches/core_charged.sp (VOUT charged to 2.64 V by a bench PMOS that lets go 2 ns before EN, full load) gave at slow_cold ENH 33 ns after EN and the first held switch-gate swing 43.4 ns after EN. With VOUT held at 2.7 V, ENH came 37 ns after EN, the precharge devices pulled the first window's kicked gate back to VMAX within 3 ns, and the first held swing came only in the next window, 73.6 ns after EN.

A swing counts as held when the gate stays more than half the supply below VMAX for at least 22 ns, half a window. With a pull-down of 0.3/2 um (ENH never flips) the plain first crossing still came 23.8 ns after EN, because the booster's kick outruns the precharge device, so the first crossing alone cannot see a shifter that does not flip.

## 2. Fix

Both pull-downs are 4 um. In the same deck with VOUT held at 2.7 V, ENH came 2.6 ns after EN with 2 um and 1.7 ns with 4 um pull-downs, against 38 ns with 1 um, so the latch has a wide margin at 4 um. A 1 um gate length on the PMOS loads was tried beside it and gave no further gain. The review row charged_start_swing (review_cases, every corner, at most 50 ns) holds the bench: 23.75 ns at slow_cold after the fix (`signoff sim signoff/review_cases.toml core_charged --corner slow_cold`).
