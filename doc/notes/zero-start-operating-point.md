# Macro from an operating point at zero supply

## 1. Observation

benches/zero_start.sp holds the macro with its routed sequencer, solves the operating point with every source at its value at time zero (the supply at 0 V, EN, TEST and the fuses low through 1 kohm, IBIAS off) and ramps the supply to the corner's value in 1 us with no breakpoint. It was first run on the circuit as it stood at commit 914dff8, with the four VTEST cap_cmim units in place and the divider, phase generator and trim_select as schematics, with the options reltol=1e-4 and method=gear alone and a maximum step of 0.2 ns:

    signoff sim signoff/review_cases.toml zero_start --corner slow_cold -j 1

The operating point never finished. The log ends as follows, with 96 warnings of the kit's rhigh model about Newton iterates beyond its vmax on the detector's and the oscillator's resistors, and signoff stopped the run after its 20 minutes.

    Warning: singular matrix:  check node xdut.xanalog.xready.net_10_4_n0_43
    Note: Starting dynamic gmin stepping
    OSDI(debug) n.xdut.xanalog.xready.x1.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
    ...
    zero_start slow_cold: ngspice had not finished after 20 minutes

The same deck with `op` in place of the transient was stopped by hand after 40 minutes, still in dynamic gmin stepping.

## 2. Cause

The deck was cut into its two halves, each run alone from the same netlist with `op` at slow_cold.

| Deck | Result | CPU time |
|---|---|---|
| fringepump_analog alone | direct Newton fails, dynamic gmin stepping completes | 0.24 s |
| fringepump_analog alone, supply ramped as above | runs through, READY low | 21.7 s |
| fringepump_analog alone, VTEST units removed | direct Newton fails, dynamic gmin stepping completes | 0.23 s |
| routed sequencer alone, VTEST at 0 V | direct Newton converges | 112.9 s |
| routed sequencer alone, VTEST tied to VSS by 1e12 ohm | direct Newton converges | 118.7 s |

The analog top alone needs gmin stepping, and the sequencer alone converges but takes about two minutes for one operating point of its 6,810 PSP transistors at zero bias. Together, every step of the gmin stepping solves the sequencer again, and the stepping does not end within the run's time.

The analog top's direct Newton was then repeated with 1e12 ohm from chosen nets to VSS, and a delta-debugging search over its 194 nets found a single net enough: one node of the ready detector's VOUT divider. A shunt on VOUT itself, on dout or on the divider nodes two and three units below VOUT also let the direct Newton converge, and shunts on tapo, dref and tapr did not. VOUT, the detector's VOUT divider above its cut-off switch and the pump's output devices form one island with no DC path at zero supply. It reaches VSS only through the junctions of the HV switches at zero bias, which are tiny at slow_cold, and ngspice names one of the island's divider nodes as singular. Shunts on three other nodes of the same divider did not help, so the island is ill-conditioned rather than exactly singular, and which single shunt is enough depends on the pivot order.

The VTEST units were not the cause in this netlist. The macro deck without them was stopped after 25 minutes in its first operating point, and the analog top alone behaved the same with or without them.

## 3. Fix

VOUT has no DC path by design. It keeps its charge in power-down so that READY returns quickly on a wake, and its divider is cut off with EN low. A bleed resistor that gave it a DC path at zero supply without discharging it in a sleep or loading it would be tens of Mohm, about 70 of the detector's rhigh units for 20 Mohm. The circuit is therefore left as it is, and the operating point takes a shunt from the simulator instead: `.option rshunt=1e12` puts 1e-12 S from every node to VSS, 2.3 pA on VOUT at 2.3 V. The datasheet's simulation notes give the option to integrators with this reason, and signoff/power_up.toml carries exactly those notes' options for the rows zero_start_op and zero_start_ready at slow_cold.

The same deck with rshunt=1e12 and a maximum step of 1 ns completed its dynamic gmin stepping without a failure and ran through with READY low, in 175.2 CPU s on the circuit of commit 914dff8 and in 182.5 CPU s with every leaf block drawn and trim_select's MOS decoupling (`signoff sim signoff/power_up.toml zero_start --corner slow_cold`). With a maximum step of 0.2 ns it took 772.9 s on the circuit of 914dff8, so the row's deck takes 1 ns, which its idle circuit does not need finer.
