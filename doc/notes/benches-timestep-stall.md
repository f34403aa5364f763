# Clock chain: "timestep too small" traced to the oscillator

## 1. Observation

benches/stall_repro.sp holds the trim bench's clock chain (oscillator, divider and phase generator with their loads) at typical and code 8, with a 2 ns maximum step, Gear integration and reltol 1e-4. Its transient stops at 156.6 ns with "Timestep too small ... timestep = 2.5e-21: trouble with node en" after 3.6 CPU seconds (`ngspice -b stall_repro.sp` in benches/, after `make netlists`). The stop is chaotic. With method=trap, gmin=1e-10 or rshunt=1e12 the same deck runs through, while itl4=200 stops it at 40.5 ns and abstol=1e-9 with vntol=1e-5 at 209 ns.

In the trim bench, a search held in one transient of about 1.5 us at a 0.5 ns maximum step stopped in two of three runs. At a 0.2 ns maximum step, the fast_hot corner run of the trim bench (85 C, 1.32 V) still stopped at 83.7 ns, and its rerun at 0.1 ns ran through.

## 2. Bisection

Each variant below ran 400 ns from EN over a set of codes at typical, and the table gives how many runs stopped. The codes 0 to 31 were run in two sets of 8 and 16.

| Variant | Maximum step | Codes | Stopped |
|---|---|---|---|
| clock chain as in the trim bench | 2 ns | 0 to 31, 24 codes | 5 of 24 |
| clock chain as in the trim bench | 1 ns | even codes | 2 of 16 |
| oscillator alone, no divider or phase generator | 2 ns | 0 to 31, 24 codes | 1 of 24 |
| divider and phase generator on an ideal 20 MHz clock | 2 ns | 0 to 31, 24 codes | 0 of 24 |
| RREF as an ideal 235 kohm resistor | 2 ns | 0 to 31, 24 codes | 0 of 24 |
| RREF as an ideal 235 kohm resistor | 1 ns | even codes | 1 of 16 |
| CREF and CRAMP as ideal capacitors | 2 ns | 0, 4 ... 28 | 1 of 8 |
| trapezoidal integration | 2 ns | 0, 4 ... 28 | 1 of 8 |
| clock chain as in the trim bench | 0.2 ns | 0, 4 ... 28 | 0 of 8 |

The stop needs the oscillator. The divider and phase generator, whose devices use the same PSP model, never stopped on an ideal clock, and the oscillator alone still stopped. With an ideal resistor in RREF or ideal capacitors in CREF and CRAMP the chain still stopped, so neither the kit's rppd (R3) model nor its MIM capacitor is needed. That leaves the oscillator's PSP devices. Each stop falls where an oscillator node starts a fast edge after a quiet stretch, and from then on every node reads NaN (oscillator timestep note).

## 3. Cause

The kit's MOS model (PSP 103) is compiled Verilog-A loaded through OSDI. ngspice's OSDI interface evaluates every device at the last Newton iterate. The model has no voltage limiting, and the interface makes no device-level prediction from the accepted time points, which the built-in SPICE models use after a rejected step. A long step across an oscillator edge can take an iterate where the model returns NaN, and every shorter retry then starts from that iterate. This is the working explanation, read from the ngspice OSDI source and consistent with the bisection. It was not confirmed inside the simulator, and the device of the oscillator that first returns NaN was not found.

The step limit costs little in these circuits. At 2 ns the accepted steps of the clock chain still average 0.19 ns, with 31% of the steps rejected and 4.9 Newton iterations a step. Device evaluation takes 92% of the time. The same 400 ns took 7.9 CPU seconds at 2 ns, 8.1 s at 0.5 ns, 9.0 s at 0.2 ns and 11.2 s at 0.1 ns.

## 4. Fix

No deck setting tried removes the stop, so every whole-circuit and trim transient keeps a 0.2 ns maximum step, at about 11% of the clock chain's CPU time against a 2 ns limit. The cap can go only once the simulator or the model limits its iterates. The trim bench moved from 0.5 to 0.2 ns. A search or corner run whose transient stops short is run once more at 0.1 ns in the trim bench, and with the trapezoidal rule in the whole-circuit benches, and a second stop fails the run.
