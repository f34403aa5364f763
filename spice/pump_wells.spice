* ------------------------------------------------------------------------------
* pump_wells.spice: well junctions of the drawn pump core
* ------------------------------------------------------------------------------
* Magic extracts no well junction, so these stand beside pump_core in every
* deck, on the well ports that pump_core brings out. Sizes are the drawn wells
* of layout/pump_core.py.

.subckt pump_wells VDD VSS PWELL1 PWELL2 NWELL1 NWELL2

* isolated p-wells: p-well to nBuLay and nBuLay to substrate, 35.12 x 20.80 um box
xbox1   PWELL1 VDD VSS isolbox l=35.12u w=20.80u
xbox2   PWELL2 VDD VSS isolbox l=35.12u w=20.80u

* transfer-switch n-wells to substrate, 37.22 x 16.40 um
* The kit has no model of a plain n-well to substrate, so the n-well is given
* the junction of its deep n-region, which has the same area and sidewall form.
xnwell1 NWELL1 VSS ddnwpsub l=37.22u w=16.40u
xnwell2 NWELL2 VSS ddnwpsub l=37.22u w=16.40u

.ends pump_wells
