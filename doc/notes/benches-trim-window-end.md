# Trim bench: an edge on the end of the corner window

## 1. Observation

In the CI run of the frequency row, one of 120 trim runs (slow_cold, -40 C, 1.08 V, sample 7) gave no value: trim.py found one rising edge in the untrimmed window, where the control script had closed the window on two.

## 2. Cause

The control script closes a window at the first 10 ns poll that holds two rising edges, and counts an edge by its first sample above half the supply. It printed the window's end as the poll time (500.02 ns), but the transient stops just after it, and here the second edge's first sample fell at 500.023 ns. trim.py also placed an edge by its interpolated crossing, not by that sample, and ngspice's echo rounds the printed end to six digits (5.00023e-07 against 5.0002306e-07).

## 3. Fix

The script prints the time that the transient reached as the window's end, trim.py counts an edge by its first sample above the threshold as the script does, and it widens each printed end by 1 ps for the echo's rounding. tests/test_trim.py holds the straddling case. The ten samples at slow_cold, -40 C and 1.08 V then gave 9.543 to 9.847 MHz (`signoff sim signoff/fringepump.toml trim --corner slow_cold --at vdd=1.08 --at temp=-40`).
