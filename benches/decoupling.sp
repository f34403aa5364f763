* VTEST decoupling device, capacitance and gate leakage
* ------------------------------------------------------------------------------
* decoupling.sp: one MOS capacitor of trim_select at the corner's supply
* ------------------------------------------------------------------------------
* One of the four decoupling devices, as the schematic draws it, with its gate
* stepped by 0.1 V up to the corner's supply. The charge of the step gives the
* capacitance, and the settled current the gate leakage in test mode.
.param v_low = {vdd - 0.1}

vgate    gate_src   0 pwl(0 {v_low} 100n {v_low} 110n {vdd} 300n {vdd})
rgate    gate_src   gate 1k
vsense   gate       gate_dut dc 0
xcap     0 gate_dut 0 0 sg13_lv_nmos w=128u l=4u ng=8 m=1

.control
option num_threads=1
save v(gate_dut) i(vsense)
tran 0.1n 300n 0 0.5n
rusage time
source $ROOT/benches/decoupling_measure.ctl
.endc
.end
