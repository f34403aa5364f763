# fringepump_analog: wire loads in the LVS reference

## 1. Observation

The first sign-off run of the drawn top failed LVS before any comparison, with "the schematic holds ideal elements, which can't be drawn: xwclk, xwq, xwqb, xwp1, xwp2 and 4 more" (`signoff run signoff/fringepump_analog.toml --only drc,lvs`).

## 2. Cause

fringepump_analog in spice/fringepump.spice is both the reference of the top's LVS and the subcircuit that the whole-circuit decks simulate. It held the estimated wire loads of the inter-block nets as cparasitic elements, which no layout can match.

## 3. Fix

fringepump_analog now holds only the blocks and the reservoir. The wiring between the blocks is written by layout/wire_loads.py as the subcircuit fringepump_wires in spice/wire_loads.spice, from the top's extraction less each leaf's own. Decks that simulate the leaves' extractions place it through benches/analog_wires.inc on the inner nets of the top's instance (xdut.p1 and so on). A deck that simulates the top's own extraction leaves it out, because that extraction already holds the same wiring.
