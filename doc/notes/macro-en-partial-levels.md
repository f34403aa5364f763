# fringepump: EN between the rails

## 1. Observation

The datasheet gave EN's input levels as VIH from 0.7 VDD and VIL up to 0.3 VDD. With the whole macro and the routed sequencer at fast_hot, VOUT at 0 V, the supply and bias current at an operating point met the 500 nA power-down limit with EN at 0 V and missed it with EN at 0.3 VDD. At slow_cold with EN at 0.7 VDD through 1 kohm, VOUT stayed below 1.95 V at full load and READY never asserted, where EN at VDD met both. These runs held the flat extraction of fringepump_analog and are not repeated by a bench of the project.

## 2. Cause

The levels were measured on the ready detector's EN buffer alone (`make en-threshold`). EN also drives the oscillator's IBIAS cut switch MCUT and the thin-oxide enable gates of the oscillator, divider, phase generator and pump_core directly. Near 0.3 VDD MCUT lets the reference in and the enable inverters carry crowbar current. At 0.7 VDD on 1.08 V at ss and -40 C the enable gates are only partly switched.

## 3. Fix

The circuit is unchanged, because the specification sets no EN level. The datasheet's pin table gives EN as driven rail to rail on VDD, states the levels table for the detector's buffer alone, and names both misses. The powerdown bench holds EN at 0 V, and the en-threshold bench holds the detector alone, which is why neither showed this.
