# Pump bench: stall at fast_hot in steady pumping

## 1. Observation

In a clean-clone CI run at commit f99bdc1, the pump bench at fast_hot (1.32 V) stopped at 3.25948 us, 2.06 us after EN, with "Timestep too small ... trouble with xdut.xwells.xbox1.xdpwdnw:dinner_mod-instance", so function, ripple, ready_time and ready_accuracy had no value there. The run's deck, rerun by hand from its own folder, stopped at the same time after 200 s of analysis, so the stop is repeatable for one netlist.

## 2. What was checked

At the stop the core was in steady pumping: VDD at 1.32 V, PWELL1 at 1.304 V beside TOP1 at 1.317 V (the box junction 16 mV reverse-biased), VOUT at 2.563 V, nothing out of its normal swing. As in the power-down bench (Power-down bench: timestep stall on the supply ramp), the device that ngspice names is the last one to fail its convergence check and not the cause, and the step is already limited to 0.2 ns (Whole-circuit benches: transients stalled at random points).

The following table gives the same deck with one change each.

| Variant | Result | VOUT, ripple, READY, efficiency |
|---|---|---|
| as run | stop at 3.25948 us | 2.55689 V, 18.823 mV, 0.5715 us, 74.53% (partial run) |
| maximum step 0.19 ns | runs through, 316 s | 2.55693 V, 18.785 mV, 0.5714 us, 74.45% |
| `.option rshunt=1e12` | runs through, 312 s | 2.55693 V, 18.789 mV, 0.5715 us, 74.40% |

A deck that reruns its transient after a stop does not help, because signoff voids every run whose log holds the stop, even when a second transient in the same deck completes. This was tried with the oscillator deck of benches/stall_repro.sp in a scratch configuration.

## 3. Fix

benches/whole_circuit.inc, which every whole-circuit deck includes (pump, noload, powerdown, op_start and the model bench's whole-circuit run), sets rshunt=1e12, which puts 1e-12 S from each node to ground (1.3 pA at the highest supply). In a CI run at commit 83b902b with rshunt in every configuration instead, every whole-circuit run went through, the pump bench at fast_hot gave 2.55693 V, and the power-down current rose from 235.75 to 236.08 nA. The same run lost 8 of the 120 trim runs and the model bench's clock-chain run at slow_cold, whose corner runs start from an operating point that no longer converged with rshunt, so the option was moved to the whole-circuit decks alone.

It does not remove the cause, which is the runaway of Newton iterates in the PSP devices that the power-down stall showed, but changes the step sequence. signoff/pending keeps the stall as a risk of any whole-circuit run.
