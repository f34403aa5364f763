* fringepump macro from zero supply
* ------------------------------------------------------------------------------
* zero_start.sp: macro from an operating point at zero supply, supply ramped
* ------------------------------------------------------------------------------
* An integrator's deck solves the operating point with every source at its
* value at time zero, so here with the supply at 0 V, and ramps the supply with
* no breakpoint on the way. EN stays low and the reference stays off. The
* options are those of the datasheet's simulation notes and come from the
* configuration, rshunt among them.
.include ../spice/fringepump.spice
.include ../build/trim_sequencer.spice

* supply
vsup vdd 0 pwl(0 0 1u {vdd})

* inputs low through 1 kohm, reference off with 10 Mohm and 0.1 pF beside it
ren      en         0 1k
rtest    test       0 1k
rstart   trim_start 0 1k
rrefclk  ref_clk    0 1k
rfuse0   fuse0      0 1k
rfuse1   fuse1      0 1k
rfuse2   fuse2      0 1k
rfuse3   fuse3      0 1k
rfuse4   fuse4      0 1k
ibias    vdd ibias  dc 0
rbias    vdd ibias  10meg
cbias    vdd ibias  0.1p

* macro, switch gate stand-in and tester loads
xdut vdd 0 en ibias fuse0 fuse1 fuse2 fuse3 fuse4 test trim_start ref_clk vout ready
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done fringepump
.include macro_wires.inc
xgate1    vout 0 cap_cmim w=57.7u l=57.7u
xgate2    vout 0 cap_cmim w=57.7u l=57.7u
cready    ready      0 20f
ctrim0    trim_code0 0 20f
ctrim1    trim_code1 0 20f
ctrim2    trim_code2 0 20f
ctrim3    trim_code3 0 20f
ctrim4    trim_code4 0 20f
ctrimdone trim_done  0 20f

.csparam half_supply = {vdd/2}
.control
save v(vdd) v(ready) v(vout)
tran 1n 1.2u 0 1n
rusage time

* READY above half the supply
let ready_high = v(ready) gt $&half_supply
meas tran ready_high_s integ ready_high from=0 to=1.2u
let ready_high_ns = ready_high_s*1e9
echo "ready_high_ns = $&ready_high_ns"
.endc
.end
