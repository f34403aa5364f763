* no-load figures
* ------------------------------------------------------------------------------
* noload_measure.ctl: supply current with no DC load
* ------------------------------------------------------------------------------
.control
* last microsecond of the transient
let window_stop = time[length(time) - 1]
let window_start = window_stop - 1e-6
let p_in = -v(vdd) * i(vtrimdelta)
let p_in_avg = -1
let vout_avg = -1
meas tran p_in_avg avg p_in from=$&window_start to=$&window_stop
meas tran vout_avg avg v(vout) from=$&window_start to=$&window_stop
if p_in_avg > 0
  let idd_ua = p_in_avg / vdd_corner * 1e6
  echo "idd_ua = $&idd_ua"
end
if vout_avg > 0
  echo "vout_v = $&vout_avg"
end
.endc
