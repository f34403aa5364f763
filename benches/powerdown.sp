* fringepump power-down bench
* ------------------------------------------------------------------------------
* powerdown.sp: supply current with EN low from a cold start
* ------------------------------------------------------------------------------
* The macro never sees EN rise. A second set of the leaf cells, each on its own
* ammeter and wired as in the macro, gives each block's share. The sequencer
* has no copy there, so its leakage through the VTEST header counts in the
* macro's total alone.
.include ../spice/fringepump.spice
.include ../build/trim_sequencer.spice
.param t_enable = 1
.include whole_circuit.inc

* test mode off, sequencer in reset with its reference clock stopped
rtest    test       0 1k
rstart   trim_start 0 1k
rrefclk  ref_clk    0 1k

* macro with the routed sequencer behind its header, test outputs into the tester
xdut vdd 0 en ibias fuse0 fuse1 fuse2 fuse3 fuse4 test trim_start ref_clk vout ready
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done fringepump
ctrim0    trim_code0 0 20f
ctrim1    trim_code1 0 20f
ctrim2    trim_code2 0 20f
ctrim3    trim_code3 0 20f
ctrim4    trim_code4 0 20f
ctrimdone trim_done  0 20f

* leaf cells on separate ammeters, from a supply of their own
vsup_share    vdd_share 0 pwl(0 0 1u {vdd})
vshare_select vdd_share vdd_select dc 0
vshare_osc    vdd_share vdd_osc    dc 0
vshare_div    vdd_share vdd_div    dc 0
vshare_phase  vdd_share vdd_phase  dc 0
vshare_core   vdd_share vdd_core   dc 0
vshare_ready  vdd_share vdd_ready  dc 0
rshare_bias   vdd_share share_ibias 10meg
rshare_vtest  share_vtest 0 1meg
xshare_select vdd_select 0 test fuse0 fuse1 fuse2 fuse3 fuse4 search0 search1 search2
+ search3 search4 share_vtest share_trim0 share_trim1 share_trim2 share_trim3 share_trim4 trim_select
xshare_osc    vdd_osc 0 en share_ibias share_trim0 share_trim1 share_trim2 share_trim3
+ share_trim4 share_clk share_iready oscillator
xshare_div    vdd_div 0 en share_clk share_q share_qb divider
xshare_phase  vdd_phase 0 en share_q share_qb share_p1 share_p2 share_s1 share_s2 phase_generator
xshare_core   vdd_core 0 en share_p1 share_p2 share_s1 share_s2 share_vout share_pwell1
+ share_pwell2 share_nwell1 share_nwell2 pump_core
xshare_wells  vdd_core 0 share_pwell1 share_pwell2 share_nwell1 share_nwell2 pump_wells
xshare_ready  vdd_ready 0 en share_vout share_iready share_ready ready_detector
xshare_res    share_vout 0 cap_cmim w=74u l=74u

.csparam vdd_corner = {vdd}
.control
alter vcode4 dc = $&vdd_corner
save v(vout) v(xdut.vtest) i(vtrimdelta) i(vshare_select) i(vshare_osc) i(vshare_div) i(vshare_phase)
+ i(vshare_core) i(vshare_ready)
tran 10n 1005u 0 1u uic
rusage time

source $ROOT/benches/powerdown_measure.ctl
.endc
.end
