* trim bench: oscillator, divider and phase generator
* ------------------------------------------------------------------------------
* trim.sp: trim search and corner run, formatted by trim.py
* ------------------------------------------------------------------------------
.include {header}
.include {netlist}
.csparam vdd_corner = {{vdd}}

* supply, with the trim search's offset
vsup       vdd_set 0       dc {{vdd}}
vtrimdelta vdd     vdd_set dc 0

* enable through 1 kohm with a 1 ns edge, at the corner's supply
ven_drive en_drive 0 pwl(0 0 10n 0 11n {{vdd}})
ren       en_drive en 1k

{clock_chain}

.control
set wr_singlescale
set wr_vecnames
set trim_scripts = "{root}/benches"
set trim_probe = "v(clk)"
set trim_ratio = 2
set trim_tran = "{tran}"
set trim_retry_tran = "{retry}"
set trim_from = {start}
source {root}/benches/trim_search.ctl
echo "corner_vdd = $&vdd_corner"
echo "search_code = $&trim_code"
echo "search_fsw_mhz = $&trim_fsw_mhz"

* trimmed and middle codes at the corner, rerun as in the search
set trim_probe = "v(q)"
let trim_half = vdd_corner / 2
let trim_attempt = 1
while trim_attempt le 2
  let trim_running = 0
  let trim_reached = 1
  let trim_open = $trim_from
  let corner_pass = 0
  while corner_pass lt 2
    * code
    let corner_code = trim_code
    if corner_pass eq 1
      let corner_code = 16
      let trim_open = trim_now + trim_settle
    end
    let trim_set_code = corner_code
    let trim_set_level = vdd_corner
    source {root}/benches/trim_code.ctl

    * window of one whole period
    source {root}/benches/trim_window.ctl
    if trim_reached eq 0
      break
    end
    if trim_edges lt 2
      echo "Error: corner run at code $&corner_code found no whole period of v(q)"
      quit 1
    end
    if corner_pass eq 0
      echo "trimmed_from = $&trim_open"
      echo "trimmed_to = $&trim_now"
    else
      echo "untrimmed_from = $&trim_open"
      echo "untrimmed_to = $&trim_now"
    end
    let corner_pass = corner_pass + 1
  end
  if trim_reached eq 1
    break
  end
  destroy $trim_plot
  if trim_attempt eq 1
    echo "corner run stopped at $&trim_now s, run again"
  else
    echo "Error: corner run stopped at $&trim_now s twice"
    quit 1
  end
  let trim_attempt = trim_attempt + 1
end
delete all
setplot $trim_plot
wrdata corner.txt v(q)
rusage time
.endc
.end
