* no-load figures
* ------------------------------------------------------------------------------
* noload_measure.ctl: supply current with no DC load
* ------------------------------------------------------------------------------
.control
let p_in = -v(vdd) * i(vtrimdelta)
let p_in_avg = -1
let vout_avg = -1
meas tran p_in_avg avg p_in from=7u to=8u
meas tran vout_avg avg v(vout) from=7u to=8u
if p_in_avg > 0
  let idd_ua = p_in_avg / vdd_corner * 1e6
  echo "idd_ua = $&idd_ua"
end
if vout_avg > 0
  echo "vout_v = $&vout_avg"
end
.endc
