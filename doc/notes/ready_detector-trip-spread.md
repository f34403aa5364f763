# ready_detector: trip ratio spread under mismatch

## 1. Observation

The first cut (divider units of 0.7/146 um with a single bottom unit, load devices of 0.5/4 um) gave a rising trip ratio of 1.756 to 1.806 with a sigma of 0.0145 over ten samples at typical and 1.32 V, which is barely three sigma above the 1.75 limit. In the same run, sample 7 at 1.08 V voided the whole row, because its falling trip lay below the end of the falling ramp (1.65 VDD) and the falling-edge measure found nothing.

    signoff sim signoff/fringepump.toml ready --corner typical

## 2. Cause

DC sweeps at typical and 1.2 V over 20 seeds, with the mismatch of one device group at a time, gave the shares of the sigma in the trip ratio that are listed below.

| Group | Sigma |
|---|---|
| rhigh units | 0.0121 |
| NMOS loads M3 to M6 | 0.0105 |
| PMOS pair M1, M2 | 0.0045 |

The rhigh mismatch of the kit is 5% for one square micrometre, and the bottom unit of each divider carries most of the ratio error (weight 6/7 in the VOUT divider, 3/4 in the VDD divider).

## 3. Fix

The bottom unit of each divider is built as two by two units of the same size. It keeps the unit resistance and temperature behaviour exactly and has four times the area, which cut the resistor share to 0.0067. The loads were lengthened to 8 um, which lowers their gm over the current and cut their share to 0.0058. A longer channel was chosen over a wider one because it keeps the gate capacitance of the latch nodes the same as a 1/4 um device. The falling ramp of the bench now ends at 1.55 VDD. With these changes the ten samples give a sigma of 0.011 to 0.012 at every corner and supply, and every sample lies between 1.771 and 1.829.

The loads are now 16 um long and the input pair 20/1 um (ready_detector: falling trip below 1.75 VDD). The sigma of both trip ratios is 0.013 to 0.015 over the same ten samples.
