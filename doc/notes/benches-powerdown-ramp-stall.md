# Power-down bench: timestep stall on the supply ramp

## 1. Observation

The power-down bench at the crossing corner slow_cold_hv_plus_50mv (ss, -40 C, 1.08 V, both HV thresholds 50 mV up) stopped at 0.323622 us with "Timestep too small ... trouble with xdut.xanalog.xwells.xnwell2:dsub_mod-instance d.xdut.xanalog.xwells.xnwell2.douter" (`signoff sim crossings/crossings.toml powerdown --corner slow_cold_hv_plus_50mv`). The supply was at 0.350 V on its 1 us ramp and EN was low. The transient had accepted 26 time points, and the last attempted point took 1313 of the run's 1392 Newton iterations and almost all of its 62 s.

## 2. Bisection

Each variant below is the bench's deck at that corner with one change, run by hand with the same options.

| Variant | Result |
|---|---|
| bench as run | stop at 0.3236 us, douter of xnwell2 named |
| douter without its series resistance | stop at 0.3236 us, dinner of xbox1 named |
| without the spare copy of the leaf cells | stop at 0.3470 us, node en named |
| same, without pump_wells | stop at 0.3470 us, node en named |
| same, without oscillator, divider and phase generator | stop at 0.3470 us, node en named |
| same, with only trim_select, sequencer and ready detector | stop at 0.3470 us, node en named |
| same, with the detector's VOUT divider or timer resistors ideal | stop at 0.3470 us |
| same, with the detector's VDD divider (RR1 to RR3) ideal | runs through |
| without the routed sequencer | runs through |
| trim_select and sequencer alone | runs through |
| bench with a 50 ns maximum step | runs through |

The stop needs no well junction. It needs the sequencer, and it went away when three kit resistors of the ready detector were swapped for ideal ones, a change far from where the runaway starts (section 3) that alters the matrix and the Newton path. With pump_wells removed the run stops at the same time as with it, and the device or node named in the message changes with unrelated edits. ngspice names whichever device or node last failed its convergence check, which here is not where the run went wrong. The sequencer sets the step sequence, since its idle cells dominate the truncation error, and every variant that kept it took the same steps up to the stop.

## 3. Cause

The kit's PSP model was recompiled with a print of every evaluation whose terminal voltages left a 5 V range or whose currents or charges were not numbers, and the smallest stopping variant was run with it. The step that failed went from 0.347 us to 0.487 us. Within its Newton iterations the drains of the bit-4 output stage of trim_select reached -547 V, the SEARCH4 output buffer of the unpowered sequencer followed, and the iterates grew to 1e14 V until the drain junction of a sequencer flip-flop returned NaN. A copy of the R3 resistor model with the same print showed every resistor of the ready detector settled within a few iterations, so the runaway lay in the idle logic and its select.

At -40 C and a supply below 0.5 V every transistor of trim_select and of the sequencer (whose own rail VTEST sits at about 5 mV behind its header) is far below threshold, so their nodes are held by capacitance alone. On a long step the Newton iterates of these PSP devices can leave the physical range, and ngspice starts every shorter retry from the last iterate instead of the last accepted point. After a NaN no retry can converge, and the step falls to 1.25e-18 s. This is the same failure as the clock chain's stall (Clock chain: "timestep too small" traced to the oscillator), met here in idle logic on a slow supply ramp instead of at an oscillator edge. Why the PSP Jacobian sends the iterates so far at this bias was not traced.

## 4. Fix

The spare supply of the power-down bench keeps its 1 us ramp to the corner's supply but is written with a corner every 20 ns. Each corner is a breakpoint of the whole transient, so no step during the ramp exceeds 20 ns, and the steps grow back to the 1 us limit once the supply is up. Nothing in the design or in pump_wells changed, and every well junction stays in every deck.

benches/stall_powerdown.sp holds the smallest stopping variant (trim_select, routed sequencer and ready detector at the crossing corner, with the bench's ramp, fuse code and step limit). Run from benches/ after `make netlists flow` with `ngspice -b stall_powerdown.sp`, it stops at 0.347035 us after 62 s of analysis. With `.param corners=1` the same ramp has a corner every 20 ns and the run passes 3 us in 32 s.

The following table gives the runs with the cornered ramp.

| Run | Without corners | With corners every 20 ns |
|---|---|---|
| benches/stall_powerdown.sp | stop at 0.3470 us | runs through |
| bench at the crossing corner, by hand, 1 ms | stop at 0.3236 us | runs through, 144 s |
| same with 50 ns corners, 1 ms | | runs through, 133 s |
| bench at the crossing corner, signoff sim | stop at 0.3236 us | idd_na = 4.098 nA |

Because the stop point is chaotic, the cornered ramp was also tried on variants that stopped at other points. The bench without its spare copy (stopped at 0.3470 us), its variant with only trim_select, sequencer, ready detector and reservoir (0.3470 us) and the bench with the fuse code rising with the supply instead of standing at 1.08 V from the start (stopped at 0.3196 us) all ran through 3 us with 20 ns corners. The fuse code rising with the supply was the first mend tried, and it did not remove the stop. KLU and rshunt=1e12 each let the bench pass 3 us once, but neither limits the step that starts the runaway, so neither was kept.

The crossing run is `signoff sim crossings/crossings.toml powerdown --corner slow_cold_hv_plus_50mv`, and its late window gives 4.098 nA against 4.176 nA in the early window, with the core's share at 3.92 nA. At typical the corners move no figure. `signoff sim signoff/fringepump.toml powerdown --corner typical` gives idd_na = 11.109 nA with and without them, every block's share agrees to 0.1 pA, and the analysis took 139 s against 131 s.

## 5. Other runs named in the same junction

Two whole-circuit runs at fast_hot from an operating point (EN at 2 us, fuse code 16) had stopped at 4.929 us with the p-well to nBuLay diode of xbox1 named. Those runs limit every step to 0.2 ns and hold no slow ramp, so the cornered ramp does not apply to them. The runs no longer stop on the merged extracted core, and the review case op_start keeps one of them at fast_hot (`signoff sim signoff/review_cases.toml op_start --corner fast_hot`), which gives 2.559 V at its lowest 3 to 4 us after EN and READY 0.553 us after EN. As in the power-down bench, the named diode is no evidence of the cause, and the earlier stops fit the clock chain's stall better.

The trim crossing at ss with both passives low (`signoff sim crossings/crossings.toml trim --corner ss_passives_low`) still fails as before. The search ends at code 9 (9.99 MHz), the corner run at that code finds no whole period, and its rerun stops at its first time point with node en named. That is the oscillator's own stall at an edge, which a bound on ramp steps does not touch.
