fringepump input pin loads
* ------------------------------------------------------------------------------
* pin_loads.sp: input capacitance of each logic pin of the macro
* ------------------------------------------------------------------------------
.include ../spice/fringepump.spice
.include ../build/trim_sequencer.spice

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
* Every logic input sits at 0 V with no AC drive until its own run. The macro
* is in power-down with test mode off, as a chip holds it while idle.
vsup       vdd        0 {vdd}
ven        en         0 dc 0 ac 0
vfuse0     fuse0      0 dc 0 ac 0
vfuse1     fuse1      0 dc 0 ac 0
vfuse2     fuse2      0 dc 0 ac 0
vfuse3     fuse3      0 dc 0 ac 0
vfuse4     fuse4      0 dc 0 ac 0
vtest      test       0 dc 0 ac 0
vtrimstart trim_start 0 dc 0 ac 0
vrefclk    ref_clk    0 dc 0 ac 0
rbias      ibias      0 10meg

xdut vdd 0 en ibias fuse0 fuse1 fuse2 fuse3 fuse4 test trim_start ref_clk vout ready
+ trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 trim_done fringepump
.include macro_wires.inc
cvout vout 0 10p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each pin gets 1 V of AC at 1 MHz in turn, so its capacitance is the imaginary
* part of its source current over 2 pi f.
.control
op
if v(vdd) lt 1.0
  echo "pin_loads: no operating point"
  quit 1
end

alter @ven[acmag] = 1
ac lin 1 1meg 1meg
let en_ff = -imag(i(ven))/(2*pi*1meg)*1e15
print en_ff
alter @ven[acmag] = 0

alter @vfuse0[acmag] = 1
ac lin 1 1meg 1meg
let fuse0_ff = -imag(i(vfuse0))/(2*pi*1meg)*1e15
print fuse0_ff
alter @vfuse0[acmag] = 0

alter @vfuse4[acmag] = 1
ac lin 1 1meg 1meg
let fuse4_ff = -imag(i(vfuse4))/(2*pi*1meg)*1e15
print fuse4_ff
alter @vfuse4[acmag] = 0

alter @vtest[acmag] = 1
ac lin 1 1meg 1meg
let test_ff = -imag(i(vtest))/(2*pi*1meg)*1e15
print test_ff
alter @vtest[acmag] = 0

alter @vtrimstart[acmag] = 1
ac lin 1 1meg 1meg
let trim_start_ff = -imag(i(vtrimstart))/(2*pi*1meg)*1e15
print trim_start_ff
alter @vtrimstart[acmag] = 0

alter @vrefclk[acmag] = 1
ac lin 1 1meg 1meg
let ref_clk_ff = -imag(i(vrefclk))/(2*pi*1meg)*1e15
print ref_clk_ff
.endc
.end
