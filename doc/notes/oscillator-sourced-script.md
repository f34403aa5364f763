# oscillator: a sourced control script took over the circuit

## 1. Observation

A deck that sourced a control script (title line, then `.control` ... `.endc`) and ran `tran` afterwards simulated nothing: the log named the script's title as the circuit ("Circuit: * sourced script test"), the transient listed no nodes and the deck's own vectors were missing. In the first trim search the line `$trim_tran` was also replaced by a comment, with the warning "Unusual leading characters like '$'", so no step ran.

## 2. Cause

The `source` command loads the file as a circuit of its own and makes it the current circuit, even when the file holds only a control block. Every later analysis then runs on that empty circuit. The netlist reader also turns a control line that starts with `$` into a comment, so a command cannot be taken whole from a variable.

## 3. Fix

trim_search.ctl begins with `remcirc`, which removes the empty circuit and returns to the deck's. The search writes the deck's tran line into trim_step.ctl, which begins with `remcirc` as well, and sources that file for each step. Any control script that is sourced before an analysis needs the same first line.
