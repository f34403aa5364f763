# pump_core: EN high while the supply ramps

## 1. Observation

At slow_cold, with VDD ramped from 0 V in 100 ns and again in 5 us, no initial condition, and EN driven high by a buffer on the same supply throughout, VOUT settled below 1.95 V at full load and READY never asserted. The same 100 ns ramp with EN held low, and raised once VDD reached 1.08 V, met 1.95 V and asserted READY within 2 us of EN. The runs held the flat extraction of fringepump_analog with pump_wells, 100 uA and 10 pF on VOUT and a 5 uA IBIAS source, and no bench of the project repeats them.

## 2. Cause

The booster precharge devices act only while EN is low. With EN high during the ramp each PRE node follows its booster node, so the precharge PMOS acts only as a diode and each NMOS booster node starts a PMOS threshold below VDD. Its boosted level then stays below VDD plus the HV NMOS threshold, the cross-coupled clamps never restore it, and the charge switches get too little drive. At -40 C that state holds.

## 3. Fix

The circuit is unchanged. The datasheet's pin table and section 9 require EN to be held low while VDD ramps and raised once VDD is within 1.08 to 1.32 V, and state that with EN high during the ramp the output can stay below 1.95 V with READY low at slow_cold. The pump, no-load and model benches already raise EN 0.2 us after the supply ramp ends, and the op_start and zero_start benches start with EN low.
