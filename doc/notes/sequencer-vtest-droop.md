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

## 4. MOS decoupling in place of the MIM units

The four MIM units took the macro's MIM to about 107% of the 174,800 um2 per chip that rule MIM.gR recommends. They were replaced by four thin-oxide NMOS of 128/4 um behind the header, gate on VTEST and source, drain and body on VSS, 25.0 pF at slow_cold and 25.7 pF at typical in 2048 um2 of gate (doc/trim_select_layout.md). Their gate leakage of 0.07 to 8.1 uA flows only in test mode, because VTEST sits at 0 V with TEST low. The header stays at 120/0.45 um.

The VTEST testbench was run again with trim_select drawn and extracted (`make vtest` on commit c9027be, record in records/vtest.txt). The following table adds that run to the attempts above.

| Attempt | Header | Decoupling on VTEST | Lowest VTEST, typical | Lowest VTEST, slow_cold |
|---|---|---|---|---|
| 3 | 120/0.45 um, drawn | 697 decap cells and 4 thin-oxide NMOS of 128/4 um, drawn | 1.1565 V (96.4%) | 1.0415 V (96.4%) |

The lowest VTEST falls on the carry edge at both corners. The carry edge's cycle drew 2.95 pC at typical and 2.50 pC at slow_cold, against 1.07 pC and 0.90 pC for the cycle before it. The header drop at the mean current of 57 uA is 12.0 mV at slow_cold on the extracted block (row header_drop of signoff/trim_select.toml).
