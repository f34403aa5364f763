* VTEST figures
* ------------------------------------------------------------------------------
* vtest_measure.ctl: lowest VTEST and the charge of the carry edge
* ------------------------------------------------------------------------------
.control
let vdd_half = vdd_corner / 2
let carry_start = t_edge - 2n
let carry_stop = t_edge + 48n
let before_start = t_edge - 52n
let before_stop = t_edge - 2n

* count 1023 before the carry edge and 1024 after it
let msb_before = -1
let msb_after = -1
let lsb_after = -1
meas tran msb_before find v(xsequencer.count_10_) at=$&before_stop
meas tran msb_after find v(xsequencer.count_10_) at=$&carry_stop
meas tran lsb_after find v(xsequencer.count_0_) at=$&carry_stop
let carried = 0
if msb_before gt -0.5
  if msb_after gt -0.5
    if lsb_after gt -0.5
      if msb_before lt 0.1 * vdd_corner
        if msb_after gt 0.9 * vdd_corner
          if lsb_after lt 0.1 * vdd_corner
            let carried = 1
          end
        end
      end
    end
  end
end
echo "carry_seen = $&carried"

* lowest VTEST over every edge, and over the carry edge's cycle
let vtest_min = -1
let vtest_carry = -1
meas tran vtest_min min v(vtest) from=2n to=$&carry_stop
meas tran vtest_carry min v(vtest) from=$&carry_start to=$&carry_stop
if carried eq 1
  if vtest_min gt 0
    let vtest_min_pct = 100 * vtest_min / vdd_corner
    echo "vtest_min_v = $&vtest_min"
    echo "vtest_min_pct = $&vtest_min_pct"
  end
  if vtest_carry gt 0
    echo "vtest_carry_v = $&vtest_carry"
  end
end

* charge through the header over one cycle, carry edge and the edge before
let charge_carry = -1
let charge_before = -1
meas tran charge_carry integ i(vheader) from=$&carry_start to=$&carry_stop
meas tran charge_before integ i(vheader) from=$&before_start to=$&before_stop
if charge_carry gt 0
  let charge_carry_pc = charge_carry * 1e12
  echo "charge_carry_pc = $&charge_carry_pc"
end
if charge_before gt 0
  let charge_before_pc = charge_before * 1e12
  echo "charge_before_pc = $&charge_before_pc"
end
.endc
