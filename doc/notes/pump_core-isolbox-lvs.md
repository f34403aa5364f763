# pump_core: isolated p-wells in the LVS reference

## 1. Observation

A throw-away cell with one HV NMOS (4/0.45 um) in an isolated p-well was drawn with the kit's PCells (an isolbox box of 10 x 10 um with its contact ring, a ptap1 inside the box and a ptap1 outside) and extracted with `signoff extract`. Magic extracted the transistor with the p-well tap as its body and nothing else. The isolbox itself, the p-well to nBuLay junction and the nBuLay to substrate junction were absent, and the box's n-well ring and the substrate became plain nets with only wiring capacitance between them. The schematic at that time held the kit's isolbox device (XDisol1, XDisol2), which Magic cannot produce, so pump_core could not match.

The first drawing of that test also failed to match for another reason. In KLayout's Python, `DTrans(x, y)` with two integers is read as a rotation code and a mirror flag, not as a displacement, so both ptap1 cells landed at the origin and the p-well had no tap. The layout script therefore always builds its transformations from a `DVector`.

## 2. Decision

The LVS reference holds exactly what Magic extracts. The core's schematic keeps each charge switch and its two tie devices with the p-well as their body, and brings the four well nets out as ports (PWELL1, PWELL2, NWELL1, NWELL2). The nBuLay boxes are tied to VDD inside the core.

The junctions that the capacitance-only extraction drops are kit devices in a small subcircuit, pump_wells (spice/pump_wells.spice), which every deck places beside pump_core on the same nets. The following table gives its devices, sized from the drawn wells of layout/pump_core.py.

| Device | Kit model | Terminals | Size |
|---|---|---|---|
| xbox1, xbox2 | isolbox | PWELLn, VDD, VSS | 35.12 x 20.80 um box |
| xnwell1, xnwell2 | ddnwpsub | NWELLn, VSS | 37.22 x 16.40 um well |

The kit has no model of a plain n-well to substrate, so the transfer-switch n-wells use the junction of the kit's deep n-region to substrate, with the drawn area and perimeter. The other n-wells of the core (header, drivers, VMAX and the NMOS booster's precharge devices) are on supply or booster nets and have no junction device yet.

## 3. Check

The core testbench on the schematic at typical (`signoff sim signoff/review_cases.toml core --corner typical --out build/sim_layout`), with the wire-load estimates removed and pump_wells in place, gives 2.314 V at full load, 18.7 mV of ripple, 1.20 V on the booster at EN and 0.026 pC of gap charge, against 2.313 V, 1.20 V and 0.019 pC with the estimates and the isolbox inside the core.

The whole circuit on the schematics at typical and 1.2 V (`signoff sim -j 1 signoff/fringepump.toml pump --corner typical --at vdd=1.2 --out build/sim_layout_pump`) gives 2.310 V at full load and 19.7 mV of ripple, against 2.309 V and 19.6 mV in the project's results table.
