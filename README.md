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

The leaf cells are xschem schematics in xschem/, one cell a file, and the top level spice/fringepump.spice instantiates them with the 90 pF reservoir. pump_core is also drawn (layout/pump_core.py), and every bench of the macro simulates its extracted netlist. Magic extracts no well junction, so pump_core brings its four switch wells out as ports, and the junction cell spice/pump_wells.spice (the kit's isolbox for each isolated p-well, a deep n-well junction for each transfer-switch n-well) stands beside it in every deck. Until the trim sequencer is placed inside the macro, its code nets SEARCH[4:0] and its supply VTEST are pins of the top level, held low by every bench.

## 2. Results

Every figure below comes from one run of .ci/run on a fresh clone of commit 41e2c19 (`signoff run` on signoff/fringepump.toml, signoff/review_cases.toml and signoff/pump_core.toml). The same figures come from `signoff sim signoff/fringepump.toml BENCH --corner CORNER`, which runs the same decks with the same seeds. The whole-circuit benches hold pump_core as its extracted layout with pump_wells beside it and every other block as its schematic, so their figures are marked "extracted core". No figure comes from the model yet.

The binding rows of the specification are given first, at each corner where the locked limits hold them.

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| function_typical, function (VOUT, full load) | at least 1.95 V | 2.305 V | 2.029 V | 2.557 V | extracted core | pump |
| output_min (VOUT at 1.08 V, full load) | at least 1.95 V | 2.053 V | 2.029 V | 2.067 V | extracted core | pump |
| ripple (peak to peak, full load) | at most 80 mV | 19.6 mV | 22.8 mV | 18.8 mV | extracted core | pump |
| ready_time (EN to READY from ground) | at most 2 us | 0.707 us | 0.915 us | 0.571 us | extracted core | pump |
| ready_accuracy (VOUT at READY against settled) | at most 10% | 0.15% | 0.36% | 0.65% | extracted core | pump |
| ready_threshold (rising trip over VDD, 10 samples, 1.08 and 1.32 V) | at least 1.75 | 1.807 lowest | 1.806 lowest | 1.809 lowest | schematic | ready |
| frequency (after trim, 10 samples, 1.08 and 1.32 V, -40 and 85 C) | 8.5 to 11.5 MHz | 9.473 to 10.303 MHz | 9.543 to 10.254 MHz | 9.429 to 10.293 MHz | schematic | trim |
| efficiency (full load, 1.2 V, 27 C) | at least 70% | 76.2% | | | extracted core | pump |
| noload_current (1.2 V, 27 C) | at most 120 uA | 55.9 uA | | | extracted core | noload |
| powerdown_current (1.32 V, 85 C) | at most 500 nA | | | 229 nA | extracted core | powerdown |

The stretch rows are printed and gate nothing. Efficiency at typical is 76.2% against the 78% stretch, which the schematic core met (79.6%) and the extracted core misses. READY comes within the 1 us stretch at every corner. The untrimmed switching frequency at code 16 spans 9.148 to 10.637 MHz at typical, 9.092 to 10.541 MHz at slow_cold and 9.280 to 10.856 MHz at fast_hot over the same runs.

The drawn core alone (signoff/pump_core.toml) gave SIGNOFF PASS in the same run: no DRC error in the kit's KLayout deck, an LVS match of 76 devices and 12 ports, and the following figures of its core testbench on the extracted netlist.

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| core_output (core alone, 1.08 V, full load, lowest output) | at least 1.95 V | 2.059 V | 2.035 V | 2.073 V | extracted core | core |

The rows of the review cases (signoff/review_cases.toml) hold the fixes of doc/design_review.rst.

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| gap_charge (charge back from VOUT in one gap) | at most 0.5 pC | 0.045 pC | 0.041 pC | 0.049 pC | extracted core | core |
| cold_start_booster (booster node at EN after a cold supply) | at least 1.0 V | 1.20 V | 1.08 V | 1.32 V | extracted core | core |
| cold_start_output (core VOUT, full load) | at least 1.95 V | 2.309 V | 2.035 V | 2.560 V | extracted core | core |
| ready_falling_threshold (falling trip over VDD, 10 samples, 1.08 and 1.32 V) | at least 1.75 | 1.788 lowest | 1.788 lowest | 1.790 lowest | schematic | ready |
| wake_false_ready (READY pulses after a wake at 1.5 VDD) | at most 0 | 0 | 0 | 0 | schematic | ready_wake |
| wake_tap_voltage (divider tap in sleep, VOUT at 2.6 V) | at most 1.5 V | 0.0092 V | 0.0122 V | 0.0051 V | schematic | ready_wake |
| wake_divider_current (from VOUT in sleep) | at most 50 nA | 0.0007 nA | 0.00002 nA | 0.15 nA | schematic | ready_wake |

Rows that are not met, or whose part is not built yet (model_agreement and the sequencer's bench, reset test and flow), stand in signoff/pending with their reasons.

The shortest bench of each block was also run once at the crossings of the ranges, outside CI (`make crossings`). doc/crossings.md gives every figure. Two of its 11 crossings each lost one run to a stopped transient, which signoff/pending lists.

## 3. Set-up

The project needs the `signoff` command, installed on the machine, together with ngspice, xschem, KLayout, Magic, netgen and the IHP SG13G2 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make netlists` | netlists every schematic into build/ |
| `make layout` | draws pump_core into build/gds/pump_core.gds |
| `make extract` | runs LVS on pump_core and writes its extracted netlist |
| `make plot` | draws doc/pump_core_layout.png from the GDS |
| `make pump` | runs the whole circuit at the typical corner, printing its figures |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.md |
| `make test` | runs exactly what CI runs: the measurement tests, `signoff run` on every configuration in signoff/, the bench wall times and the pending list |

`signoff sim signoff/fringepump.toml BENCH --corner typical` runs one bench at one corner while designing.

## 4. Benches

The benches are plain ngspice decks in benches/, except the trim search, which is a command bench. Each whole-circuit bench starts from every node at 0 V (`uic`), trims the oscillator at 27 C and 1.2 V with the sequencer's search in one short transient with the supply up (benches/trim_search.ctl), and then runs at the corner from a cold start: VDD ramps from 0 over 1 us, EN rises at 1.2 us, and the figures read the last microsecond, 3 to 4 us after EN. The following table gives the CPU time of one run of each bench before the bench and core changes of this revision (schematic core, trim steps from a cold start) and in the CI run above, against the plan's target.

| Bench | Configuration | Holds | Runs in CI | CPU per run before | CPU per run now | Target |
|---|---|---|---|---|---|---|
| pump | fringepump | whole circuit at full load | 6 | 677 s | 525 to 656 s | 5 min |
| noload | fringepump | whole circuit with no DC load | 1 | 680 s | 533 s | 5 min |
| powerdown | fringepump | whole circuit with EN low for 1 ms, with a copy of each leaf cell on its own ammeter | 1 | 8 s | 14 s | 2 min |
| ready | fringepump, review_cases | ready_detector on a VOUT ramp that crosses each trip at 0.001 VDD/us | 60 and 60 | 2.4 s | 2.6 to 5 s | 10 s |
| trim | fringepump | oscillator, divider and phase_generator | 120 | 56 s | 26 to 41 s | 30 s |
| core | pump_core, review_cases | extracted pump_core alone at full load from a cold supply | 3 and 3 | 71 s | 160 to 200 s alone, about 400 s beside the macro | none |
| ready_wake | review_cases | ready_detector through sleep and wake with VOUT charged | 3 | 3.9 s | 3 s | none |

The whole-circuit runs took 260 to 275 CPU s on the schematic core (doc/notes/benches-run-time.md), within the 5 minute target. The extracted core raises them to 442 to 556 CPU s in a first CI run of this revision and 525 to 656 s in the run above, where eight runs shared eight cores, which stands in signoff/pending. The step cap of 0.2 ns stays, because the oscillator's PSP devices stall with "timestep too small" at random points with longer steps and the cap costs only about 11% (doc/notes/benches-timestep-stall.md). signoff queues runs in the order of the locked rows, so the single no-load run starts last. tests/run_all.sh therefore gives the macro seven cores and runs the other two configurations one after another on the eighth. In the CI run above the configuration fringepump took 1640 s of wall time, pump_core 621 s and review_cases 812 s, and .ci/run took about 28 minutes, against the 25 minutes of the plan in all. CI prints the wall time of every run from the run folders (tests/bench_times.py).

## 5. Layout

pump_core measures 559.6 x 379.3 um. The two halves are mirror images about the centre line, each flying capacitor is a 3 x 3 array of 75 x 75 um cap_cmim units in one orientation, and a row of devices below the arrays holds the drivers beside their bottom plates, the switches in their own wells with their tie devices, and the boosters. doc/pump_core_layout.md describes the floorplan, the wells and the strap widths, and doc/pump_core_layout.png shows the drawn core. The extraction is capacitance only, and it lowers the slow_cold output at 1.08 V from 2.047 V on the schematic to 2.029 V.

The planted faults are listed below, each with the check that catches it in the CI run above.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/pwell_tap_via.patch | the p-well taps of the charge switches lose their Via1 | lvs of pump_core |
| tests/faults/ready_offset_length.patch | the detector's offset segment RA drawn 1.350 um long for 13.50 um | row ready_threshold |

## 6. Open items

signoff/pending lists every row that is not met and every part of the specification that is not built yet, each with its reason, and CI prints it whole. The real-number model, the trim sequencer with its flow, the datasheet, the fault that moves a figure of the model and the logic fault are not built yet.

## 7. Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix, and doc/design_review.rst keeps the findings of the plan's reviews with the run that covers each.
