# fringepump_analog layout

## 1. Floorplan

The analog top is drawn by layout/fringepump_analog.py with KLayout (`make layout` writes build/gds/fringepump_analog.gds after the blocks, `make plot` draws doc/fringepump_analog_layout.png). It places the GDS of the six drawn blocks, draws the 11 reservoir units of cap_cmim and the wiring between them, and nothing else. The picture was drawn from the layout of the commit that added this document.

![fringepump_analog layout](fringepump_analog_layout.png)

The reservoir fills two columns at the left. The clock chain (oscillator, divider and phase generator) forms a row along the bottom, with the phase generator nearest the core's switches. The core stands above a routing channel, and the ready detector and trim_select form a column at its right, the detector next to the core's output. The following table gives each block's bounding box, with the origin at the lower left corner of the reservoir.

| Block | Lower left (um) | Size (um) | Area (um2) |
|---|---|---|---|
| reservoir, 2 x 6 slots of 75.2 um | 0, 0 | 150.4 x 451.2 | 67,860 |
| oscillator | 160.40, 0 | 458.00 x 62.31 | 28,538 |
| divider | 628.40, 0 | 68.14 x 31.13 | 2,121 |
| phase_generator | 706.54, 0 | 149.14 x 30.23 | 4,509 |
| pump_core | 160.40, 87.31 | 559.63 x 379.30 | 212,268 |
| ready_detector | 730.03, 87.31 | 166.94 x 194.78 | 32,518 |
| trim_select | 730.03, 292.09 | 167.90 x 138.00 | 23,170 |

The blocks take 897.9 x 466.6 um. With the two rings the top measures 947.9 x 516.6 um, 0.490 mm2. That is over the 0.34 mm2 budget of the whole macro before the sequencer is placed. The blocks' own bounding boxes and the reservoir already add up to 0.371 mm2, so no placement of these blocks meets the budget. The largest gaps left are the 10 um spaces between blocks, the 25 um channel and the unused slot of the reservoir.

## 2. Reservoir

The 11 units of 74 x 74 um stand in two columns of six slots at a pitch of 75.2 um, with the lower right slot empty. Neighbouring units share the edge of their Metal5 bottom plates, and TopMetal1 bridges 20 um wide join the top plates across the gaps, as in the core's arrays. The bottom plates reach the VSS ring through Metal5 under the VDD ring and a TopVia1 and TopVia2 stack at each row. The top plates are VOUT.

The macro's MIM area, measured on the MIM layer of the GDS, is given in the following table against the 174,800 um2 per chip that rule MIM.gR recommends.

| Part | MIM area (um2) |
|---|---|
| flying capacitors and booster capacitors (pump_core) | 104,186 |
| reservoir | 60,236 |
| ready_detector | 324 |
| oscillator | 116 |
| total | 164,862 |
| share of MIM.gR | 94.3% |

## 3. Supplies

VDD is an inner ring of TopMetal1 and VSS an outer ring of TopMetal2, each 8 um wide, 6 um and 17 um outside the blocks. A VSS strap therefore passes over the VDD ring, and a VDD strap climbs to TopMetal2 through TopVia2 on the VDD ring, so no strap crosses the other ring on its own layer. Every strap is 4 um of TopMetal2, which no block uses, and lands on the block's own supply track through a stack of vias where the block has no Metal5 or TopMetal1. The divider's and the phase generator's Metal2 rails are extended past the block's edge to their stacks. Each block has one strap for each supply, except the core, which has two, one at each end of its supply tracks.

## 4. Wiring

The inter-block signals run in the channel between the bottom row and the core, one horizontal Metal4 track for each net at a pitch of 1.5 um, and reach the blocks' pin tracks on vertical Metal5 through Via4. The trim code and the detector's EN and IREADY run down through a column of trim_select and the ready detector where neither block has Metal5. The clock and the divider's outputs cross the 10 um gaps between the oscillator, the divider and the phase generator on Metal5, so CLK, Q and QB never enter the channel. The phases leave the core's lower edge and stay below its output track.

