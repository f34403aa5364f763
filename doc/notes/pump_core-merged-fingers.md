# pump_core: merged fingers in the simulated netlist

## 1. Observation

Magic lists every finger of a multi-finger device as an instance of its own. The extracted pump_core held 235 instances for the schematic's 76 (the header alone 80 instances of 10 um), and the core bench took about 165 s per run against 55 s on the schematic.

## 2. Fix

`make merged` extracts the current layout with `signoff extract` and runs layout/merge_fingers.py over Magic's netlist. Fingers with the same model, length, gate, bulk and pair of drain and source nets become one instance with the summed width and finger count, and with the junction areas and perimeters summed on each of its two nets. Every coupling capacitor, and so every net of the extraction, is kept. The merged netlist (build/merged/pump_core.spice) is pump_core's `extracted` netlist in every configuration, so signoff still matches it with the schematic and compares its capacitance with Magic's.

## 3. Check

The core bench was run at each corner on Magic's netlist and on the merged one, three runs at a time beside other work (`signoff sim signoff/pump_core.toml core --corner CORNER`, same layout, 1.08 V, full load).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| VOUT, lowest in the last microsecond | 2.0592 and 2.0592 V | 2.0345 and 2.0345 V | 2.0726 and 2.0726 V |
| ripple | 17.085 and 17.092 mV | 20.917 and 20.928 mV | 16.059 and 16.062 mV |
| supply current | 233.59 and 232.76 uA | 232.86 and 232.04 uA | 234.90 and 233.99 uA |
| gap charge | 0.04052 and 0.04051 pC | 0.04135 and 0.04132 pC | 0.03980 and 0.04001 pC |
| EN to 1.75 VDD | 0.2837 and 0.2837 us | 0.3275 and 0.3275 us | 0.2795 and 0.2795 us |
| wall time of the run | 165 and 56 s | 167 and 58 s | 161 and 56 s |

Voltages move by under 0.1 mV, currents and charges by under 0.6%, and times by under 0.1 ns, within the 1 mV, 2% and 1 ns allowed. The supply current falls by 0.35%: with its junctions given, the kit's model takes the finger count as nf, which sets the gate resistance and the edge terms slightly differently from 20 separate fingers.
