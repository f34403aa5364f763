# ready_detector layout

## 1. Floorplan

The detector is drawn by layout/ready_detector.py with KLayout and the kit's PCells (`make layout` writes build/gds/ready_detector.gds, `make plot` draws doc/ready_detector_layout.png). It measures 166.9 x 194.8 um (0.033 mm2). The resistor row stands at the left, with the divider array, the offset segment (RH, RA) and the four timer units, all 146 um tall except RH and RA. The MOS devices lie in five rows stacked at its right, and each row sits above a channel of horizontal Metal4 tracks of its own. The lowest MOS row shares channel 0 with the resistor row. Nets that reach more than one channel are joined by vertical Metal5 links in a strip between the resistor row and the MOS rows. The following table gives the blocks with their place.

| Block | Contents | x span | Row base |
|---|---|---|---|
| divider array | RO1 to RO10, RR1 to RR7 and two dummies | 0.0 to 47.5 um | 0 um |
| offset segment | RH, RA | 50.5 to 55.2 um | 0 um |
| timer units | RT1 to RT4 | 58.2 to 66.7 um | 0 um |
| links | 16 Metal5 links | 72.7 to 94.3 um | |
| input pair | M1, M2 in one n-well on cs | 97.9 to 120.1 um | 0 um |
| hysteresis | MHI, MLO, MCLR | 123.8 to 139.7 um | 0 um |
| switches | MSO1 to MSO4, MSR1 to MSR7 | 143.3 to 158.8 um | 0 um |
| loads | M3, M5, M6 | 97.9 to 155.8 um | 19.3 um |
| second stage | M4, M7, M8 | 97.9 to 155.8 um | 37.6 um |
| PMOS | M9, M10, the NOR, MT, MB, MBOFF, inverters | 97.9 to 165.5 um | 64.4 um |
| NMOS | the NOR, inverters, timer reset, EN buffer | 97.9 to 142.4 um | 89.4 um |
| timer capacitor | CT, 18 x 18 um cap_cmim | 146.0 to 164.0 um | 89.4 um |

Each device terminal reaches the channel below its row through a vertical Metal3 stub. An rhigh unit stands upright with its ends at the top and bottom. Its upper end reaches channel 0 through a stub that runs down over its own body, and its lower end through a Metal2 jog to the right of the body. The plates of CT reach their tracks through straps of TopMetal1 (top plate, tim) and Metal5 (bottom plate, VSS). The following table gives the use of each layer.

| Layer | Use |
|---|---|
| Metal1 | source, drain and tap contacts, gate bars |
| Metal2 | source, drain and gate bars along each device, jogs of the lower resistor ends |
| Metal3 | vertical stubs from the bars and resistor ends to the tracks |
| Metal4 | one horizontal track a net in each channel, port and probe labels |
| Metal5 | links between the channels, bottom plate of CT and its strap |
| TopMetal1 | top plate of CT and its strap |

Every MOS group has a tap at its left end and a tie strip along its top edge, so no diffusion lies more than 20 um from a tie (rule LU.a). The PMOS groups sit in one n-well each, tied to VDD or, for the input pair, to cs.

## 2. Matching

The trip is the ratio of the VOUT and VDD dividers, so their 17 rhigh units of 0.7 x 146 um lie in one array at a pitch of 2.6 um, all in one orientation. The order of the units is D O R O O R O R O R O R O R O O R O D (O for the VOUT divider, R for the VDD divider, D for a dummy with both ends on VSS). The pattern is symmetric about its middle unit, so both dividers share one centroid and a linear gradient of sheet resistance along the array cancels in the ratio. The dummies give the outer units the same neighbours as the inner ones.

M1 and M2 (20/1 um, four fingers each) are split into halves of two fingers and placed A B B A in one n-well, so the pair is common-centroid along the row. The merged netlist joins the halves back into one device each. The cut-off switches MSO1 to MSO4 are drawn as one nmosHV of four fingers and MSR1 to MSR7 as one of seven.

## 3. Channels and links

