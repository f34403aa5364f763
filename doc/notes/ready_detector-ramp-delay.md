# ready_detector: bench trip included the comparator delay

## 1. Observation

The ready bench ramped VOUT at 0.05 VDD/us, and the comparator answered 0.20 to 0.26 us late. About 0.012 VDD of the printed trip ratio was delay, so the locked row read 1.771 at fast_hot while the static rising trip was 1.760 VDD. With the new reference taps the same ramp gives 1.845 VDD against a static 1.821 VDD at slow_cold and 1.08 V.

A first slow ramp then showed a falling trip that still moved by 1.9 mV at slow_cold and 1.08 V when its rate was halved, against 0.4 mV for the rising trip. One mismatch sample at slow_cold (1.08 V, sample 9) also stopped with a timestep too small at the rising trip.

## 2. Cause

The delay is a property of the detector, whose tail is 1 uA. The bench must therefore ramp slowly enough that the delay no longer shows in the trip.

The falling case had a second cause. The select gates were first driven from rdy, the output of the NOR. Near a trip the comparator output crosses the NOR threshold slowly, and rdy rested near 0.6 V for microseconds. MLO then had less than 0.35 V of gate drive at -40 C, so ref hung on a nearly open switch and followed taprl with a time constant of microseconds. The failed sample stopped in the regenerative step at the rising trip, while MLO was half on.

Driving MLO from READY and MHI from an inverter of READY left ref solidly driven but made READY rise and fall again within 7 ns at typical. MLO turned on first, and its gate charge kicked ref upward, against the new reference.

## 3. Fix

MHI is gated by rdyb and MLO by READY. Both are full-swing buffer nodes, and rdyb switches one stage before READY, so the first charge kick on ref always moves it toward the new reference.

The bench holds VOUT at 1.65 VDD until the blanking timer has armed, moves at 0.05 VDD/us between the windows, and crosses the rising window (1.78 to 1.89 VDD) and the falling window (1.86 to 1.75 VDD) at 0.001 VDD/us. A trip outside its window, or a second edge, prints no figure. The step limit is 50 ns, because a 200 ns limit moved the trips by up to 0.7 mV against a 20 ns run. One run takes about 2.5 s.

## 4. Results

Each corner was run at the bench's rate and at half of it, over all twenty samples, for example:

    signoff sim signoff/fringepump.toml ready --corner typical
    signoff sim signoff/fringepump.toml ready --corner typical --at rate=0.0005

The largest shift of a trip between the two rates is given below.

| Corner | Rising, largest shift | Falling, largest shift |
|---|---|---|
| typical | 0.38 mV | 0.42 mV |
| slow_cold | 0.38 mV | 0.41 mV |
| fast_hot | 0.36 mV | 0.37 mV |

The bench also prints the cut-off switches' share of each divider at the rising trip, as the voltage across them over the voltage across the divider. The range over the ten samples is given below.

| Corner | VDD | VOUT/7 divider | VDD divider |
|---|---|---|---|
| typical | 1.08 V | 0.12 to 0.13% | 0.11 to 0.13% |
| typical | 1.32 V | 0.05% | 0.05% |
| slow_cold | 1.08 V | 0.20 to 0.27% | 0.20 to 0.24% |
| slow_cold | 1.32 V | 0.03 to 0.04% | 0.03 to 0.04% |
| fast_hot | 1.08 V | 0.13 to 0.14% | 0.12 to 0.13% |
| fast_hot | 1.32 V | 0.07% | 0.07% |

The share stays below 0.3%, so the switches keep their size. The two shares also track each other, because the switch counts follow the 7:4 ratio.
