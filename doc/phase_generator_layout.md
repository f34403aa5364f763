# phase_generator layout

## 1. Floorplan

The phase generator is drawn by layout/phase_generator.py with KLayout and the kit's PCells (`make layout-phase_generator` writes build/gds/phase_generator.gds, `make plot` draws doc/phase_generator_layout.png). It measures 149.1 x 30.2 um (4509 um2, 0.0045 mm2). The 33 PMOS stand in one row at the top in a single n-well strip, with the VDD tie strip above them, and the 33 NMOS stand in a row at the bottom, mirrored so that their bars face up, with the VSS substrate tie strip below them. A channel of 14 horizontal Metal4 rows lies between the two device rows.

Each column of 3.9 um holds one PMOS above one NMOS, at a pitch of 4.5 um, in the order of the signal path. The enable inverter and the arming latch take the left end, and phase 1 and phase 2 follow with the same thirteen columns each. The following table gives the columns from left to right.

| Column | PMOS | NMOS | Function |
|---|---|---|---|
| 1 | MP0 | MN0 | enable inverter (enb) |
| 2, 3 | MPA5, MPA6 | MNA5, MNA6 | latch clear NOR (arm) |
| 4, 5 | MPA4, MPA3 | MNA4, MNA3 | latch set NOR (armb) |
| 6, 7 | MPA2, MPA1 | MNA2, MNA1 | Q buffer (q_buf) |
| 8 to 10 | MP1a to MP1c | MN1a to MN1c | phase 1 NOR (x1) |
| 11 to 14 | MP1d to MP1g | MN1d to MN1g | phase 1 guard delay (x1_late, y1) |
| 15, 16 | MP1h, MP1i | MN1h, MN1i | phase 1 OR |
| 17 | MP1j | MN1j | P1 driver |
| 18, 19 | MP1k, MP1l | MN1k, MN1l | phase 1 AND |
| 20 | MP1m | MN1m | S1 driver |
| 21 to 33 | MP2a to MP2m | MN2a to MN2m | phase 2, in the same order |

The guard devices (columns 11 to 14 and 24 to 27) are 1.3 um long. Their length was set on the drawn wiring, which adds about 6 fF to each delay net and doubled the delay of the schematic's first sizes (phase_generator: non-overlap gaps set by the drawn wiring). Every other device is 0.13 um long.

Every device has a gate bar on the side away from the channel and a drain bar and a source bar on the side toward it, each running only from the device's contact to its own stub. A source on VDD or VSS reaches the tie strip of its row through a Metal3 strap over the device. Every other terminal reaches its channel row through a vertical Metal3 stub. The PMOS stubs take the first, third and fifth of six slots of 0.6 um in the column, and the NMOS stubs take the other three, so the stubs of the two rows never meet in the channel.

Nets that lie in separate stretches of the row share a channel row, and the script fails if two of them come closer than rule Mn_b. The nets that span both phases (armb, Q, y1 and y2) have a row each. The inputs run to the left edge and the outputs to the right edge, where the divider and the core reach them. The following table gives the use of each layer.

| Layer | Use |
|---|---|
| Metal1 | source, drain and tap contacts, gate bars |
| Metal2 | gate pads, drain and source bars, VDD and VSS rails over the tie strips |
| Metal3 | stubs to the channel, straps to the rails |
| Metal4 | channel rows, port pins of the signals |

## 2. Wells and ties

The PMOS row lies in one n-well that also holds the ntap1 strip of the VDD rail, and the ptap1 strip of the VSS rail runs along the NMOS row. Each strip spans the whole row, so every diffusion lies within a few um of a tie and well within the 20 um of rules LU.a and LU.b. The layout script reads every rule value that it uses (for example V1_a, Vn_b1, Vn_c1, Mn_b and NW_c1) by name from the kit's technology file.

## 3. Ports

VDD and VSS are labelled on their Metal2 rails at the left end. Every signal port has a pin of 0.8 x 0.4 um on its Metal4 row at the block's edge. No inner net carries a label. The ports are listed below.

| Port | Direction | Layer | Edge |
|---|---|---|---|
| VDD, VSS | supply | Metal2 rail, 0.8 um | left |
| EN | input | Metal4 row, 0.4 um | left |
| Q, QB | input | Metal4 row, 0.4 um | left |
| P1, P2 | output | Metal4 row, 0.4 um | right |
| S1, S2 | output | Metal4 row, 0.4 um | right |

## 4. Verification

The phase generator is signed off by `signoff run signoff/phase_generator.toml -j 2`, which gave SIGNOFF PASS at this revision. The kit's KLayout deck finds no violation, and Magic's extraction matches the schematic in 66 devices and 9 ports, with 223 fF of wiring capacitance. The simulated netlist is build/merged/phase_generator.spice (`make merged-phase_generator`). Every device has one finger, so the merge leaves the devices as Magic lists them.

The row phase_gap runs benches/phase_gap.sp on the merged netlist at each corner, at 1.08 and 1.32 V and at -40 and 85 C. Q and QB come at 10 MHz from bench sources through 1 kohm and two inverters each, with Q's first edge 5 ns after EN, and each output drives a 3.65 x 3.65 um cap_cmim in place of its core driver. The figure is the smallest plate gap or window inset from EN's rise through ten periods of Q. Its limit of 2 ns is the gap of the bench phases with which the core's gap_charge row is met. The following table gives the smallest figure (gap_ns) of that run at each corner, with the supply and temperature where it was found, and the largest.

| Corner | Smallest gap | At | Largest gap | At |
|---|---|---|---|---|
| typical | 2.453 ns | 1.32 V, -40 C | 4.410 ns | 1.08 V, 85 C |
| slow_cold | 2.838 ns | 1.32 V, -40 C | 5.325 ns | 1.08 V, 85 C |
| fast_hot | 2.163 ns | 1.32 V, -40 C | 3.744 ns | 1.08 V, 85 C |

In every run the window inset is smaller than the plate gap, and overlap_ns, early_crossings and window_ns are 0. At the corners' own supply and temperature the gap is 3.340 ns at typical, 4.042 ns at slow_cold and 3.017 ns at fast_hot. The phase bench (benches/phase.sp), run with the divider's schematic driving the merged generator, gives the same gaps within 2 ps and 0 for its three figures at the three corners and at ff, 1.32 V and -40 C. The schematic alone, which no longer carries wire loads, gives gaps of only 1.478 to 1.675 ns, so every configuration that simulates the generator must take its layout and merged extraction. Each run of the phase_gap testbench took 12 to 15 s of analysis time by ngspice's own count.
