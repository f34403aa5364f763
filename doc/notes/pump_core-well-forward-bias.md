# pump_core: switch wells forward-biased on the first plate edges

## 1. Observation

In the core testbench at fast_hot, starting with VDD and every capacitor at 0 V, the first plate edges after EN forward-biased the body junctions of the switches. With tie devices 1 um wide in the first sizing, the isolated p-well of a charge switch stood 0.94 V above its top plate at the first fall of P1, and the top plate stood 0.69 V above the n-well of its transfer switch at the first rise of P1. In steady state the largest forward bias was 0.12 V on the n-well and 0.04 V on the p-well.

## 2. Cause

While VOUT is still low, the first window empties the top plate below VDD, so the p-well, tied to the plate as the lower terminal, sits near 1 V when P1 falls. The plate then drops by a full VDD in about 0.2 ns, faster than the tie can discharge the well, and the source junction carries the difference. The n-well case is the mirror image. With VOUT near ground the n-well rests at the precharge level of the plate, and the first VDD step of the plate arrives faster than the tie can charge the well.

## 3. Fix

The four tie devices of each plate were widened from 1 um to 4 um. This lowered the steady-state forward bias at fast_hot to 0.09 V on the n-well and 0.03 V on the p-well, but it left pulses on the first two cycles. The following table gives the largest pulse of either plate with the final sizes.

| Junction | Corner | Cycle after EN | Peak | Time above 0.5 V |
|---|---|---|---|---|
| p-well to top plate | typical | 1, 2 | 0.83 V, 0.80 V | 0.3 ns, 1.3 ns |
| p-well to top plate | slow_cold | 2 | 0.70 V | 1.7 ns |
| p-well to top plate | fast_hot | 1, 2 | 0.99 V, 0.80 V | 0.3 ns, 0.8 ns |
| top plate to n-well | typical | 1, 2 | 0.65 V, 0.66 V | 0.5 ns, 0.9 ns |
| top plate to n-well | slow_cold | 1 | 0.56 V | 0.4 ns |
| top plate to n-well | fast_hot | 1 | 0.62 V | 0.4 ns |

From the third cycle on, no pulse exceeds 0.45 V on a p-well or 0.21 V on an n-well at any corner. Ties of 16 um lowered the peaks to 0.70 to 0.80 V on the p-well and 0.46 to 0.67 V on the n-well and shortened the pulses to 0.4 ns or less, but their gate and junction capacitance on the top plates cost 0.4 points of core efficiency at typical, so they were not kept.

The p-well pulse is collected by the nBuLay at VDD, so it only charges the plate from VDD, in the direction of the charge switch. The n-well pulse injects roughly 40 fC into the substrate per edge (60 fF of well charged by about 0.7 V), on the first two cycles after enable only, so the layout must place substrate taps beside the transfer-switch n-wells.

## 4. Extracted core

The pulses were measured again on the extracted core with the well junctions of pump_wells in place, in a copy of the core testbench that printed the largest forward bias of each well in the first 200 ns after EN and in the last microsecond. The copy is not part of the project. The following table gives the largest pulse of each plate in the first 200 ns.

| Junction | Corner | Plate 1 | Plate 2 |
|---|---|---|---|
| p-well to top plate | typical | 0.85 V | 0.86 V |
| p-well to top plate | slow_cold | 0.65 V | 0.73 V |
| p-well to top plate | fast_hot | 0.96 V | 0.83 V |
| top plate to n-well | typical | 0.66 V | 0.58 V |
| top plate to n-well | slow_cold | 0.64 V | 0.68 V |
| top plate to n-well | fast_hot | 0.63 V | 0.58 V |

The peaks lie within 0.05 V of the schematic's, except the n-well pulse at slow_cold, which rose from 0.56 V to 0.68 V. In the last microsecond the largest forward bias of plate 1 is 0.08 V on the p-well and 0.10 V on the n-well at slow_cold, and lower at the other corners. The layout places substrate taps on both sides of each transfer-switch n-well.
