# ready_detector: the offset-length fault on the drawn detector

## 1. Observation

The planted fault tests/faults/ready_offset_length.patch draws RA at a tenth of its length and enters the same slip in the schematic, since LVS refuses a layout that differs from it. The ready testbench on the faulted copy (`signoff sim signoff/fringepump.toml ready -j 2 --corner typical,slow_cold,fast_hot`, after `make netlists merged-ready_detector`) gave ready_threshold as met: 60 figures from 1.7791 to 1.7928 VDD, the lowest at fast_hot, 1.08 V, sample 10 (stacked layout, merged netlist with 1e12 ohm ties). The fault is therefore not caught by the row. On an earlier layout one run of the same set (typical, 1.08 V, sample 10) stopped with "timestep too small" at 220 us, which left the row unmeasured, but that is no catch of the fault.

## 2. Cause

The trip is the ratio of the two dividers. With RA at 1.35 um the offset segment falls from 11.8 to 3.1 squares, against 209 squares in a unit, and the trip computed from the squares moves from 1.823 to 1.770 VDD. With RA left out it would still be 1.764 VDD, so no length of RA takes the nominal trip below the 1.75 limit, and only mismatch could. In the faulted runs the earliest READY of each corner and supply rose 0.29 to 0.47 us after VOUT reached 1.78 VDD, where the slow window opens. A sample whose trip lies a little below 1.78 VDD is therefore still read inside the window, at about 1.78 VDD, and the row fails only for a trip low enough that READY rises before the window opens.

## 3. Status

The fault is kept as planted and is not caught. A slip that the row catches must move the nominal trip below 1.75 VDD, as the unit-width fault does (READY at 1.70 to 1.74 VDD, before the slow window, in all 60 runs).
