# ready_detector: rising offset collapses at fast_hot

## 1. Observation

With the cross-coupled load sized for an asymmetric hysteresis (M6 at 1.2 times M3 for the rising trip, M5 at 1.36 times M4 for the falling trip), the DC rising trip of the comparator was 3.1 mV above the balance point at typical but only 0.8 mV above it at fast_hot, so the DC trip ratio there fell to 1.754. The bench trip ratio at fast_hot was 1.783 against 1.799 at typical.

## 2. Cause

Sense resistors in series with the latch devices showed that at the point where node db starts to rise, M5 already carries about a quarter of the current of the left branch at fast_hot (0.12 of 0.50 uA), and much less at typical. The long thin-oxide loads have a threshold near 0.2 V at ff and 85 C, and db rests close to the saturation voltage of M6 before the flip, so M5 conducts early, steals current from M3 and lowers the current that M6 mirrors. The latch then flips at a smaller input difference. A larger M5 makes it worse.

## 3. Fix

M5 and M6 are now equal (0.6/8 um, 1.2 times M3 and M4), which lowers the falling share and the early conduction of M5 and still gives a loop gain of 1.44. The bench trip ratio is then 1.790 at fast_hot, 1.802 at typical and 1.809 at slow_cold, and the hysteresis is 104 to 152 mV at VOUT on the bench ramps over both supplies. The remaining spread across corners comes from the divider lag, which is largest at slow_cold, and from this effect.

The cross-coupled hysteresis was later replaced by a switched reference tap (ready_detector: falling trip below 1.75 VDD). M5 and M6 are now 0.8 times M3 and M4, so the comparator no longer latches and this effect sets neither trip.
