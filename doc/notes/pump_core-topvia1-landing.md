# pump_core: TopVia1 wider than its landing

## 1. Observation

Five TopVia1 of the drawn core stood partly outside Metal5 and TopMetal1, against rules TV1.c (Metal5 enclosure of TopVia1, 0.10 um) and TV1.d (TopMetal1 enclosure of TopVia1, 0.42 um) of the SG13G2 Layout Rules, section 5.21. They are the landings of the top-plate straps of the booster capacitors on GN1, GN2, GP1 and GP2 and of the VMAX reservoir, and the analog top, which places the core, carried the same five. The DRC run of `signoff run signoff/pump_core.toml` reported no violation on that layout.

## 2. Cause

A TopMetal1 strap landed on its Metal4 track through a Metal5 pad of the track's own height. A 0.4 um track gave a pad lower than one TopVia1 (0.42 um), and the via array places at least one via, so the via stood out of the pad, and out of the strap's end, by 0.01 um.

## 3. Fix

layout/pump_core.py draws each TopMetal1 landing at least one TopVia1 plus twice TV1.d tall (1.26 um), in both Metal5 and TopMetal1, with the vias 0.42 um inside it; the Via4 array stays within the track. A check of every via layer of every drawn cell against the metal above and below it (TopVia1 against Metal5 and TopMetal1, and so on down to Cont against Metal1) then found no via outside its metal, and the DRC and LVS runs of signoff/pump_core.toml and signoff/fringepump_analog.toml passed.
