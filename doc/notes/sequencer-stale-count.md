# Trim sequencer: an oscillator that stopped mid-search left a result

## 1. Observation

In the sequencer testbench, an oscillator that stopped after the first trial (code 16) did not fail the search. TRIM_DONE rose with trim_code 0, and search_code stayed at 0 in place of returning to fuse_code. The same oscillator stopped from the start failed the search as intended. The case is oscillator_stopping_after_one_step in the testbench, run with `make sequencer` on the first version of the sequencer (2 failed checks of 52).

## 2. Cause

The counter holds its last value while the synchronised gate is low. With osc_clk stopped, the gate of the next window never reaches the oscillator domain, the acknowledge never rises, and the drain step only waits for the acknowledge to be low, which it already is. The decision step then read the previous window's count of about 324, above the floor of 160, so the search went on from stale counts and finished.

## 3. Fix

The reference side records whether the acknowledge rose during each counting window, and a window without it fails the search like a count below the floor. This adds one flip-flop. With the fix, the testbench gave 0 failed checks of 52 and the reset test 0 unknown outputs (`signoff sim signoff/fringepump.toml sequencer --corner typical`), and Yosys still synthesises the sequencer.
