# phase_generator: both plate phases high as EN rises

## 1. Observation

The phase bench (benches/phase.sp, rows phase_enable_overlap, phase_early_crossings and phase_window_outside of signoff/review_cases.toml) drives the generator from the divider's schematic, with EN rising 2 ns before a clock edge so that the divider's first Q edge follows EN within about 2.5 ns. Its first run was made on the generator as it stood at commit 914dff8, at each corner:

    signoff sim signoff/review_cases.toml phase --corner typical   -j 1
    signoff sim signoff/review_cases.toml phase --corner slow_cold -j 1
    signoff sim signoff/review_cases.toml phase --corner fast_hot  -j 1

The figures of those runs, all from the schematic, are listed below.

| Corner | overlap_ns | early_crossings | window_ns | plate_gap_ns |
|---|---|---|---|---|
| typical | 1.700 | 1 | 0 | -1.700 |
| slow_cold | 1.846 | 1 | 0 | -1.846 |
| fast_hot | 1.492 | 2 | 0 | -1.492 |

At typical P2 rose 0.5 ns after EN and 2.0 ns before Q, and stayed high until 203.1 ns, while P1 rose with Q at 201.4 ns, fell again at 204.3 ns and came back at 204.9 ns. At fast_hot S2 also pulsed for 0.2 ns inside that P2 pulse.

## 2. Cause

Each phase starts from a three-input NOR of its clock, the other phase's late copy and the inverted enable. Both late copies are low in power-down, so the NOR of phase 2 rose as soon as EN released it, with Q still low. Q then rose within the guard delay, the NOR of phase 1 rose as well, and each phase was held up by the other's late copy only after a whole guard delay.

## 3. Fix

The enable input of both NORs is now armb, the output of an arming latch made of two NOR gates. EN low clears the latch, which holds armb high, and the divider's first Q edge after EN sets it. Q reaches the latch through two minimum inverters, so Q has already shut the pull-up of the phase 2 NOR when armb falls, and phase 1 is the first to move.

The same three commands on the mended schematic gave overlap_ns, early_crossings and window_ns of 0 at every corner. So did the phase bench with the merged extraction of the drawn generator in place of the schematic, at the three corners and at ff, 1.32 V and -40 C.
