# Trim sequencer: VTEST droop at the counter's largest carry

## 1. Observation

The first run of the VTEST testbench (`signoff sim records/records.toml vtest`, benches/vtest.sp) put the routed sequencer behind the 40/0.45 um header of trim_select, with the 697 decap cells that the flow now places (22.5 pF at slow_cold, from a small-signal run of one decap_8 and one decap_4 at ss and -40 C, 34.7 and 17.6 fF) and its wire loads from the SPEF. It started at count 1019 and ran through the carry from 1023 to 1024, with a rising edge of the reference clock on the same oscillator edge. VTEST fell to 1.1148 V at typical (92.9% of VDD) and to 1.0033 V at slow_cold (92.9%), against the 95% that the 1.08 V Liberty of the sign-off needs.

## 2. Cause

The cycle of the carry edge drew 2.86 pC from the header at typical and 2.32 pC at slow_cold, against 1.06 pC and 0.87 pC for the cycle before it, in which one count bit toggles. Almost all of it is drawn within the first nanoseconds of the edge, when a header of 40 um gives about 0.2 mA, so the decoupling supplies it and the droop is close to the charge over the capacitance on VTEST. The header sets the recovery and the mean drop, which the charge at 20 MHz makes 57 uA if every edge were a carry.

## 3. Fix

Four 74 x 74 um cap_cmim units were added on VTEST in trim_select (29.6 pF at slow_cold, 7.40 pF a unit in the same run), and the header was widened to 120/0.45 um so that 57 uA drops about 15 mV at slow_cold (71 uA per 50 mV for 40 um). The decap cells of the flow were kept, because they sit on VTEST behind the header and add no power-down current. The attempts are listed below, each at both corners of the testbench.

| Attempt | Header | Decoupling on VTEST | Lowest VTEST, typical | Lowest VTEST, slow_cold |
|---|---|---|---|---|
| 1 | 40/0.45 um | 697 decap cells | 1.1148 V (92.9%) | 1.0033 V (92.9%) |
| 2 | 120/0.45 um | 697 decap cells and 4 cap_cmim of 74 x 74 um | 1.1610 V (96.8%) | 1.0441 V (96.7%) |

The MIM units add about 0.022 mm2 to the macro's MIM, which already stands at 94% of what rule MIM.gR recommends for a chip, so the chip's own MIM check must count them. The decap cells alone would need the sequencer's core utilisation lowered to about 25% for the same capacitance.

With the second attempt the carry edge's cycle drew 2.93 pC at typical and 2.48 pC at slow_cold, and the power-down current at fast_hot went from 229.3 to 230.1 nA (`signoff sim signoff/fringepump.toml powerdown --corner fast_hot`), because the wider header leaks a little more into VTEST.
