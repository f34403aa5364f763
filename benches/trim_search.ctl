* oscillator trim search of a whole-circuit or trim run
* ------------------------------------------------------------------------------
* trim_search.ctl: five-bit oscillator trim at 27 C and 1.2 V
* ------------------------------------------------------------------------------
* The deck declares .csparam vdd_corner = {vdd} and sets trim_probe, trim_tran,
* trim_from and trim_to, and may set trim_retry_tran. The probe is the divider
* output, so 10 MHz at the probe is 20 MHz at the oscillator. The search leaves
* trim_code and trim_fsw_mhz in the constant plot, and trim_step.ctl and
* trim_retry.ctl, which run a step and its rerun, in the run folder.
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
let trim_stop = $trim_to

* search conditions
option temp=27
alter vtrimdelta dc = trim_search_vdd - trim_corner_vdd
save $trim_probe

* step decks
* A command cannot start with a variable, so the tran lines go through files.
* The kit's MOS models now and then end a transient with "timestep too small".
* A step that stops short of its window is run again with trim_retry_tran,
* which should take a shorter maximum step, or else with the trapezoidal rule.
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

* state
* Every measured frequency is kept by code. The search has always measured the
* code above the chosen one, and the chosen code itself unless no bit was kept,
* so the sequencer's last count is read from the table where it can be.
let trim_known_mhz = vector(32) * 0 - 1
let trim_code = 0
let trim_weight = 16
let trim_steps = 0

while 1
  * code of this step
  let trim_above = trim_code + 1
  if trim_above > 31
    let trim_above = 31
  end
  if trim_weight >= 1
    let trim_trial = trim_code + trim_weight
  else
    if trim_known_mhz[trim_code] < 0
      let trim_trial = trim_code
    else
      if trim_known_mhz[trim_above] < 0
        let trim_trial = trim_above
      else
        break
      end
    end
  end
  let trim_steps = trim_steps + 1

  * code sources
  let trim_level = trim_search_vdd
  let trim_bit = floor(trim_trial / 16)
  alter vcode4 dc = trim_bit * trim_level
  let trim_bit = floor(trim_trial / 8) - 2 * floor(trim_trial / 16)
  alter vcode3 dc = trim_bit * trim_level
  let trim_bit = floor(trim_trial / 4) - 2 * floor(trim_trial / 8)
  alter vcode2 dc = trim_bit * trim_level
  let trim_bit = floor(trim_trial / 2) - 2 * floor(trim_trial / 4)
  alter vcode1 dc = trim_bit * trim_level
  let trim_bit = trim_trial - 2 * floor(trim_trial / 2)
  alter vcode0 dc = trim_bit * trim_level

  * transient, and its rerun if it stops short
  source trim_step.ctl
  set trim_plot = $curplot
  let trim_end = time[length(time) - 1]
  setplot const
  let trim_end = {$trim_plot}.trim_end
  if trim_end < trim_stop
    echo "trim step $&trim_steps stopped at $&trim_end s, run again"
    destroy $trim_plot
    source trim_retry.ctl
    set trim_plot = $curplot
    let trim_end = time[length(time) - 1]
    setplot const
    let trim_end = {$trim_plot}.trim_end
    if trim_end < trim_stop
      echo "Error: trim search step $&trim_steps at code $&trim_trial stopped at $&trim_end s twice"
      quit 1
    end
  end

  * one period between the first two rising edges in the window
  * A third edge is not asked for, because a failed meas counts as an error.
  setplot $trim_plot
  let trim_first = -1
  let trim_second = -1
  meas tran trim_first when $trim_probe=$&trim_half rise=1 from=$trim_from to=$trim_to
  meas tran trim_second when $trim_probe=$&trim_half rise=2 from=$trim_from to=$trim_to
  setplot const
  let trim_first = {$trim_plot}.trim_first
  let trim_second = {$trim_plot}.trim_second
  if trim_first < 0 | trim_second < 0
    echo "Error: trim search step $&trim_steps at code $&trim_trial found no whole period of $trim_probe"
    quit 1
  end
  let trim_step_mhz = 1 / (trim_second - trim_first) / 1e6
  destroy $trim_plot
  echo "trim step $&trim_steps: code $&trim_trial, $&trim_step_mhz MHz"

  * decision
  * A bit is cleared when the oscillator runs above 20 MHz, as the sequencer's
  * count over 16 reference cycles exceeds 320.
  let trim_known_mhz[trim_trial] = trim_step_mhz
  if trim_weight >= 1
    if trim_step_mhz <= trim_target_mhz
      let trim_code = trim_trial
    end
    let trim_weight = floor(trim_weight / 2)
  end
end

* nearer of the code and the code above it
let trim_fsw_mhz = trim_known_mhz[trim_code]
if trim_code < 31
  let trim_above = trim_code + 1
  let trim_above_mhz = trim_known_mhz[trim_above]
  if abs(trim_above_mhz - trim_target_mhz) < abs(trim_fsw_mhz - trim_target_mhz)
    let trim_code = trim_code + 1
    let trim_fsw_mhz = trim_above_mhz
  end
end

* corner conditions
option temp=$trim_corner_temp
alter vtrimdelta dc = 0
let trim_level = trim_corner_vdd
let trim_bit = floor(trim_code / 16)
alter vcode4 dc = trim_bit * trim_level
let trim_bit = floor(trim_code / 8) - 2 * floor(trim_code / 16)
alter vcode3 dc = trim_bit * trim_level
let trim_bit = floor(trim_code / 4) - 2 * floor(trim_code / 8)
alter vcode2 dc = trim_bit * trim_level
let trim_bit = floor(trim_code / 2) - 2 * floor(trim_code / 4)
alter vcode1 dc = trim_bit * trim_level
let trim_bit = trim_code - 2 * floor(trim_code / 2)
alter vcode0 dc = trim_bit * trim_level
echo "trim search: code $&trim_code, $&trim_fsw_mhz MHz at 27 C and 1.2 V"
.endc
