* supply and enable of the next whole-circuit transient
* ------------------------------------------------------------------------------
* whole_circuit_stimulus.ctl: supply ramp time and EN edge of the next transient
* ------------------------------------------------------------------------------
* Sets the supply to ramp from 0 to the corner's supply over stimulus_ramp, and
* EN and the reference to rise at stimulus_enable, both vectors of the constant
* plot.
.control
remcirc
setplot const
let stimulus_rise = stimulus_enable + 1n
alter @vsup[pwl] = [ 0 0 $&stimulus_ramp $&vdd_corner ]
alter @ven_drive[pwl] = [ 0 0 $&stimulus_enable 0 $&stimulus_rise $&vdd_corner ]
alter @ibias[pwl] = [ 0 0 $&stimulus_enable 0 $&stimulus_rise $&reference_current ]
.endc
