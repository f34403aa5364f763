# oscillator: Schmitt devices under 0.3 um wide

## 1. Observation

The kit's nmos PCell asked for w = 0.2 um draws an active area 0.3 um high under the gate, so MSN1 and MSN2 of the Schmitt trigger would have been drawn 50% wider than the schematic gives them.

## 2. Fix

MSN1 and MSN2 are 0.3 um wide in the schematic and in the layout. The trigger's lower threshold moves up slightly, and the trim search absorbs the change in loop delay.
