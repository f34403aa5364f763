# fringepump

fringepump is a hard macro on IHP SG13G2 that supplies the boosted gate voltage of the antenna T/R switch of a low-power 2.4 GHz transceiver. A 10 MHz cross-coupled charge-pump doubler lifts the 1.08 to 1.32 V supply to at least 1.95 V at 100 uA and 100 pF, and READY is asserted within 2 us of enable. The transfer switches carry dynamic body bias, with two auxiliary PMOS tying each n-well to whichever terminal is higher, and the charge switches sit in isolated p-wells biased the same way.

## 1. Block diagram

The signal flow in normal operation is shown below.

```
 IBIAS  FUSE[4:0], TEST, SEARCH[4:0]
   |      |
   |   +-------------+ TRIM[4:0]
   |   | trim_select |----------+
   |   +-------------+          |
   v                            v
 +------------+ 20 MHz +---------+ 10 MHz +-----------------+ P1 P2 +-----------+
 | oscillator |------->| divider |------->| phase_generator |------>| pump_core |--+--> VOUT
 +------------+  CLK   +---------+  Q QB  +-----------------+ S1 S2 +-----------+  |
   ^    | IREADY                                                                  = 90 pF
 EN|    v                                                                          |
   |  +----------------+                                                           |
   +->| ready_detector |<----------------------------------------------------------+
      +----------------+----> READY (VOUT above 1.75 VDD)
```

The leaf cells are xschem schematics in xschem/, one cell a file, and the top level spice/fringepump.spice instantiates them with the 90 pF reservoir. Until the trim sequencer is placed inside the macro, its code nets SEARCH[4:0] and its supply VTEST are pins of the top level, held low by every bench.

## 2. Results

Every figure below comes from the schematics in ngspice, with the core not yet drawn, in one run of .ci/run on a fresh clone (`signoff run signoff/fringepump.toml` and `signoff run signoff/review_cases.toml`). The same figures come from `signoff sim signoff/fringepump.toml BENCH --corner CORNER`, which runs the same decks with the same seeds. No figure comes from an extracted layout or from the model yet.

The binding rows of the specification are given first, at each corner where the locked limits hold them.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_typical, function (VOUT, full load) | at least 1.95 V | 2.309 V | 2.047 V | 2.559 V | pump |
| output_min (VOUT at 1.08 V, full load) | at least 1.95 V | 2.062 V | 2.047 V | 2.072 V | pump |
| ripple (peak to peak, full load) | at most 80 mV | 19.6 mV | 19.5 mV | 18.7 mV | pump |
| ready_time (EN to READY from ground) | at most 2 us | 0.504 us | 0.657 us | 0.427 us | pump |
| ready_accuracy (VOUT at READY against settled) | at most 10% | 0.30% | 0.18% | 1.89% | pump |
| ready_threshold (trip over VDD, 10 samples, 1.08 and 1.32 V) | at least 1.75 | 1.780 lowest | 1.783 lowest | 1.771 lowest | ready |
| frequency (after trim, 10 samples, 1.08 and 1.32 V, -40 and 85 C) | 8.5 to 11.5 MHz | 9.595 to 10.338 MHz | 9.554 to 10.230 MHz | 9.489 to 10.369 MHz | trim |
| efficiency (full load, 1.2 V, 27 C) | at least 70% | 79.6% | | | pump |
| noload_current (1.2 V, 27 C) | at most 120 uA | 45.2 uA | | | noload |
| powerdown_current (1.32 V, 85 C) | at most 500 nA | | | 232 nA | powerdown |

The frequency figures come from `signoff sim signoff/fringepump.toml trim` over all 120 runs of the row (three runs of the command, by corner and supply), made after the trim bench's EN source was changed (doc/notes/oscillator-corner-run-op.md). In the CI run before that change, 2 of the 120 runs gave no value and the row failed.

