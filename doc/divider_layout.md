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

The duty cycle is the same in every period of a run within the printed digits. The limit is 49 to 51%. On the schematic, which no longer carries wire loads, the supply current is 0.80 uA at typical and QB follows Q by 52 ps. Each run of the testbench on the merged netlist took 3.8 to 4.0 s of analysis time by ngspice's own count (`rusage time` in the deck), in the sign-off run at b7b88c6 (`signoff run signoff/divider.toml -j 2`).

## 5. In the macro

The merged netlist stands for the divider in every configuration that simulates it: the oscillator's trim bench and the macro's, review and crossing benches. The following table compares the drawn divider with its schematic at typical, each pair from two `signoff sim` runs of the same bench on the cells of 2cc6c8b, the second with the divider simulated from its schematic. The trim bench ran its four supply and temperature points (`signoff sim signoff/oscillator.toml trim --corner typical -j 1`), and the pump bench ran at 1.2 V (`signoff sim signoff/fringepump.toml pump --corner typical --at vdd=1.2 -j 1`).

| Figure | Divider drawn | Divider schematic |
|---|---|---|
| trim.fsw_mhz | 9.473 to 10.401 MHz | 9.470 to 10.398 MHz |
| trim.trim_code | 12 | 12 |
| pump.vout_v | 2.3052 V | 2.3052 V |
| pump.ripple_mv | 19.38 mV | 19.29 mV |
| pump.t_ready_us | 0.9486 us | 0.9498 us |
| pump.vout_error_pct | 0.480% | 0.235% |
| pump.idd_ua | 273.93 uA | 271.88 uA |
| pump.efficiency_pct | 74.46% | 75.02% |

The whole circuit draws 2.05 uA more with the drawn divider, close to the 1.97 uA by which the divider alone exceeds its schematic at typical (section 4), and this costs 0.56 points of efficiency. READY asserts 1.2 ns earlier with VOUT 5.6 mV lower, so the ready accuracy figure doubles while staying far inside its 10% limit. The trim search keeps the same code.

The CPU time of one trim run at typical was 29.4 to 38.6 s with the drawn divider and 26.5 to 29.3 s with the schematic, by ngspice's count, on a machine shared with other runs. The two decks of the -40 C, 1.32 V point were then run twice by hand, drawn and schematic side by side, which gave 32.1 and 33.1 s drawn against 29.5 and 31.5 s schematic, so the drawn divider adds about 5 to 9% to a trim run. One pump run took 338 s drawn and 363 s schematic, a difference within the spread of the shared machine.
