# fringepump_analog: first DRC run

## 1. Observation

The first drawn top gave 24 errors of rule V2.c1 (Metal2 endcap enclosure of Via2) at the divider's VSS stack and 16 errors of metal4_pin_Offgrid at the labels of ports that lie on a block's pin track.

## 2. Cause

A logic row's rail is extended past the block's edge to its via stack, but the extension stopped at the stack's centre, so half of the Via2 array stood outside Metal2. The port labels were centred on the pin tracks, whose centres fall on a 1 nm grid, against the kit's 5 nm drawing grid.

## 3. Fix

The rail extension now runs to the far edge of the stack's pad, and every label position is rounded to 10 nm. The next run gave no DRC error.
