* oscillator codes bench: oscillator, divider and phase generator
* ------------------------------------------------------------------------------
* oscillator_codes.sp: sweep of every code, formatted by oscillator_codes.py
* ------------------------------------------------------------------------------
.include {header}
.include {netlist}

* supply at 1.2 V whatever the corner
vsup   vdd_set 0       dc {{vdd}}
vdelta vdd     vdd_set dc {{1.2 - vdd}}

* enable through 1 kohm with a 1 ns edge
ven_drive en_drive 0 pwl(0 0 10n 0 11n 1.2)
ren       en_drive en 1k

{clock_chain}

.control
set trim_scripts = "{root}/benches"
set trim_probe = "v(clk)"
let trim_half = 0.6
let trim_settle = 60n
let trim_span = 600n
let trim_poll = 10n
option temp=27

* transient files for trim_segment.ctl
echo "* sweep step" > trim_step.ctl
echo ".control" >> trim_step.ctl
echo "remcirc" >> trim_step.ctl
echo "{tran}" >> trim_step.ctl
echo ".endc" >> trim_step.ctl
echo "* sweep step, rerun" > trim_retry.ctl
echo ".control" >> trim_retry.ctl
echo "remcirc" >> trim_retry.ctl
echo "{retry}" >> trim_retry.ctl
echo ".endc" >> trim_retry.ctl

* sweep
* The kit's MOS models now and then stop a transient with "timestep too
* small". The sweep then starts a new transient at the code that was cut
* short, with the shorter step of trim_retry.ctl, up to three times.
let sweep_code = 0
let sweep_stops = 0
let trim_attempt = 1
while sweep_code le 31
  echo "oscillator sweep: transient from code $&sweep_code"
  let trim_running = 0
  let trim_reached = 1
  let trim_open = {start}
  while sweep_code le 31
    let trim_set_code = sweep_code
    let trim_set_level = 1.2
    source {root}/benches/trim_code.ctl
    if trim_running gt 0
      let trim_open = trim_now + trim_settle
    end
    source {root}/benches/trim_window.ctl
    if trim_reached eq 0
      break
    end
    if trim_edges lt 2
      echo "Error: code $&sweep_code found no whole period of v(clk)"
      quit 1
    end
    let sweep_mhz = 1 / (trim_second - trim_first) / 2 / 1e6
    echo "oscillator code $&sweep_code: $&sweep_mhz MHz"
    let sweep_code = sweep_code + 1
  end
  if trim_running gt 0
    destroy $trim_plot
  end
  if trim_reached eq 0
    let sweep_stops = sweep_stops + 1
    echo "oscillator sweep stopped at $&trim_now s at code $&sweep_code"
    if sweep_stops gt 3
      echo "Error: oscillator sweep stopped $&sweep_stops times"
      quit 1
    end
    let trim_attempt = 2
  end
end
rusage time
.endc
.end
