* power-down stall repro
* ------------------------------------------------------------------------------
* stall_powerdown.sp: supply ramp stopping with "timestep too small"
* ------------------------------------------------------------------------------
* Run from benches/ after make netlists and make flow:
* ngspice -b stall_powerdown.sp. The deck holds the power-down bench's corner
* slow_cold_hv_plus_50mv, its supply ramp, fuse code 16 and step limit, with
* only trim_select, the routed sequencer and the ready detector. No well
* junction is present. The transient stops at 0.347 us after about one minute.
* With corners=1 the same ramp is written with a corner every 20 ns, as in
* the power-down bench, and the transient runs through.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include ../build/trim_select.spice
.include ../build/ready_detector.spice
.include ../build/trim_sequencer.spice
.option seed=1 reltol=1e-4 method=gear
.temp -40
.param vdd=1.08
.param sg13g2_hv_nmos_vfbo=0.94434
.param sg13g2_hv_pmos_vfbo=0.95335
.param corners=0

* supply ramp, plain or with a corner every 20 ns
.if (corners == 0)
vsup vdd_ramp 0 pwl(0 0 1u {vdd})
.else
vsup vdd_ramp 0 pwl(0 0 20n {vdd*1/50} 40n {vdd*2/50} 60n {vdd*3/50} 80n {vdd*4/50}
+ 100n {vdd*5/50} 120n {vdd*6/50} 140n {vdd*7/50} 160n {vdd*8/50} 180n {vdd*9/50}
+ 200n {vdd*10/50} 220n {vdd*11/50} 240n {vdd*12/50} 260n {vdd*13/50} 280n {vdd*14/50}
+ 300n {vdd*15/50} 320n {vdd*16/50} 340n {vdd*17/50} 360n {vdd*18/50} 380n {vdd*19/50}
+ 400n {vdd*20/50} 420n {vdd*21/50} 440n {vdd*22/50} 460n {vdd*23/50} 480n {vdd*24/50}
+ 500n {vdd*25/50} 520n {vdd*26/50} 540n {vdd*27/50} 560n {vdd*28/50} 580n {vdd*29/50}
+ 600n {vdd*30/50} 620n {vdd*31/50} 640n {vdd*32/50} 660n {vdd*33/50} 680n {vdd*34/50}
+ 700n {vdd*35/50} 720n {vdd*36/50} 740n {vdd*37/50} 760n {vdd*38/50} 780n {vdd*39/50}
+ 800n {vdd*40/50} 820n {vdd*41/50} 840n {vdd*42/50} 860n {vdd*43/50} 880n {vdd*44/50}
+ 900n {vdd*45/50} 920n {vdd*46/50} 940n {vdd*47/50} 960n {vdd*48/50} 980n {vdd*49/50}
+ 1u {vdd})
.endif

* macro as in the power-down bench, with only its idle blocks
.subckt idle_analog VDD VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST VOUT READY
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 VTEST CLK
xselect  VDD VSS TEST FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 SEARCH0 SEARCH1 SEARCH2 SEARCH3
+ SEARCH4 VTEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 trim_select
xready   VDD VSS EN VOUT IREADY READY ready_detector
xwiready IREADY VSS cparasitic c=5f
xwvout   VOUT   VSS cparasitic c=50f
.ends idle_analog

.subckt idle_macro VDD VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST TRIM_START
+ REF_CLK VOUT READY TRIM_CODE0 TRIM_CODE1 TRIM_CODE2 TRIM_CODE3 TRIM_CODE4 TRIM_DONE
xanalog    VDD VSS EN IBIAS FUSE0 FUSE1 FUSE2 FUSE3 FUSE4 TEST VOUT READY
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 VTEST CLK idle_analog
xsequencer VTEST VSS REF_CLK CLK TRIM_START FUSE0 FUSE1 FUSE2 FUSE3 FUSE4
+ SEARCH0 SEARCH1 SEARCH2 SEARCH3 SEARCH4 TRIM_CODE0 TRIM_CODE1 TRIM_CODE2 TRIM_CODE3
+ TRIM_CODE4 TRIM_DONE trim_sequencer
.ends idle_macro

* enable and reference current off, fuse code 16 set below
vtrimdelta vdd      vdd_ramp dc 0
ven_drive  en_drive 0 dc 0
ren        en_drive en 1k
ibias      vdd      ibias dc 0
rbias      vdd      ibias 10meg
cbias      vdd      ibias 0.1p
vcode0     code0    0 dc 0
vcode1     code1    0 dc 0
vcode2     code2    0 dc 0
vcode3     code3    0 dc 0
vcode4     code4    0 dc 0
rcode0     code0    fuse0 1k
rcode1     code1    fuse1 1k
rcode2     code2    fuse2 1k
rcode3     code3    fuse3 1k
rcode4     code4    fuse4 1k
xgate1     vout     0 cap_cmim w=57.7u l=57.7u
xgate2     vout     0 cap_cmim w=57.7u l=57.7u
cready     ready    0 20f

* test mode off, sequencer in reset with its reference clock stopped
rtest      test       0 1k
rstart     trim_start 0 1k
rrefclk    ref_clk    0 1k

xdut vdd 0 en ibias fuse0 fuse1 fuse2 fuse3 fuse4 test trim_start ref_clk vout ready
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done idle_macro
ctrim0    trim_code0 0 20f
ctrim1    trim_code1 0 20f
ctrim2    trim_code2 0 20f
ctrim3    trim_code3 0 20f
ctrim4    trim_code4 0 20f
ctrimdone trim_done  0 20f

.csparam vdd_corner = {vdd}
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
alter vcode4 dc = $&vdd_corner
save v(vdd) v(xdut.vtest) v(xdut.search4)
stop when time > 3u
tran 10n 1005u 0 1u uic
let stall_end = time[length(time) - 1]
echo "stall_end = $&stall_end"
rusage all
.endc
.end
