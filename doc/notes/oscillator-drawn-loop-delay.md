# oscillator: loop delay of the drawn comparator

## 1. Observation

The first extraction of the drawn oscillator ran the trim search to code 31 at typical and still read 5.5 MHz at Q, against code 13 and 9.94 MHz on the schematic without wire loads (`signoff sim signoff/oscillator.toml trim --corner typical --samples 0 --at vdd=1.2`). Steps from code 16 to code 31 raised the frequency by only 12%, so a fixed delay took most of the period.

## 2. Cause

The extracted comparator and trigger nodes carried 10 to 25 times the former wire-load estimates (STAGE2 46 fF against 1 fF, RESET 37 fF against 2 fF), mostly through long Metal3 stubs beside other nets' stubs. A scratch deck of the oscillator alone at typical, 85 C and code 16 gave a CLK period of 100 ns with every coupling capacitor, 45 ns with none, 56 ns without those of STAGE1, MIRROR, STAGE2 and TAIL, and 79 ns without those of the Schmitt trigger and buffers. STAGE1 and STAGE2 are driven by the comparator's bias currents (tail about 2.4 uA, second-stage load about 2 uA), so the extra load went straight into the delay from the ramp crossing VREF to RESET and into the recovery after the ramp was emptied.

## 3. Fix

The layout then gave the comparator and trigger nets the tracks next to the device row, which roughly halved their load (STAGE2 23 fF, STAGE1 9 fF) and brought the scratch deck to 80 ns, of which 34 ns was loop delay. MPT and MPL were then doubled to 24 and 20 fingers, which cut the loop delay to 23 ns for about 4.4 uA more supply current. CRAMP was shrunk from 16 x 16 to 10 x 10 um, so the charging time again fills the rest of a 50 ns period near the middle of the code range. The trim search then found codes 15, 16 and 12 at typical, slow_cold and fast_hot at 27 C and 1.2 V (`--at temp=27 --at vdd=1.2`), against 13 on the schematic at typical.
