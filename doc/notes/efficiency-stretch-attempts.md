# Efficiency stretch: three attempts at 78%

## 1. Starting point

The efficiency_stretch row asks for 78% at full load, typical, 1.2 V and 27 C, on the extracted core. The current split bench (`make current-split`, records/current_split.txt, runs in build/current_split) gives 76.40% at 100 uA with the following supply current of each block.

| Block | No load (uA) | 100 uA load (uA) |
|---|---|---|
| pump_core with its wells | 34.18 | 246.07 |
| oscillator | 7.12 | 7.15 |
| IBIAS reference (pin current) | 5.09 | 5.09 |
| phase_generator | 4.47 | 4.49 |
| ready_detector | 3.13 | 3.14 |
| divider | 0.92 | 0.95 |
| trim_select | under 0.001 | under 0.001 |
| Total from VDD | 54.92 | 266.89 |

The load mirror sinks 105.59 uA rather than 100 uA, so the core's overhead at full load is 246.07 - 2 x 105.59 = 34.88 uA, or 3.52 pC per cycle at the trimmed 9.91 MHz (3.45 pC with no load). 78% needs the supply current 5.4 uA below 266.89 uA at the same output. The core holds 62% of the overhead, and the reference with the two blocks that mirror it (oscillator and ready detector) another 28%.

## 2. Attempts

Each attempt is a pump bench run at typical and 1.2 V (`signoff sim signoff/fringepump.toml pump --corner typical`) on a scratch copy of the worktree under build/scratch. The trimmed frequency is the trim search's figure at 27 C and 1.2 V in the same run. Attempts 2 and 3 ran at 1.2 V alone (`--at vdd=1.2`), and the 1.08 V run of attempt 1 at typical was stopped. The no-load bench ran for attempt 2 alone.

The following table gives the figures of each attempt.

| Attempt | Change | Efficiency | VOUT | Supply | t_ready | Trim code, frequency | Run folder |
|---|---|---|---|---|---|---|---|
| none | | 76.40% | 2.3046 V | 266.89 uA | 0.707 us | 15, 9.923 MHz | build/current_split/full_load |
| 1 | IBIAS 2.5 uA | 78.19% | 2.3049 V | 260.82 uA | 0.783 us | 27, 9.973 MHz | build/scratch/attempt1/build/sim/attempt1 |
| 2 | bottom-plate charge sharing | 78.27% | 2.3047 V | 260.54 uA | 0.723 us | 15, 9.930 MHz | build/scratch/attempt2/build/sim/attempt2 |
| 3 | both | 80.13% | 2.3050 V | 254.52 uA | 0.800 us | 27, 9.951 MHz | build/scratch/attempt3/build/sim/attempt3 |

### 2.1 Half the reference current

The oscillator's bias, its comparator and the detector's comparator are mirrors of IBIAS, and the frequency is set by a ratio of IBIAS mirrors in rppd and the ramp capacitor. Halving IBIAS in the bench (benches/pump.sp, i_ref = 2.5u) saved 6.07 uA, 2.5 uA of it in the reference itself, and reached 78.19%. The IBIAS range runs (records/ibias_range.txt) give 77.31% at 4 uA and 76.06% at 6 uA on the same bench, so 78% is not reached above about 3 uA.

It was also run at the other corners on the same scratch copy (`signoff sim -j 1 signoff/fringepump.toml pump --corner slow_cold` and `--corner fast_hot`, runs in build/scratch/attempt1/build/sim/attempt1_slow_cold and attempt1_fast_hot, where the second run at 1.08 V and slow_cold repeats the first and was stopped). At slow_cold the pump bench gave 2.0273 V, 1.016 us to READY and 23.7 mV of ripple, and at fast_hot 2.5585 V (2.0678 V at 1.08 V) and 0.667 us, so every pump row holds. The trim code moves from 15 to 27 at typical, to 30 of 31 at slow_cold and 25 at fast_hot, because the comparator's delay grows as its tail current falls. The trim bench at typical with two samples (`signoff sim -j 1 signoff/fringepump.toml trim --corner typical --samples 2 --at i_ref=2.5e-6`, build/sim/attempt1_trim_typical) gave codes 28 and 29 and 8.995 to 10.547 MHz over 1.08 and 1.32 V and -40 and 85 C, against 8.5 to 11.5 MHz. At slow_cold (build/sim/attempt1_trim_slow_cold) both samples stopped at code 31, the end of the range, 1.4% below to 0.5% above 10 MHz, and gave 8.971 to 10.525 MHz. The frequency row holds in these runs, but the search has no code left at slow_cold.

The change was not committed. The trim search runs out of codes at slow_cold, so a sample or a bias generator a little slower than these would be left below its target, and the change moves the macro's IBIAS interface, the ready bench's stand-in bias, the model bench and the oscillator code tables that the sequencer testbench reads.

### 2.2 Bottom-plate charge sharing

Each bottom plate has 0.42 pF to substrate in the extraction (Metal5 under 9 units of 75 x 75 um), which costs about 10 uA at 1.2 V and 10 MHz. In the non-overlap gap both plates are released and joined, so each plate's rise starts from half the supply. In the scratch copy of build/merged/pump_core.spice (and of build/pump_core.spice, to keep the netlists matched) the NMOS half of each plate driver takes its gate from the other phase (through an added 6u/2u inverter after P1B or P2B), so neither half drives a plate in the gap, and a transmission gate (NMOS 10u, PMOS 20u) joins BOTTOM1 and BOTTOM2 while NOR(P1, P2) is high. No switch conducts in the gap, so the top plates can move by half a supply. The added devices carry no extracted wiring.

The supply current fell by 6.35 uA at full load and by 6.22 uA with no load, to 48.70 uA (`signoff sim signoff/fringepump.toml noload --corner typical`, build/scratch/attempt2/build/sim/attempt2_noload). That is a little more than half the plates' estimated share. The NMOS half of each driver now turns on only with the other phase, which may also remove some crossover current in the drivers, but that was not measured apart. The run reached 78.27% with VOUT and READY unchanged. At slow_cold and 1.08 V (build/scratch/attempt2/build/sim/attempt2_slow_cold) it gave 2.0291 V, 22.8 mV of ripple and 0.926 us to READY, against 2.029 V, 22.8 mV and 0.915 us without it. The carrying change is in pump_core's schematic and layout: the two inverters, the NOR gate with its inverter and the transmission gate beside the drivers, and the NMOS drivers' gates moved to the new nets. EN must also hold both NMOS drivers on in power-down, which the experiment left out (with P1 and P2 low the plates float and are joined).

### 2.3 Both

With charge sharing and 2.5 uA the supply current fell by 12.37 uA, close to the sum of the two (12.42 uA), for 80.13%. The trim code is that of attempt 1, with the same range concern.

## 3. Outcome

Attempts 1 and 2 each reach 78% at typical by a small margin, and attempt 3 gives 2.1 points of margin. Only attempt 1 needs no change to a drawn block, and it was not committed for the reason in section 2.1. The stretch row therefore stays missed in the product until the core carries the charge sharing of section 2.2.
