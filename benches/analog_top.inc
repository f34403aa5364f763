* ------------------------------------------------------------------------------
* analog_top.inc: analog top level in the whole-circuit benches
* ------------------------------------------------------------------------------
* test mode off, with the sequencer's outputs low through 1 kohm
rtest    test    0 1k
rsearch0 search0 0 1k
rsearch1 search1 0 1k
rsearch2 search2 0 1k
rsearch3 search3 0 1k
rsearch4 search4 0 1k
rvtest   vtest   0 1meg

* analog top level, with CLK brought out for the trim search
xdut vdd 0 en ibias fuse0 fuse1 fuse2 fuse3 fuse4 test vout ready
+ search0 search1 search2 search3 search4 vtest clk pwell1 pwell2 nwell1 nwell2
+ fringepump_analog

* junctions of the core's switch wells, which no extraction holds
xwells vdd 0 pwell1 pwell2 nwell1 nwell2 pump_wells
