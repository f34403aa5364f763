* decoupling figures
* ------------------------------------------------------------------------------
* decoupling_measure.ctl: capacitance of a 0.1 V gate step and gate leakage
* ------------------------------------------------------------------------------
.control
let leak = -1
let charge = -1
let v_before = -1
let v_after = -1
meas tran leak avg i(vsense) from=250n to=300n
meas tran charge integ i(vsense) from=95n to=140n
meas tran v_before find v(gate_dut) at=95n
meas tran v_after find v(gate_dut) at=140n

* The leakage over the charge window is taken off at its settled value, which
* overstates it by the drop of leakage over the 0.1 V step.
if v_after - v_before gt 0.05
  if leak gt 0
    let cap_pf = (charge - leak * 45n) / (v_after - v_before) * 1e12
    let leak_ua = leak * 1e6
    echo "cap_pf = $&cap_pf"
    echo "leak_ua = $&leak_ua"
  end
end
.endc
