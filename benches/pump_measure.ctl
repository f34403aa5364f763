* pump figures of a whole-circuit run
* ------------------------------------------------------------------------------
* pump_measure.ctl: pump figures of a whole-circuit run
* ------------------------------------------------------------------------------
* The settled figures come from the last microsecond of the transient. Every
* measure starts from -1, because a failed meas keeps its old value, and a
* figure is printed only when all the measures it rests on were found.
.control
let half = vdd_corner / 2
let window_stop = time[length(time) - 1]
let window_start = window_stop - 1e-6

* events
let t_en = -1
let t_ready = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1

* settled output
let vout_min = -1
let vout_max = -1
let vout_avg = -1
meas tran vout_min min v(vout) from=$&window_start to=$&window_stop
meas tran vout_max max v(vout) from=$&window_start to=$&window_stop
meas tran vout_avg avg v(vout) from=$&window_start to=$&window_stop

* power
let p_out = v(vout) * i(vload)
let p_in = -v(vdd) * i(vtrimdelta)
let p_out_avg = -1
let p_in_avg = -1
meas tran p_out_avg avg p_out from=$&window_start to=$&window_stop
meas tran p_in_avg avg p_in from=$&window_start to=$&window_stop

* output at the enable edge and at ready
let vout_en = -1
meas tran vout_en find v(vout) when v(en)=$&half rise=1
let vout_ready = -1
meas tran vout_ready find v(vout) when v(ready)=$&half rise=1

* figures
if vout_min > 0
  echo "vout_v = $&vout_min"
  let ripple_mv = (vout_max - vout_min) * 1000
  echo "ripple_mv = $&ripple_mv"
end
if vout_en > -0.5
  echo "vout_en_v = $&vout_en"
end
if t_en > 0
  if t_ready > t_en
    let t_ready_us = (t_ready - t_en) * 1e6
    echo "t_ready_us = $&t_ready_us"
    if vout_avg > 0
      let vout_error_pct = 100 * abs(vout_ready - vout_avg) / vout_avg
      echo "vout_error_pct = $&vout_error_pct"
    end
  end
end
if p_in_avg > 0
  if p_out_avg > 0
    let efficiency_pct = 100 * p_out_avg / p_in_avg
    echo "efficiency_pct = $&efficiency_pct"
    let idd_ua = p_in_avg / vdd_corner * 1e6
    echo "idd_ua = $&idd_ua"
  end
end
.endc
