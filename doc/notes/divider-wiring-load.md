# divider: wiring load of the first drawn version

## 1. Observation

The first drawn divider passed DRC and LVS, and its duty cycle at typical was 50.081% against 50.027% on the schematic with its estimated wire loads (`signoff sim signoff/divider.toml divider --corner typical`, with and without `--schematic`). Magic's extraction held 133 fF of wiring against the 10 fF of those estimates, the divider drew 3.30 uA from its supply against 0.97 uA, and QB followed Q by 297 ps against 51 ps.

## 2. Cause

Every gate, drain and source bar spanned the whole 3.9 um column, in Metal1 and Metal2 for the gate and in Metal2 for the drain and source, so each terminal carried about 1 fF of bar before its stub. The clock nets (clkb, clki) and the feedback net qi each reach four to six devices spread over most of the row, and carried 18 to 23 fF each.

## 3. Fix

Each bar now runs only from its device's contact to its own stub, with a Metal2 pad of 0.5 x 0.3 um at the gate stub. The wiring fell to 104 fF and the supply current to 2.77 uA at typical, with QB 248 ps after Q. Channel track spacings of 0.3, 0.8 and 1.2 um gave 107, 108 and 116 fF against 104 fF at 0.5 um, because the stubs that cross the channel grow with it, so the spacing stayed at 0.5 um. The duty cycle of Q stayed within 0.12% of 50% at every corner, so the output stages were left at their schematic sizes.
