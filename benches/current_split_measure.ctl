* current split figures
* ------------------------------------------------------------------------------
* current_split_measure.ctl: mean current of each block over the last microsecond
* ------------------------------------------------------------------------------
* Every measure starts from -1, because a failed meas keeps its old value, and
* a figure is printed only when every measure it rests on was found.
.control
let half = vdd_corner / 2
let window_stop = time[length(time) - 1]
let window_start = window_stop - 1e-6

* blocks
let split_select = -1
let split_osc = -1
let split_div = -1
let split_phase = -1
let split_core = -1
let split_ready = -1
let split_ibias = -1
let split_total = -1
let split_load = -1
meas tran split_select avg i(vammeter_select) from=$&window_start to=$&window_stop
meas tran split_osc avg i(vammeter_osc) from=$&window_start to=$&window_stop
meas tran split_div avg i(vammeter_div) from=$&window_start to=$&window_stop
meas tran split_phase avg i(vammeter_phase) from=$&window_start to=$&window_stop
meas tran split_core avg i(vammeter_core) from=$&window_start to=$&window_stop
meas tran split_ready avg i(vammeter_ready) from=$&window_start to=$&window_stop
meas tran split_ibias avg i(vammeter_ibias) from=$&window_start to=$&window_stop
let supply_current = -i(vtrimdelta)
meas tran split_total avg supply_current from=$&window_start to=$&window_stop
meas tran split_load avg i(vload) from=$&window_start to=$&window_stop

* The trim_select share is a leakage current of a few pA, so it may be read
* as slightly negative. Every other share must be positive.
if split_select gt -0.5
  let select_ua = split_select * 1e6
  echo "select_ua = $&select_ua"
end
if split_osc gt 0
  let osc_ua = split_osc * 1e6
  echo "osc_ua = $&osc_ua"
end
if split_div gt 0
  let div_ua = split_div * 1e6
  echo "div_ua = $&div_ua"
end
if split_phase gt 0
  let phase_ua = split_phase * 1e6
  echo "phase_ua = $&phase_ua"
end
if split_core gt 0
  let core_ua = split_core * 1e6
  echo "core_ua = $&core_ua"
end
if split_ready gt 0
  let ready_ua = split_ready * 1e6
  echo "ready_ua = $&ready_ua"
end
if split_ibias gt 0
  let ibias_ua = split_ibias * 1e6
  echo "ibias_ua = $&ibias_ua"
end
if split_total gt 0
  let total_ua = split_total * 1e6
  echo "total_ua = $&total_ua"
end
if split_load gt -0.5
  let load_ua = split_load * 1e6
  echo "load_ua = $&load_ua"
end

* The supply current not seen by a block ammeter is the reference's own
* 10 Mohm and 0.1 pF, the EN buffer's 1 kohm and the load mirror's reference.
if split_total gt 0
  if split_core gt 0
    if split_osc gt 0
      let blocks = split_select + split_osc + split_div + split_phase + split_core + split_ready
      let rest_ua = (split_total - blocks - split_ibias) * 1e6
      echo "rest_ua = $&rest_ua"
    end
  end
end

* IBIAS pin voltage while it sinks the reference
let pin_avg = -1
meas tran pin_avg avg v(ibias_pin) from=$&window_start to=$&window_stop
if pin_avg gt 0
  echo "ibias_pin_v = $&pin_avg"
end

* switching frequency from seven periods of Q, and the core's charge per cycle
let q_first = -1
let q_last = -1
meas tran q_first when v(xdut.q)=$&half rise=1 td=$&window_start
meas tran q_last when v(xdut.q)=$&half rise=8 td=$&window_start
if q_first gt 0
  if q_last gt q_first
    let fsw = 7 / (q_last - q_first)
    let fsw_mhz = fsw / 1e6
    echo "fsw_mhz = $&fsw_mhz"
    if split_core gt 0
      let core_pc = split_core / fsw * 1e12
      echo "core_charge_pc = $&core_pc"
      if split_load gt -0.5
        let core_overhead_ua = (split_core - 2 * split_load) * 1e6
        let core_overhead_pc = (split_core - 2 * split_load) / fsw * 1e12
        echo "core_overhead_ua = $&core_overhead_ua"
        echo "core_overhead_pc = $&core_overhead_pc"
      end
    end
  end
end
.endc
