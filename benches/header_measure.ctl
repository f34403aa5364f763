* header figures
* ------------------------------------------------------------------------------
* header_measure.ctl: header drop and the block's own test-mode current
* ------------------------------------------------------------------------------
.control
let drop = v(vdd) - v(vtest)
let supply = -i(vsupply)
let drop_mean = -1
let load_mean = -1
let supply_mean = -1
let test_min = -1
meas tran drop_mean avg drop from=1.5u to=2u
meas tran load_mean avg i(vload) from=1.5u to=2u
meas tran supply_mean avg supply from=1.5u to=2u
meas tran test_min min v(test) from=1.5u to=2u

* no figure unless TEST is high and the load draws its current
if test_min gt 0.9 * vdd_corner
  if load_mean gt 50u
    let drop_mv = drop_mean * 1000
    let load_ua = load_mean * 1e6
    echo "drop_mv = $&drop_mv"
    echo "load_ua = $&load_ua"
    if supply_mean gt load_mean
      let own_ua = (supply_mean - load_mean) * 1e6
      echo "own_ua = $&own_ua"
    end
  end
end
.endc
