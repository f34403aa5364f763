# pump_core: booster nodes loaded by their wiring

## 1. Observation

The first drawn core passed DRC and LVS, but the core testbench on its extracted netlist gave 1.987 V at slow_cold and 1.08 V (`signoff sim signoff/pump_core.toml core --corner slow_cold --out build/sim_layout_pc`), against 2.053 V on the schematic with its wire-load estimates. Magic gave the gate nodes of the switches about 115 fF of wiring each (GN1 118 fF, GP1 115 fF), where the schematic had estimated 5 fF and 10 fF.

## 2. Cause

A booster swings its gate node through the divider of its capacitor (0.43 pF on GN, 1.26 pF on GP) against the switch gate and the wiring. The extra wiring cut the swing of GN by about a seventh, so the charge switches conducted less at slow_cold. Most of it was coupling, not load to ground. The channel tracks of GN1 and GN2 were neighbours at 0.6 um spacing (31 fF between them, and they swing in antiphase), GN1 ran beside PRE1, and the Metal3 stubs of the cross-coupled clamps ran side by side at 0.3 um for their whole length.

## 3. Fix

The tracks were reordered so that each booster node runs between two nets that do not swing against it (ENH, ENHB, VMAX and EN), and nearest the transistor row, so its stubs are short. Track spacing became 1.0 um and stub spacing 0.6 um. The charge and transfer switches and the boosters were moved next to the centre, near the booster capacitors. GN1 fell to 53 fF and GP1 to 69 fF of wiring, and the same testbench gave 2.034 V at slow_cold, 19 mV under the schematic.
