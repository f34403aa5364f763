* fringepump VTEST bench
* ------------------------------------------------------------------------------
* vtest.sp: VTEST at the counter's largest carry in test mode
* ------------------------------------------------------------------------------
* The routed sequencer runs from VTEST behind trim_select's header, with its
* decap cells and wire loads. Five oscillator edges bring the count from 1019
* to 1024, the last one with every count bit toggling. The reference clock's
* rising edge is placed on that same edge, because the two clocks are not
* related and the tester can line them up.
.include ../build/trim_sequencer.spice
.include vtest_state.inc
.param t_carry = 205n

* The sparse solver spent over ten minutes in gmin stepping on the operating
* point of the 6800 devices, and KLU solves it in about one.
.option klu

* supply, test mode and fuses
vsupply  vdd        0 {vdd}
rtest    vdd        test       1k
rstart   vdd        trim_start 1k
rfuse0   fuse0      0 1k
rfuse1   fuse1      0 1k
rfuse2   fuse2      0 1k
rfuse3   fuse3      0 1k
rfuse4   fuse4      0 1k

* clocks through 1 kohm with 1 ns edges
vosc     osc_src    0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rosc     osc_src    clk 1k
vref     ref_src    0 pulse(0 {vdd} {t_carry} 1n 1n 499n 1u)
rref     ref_src    ref_clk 1k

* header and sequencer, with an ammeter between them
xselect  vdd 0 test fuse0 fuse1 fuse2 fuse3 fuse4 search0 search1 search2 search3 search4
+ vtest_header trim0 trim1 trim2 trim3 trim4 trim_select
vheader  vtest_header vtest dc 0
xsequencer vtest 0 ref_clk clk trim_start fuse0 fuse1 fuse2 fuse3 fuse4
+ search0 search1 search2 search3 search4 trim_code0 trim_code1 trim_code2 trim_code3
+ trim_code4 trim_done trim_sequencer

* loads: the oscillator's code inputs and the tester
ccode0   trim0      0 5f
ccode1   trim1      0 5f
ccode2   trim2      0 5f
ccode3   trim3      0 5f
ccode4   trim4      0 5f
ctrim0   trim_code0 0 20f
ctrim1   trim_code1 0 20f
ctrim2   trim_code2 0 20f
ctrim3   trim_code3 0 20f
ctrim4   trim_code4 0 20f
cdone    trim_done  0 20f

.csparam vdd_corner = {vdd}
.csparam t_edge = {t_carry}
.control
option num_threads=1
save v(vtest) v(clk) i(vheader) v(xsequencer.count_10_) v(xsequencer.count_0_)
tran 10p 255n 0 0.2n
rusage time
source $ROOT/benches/vtest_measure.ctl
.endc
.end