The stretch rows are printed and gate nothing. Efficiency at typical is 79.6% against the 78% stretch, and READY comes within the 1 us stretch at every corner. The untrimmed switching frequency at code 16 spans 9.140 to 10.605 MHz at typical, 9.109 to 10.521 MHz at slow_cold and 9.273 to 10.845 MHz at fast_hot over the same runs.

The rows of the review cases (signoff/review_cases.toml) hold the fixes of doc/design_review.rst.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| gap_charge (charge back from VOUT in one gap) | at most 0.5 pC | 0.019 pC | 0.017 pC | 0.020 pC | core |
| cold_start_booster (booster node at EN after a cold supply) | at least 1.0 V | 1.20 V | 1.08 V | 1.32 V | core |
| cold_start_output (core VOUT, full load) | at least 1.95 V | 2.313 V | 2.053 V | 2.562 V | core |
| wake_false_ready (READY pulses after a wake at 1.5 VDD) | at most 0 | 0 | 0 | 0 | ready_wake |
| wake_tap_voltage (divider tap in sleep, VOUT at 2.6 V) | at most 1.5 V | 0.0035 V | 0.0051 V | 0.0023 V | ready_wake |
| wake_divider_current (from VOUT in sleep) | at most 50 nA | 0.0007 nA | 0.00002 nA | 0.15 nA | ready_wake |

Rows that are not met, or whose part is not built yet (model_agreement and the sequencer's bench, reset test and flow), stand in signoff/pending with their reasons.

## 3. Set-up

The project needs the `signoff` command, installed on the machine, together with ngspice, xschem and the IHP SG13G2 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

On a fresh machine two commands run the design:

| Command | What it does |
|---|---|
| `make pump` | netlists every schematic and runs the whole circuit at the typical corner, printing its figures |
| `make test` | runs exactly what CI runs: the measurement tests, `signoff run` on every configuration in signoff/, the bench wall times and the pending list |

`signoff sim signoff/fringepump.toml BENCH --corner typical` runs one bench at one corner while designing.

## 4. Benches

The benches are plain ngspice decks in benches/, except the trim search, which is a command bench. Each whole-circuit bench ramps VDD from 0 with every capacitor discharged, raises EN 1 us after the ramp, trims the oscillator first at 27 C and 1.2 V with the sequencer's search (benches/trim_search.ctl), and then runs at the corner. The table gives each bench with the wall time of its longest run in the run of .ci/run on a fresh clone, in which up to eight single-thread runs shared eight cores, against the CPU target of the plan.

| Bench | Configuration | Holds | Runs in CI | Longest run | Target |
|---|---|---|---|---|---|
| pump | fringepump | whole circuit at full load, 8 us | 6 | 1000 s | 3 min |
| noload | fringepump | whole circuit with no DC load, 8 us | 1 | 817 s | 3 min |
| powerdown | fringepump | whole circuit with EN low for 1 ms, with a copy of each leaf cell on its own ammeter | 1 | 8 s | 2 min |
| ready | fringepump | ready_detector on a slow VOUT ramp | 60 | 2.4 s | 10 s |
| trim | fringepump | oscillator, divider and phase_generator | 120 | 95 s | 30 s |
| core | review_cases | pump_core alone at full load from a cold supply | 3 | 71 s | none |
| ready_wake | review_cases | ready_detector through sleep and wake with VOUT charged | 3 | 3.9 s | none |

The whole-circuit runs are five times their target because every transient is held to steps of 0.2 ns (doc/notes/benches-whole-circuit-timestep.md), and the trim runs three times theirs for the same kind of reason. The configuration fringepump took 2526 s of wall time and review_cases 72 s. CI prints the wall time of every run from the run folders (tests/bench_times.py).

## 5. Open items

signoff/pending lists every row that is not met and every part of the specification that is not built yet, each with its reason, and CI prints it whole. The drawn core, the real-number model, the trim sequencer with its flow, the datasheet and the planted faults are not built yet. Until the core is drawn, output_min and ripple are judged on the schematic, not on the extracted core that the specification names.

## 6. Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix, and doc/design_review.rst keeps the findings of the plan's reviews with the run that covers each.
