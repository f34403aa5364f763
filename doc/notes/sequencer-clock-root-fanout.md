# Trim sequencer: clock root over the fanout limit after the flow

## 1. Observation

The first run of the sequencer through the stock flow (`bash flow/run.sh`, CTS_BUF_DISTANCE of 100 um, CTS_CLUSTER_SIZE of 8) routed with no violation and met timing at both corners, but the root buffer of ref_clk (clkbuf_0_ref_clk, sg13g2_buf_4) drove 16 leaf buffers against the Liberty fanout limit of 8. OpenSTA's `report_check_types -max_fanout` on the final netlist showed it at the slow and the fast corner alike. The timing report of the flow did not list fanout then, so the slack figures gave no sign of it.

## 2. Cause

The core is about 134 um wide. With 100 um between buffers the tree builder placed no buffer on the inner levels of its H-tree, so the four levels collapsed into the root, which then fed every leaf cluster. The sinks were clustered by eight as asked, so only the root broke the limit.

## 3. Fix

CTS_BUF_DISTANCE was lowered to 50 um. The root then drives four buffers, and the next run gave no fanout, slew or capacitance violation at either corner, with 0 routing violations and a derated worst slack of 0.297 ns at slow and 0.095 ns at fast. flow/timing.tcl now counts these violations, and the flow bench fails when there is any, because a slack taken beyond Liberty's limits is not trusted.
