# pump_core: gate boosters start slowly without precharge

## 1. Observation

With the precharge devices taken out, the core testbench at slow_cold started both NMOS booster nodes at 0.03 V when EN rose. The low level of each node then rose by only 0.05 to 0.23 V per cycle and reached 0.9 V in the eighth cycle, so the charge switches recharged the plates only in part during the first cycles. VOUT reached 1.75 VDD 0.63 us after EN. With the precharge in place the same run gives 0.29 us, and the settled output is 2.05 V in both runs.

## 2. Cause

Nothing charges a booster node while the supply ramps with EN low. The first window lifts a node from 0 V to about 0.85 VDD, which leaves the opposite clamp, whose body is the substrate, with little gate drive above its threshold. Each cycle therefore recovers only part of the deficit. In these runs the boosters do not stall outright, but the start takes twice as long and depends directly on the clamps' threshold at the cold corner.

## 3. Fix

Each NMOS booster node has an HV PMOS precharge device to VDD, and each PMOS booster node one to VMAX. The gate of the NMOS-side device is pulled to VSS while EN is low and tied to its own booster node through a helper PMOS while EN is high, so it cannot conduct back into VDD when the node is boosted. Its source-gate voltage while the booster runs peaks at 0.29 V at fast_hot on a plate edge of the first cycle, where it passes under 10 nA, and stays below 0.11 V in steady state. The PMOS-side device is gated by EN shifted onto VMAX, so it is off with zero gate drive while EN is high. The core testbench prints both booster levels at the EN edge (gn_en_v and gp_en_v), and both equal VDD at every corner.
