# trim_select layout

## 1. Floorplan

trim_select is drawn by layout/trim_select.py with KLayout and the kit's PCells (`make layout-trim_select` writes build/gds/trim_select.gds, `make plot` draws doc/trim_select_layout.png). It measures 167.9 x 138.0 um (0.0232 mm2) and holds no MIM. The block lies in four rows of devices, each above a channel of horizontal Metal4 tracks of its own. The lowest row holds the VTEST header beside half of the VTEST decoupling, the next row the other half with bit 4 and the test inverter, and the two upper rows bits 0 to 3, two bits a row. Nets that reach more than one channel (VTEST, VSS, VDD, TEST and test_b) are joined by vertical Metal5 links in a strip at the left edge. The following table gives the blocks with their place.

| Block | Contents | x span | Row base |
|---|---|---|---|
| links | 5 Metal5 links | 0.0 to 9.2 um | |
| header | MH, 120/0.45 um thick-oxide PMOS of 24 fingers | 12.8 to 36.7 um | 0 um |
| decoupling | MC1, MC2 | 40.3 to 116.8 um | 0 um |
| decoupling | MC3, MC4 | 12.8 to 89.3 um | 41.5 um |
| bit 4 PMOS | MP5, MP4a to MP4f | 92.9 to 127.9 um | 41.5 um |
| bit 4 NMOS | MN5, MN4a to MN4f | 131.5 to 166.5 um | 41.5 um |
| bits 0 and 1 | PMOS and NMOS of each bit | 12.8 to 144.5 um | 87.7 um |
| bits 2 and 3 | PMOS and NMOS of each bit | 12.8 to 144.5 um | 119.1 um |

Each select bit is a NAND-NAND multiplexer of six PMOS in one n-well and six NMOS on one substrate tie, so the rows share their VDD and VSS tracks with the bits beside them. Each device terminal reaches the channel below its row through a vertical Metal3 stub. The following table gives the use of each layer.

| Layer | Use |
|---|---|
| Metal1 | source, drain and tap contacts, gate bars |
| Metal2 | source, drain and gate bars along each device |
| Metal3 | vertical stubs from the bars to the tracks |
| Metal4 | one horizontal track a net in each channel, port labels |
| Metal5 | links between the channels |

## 2. Header and decoupling

The header MH is one thick-oxide PMOS of 24 fingers of 5 um in its own n-well tied to VDD. Its source and drain bars are 1 um wide, and its VDD and VTEST stubs are 2 um wide with arrays of vias, because the charge of the counter's largest carry is drawn through it within a few nanoseconds.

The decoupling MC1 to MC4 is four thin-oxide NMOS of 128/4 um in eight fingers of 16 um, each gate on VTEST and source, drain and body on VSS. The four give 2048 um2 of gate, 25.0 pF at slow_cold and 25.7 pF at typical (section 4). Every finger's gate contact carries a Via1 to the gate bar, and the VTEST and VSS stubs are 2 um wide. The decoupling sits behind the header, so in power-down it lies at 0 V and leaks nothing.

## 3. Wells, ties and ports

Every group of transistors carries a tap at its left end and a tie strip along its top edge, so no diffusion lies more than 20 um from a tie (rule LU.a). The layout script reads the rule values that it uses (for example V1_a, Vn_b1, Cnt_d and NW_c1) by name from the kit's technology file.

Every port is labelled on its Metal4 track in the lowest channel that holds it, at the track's right end. The ports are listed below.

| Port | Direction | Track width |
|---|---|---|
| VDD, VSS | supply | 2 um |
| VTEST | sequencer supply output | 2 um |
| TEST, FUSE0 to FUSE4, SEARCH0 to SEARCH4 | input | 0.4 um |
| TRIM0 to TRIM4 | output | 0.4 um |

## 4. Verification

The block is signed off by `signoff run signoff/trim_select.toml -j 2`, which gave SIGNOFF PASS. The kit's KLayout deck finds no violation, and Magic's extraction matches the schematic in 67 devices and 19 ports, with 923.8 fF of wiring capacitance. The simulated netlist is build/merged/trim_select.spice (`make merged-trim_select`), in which the 32 decoupling fingers are merged into one device and the header's 24 fingers into one.

The row header_drop runs the header testbench (benches/header.sp) on the merged netlist at each corner. TEST is driven high through 1 kohm, every select input is tied low through 1 kohm, and a kit NMOS mirror draws 57 uA from VTEST. The drop includes the gate leakage of the decoupling, which flows through the header as well. The following table gives the figures of that run.

| Corner | VDD - VTEST | Load | Own current in test mode |
|---|---|---|---|
| typical | 7.91 mV | 57.16 uA | 0.83 uA |
| slow_cold | 12.02 mV | 56.88 uA | 0.07 uA |
| fast_hot | 6.97 mV | 57.40 uA | 8.00 uA |

The limit is 15 mV. The own current is the block's supply current less the load, almost all of it the gate leakage of the decoupling. Each run took 0.4 to 0.7 s of analysis time by ngspice's own count.

The decoupling testbench (benches/decoupling.sp, `signoff sim records/records.toml decoupling --corner CORNER`) steps the gate of one decoupling device from 0.1 V below the corner's supply to the supply through 1 kohm. The capacitance is the charge of the step over the step, with the settled gate leakage taken off. The following table gives its figures for one device and for the four.

| Corner | One device | Four devices | Gate leakage of four |
|---|---|---|---|
| typical | 6.43 pF | 25.7 pF | 0.87 uA |
| slow_cold | 6.24 pF | 25.0 pF | 0.07 uA |
| fast_hot | 6.54 pF | 26.2 pF | 8.1 uA |

The leakage of the four agrees with the block's own test-mode current in the header testbench.