In each channel the divider, tap and comparator nets (cs, da, db, pg, cout, tapo, ref, tapr, taprl, dout, dref and the divider's inner nodes) take the upper tracks at 1.0 um spacing. The comparator's nets alternate with the divider's inner nodes, which move only with VOUT and VDD. The 2 um VSS track lies below them and shields them from the logic tracks, which follow at 0.5 um spacing, then VDD and VOUT at 2 um. In the link strip, static nets (en_rail, IREADY, cs) lie between the links of da, db, pg and cout. The reasons for this order are given in the notes on the track coupling (ready_detector: READY ringing at the trip on the first extraction) and on the wake delay (ready_detector: late READY after the wake on the extracted detector).

## 4. Ports and probes

Every port is labelled in the top cell on its Metal4 track in the lowest channel that holds it. The nets dout, tapo, dref, tapr, en_rail, ref and cs carry text labels on their tracks in channel 0, so testbenches can probe them in the extracted netlist. The ports are listed below.

| Port | Direction | Track width |
|---|---|---|
| VDD, VSS | supply | 2 um |
| VOUT | input | 2 um |
| EN | input | 0.4 um |
| IREADY | bias | 0.4 um |
| READY | output | 0.4 um |

## 5. Verification

The detector is signed off by `signoff run signoff/ready_detector.toml -j 2`, which gave SIGNOFF PASS. The kit's KLayout deck finds no violation, and Magic's extraction matches the schematic in 68 devices and 6 ports, with 1224 fF of wiring capacitance. The simulated netlist is build/merged/ready_detector.spice, Magic's extraction with parallel fingers merged and the floating resistor bodies tied to ground through 1e12 ohm (ready_detector: timestep stall at a READY edge on the stacked layout). The planted fault tests/faults/ready_well_tap_via.patch, which leaves out the via of the input pair's n-well tap, fails LVS.

The row detector_trip runs the ready testbench on the merged netlist at each corner, at 1.08 and 1.32 V with 10 mismatch samples. Its lowest figure in that run was 1.8096 VDD (slow_cold, 1.32 V, sample 6), and its 60 figures spanned 1.8096 to 1.8408 VDD against the 1.75 limit.

The ready rows of signoff/fringepump.toml and signoff/review_cases.toml were run on the merged netlist at typical, slow_cold and fast_hot, with the rows' own samples and supplies (`signoff sim signoff/fringepump.toml ready -j 2 --corner typical,slow_cold,fast_hot`, and the same of review_cases.toml with the benches ready_wake, ready, ready_step and ready_en_level). The following table gives the worst figure of each row.

| Row | Limit | Worst | Where |
|---|---|---|---|
| ready_threshold | at least 1.75 | 1.8096 | slow_cold, 1.32 V, sample 6 |
| ready_falling_threshold | at least 1.75 | 1.7895 | typical, 1.32 V, sample 6 |
| wake_false_ready | at most 0 | 0 | every corner |
| wake_tap_voltage | at most 1.5 V | 0.031 V | slow_cold |
| wake_divider_current | at most 50 nA | 0.15 nA | fast_hot |
| ready_step_response | at most 0.5 us | 0.344 us | slow_cold |
| ready_en_level_hold | at most 0 us | 0 us | every corner |
| ready_en_level_trip | at most 0.005 | 0.000007 | slow_cold |

The wake testbench requires READY back before 9 us. At slow_cold the extracted detector returned at 8.940 us, against 8.720 us on the schematic in the same testbench (`--schematic`), because the wiring of tapo, da, db and cout delays the crossing at the comparator's inputs, the comparator and its second stage by about 0.22 us in all. The margin of 60 ns is the smallest of the ready rows.

One run of the ready testbench on the merged netlist (typical, 1.08 V, no mismatch sample) took 2.45 s of analysis time by ngspice's own count (`rusage all` added to the deck of `signoff sim signoff/ready_detector.toml ready --corner typical --samples 0 --at vdd=1.08`), against 2.91 s for the same run on the schematic of the first drawn version.
