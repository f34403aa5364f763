# phase_generator: non-overlap gaps under 2 ns

## 1. Observation

The core's gap_charge row is met with plate gaps and window insets of 2 ns, which is what the core bench's phase sources give. In the phase bench runs on the generator at commit 914dff8, the steady gaps after the first period were shorter than that at two corners. They are listed in the following table.

| Corner | Plate gap (ns) | Window inset (ns) |
|---|---|---|
| typical | 1.940 | 2.061 |
| slow_cold | 2.072 | 2.283 |
| fast_hot | 1.872 | 1.975 |

## 2. Fix

The guard inverters were lengthened from L = 1.5 um to L = 1.7 um, with their widths unchanged. With the arming latch added, the phase bench then gave a smallest plate gap of 2.383, 2.517 and 2.315 ns and a smallest window inset of 2.553, 2.807 and 2.452 ns at typical, slow_cold and fast_hot.
