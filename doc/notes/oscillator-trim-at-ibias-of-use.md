# oscillator: code trimmed at one IBIAS and used at another

## 1. Observation

The trim procedure trimmed with a 5 uA IBIAS, while section 5 of the datasheet let IBIAS lie anywhere from 4 to 6 uA. At slow_cold, with the code that the sequencer finds at the slow process, 27 C, 1.2 V and 5 uA, run at 1.08 V, -40 C and 4 uA at full load, the switching frequency fell below the 8.5 MHz of the frequency row, while VOUT and READY met their rows. The run held the flat extraction of fringepump_analog and is not repeated by a bench of the project.

## 2. Cause

The ramp current and the reference voltage both follow IBIAS, so the ideal period is set by the code, RREF and CRAMP alone. The comparator's bias also comes from IBIAS, and its delay, a part of every period, grows as that bias falls. The trim search takes up the delay at the IBIAS where it runs, and at 4 uA a code found at 5 uA leaves the longer delay uncorrected. No run separated the comparator's delay from the other effects of the lower bias, so this cause is inferred from the trim codes of `make ibias-range`, which move from 11 at 6 uA to 24 at 4 uA at slow_cold. The figures of `make ibias-range` trim again at each IBIAS, so they never showed a code carried from one reference current to another.

## 3. Fix

The circuit is unchanged. Step 1 of the datasheet's trim procedure now makes the trim with the reference current that will bias the macro in use, and section 5 states that the frequency row holds over 4 to 6 uA only with the code trimmed at that IBIAS, and that a code trimmed at 5 uA and run at 4 uA misses it at slow_cold.