VOUT leaves both ends of the core's output track on TopMetal1 10 um wide, to the reservoir's top plates at the left and down to the detector's VOUT pin at the right. It crosses the core's Metal5 plate straps on TopMetal1 and no signal net.

The layout script checks its own wires against each other and against the blocks' Metal5, TopMetal1 and TopMetal2 before it writes the GDS, and stops on any clash.

## 5. Ports

Every port of fringepump_analog is labelled on metal in the top cell. The ports that belong to one block are labelled on that block's pin track, so they are reached from above at the macro level. The following table gives the ports and where their labels lie.

| Port | Label |
|---|---|
| VDD | VDD ring, TopMetal1 |
| VSS | VSS ring, TopMetal2 |
| VOUT | output bus, TopMetal1 |
| EN | EN channel track, Metal4 |
| IBIAS, CLK | oscillator pin tracks, Metal4 |
| READY | ready_detector pin track, Metal4 |
| TEST, VTEST, FUSE0 to FUSE4, SEARCH0 to SEARCH4 | trim_select pin tracks, Metal4 |
| PWELL1, PWELL2, NWELL1, NWELL2 | pump_core pin tracks, Metal4 |

The four well nets are ports so that pump_wells, which holds the switch wells' junctions, stands beside fringepump_analog in every deck. The top's LVS therefore sees no isolbox device.

## 6. Wiring loads

layout/wire_loads.py reads the top's extraction and each leaf's own extraction and writes spice/wire_loads.spice (`make wire-loads`). A net's ground load is its capacitance in the top's extraction less the capacitance that the leaves on it hold themselves. A coupling between two inter-block nets of 0.1 fF or more is written as a coupling capacitor and taken out of both ground loads. The subcircuit fringepump_wires is placed by benches/analog_wires.inc in decks that simulate each leaf's extraction. The following table gives the ground loads of the current layout.

| Net | Ground load (fF) |
|---|---|
| CLK | 1.8 |
| Q, QB | 2.4, 0.9 |
| P1, P2 | 31.0, 10.0 |
| S1, S2 | 17.9, 9.2 |
| EN | 40.4 |
| IREADY | 21.9 |
| TRIM0 to TRIM4 | 20.2 to 37.6 |
| VOUT | 194.8 |

The largest couplings lie between neighbouring channel tracks. They are given in the following table.

| Nets | Coupling (fF) |
|---|---|
| EN, IREADY | 33.7 |
| P1, S1 | 28.1 |
| IREADY, TRIM0 | 21.7 |
| neighbouring TRIM nets | 22.2 to 29.2 |
| EN, S2 | 10.1 |
| P2, S2 | 8.2 |

## 7. Verification

The top is signed off by `signoff run signoff/fringepump_analog.toml`. The kit's KLayout deck finds no violation, and Magic's flat extraction matches fringepump_analog in spice/fringepump.spice, whose blocks come from the leaves' own schematics. The planted fault tests/faults/top_divider_vss_strap.patch leaves out the divider's VSS strap, and LVS fails because the divider's devices then reach VSS only through the substrate.

The row top_output runs the pump testbench (benches/pump_drawn.sp) on the merged flat extraction of the whole top, with pump_wells beside it, at slow_cold and 1.08 V, where the output budget is worked. The run of `signoff run signoff/fringepump_analog.toml` on the commit that added this document gave SIGNOFF PASS with the figures in the following table, beside the same testbench on each leaf's extraction with the generated wiring loads (`signoff sim signoff/fringepump.toml pump --corner slow_cold --at vdd=1.08`).

| Figure | Flat top | Leaves with wiring loads |
|---|---|---|
| lowest output (row top_output, at least 1.95 V) | 2.0112 V | 2.0114 V |
| ripple | 28.3 mV | 28.3 mV |
| READY after EN | 1.356 us | 1.345 us |
| efficiency | 75.20% | 75.41% |
| trimmed frequency, code 15 | 9.872 MHz | 9.911 MHz |
| ngspice analysis time | 406 s | 339 s |

The two agree within 0.2 mV in the output, so the generated loads stand in for the top's wiring in decks that simulate the leaves.
