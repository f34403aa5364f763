* trim_select header drop at the sequencer's mean test-mode current
* ------------------------------------------------------------------------------
* header.sp: VDD - VTEST with 57 uA drawn from VTEST in test mode
* ------------------------------------------------------------------------------
* The load stands in for the sequencer, whose mean current is 57 uA if every
* oscillator edge were a carry. The header also carries the gate leakage of
* the MOS decoupling, which belongs to the block and is not subtracted. The
* block's own test-mode current, its supply current less the load, is printed
* as own_ua.

* supply, test mode and select inputs
vsupply  vdd        0 {vdd}
vtest_in test_src   0 pwl(0 0 50n 0 51n {vdd})
rtest    test_src   test 1k
rfuse0   fuse0      0 1k
rfuse1   fuse1      0 1k
rfuse2   fuse2      0 1k
rfuse3   fuse3      0 1k
rfuse4   fuse4      0 1k
rsearch0 search0    0 1k
rsearch1 search1    0 1k
rsearch2 search2    0 1k
rsearch3 search3    0 1k
rsearch4 search4    0 1k

xselect  vdd 0 test fuse0 fuse1 fuse2 fuse3 fuse4 search0 search1 search2 search3 search4
+ vtest trim0 trim1 trim2 trim3 trim4 trim_select

* oscillator code inputs
ccode0   trim0      0 5f
ccode1   trim1      0 5f
ccode2   trim2      0 5f
ccode3   trim3      0 5f
ccode4   trim4      0 5f

* 57 uA load, a kit mirror fed from a bench reference
* The mirror is 2 um long so that the 0.5 V between the drains of the diode
* and the output moves its current by about 1%.
vload_ref load_ref  0 dc {vdd}
iload_ref load_ref  load_gate 57u
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=2u ng=2 m=1
vload    vtest      load_drain dc 0
xload_out load_drain load_gate 0 0 sg13_hv_nmos w=10u l=2u ng=2 m=1

.csparam vdd_corner = {vdd}
.control
option num_threads=1
save v(vdd) v(vtest) v(test) i(vload) i(vsupply)

* The header charges the decoupling within 0.2 us of TEST, and the last
* 0.5 us of 2 us is read.
tran 1n 2u 0 5n
rusage time

source $ROOT/benches/header_measure.ctl
.endc
.end
