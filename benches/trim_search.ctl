* oscillator trim search of a whole-circuit or trim run
* ------------------------------------------------------------------------------
* trim_search.ctl: five-bit oscillator trim at 27 C and 1.2 V
* ------------------------------------------------------------------------------
* The deck declares .csparam vdd_corner = {vdd} and sets trim_scripts (this
* folder), trim_probe, trim_tran and trim_from, and may set trim_ratio,
* trim_retry_tran, trim_settle, trim_span and trim_poll. trim_ratio is the
* probe's frequency over the switching frequency: 1 for the divider output and
* 2 for the oscillator output. One transient holds the whole search. Its first
* window opens at trim_from, and each later code is set with the oscillator
* running and read once trim_settle has passed. The search leaves trim_code and
* trim_fsw_mhz in the constant plot, and trim_step.ctl and trim_retry.ctl in the
* run folder for trim_segment.ctl, which trim_window.ctl calls.
.control
* Sourcing a file loads it as an empty circuit of its own, which would take
* every later analysis. Dropping it returns to the deck's circuit.
remcirc
setplot const

* corner
set trim_corner_temp = $temp
set trim_method = trap
if $?method
  set trim_method = $method
end
let trim_corner_vdd = vdd_corner
let trim_search_vdd = 1.2
let trim_half = trim_search_vdd / 2
let trim_target_mhz = 10
let trim_ratio = 1
if $?trim_ratio
  let trim_ratio = $trim_ratio
end

* windows
let trim_settle = 60n
let trim_span = 600n
let trim_poll = 10n
if $?trim_settle
  let trim_settle = $trim_settle
end
if $?trim_span
  let trim_span = $trim_span
end
if $?trim_poll
  let trim_poll = $trim_poll
end

* search conditions
option temp=27
alter vtrimdelta dc = trim_search_vdd - trim_corner_vdd

* transient files
* A command cannot start with a variable, so the tran lines go through files.
* The kit's MOS models now and then end a transient with "timestep too small".
* A search whose transient stops short is run again with trim_retry_tran, which
* should take a shorter maximum step, or else with the trapezoidal rule.
echo "* trim step" > trim_step.ctl
echo ".control" >> trim_step.ctl
echo "remcirc" >> trim_step.ctl
echo "$trim_tran" >> trim_step.ctl
echo ".endc" >> trim_step.ctl
echo "* trim step, rerun" > trim_retry.ctl
echo ".control" >> trim_retry.ctl
echo "remcirc" >> trim_retry.ctl
if $?trim_retry_tran
  echo "$trim_retry_tran" >> trim_retry.ctl
else
  echo "option method=trap" >> trim_retry.ctl
  echo "$trim_tran" >> trim_retry.ctl
  echo "option method=$trim_method" >> trim_retry.ctl
end
echo ".endc" >> trim_retry.ctl

let trim_attempt = 1
while trim_attempt le 2
  * state
  * Every measured frequency is kept by code. The search has always measured
  * the code above the chosen one, and the chosen code itself unless no bit was
  * kept, so the sequencer's last count is read from the table where it can be.
  let trim_known_mhz = vector(32) * 0 - 1
  let trim_code = 0
  let trim_weight = 16
  let trim_steps = 0
  let trim_running = 0
  let trim_reached = 1
  let trim_open = $trim_from

  while 1
    * code of this step
    let trim_above = trim_code + 1
    if trim_above gt 31
      let trim_above = 31
    end
    if trim_weight ge 1
      let trim_trial = trim_code + trim_weight
    else
      if trim_known_mhz[trim_code] lt 0
        let trim_trial = trim_code
      else
        if trim_known_mhz[trim_above] lt 0
          let trim_trial = trim_above
        else
          break
        end
      end
    end
    let trim_steps = trim_steps + 1

    * code sources
    let trim_set_code = trim_trial
    let trim_set_level = trim_search_vdd
    source $trim_scripts/trim_code.ctl
    if trim_running gt 0
      let trim_open = trim_now + trim_settle
    end

    * run on until the window holds one whole period
    source $trim_scripts/trim_window.ctl
    if trim_reached eq 0
      break
    end
    if trim_edges lt 2
      echo "Error: trim search step $&trim_steps at code $&trim_trial found no whole period of $trim_probe"
      quit 1
    end
    let trim_step_mhz = 1 / (trim_second - trim_first) / trim_ratio / 1e6
    echo "trim step $&trim_steps: code $&trim_trial, $&trim_step_mhz MHz"

    * decision
    * A bit is cleared when the oscillator runs above 20 MHz, as the
    * sequencer's count over 16 reference cycles exceeds 320.
    let trim_known_mhz[trim_trial] = trim_step_mhz
    if trim_weight ge 1
      if trim_step_mhz le trim_target_mhz
        let trim_code = trim_trial
      end
      let trim_weight = floor(trim_weight / 2)
    end
  end

  * rerun of a transient that stopped short
  if trim_running gt 0
    destroy $trim_plot
  end
  if trim_reached eq 1
    break
  end
  if trim_attempt eq 1
    echo "trim search stopped at $&trim_now s, run again"
  else
    echo "Error: trim search step $&trim_steps at code $&trim_trial stopped at $&trim_now s twice"
    quit 1
  end
  let trim_attempt = trim_attempt + 1
end
delete all

* nearer of the code and the code above it
let trim_fsw_mhz = trim_known_mhz[trim_code]
if trim_code lt 31
  let trim_above = trim_code + 1
  let trim_above_mhz = trim_known_mhz[trim_above]
  if abs(trim_above_mhz - trim_target_mhz) lt abs(trim_fsw_mhz - trim_target_mhz)
    let trim_code = trim_code + 1
    let trim_fsw_mhz = trim_above_mhz
  end
end

* corner conditions
option temp=$trim_corner_temp
alter vtrimdelta dc = 0
let trim_set_code = trim_code
let trim_set_level = trim_corner_vdd
source $trim_scripts/trim_code.ctl
echo "trim search: code $&trim_code, $&trim_fsw_mhz MHz at 27 C and 1.2 V"
.endc
