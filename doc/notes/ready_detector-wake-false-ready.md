# ready_detector: false READY at wake with a charged output

## 1. Observation

With the planned cut-off alone (an HV NMOS switch gated by EN between each tap and the resistors above it), READY pulsed high for about 0.6 us after EN rose while VOUT sat at 1.6 VDD, well below the 1.75 VDD trip. The first scratch runs at the typical corner showed it, and the final circuit shows it again at fast_hot once the blanking gate is bypassed (the NOR input and the db clear taken from `enb` instead of `notarm`): `ready_wake` then prints `false_ready = 2`.

## 2. Cause

In sleep no current flows in the VOUT divider, so every node of the upper chain rests at VOUT. When the switch closes, the drain node and the distributed capacitance of the six upper units (about 17 fF each) dump their charge into the VOUT/7 tap, which jumps to about 0.6 V and then settles through the chain with a time constant near 50 ns. The VDD chain holds only VDD, so the VDD/4 tap settles first. The VOUT/7 tap lies above it for 60 to 180 ns after EN with VOUT at 1.5 VDD, and for up to 0.34 us (slow_cold) with VOUT just below the trip. The comparator tail is live as soon as the IREADY sink turns on, so it latches the false state.

## 3. Fix

An RC timer holds READY low and clears node db until the taps have settled. EN charges a 0.49 pF cap_cmim (CT) through four rhigh units of the divider's own size, so the timer tracks the chain's RC over the resistor corners and temperature. A long-channel inverter turns the slow ramp into `notarm`, and an NMOS gated by `enb` empties the timer at once when EN falls. The timer arms 0.23 us (fast_hot), 0.34 us (typical) and 0.50 us (slow_cold) after EN, so it outlasts the tap crossover at every corner, and draws no current in sleep because both ends of its resistor sit at VSS.

The following runs cover the case.

| Run | Result |
|---|---|
| `signoff sim signoff/fringepump.toml ready_wake --corner typical` | `false_ready = 0` |
| `signoff sim signoff/fringepump.toml ready_wake --corner slow_cold` | `false_ready = 0` |
| `signoff sim signoff/fringepump.toml ready_wake --corner fast_hot` | `false_ready = 0` |

The same deck with VOUT held at 1.72 and 1.74 VDD through the wake (fast_hot at 1.08 V and 1.32 V, slow_cold at 1.32 V, typical at 1.2 V) also gave no pulse. The blanking costs no ready time from a cold start, because the pump needs longer than 0.5 us to bring VOUT from ground to the trip.

The three ready_wake runs were repeated after the reference taps were added (ready_detector: falling trip below 1.75 VDD) and again gave `false_ready = 0`. So did the copy with VOUT held at 1.74 VDD through the wake, at the same corners and supplies.
