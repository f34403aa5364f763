# oscillator layout

## 1. Floorplan

The oscillator is drawn by layout/oscillator.py with KLayout and the kit's PCells (`make layout` writes build/gds/oscillator.gds, `make plot` draws doc/oscillator_layout.png). It measures 458.0 x 62.3 um, one row of devices above a channel of horizontal tracks. From left to right the row holds the enable inverter and the NMOS bias devices, the PMOS header, the PMOS mirror row, the trim switches with the reset switch, the reference and ramp capacitors, the reference resistor, the comparator's tail and second-stage load, the input pair in its own n-well, the NMOS mirror load and second stage, and the Schmitt trigger with the buffers.

Every connection runs in the channel below the row, one Metal4 track a net. Each device terminal reaches its track through a vertical Metal3 stub, and the capacitor plates reach theirs through straps of Metal5 (bottom plates) and TopMetal1 (top plates). Nets that lie in separate stretches of the row share a channel row, which the script checks. The comparator, trigger and bit nets take the rows nearest the device row, so their stubs are short and their load stays small (doc/notes/oscillator-drawn-loop-delay.md and doc/notes/oscillator-bit-node-load.md). The ramp and the reference follow between the supply and bias tracks, and the trim inputs take the tracks furthest from the row.

## 2. Matching

The reference mirror MPR, the diode MPD, the fixed part MPF and the five bits MP4 to MP0 are unit fingers of 0.5 x 1 um in one row in one n-well, in that order, so the diode lies between the reference and the ramp mirrors. A dummy device of two unit fingers with every terminal on VDD closes each end of the row. The trim switches follow the bit end of the row, MS0 nearest MP0, because each bit node joins the ramp while its switch is on. The reference capacitor CREF (4 x 4 um) and the ramp capacitor CRAMP (10 x 10 um) sit beside the switches, with the rppd meander RREF (16 segments of 28.2 um) next to them.

The input pair is placed as MPA, MPB, MPB, MPA, each half one finger of 0.5 x 0.3 um, so both devices share one centroid in the n-well that is tied to the tail.

## 3. Wells and ties

Each group of transistors carries a tap at its left end and a tie strip along its top edge, so no diffusion lies more than 20 um from a tie (rules LU.a and LU.b). The n-wells of the PMOS groups are tied to VDD, except the input pair's, which is tied to the tail. Neighbouring wells are spaced by at least rule NW.b1 (1.8 um). The layout script reads every rule value that it uses (for example V1_a, Vn_b1, TV1_d and NW_b1) by name from the kit's technology file.

## 4. Ports

Every port is labelled on its Metal4 track in the top cell, at the track's left end. The nets ramp, vref and reset carry text labels on their tracks for probing. The ports are listed below.

| Port | Direction | Track width |
|---|---|---|
| VDD, VSS | supply | 2 um |
| EN, IBIAS, TRIM0 to TRIM4 | input | 0.4 um |
| CLK | output | 0.4 um |
| IREADY | bias output | 0.4 um |

## 5. Verification

The oscillator is signed off by `signoff run signoff/oscillator.toml -j 3`, which gave SIGNOFF PASS. The kit's KLayout deck finds no violation, and Magic's extraction matches the schematic in 47 devices and 11 ports, with 567 fF of wiring capacitance. The simulated netlist is build/merged/oscillator.spice, Magic's extraction with the parallel fingers merged by layout/merge_fingers.py, which passes the resistor and the capacitors through unchanged. The planted fault tests/faults/oscillator_pair_well_via.patch, which leaves out the Via1 of the input pair's well tap, fails LVS.

The row oscillator_trimmed runs the trim search on the extracted oscillator with the divider and phase generator from their schematics, at 27 C and 1.2 V, and then reads the frequency at 1.08 and 1.32 V and at -40 and 85 C. The following table gives its figures from that run.

| Corner | Trim code | Lowest | Highest |
|---|---|---|---|
| typical | 12 | 9.47 MHz | 10.40 MHz |
| slow_cold | 15 | 9.33 MHz | 10.30 MHz |
| fast_hot | 10 | 9.48 MHz | 10.43 MHz |

The lowest figure of each corner is at -40 C and 1.08 V, and the highest at 85 C and 1.32 V. The code tables of `make oscillator-codes` rise monotonically at typical and fast_hot, with steps of at most 2.66%. At slow_cold the table steps by 3.70% from code 15 to 16 and falls by 0.90% from code 16 to 17 and by 0.33% from code 25 to 26.
