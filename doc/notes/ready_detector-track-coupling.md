# ready_detector: READY ringing at the trip on the first extraction

## 1. Observation

The first drawn detector passed DRC and LVS, but the ready testbench on its merged extraction printed no trip at typical and 1.2 V (`signoff sim signoff/ready_detector.toml ready --corner typical --samples 0 --at vdd=1.2`). READY crossed half the supply at 2.186 V, as on the schematic, and then toggled with a period of about 4 ns for about 350 ns, so the deck's check for a single rising edge refused the figure. The schematic gave a rising trip of 1.8212 VDD in the same run.

## 2. Cause

The channel tracks were sorted by net name, which put the track of ref between those of rdyb and t1, and the tracks of tapo and tapr beside the timer and READY logic. At each READY edge the coupling moved ref, tapo and tapr by about 6 mV (waveforms of the extracted deck with the internal nets saved), twice the hysteresis that MHI and MLO give at the tap (22.5 mV at VOUT on the schematic, 3.2 mV at the tap, which reads VOUT/7). The comparator therefore flipped back, and the loop through the output inverters rang.

## 3. Fix

The divider, tap and comparator nets are placed at the top of the channel, and the wide VSS track lies between them and the logic nets, which lie below it with VDD and VOUT. The same run then gave a rising trip of 1.8222 VDD and a falling trip of 1.8013 VDD with one edge each.
