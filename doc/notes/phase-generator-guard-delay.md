# phase_generator: non-overlap gaps set by the drawn wiring

## 1. Observation

The core's gap_charge row is met with plate gaps and window insets of 2 ns, which is what the core bench's phase sources give. In the phase bench runs on the generator at commit 914dff8 (guard inverters at L = 1.5 um, 5 fF of estimated wire on each output), the steady gaps after the first period were shorter than that at two corners. They are listed in the following table.

| Corner | Plate gap (ns) | Window inset (ns) |
|---|---|---|
| typical | 1.940 | 2.061 |
| slow_cold | 2.072 | 2.283 |
| fast_hot | 1.872 | 1.975 |

The guard inverters were first lengthened to L = 1.7 um, which gave gaps of 2.315 to 2.517 ns on the schematic. The drawn generator with those devices, driven by the divider's schematic in benches/phase.sp, then gave smallest gaps of 4.402, 4.786 and 5.671 ns at fast_hot, typical and slow_cold.

## 2. Cause

The guard inverters are only 0.3 and 0.15 um wide, so the wiring is a large part of their load. In the extraction each delay net carries about 6 fF of drawn wiring, mostly in the Metal3 stubs that cross the channel, and x1_late and x2_late about 15 fF, which doubled the delay of the chain.

## 3. Fix

The guard inverters are L = 1.1 um, sized on the drawn wiring. The row phase_gap of `signoff run signoff/phase_generator.toml -j 1` gives the gaps below on the merged extraction, and its figure is the smaller of the two.

| Corner | Plate gap (ns) | Window inset (ns) |
|---|---|---|
| typical | 3.144 | 2.700 |
| slow_cold | 3.823 | 3.314 |
| fast_hot | 2.774 | 2.408 |

The schematic no longer carries wire loads, so on its own it gives only 1.129 to 1.322 ns. Every configuration that simulates the generator must therefore take its layout and merged extraction.
