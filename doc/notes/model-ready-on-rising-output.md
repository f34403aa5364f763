# Model bench: READY comes later on a rising output than on a held one

## 1. Observation

The detector alone, with VOUT held at 2 VDD and EN rising at 20 ns, asserts READY 0.478 us after EN at typical. With VOUT rising from ground after EN as a single pole towards 2.35 V (80 ns), READY comes 0.592 us after EN, although VOUT passes the rising trip about 0.16 us after EN. The whole circuit at typical asserts READY 0.65 us after EN.

## 2. Cause

The blanking timer is not the last event. Both dividers start from VSS at EN, and the VOUT tap follows a rising VOUT through its own RC, so the comparator crosses later than the timer runs out. A model that holds READY low for the timer alone is about 0.15 us early.

## 3. Fix

The model bench runs the detector twice. The first run, with VOUT stepped to 2 VDD at EN, gives the timer alone (blanking_timer_us). The second drives VOUT with the model's own start at the corner, from the core fit and the clock chain's start delay, and the time from EN to READY there is the model's blanking time (blanking_us). Neither run uses the whole-circuit transient that the model is compared with.
