# Trim bench: corner run failed its operating point at slow_cold

## 1. Observation

In the CI run of the frequency row, 2 of the 40 slow_cold runs (-40 C, 1.08 V, samples 4 and 10) gave no figure. The search itself finished, but the run at the corner's supply and temperature stopped short, and its rerun failed at the operating point with "Transient op failed, timestep too small ... trouble with node en". No trimmed waveform was written, so trim.py stopped with an error and the row was not measured there.

## 2. Cause

EN was driven by a B source equal to v(vdd) times a 0 to 1 shape. The whole-circuit benches had already moved to a plain source, and the failing node was again en.

## 3. Fix

EN is a plain PWL source at the corner's supply through 1 kohm, as in the whole-circuit benches. With it, all 20 runs at slow_cold and 1.08 V (both temperatures, 10 samples each) gave a figure, 9.554 to 9.911 MHz (`signoff sim signoff/fringepump.toml trim --corner slow_cold --samples 10 --at vdd=1.08`). The other 100 runs of the row were not repeated with this source.
