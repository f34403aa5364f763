# oscillator: transients end with "timestep too small"

## 1. Observation

Scratch runs of the trim chain (oscillator, divider and phase generator, 420 ns from enable, `tran 0.5n`, Gear, reltol 1e-4) stopped with "Timestep too small; ... trouble with node en" in 4 to 5 of 48 runs spread over codes and corners. The first signoff-style trim run stopped the same way in its second step (code 8, at 98.7 ns). With `set ngdebug` every node reads NaN from the failing time point on. Each stop fell where an oscillator node began a fast edge after a quiet stretch of 0.5 ns steps, either the Schmitt trigger snapping or an inverter leaving its rail.

## 2. Cause

The kit's PSP model has no voltage limiting, so a Newton iterate taken with a long step across such an edge can leave the model's range and return NaN. Every shorter step that ngspice then tries fails as well, which points to the retries starting from the poisoned iterate. The failure is chaotic: the same deck with any small change (another integration method, another maximum step, one more femtofarad) runs through. The rate stayed the same with an ideal resistor in place of RREF (5 of 48), with EN from a PWL source instead of a B source (4 of 48) and with two inverters in front of the Schmitt trigger (4 of 48), and it rose with rshunt=1e12 (9 of 48).

## 3. Fix

A maximum step of 0.1 ns removed the failures (0 of 48) at 1.5 times the CPU time. The trim search instead runs a step that stops short of its window once more with the trapezoidal rule and then restores the deck's method, and it stops with an error if the second run stops short too. The trim bench treats its two corner runs the same way. The first run's message stays in the log, so a deck bench judged on its log would still need the retry to be accepted there. Long whole-circuit transients meet the same failure.

The trim bench later moved to a single search transient at a 0.2 ns maximum step, with a rerun at 0.1 ns, because the longer transient stopped far more often at 0.5 ns (Clock chain: "timestep too small" traced to the oscillator).
