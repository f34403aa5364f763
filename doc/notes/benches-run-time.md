# Whole-circuit and trim benches: run time and start state

## 1. Observation

A whole-circuit run (pump, noload) took 680 CPU seconds at typical, and a trim run 56 s (`signoff sim signoff/fringepump.toml pump --corner typical --at vdd=1.2`, and the trim bench at 27 C and 1.2 V, on the cells of the last commit). Each whole-circuit run simulated about 25 us at a 0.2 ns maximum step, 16.8 us of it in the trim search, whose five or six steps each restarted from a cold 1 us supply ramp with EN at 2 us. The trim bench ran eight separate 420 ns transients, each from the oscillator's own start. Every whole-circuit transient also began from an operating point that needed gmin stepping, so the flying plates started wherever the solver left them.

## 2. Cause

Most of the simulated time was spent on idle stretches and repeated start-ups, not on the windows that the figures are read from. In the clock chain the accepted steps average 0.16 to 0.19 ns whatever the step limit (Clock chain: "timestep too small" traced to the oscillator, section 3), so the cost follows the simulated time, at about 12 CPU seconds per microsecond while the supply ramps with EN low and 50 per microsecond once the pump runs.

## 3. Fix

The trim search is one transient. In the whole-circuit benches it runs with the supply ramped over 100 ns and EN at 200 ns (benches/whole_circuit_stimulus.ctl), because the start of the search needs no cold supply. The first window opens 150 ns after EN, and each later code is set with the oscillator running and read 60 ns later. Each window closes on the second rising edge of the probe, checked every 10 ns (benches/trim_window.ctl). The search still tries five bits from the top at 27 C and 1.2 V and then keeps the nearer of the code and the code above it. It reads one period of CLK and halves it. Its step frequencies agree with the whole-circuit search of the old benches within 0.1%. A search or corner run whose transient stops short is run once more with the rerun line (benches/trim_segment.ctl), and a second stop fails the run.

The main transient starts with uic, so every node starts at 0 V and no operating point is solved. VDD ramps from 0 over 1 us, EN rises at 1.2 us and the transient ends at 5.2 us. The figures read the last microsecond, 3 to 4 us after EN. The output settles within 0.1 mV 2 us after EN, but the supply current takes 3 us to settle within 0.1%. A window 2 to 3 us after EN gave an efficiency 0.55 points high (80.10% against 79.56% 6 to 7 us after EN).

## 4. Results

The figures at typical before and after are compared below, from runs of the pump, noload and trim benches on the cells of the last commit (powerdown at fast_hot, where its row lies).

| Figure | Before | After |
|---|---|---|
| pump.vout_v | 2.30896 V | 2.3089 V |
| pump.ripple_mv | 19.557 mV | 19.574 mV |
| pump.t_ready_us | 0.50371 us | 0.5056 us |
| pump.vout_error_pct | 0.297% | 0.338% |
| pump.efficiency_pct | 79.555% | 79.494% |
| noload.idd_ua | 45.244 uA | 45.084 uA |
| powerdown.idd_na (fast_hot) | 232.03 nA | 232.03 nA |
| trim.fsw_mhz (27 C, 1.2 V) | 9.8919 MHz | 9.9206 MHz |

The trim bench now measures with a 0.2 ns maximum step, so its frequencies are about 0.3% higher than with the 0.5 ns step before and match the whole-circuit search. The no-load current is 0.35% lower because its window now lies 3 to 4 us after EN instead of 5 to 6 us.

The CPU time of each run is given below, as printed by `rusage time` at the end of each run (or read from the process for the runs before).

| Bench | Corner | Before | After |
|---|---|---|---|
| pump | typical | 677 s | 272 s |
| pump | slow_cold, 1.08 V | | 263 s |
| pump | fast_hot, 1.32 V | 671 s | 275 s |
| noload | typical | 680 s | 270 s |
| noload | slow_cold | | 260 s |
| powerdown | typical | | 7.1 s |
| powerdown | fast_hot | 8 s | 6.9 s |
| trim | typical, 27 C, 1.2 V | 56 s | 26 s |
| trim | typical, 40 runs of the frequency row | 54 to 65 s (3 runs) | 23 to 29 s |
| trim | slow_cold, -40 C, 1.08 V | | 25 s |
| trim | fast_hot, 85 C, 1.32 V, with one rerun | | 30.4 s |

Every whole-circuit run now takes about 4.5 CPU minutes, and the trim runs 23 to 29 s. At fast_hot, 85 C and 1.32 V, the trim bench's corner run stops at 84 ns and is run again at 0.1 ns, which brings that run to 30.4 s. No whole-circuit run stopped short, and none of their logs shows gmin stepping or a transient operating point.

At fast_hot the pump bench gives the same output (2.5589 V) and ripple (18.7 mV), but READY comes 2.3 ns later (0.4291 against 0.4268 us) and vout_error_pct falls from 1.89% to 1.41%, because VOUT still rises by about 5 mV a nanosecond at READY. In the frequency row at typical, sample 3 at -40 C and 1.08 V now takes code 18 instead of 19, since the distances of the two codes from 10 MHz differ by only 0.02 MHz, and its frequency is 9.473 MHz instead of 9.595 MHz.
