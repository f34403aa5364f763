# pump_core layout

## 1. Floorplan

The core is drawn by layout/pump_core.py with KLayout and the kit's PCells (`make layout` writes build/gds/pump_core.gds, `make plot` draws doc/pump_core_layout.png). It measures 559.6 x 379.3 um. The two branches are mirror images about the vertical centre line. Each flying capacitor is an array of 3 x 3 unit cap_cmim of 75 x 75 um, all in one orientation, at the top of its half. Neighbouring units share the edge of their Metal5 bottom plates, and TopMetal1 bridges join the top plates across the gaps.

One row of transistors lies below the arrays. From the outer edge to the centre each half holds the plate driver and its predriver, the switch-window inverters, the transfer switch in its n-well, the charge switch in its isolated p-well, and the NMOS and PMOS booster clamps and precharge devices. The drivers therefore sit at the outer lower corner of their own capacitor array. The centre holds the enable inverter, the level shifter, the drivers' header and the VMAX selector. The booster capacitors and the VMAX capacitor form a row below the channel.

Every connection between devices runs in a channel of horizontal Metal4 tracks below the transistor row, one track a net. Each device terminal reaches its track through a vertical Metal3 stub. The capacitor plates reach their tracks through vertical straps of Metal5 (bottom plates) and TopMetal1 (top plates). The following table gives the use of each layer.

| Layer | Use |
|---|---|
| Metal1 | source, drain and tap contacts, gate bars |
| Metal2 | source, drain and gate bars along each device |
| Metal3 | vertical stubs from the bars to the tracks |
| Metal4 | one horizontal track a net, port labels |
| Metal5 | capacitor bottom plates and their straps |
| TopMetal1 | capacitor top plates, bridges and straps |

## 2. Wells and ties

Each charge switch and its two tie devices sit in one isolated p-well, inside a kit isolbox of 35.12 x 20.80 um whose n-well ring and nBuLay are tied to VDD through two Via1 on the ring's contact pad. A ptap in the box ties the p-well to the port PWELL1 or PWELL2. Each transfer switch and its two tie devices share one n-well of 37.22 x 16.40 um, tied to NWELL1 or NWELL2. Substrate taps to VSS are placed on both sides of each transfer-switch n-well, where the first cycles after enable inject charge into the substrate.

Every well group carries a tie strip along its top edge in addition to the tap at its end, so no diffusion lies more than 20 um from a tie (rules LU.a and LU.b). The strips of n-wells use the kit's ntap1 at 1 um width (rule NBL.a).

The junctions of the four switch wells are not extracted. They are kept in every simulation by the cell pump_wells (spice/pump_wells.spice), which is placed beside pump_core on the well ports, as given in the isolated p-well note (pump_core: isolated p-wells in the LVS reference).

## 3. Ports

Every port is labelled on its Metal4 track in the top cell. The nets GN1, GN2, GP1 and GP2 carry text labels on their tracks so that testbenches can probe them. The ports are listed below.

| Port | Direction | Track width |
|---|---|---|
| VDD, VSS | supply | 4 um |
| VOUT | output | 4 um |
| EN, P1, P2, S1, S2 | input | 0.4 um |
| PWELL1, PWELL2, NWELL1, NWELL2 | well, to pump_wells | 0.4 um |

## 4. Wiring resistance

A plate passes half the load charge of a period (5 pC) in each 44 ns window, 0.11 mA on average, so every path of plate, rail and output current is sized for a peak of 1 mA. Extraction is capacitance only, so these drops do not appear in the simulations. The following table gives the straps with their drop at 1 mA.

| Path | Layer | Width | Drop at 1 mA |
|---|---|---|---|
| bottom-plate strap | Metal5 | 8 um | 0.5 mV |
| top-plate strap | TopMetal1 | 6 um | under 0.2 mV |
| plate, rail, supply and output tracks | Metal4 | 4 um | 1.3 mV over 60 um |
| stubs of those nets | Metal3 | 2 um | under 1 mV |

## 5. Verification

The core is signed off by `signoff run signoff/pump_core.toml`, which gave SIGNOFF PASS. The kit's KLayout deck finds no violation, and Magic's extraction matches the schematic in 76 devices and 12 ports, with 2491 fF of wiring capacitance. The planted fault tests/faults/pwell_tap_via.patch, which leaves out the via of each p-well tap, fails LVS. The planted fault tests/faults/isolbox_ring_via.patch, which leaves out the vias of each isolbox ring, passes LVS, because Magic extracts no isolbox, and fails the well check (row well_ties), which finds the two floating box nets in Magic's extraction. The simulated netlist is build/merged/pump_core.spice, Magic's extraction with the parallel fingers of each device merged (doc/notes/pump_core-merged-fingers.md), which the same run matched with the schematic.

The row core_output runs the core testbench on the extracted netlist with pump_wells beside it, at 1.08 V at each corner. The following table gives its figures from that run.

| Corner | VOUT at full load | Ripple | Gap charge |
|---|---|---|---|
| typical | 2.059 V | 17.1 mV | 0.041 pC |
| slow_cold | 2.035 V | 20.9 mV | 0.041 pC |
| fast_hot | 2.073 V | 16.1 mV | 0.040 pC |

At slow_cold the extracted core gives 18 mV less than the schematic with its former wire-load estimates (2.053 V).

The review cases were run on the extracted core too, with `signoff sim` of review_cases and pump_core's layout added to the configuration, one corner a run. The following table gives their rows.

| Corner | cold_start_output | cold_start_booster | gap_charge |
|---|---|---|---|
| typical | 2.309 V | 1.20 V | 0.045 pC |
| slow_cold | 2.035 V | 1.08 V | 0.041 pC |
| fast_hot | 2.560 V | 1.32 V | 0.049 pC |

At typical the schematic with pump_wells gives 2.314 V, 1.20 V and 0.026 pC.

The whole circuit with the extracted core (`signoff sim` of the pump testbench at slow_cold and 1.08 V, with pump_core's layout in the configuration) gives 2.029 V at full load and 22.8 mV of ripple, against 2.047 V and 19.5 mV on the schematic in the project's results table. The other corners of the pump testbench were not run on the extracted core.
