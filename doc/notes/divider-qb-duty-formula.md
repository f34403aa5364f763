# divider: QB duty cycle read as its low time

## 1. Observation

The first version of benches/divider.sp printed a duty cycle of QB equal to that of Q within 0.01% on the schematic at typical, although QB is the complement of Q. The unit test tests/test_divider.py, which drives Q and QB from ideal sources with QB low for 51 ns of each 100 ns period, read 51% where 49% is the answer.

## 2. Cause

The deck took the time from QB's fall to its next rise as its high time.

## 3. Fix

QB's high time is now read from its rise to its next fall, and the test's known answers for QB (49% and 46.5%) pass. The row divider_duty reads only Q, whose formula was right, so no row figure changed.
