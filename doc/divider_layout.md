# divider layout

## 1. Floorplan

The divider is drawn by layout/divider.py with KLayout and the kit's PCells (`make layout-divider` writes build/gds/divider.gds, `make plot` draws doc/divider_layout.png). It measures 68.1 x 31.1 um (2121 um2, 0.0021 mm2). The 15 PMOS stand in one row at the top in a single n-well strip, with the VDD tie strip above them, and the 15 NMOS stand in a row at the bottom, mirrored so that their bars face up, with the VSS substrate tie strip below them. A channel of 15 horizontal Metal4 tracks, one a net, lies between the two rows.

Each column of 3.9 um holds one PMOS above one NMOS, at a pitch of 4.5 um, in the order of the signal path. The following table gives the columns from left to right.

| Column | PMOS | NMOS | Function |
|---|---|---|---|
| 1 | MP1 | MN1 | reset inverter |
| 2, 3 | MP2, MP3 | MN2, MN3 | clock inverters (clkb, clki) |
| 4 | MP4 | MN4 | master input gate |
| 5, 6 | MP5, MP6 | MN5, MN6 | master NOR with reset |
| 7, 8 | MP7, MP8 | MN7, MN8 | master keeper and its gate |
| 9 | MP9 | MN9 | slave input gate |
| 10, 11 | MP10, MP11 | MN10, MN11 | slave NAND with reset |
| 12 | MP12 | MN12 | slave output (qi) |
| 13 | MP13 | MN13 | slave keeper gate |
| 14, 15 | MP14, MP15 | MN14, MN15 | output buffers (Q, QB) |

Every device has a gate bar on the side away from the channel and a drain bar and a source bar on the side toward it. Each bar runs only from the device's contact to its own stub (divider: wiring load of the first drawn version). A source on VDD or VSS reaches the tie strip of its row through a Metal3 strap over the device. Every other terminal reaches its track through a vertical Metal3 stub. The PMOS stubs take the first, third and fifth of six slots of 0.6 um in the column, and the NMOS stubs take the other three, so the stubs of the two rows never meet in the channel. The following table gives the use of each layer.

| Layer | Use |
|---|---|
| Metal1 | source, drain and tap contacts, gate bars |
| Metal2 | gate pads, drain and source bars, VDD and VSS rails over the tie strips |
| Metal3 | stubs to the tracks, straps to the rails |
| Metal4 | one horizontal track a net, port labels of the signals |

## 2. Wells and ties

The PMOS row lies in one n-well that also holds the ntap1 strip of the VDD rail, and the ptap1 strip of the VSS rail runs along the NMOS row. Each strip spans the whole row, 2.8 to 3.7 um from the diffusions, so every diffusion lies well within the 20 um of rules LU.a and LU.b. The layout script reads every rule value that it uses (for example V1_a, Vn_b1, Mn_b and NW_c1) by name from the kit's technology file.

## 3. Ports

VDD and VSS are labelled on their Metal2 rails at the left end, and the signal ports on their Metal4 tracks at the track's left end. No inner net is probed by a testbench, so no inner net carries a label. The ports are listed below.

| Port | Direction | Layer |
|---|---|---|
| VDD, VSS | supply | Metal2 rail, 0.8 um |
| EN | input | Metal4 track, 0.4 um |
| CLK | input | Metal4 track, 0.4 um |
| Q, QB | output | Metal4 track, 0.4 um |

## 4. Verification

The divider is signed off by `signoff run signoff/divider.toml -j 2`, which gave SIGNOFF PASS at this revision. The kit's KLayout deck finds no violation, and Magic's extraction matches the schematic uniquely in 30 transistors and 6 ports, with 104 fF of wiring capacitance. The simulated netlist is build/merged/divider.spice (`make merged-divider`). Every device has one finger, so the merge leaves the devices as Magic lists them.

The row divider_duty runs the divider testbench (benches/divider.sp) on the merged netlist at each corner. A 20 MHz clock reaches CLK through 1 kohm and two inverters, EN rises through 1 kohm at 105 ns, and Q and QB each drive the input gates of the phase generator's NOR (1.2 um PMOS, 0.3 um NMOS) and 5 fF of wire. The duty cycle of Q is read over each of the periods 2 to 8 after EN, and every period is judged. The following table gives the figures of that run and of the same testbench on the schematic (`signoff sim signoff/divider.toml divider --corner typical,slow_cold,fast_hot --schematic -j 2`).

| Corner | Q duty, extracted | Q duty, schematic | QB after Q, extracted | Supply current, extracted |
|---|---|---|---|---|
| typical | 50.065% | 50.015% | 248 ps | 2.77 uA |
| slow_cold | 50.114% | 50.028% | 418 ps | 2.50 uA |
| fast_hot | 50.049% | 50.013% | 170 ps | 3.16 uA |

The duty cycle is the same in every period of a run within the printed digits. The limit is 49 to 51%. On the schematic, which no longer carries wire loads, the supply current is 0.80 uA at typical and QB follows Q by 52 ps. Each run of the testbench on the merged netlist took 6 to 8 s of analysis time by ngspice's own count (`rusage time` in the deck).
