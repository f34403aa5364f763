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
.param i_ref    = 5u
.include whole_circuit.inc

* test mode off, sequencer in reset with its reference clock stopped
rtest    test       0 1k
rstart   trim_start 0 1k
rrefclk  ref_clk    0 1k

* macro with the routed sequencer behind its header, test outputs into the tester
xdut vdd 0 en ibias fuse0 fuse1 fuse2 fuse3 fuse4 test trim_start ref_clk vout ready
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done fringepump
.include macro_wires.inc
ctrim0    trim_code0 0 20f
ctrim1    trim_code1 0 20f
ctrim2    trim_code2 0 20f
ctrim3    trim_code3 0 20f
ctrim4    trim_code4 0 20f
ctrimdone trim_done  0 20f

* leaf cells on separate ammeters, from a supply of their own
* The share supply ramps like vsup, with a corner every 20 ns. Each corner is
* a breakpoint of the whole transient, so no step during the ramp is longer
* than 20 ns. With longer steps at slow_cold the Newton iterates of the idle
* select and sequencer can run away to NaN and stop the run.
vsup_share    vdd_share 0 pwl(0 0 20n {vdd*1/50} 40n {vdd*2/50} 60n {vdd*3/50}
+ 80n {vdd*4/50} 100n {vdd*5/50} 120n {vdd*6/50} 140n {vdd*7/50} 160n {vdd*8/50}
+ 180n {vdd*9/50} 200n {vdd*10/50} 220n {vdd*11/50} 240n {vdd*12/50} 260n {vdd*13/50}
+ 280n {vdd*14/50} 300n {vdd*15/50} 320n {vdd*16/50} 340n {vdd*17/50} 360n {vdd*18/50}
+ 380n {vdd*19/50} 400n {vdd*20/50} 420n {vdd*21/50} 440n {vdd*22/50} 460n {vdd*23/50}
+ 480n {vdd*24/50} 500n {vdd*25/50} 520n {vdd*26/50} 540n {vdd*27/50} 560n {vdd*28/50}
+ 580n {vdd*29/50} 600n {vdd*30/50} 620n {vdd*31/50} 640n {vdd*32/50} 660n {vdd*33/50}
+ 680n {vdd*34/50} 700n {vdd*35/50} 720n {vdd*36/50} 740n {vdd*37/50} 760n {vdd*38/50}
+ 780n {vdd*39/50} 800n {vdd*40/50} 820n {vdd*41/50} 840n {vdd*42/50} 860n {vdd*43/50}
+ 880n {vdd*44/50} 900n {vdd*45/50} 920n {vdd*46/50} 940n {vdd*47/50} 960n {vdd*48/50}
+ 980n {vdd*49/50} 1u {vdd})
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
