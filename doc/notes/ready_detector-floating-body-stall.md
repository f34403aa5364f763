# ready_detector: timestep stall at a READY edge on the stacked layout

## 1. Observation

After the MOS rows were stacked beside the resistor array, `signoff run signoff/ready_detector.toml -j 2` left the row detector_trip unmeasured. One run of 60 (slow_cold, 1.32 V, sample 3) stopped at 51.41 us with "Timestep too small ... trouble with node en", as rdyb began to fall at the rising trip. The saved waveforms showed no ringing: the comparator had crossed cleanly and the stop came at the first step of the output edge.

## 2. Cause

The extraction holds one floating net for the body of each rhigh unit (25 nets named net_X_Y_0, each about 20 fF to the substrate and coupled to the stubs over it), and ties each to ground through 1e15 ohm (the Rfloat lines). With those ties in the merged netlist the run stopped. The same deck ran through when the ties were 1e12 ohm, and also with `.option rshunt=1e12`. The node that ngspice names is only the last to fail its convergence check.

## 3. Fix

layout/merge_fingers.py writes the ties of floating nets at 1e12 ohm. The nets touch only capacitors, so no current that a testbench reads flows through the ties, whereas rshunt would add its current at VOUT to the divider current of the wake testbench. The rerun of the same configuration gave SIGNOFF PASS with all 60 runs measured.
