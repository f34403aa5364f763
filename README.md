# fringepump

fringepump is a hard macro on IHP SG13G2 that supplies the boosted gate voltage of the antenna T/R switch of a low-power 2.4 GHz transceiver. A 10 MHz cross-coupled charge-pump doubler lifts the 1.08 to 1.32 V supply to at least 1.95 V at 100 uA and 100 pF, and READY is asserted within 2 us of enable. The transfer switches carry dynamic body bias, with two auxiliary PMOS tying each n-well to whichever terminal is higher, and the charge switches sit in isolated p-wells biased the same way.

## 1. Block diagram

The signal flow in normal operation is shown below.

```
 IBIAS   FUSE[4:0]  TEST  TRIM_START  REF_CLK
   |        |        |        |          |
   |     +------------------+ SEARCH[4:0] +----------------+
   |     | trim_select      |<------------| trim_sequencer |--> TRIM_CODE[4:0], TRIM_DONE
   |     | (VTEST header)   |------------>| (on VTEST)     |
   |     +------------------+   VTEST     +----------------+
   |        | TRIM[4:0]                          ^ CLK
   v        v                                    |
 +------------+ 20 MHz +---------+ 10 MHz +-----------------+ P1 P2 +-----------+
 | oscillator |---+--->| divider |------->| phase_generator |------>| pump_core |--+--> VOUT
 +------------+CLK|    +---------+  Q QB  +-----------------+ S1 S2 +-----------+  |
   ^    | IREADY  +--> trim_sequencer                                              = 90 pF
 EN|    v                                                                          |
   |  +----------------+                                                           |
   +->| ready_detector |<----------------------------------------------------------+
      +----------------+----> READY (VOUT above 1.75 VDD)
```

The leaf cells are xschem schematics in xschem/, one cell a file, drawn with wires along their signal paths. spice/fringepump.spice holds the analog top level fringepump_analog, which instantiates them with the 90 pF reservoir, and the macro fringepump, which adds the trim sequencer on its VTEST rail. The sequencer is rtl/trim_sequencer.sv, taken through the stock OpenROAD flow on sg13g2_stdcell by flow/run.sh, and its routed netlist is written by the flow's write_cdl with the kit's CDL and converted to build/trim_sequencer.spice with its wire loads. It runs on VTEST behind a 120 um HV PMOS header in trim_select, decoupled by the flow's decap cells and four cap_cmim units. The whole-circuit benches hold fringepump_analog alone, because the sequencer is unpowered outside test mode, and the power-down bench holds the whole macro. pump_core is also drawn (layout/pump_core.py), and every bench of the macro simulates its extracted netlist, with the parallel fingers that Magic lists one by one merged into one device each (`make merged`, layout/merge_fingers.py). Magic extracts no well junction, so pump_core brings its four switch wells out as ports, and the junction cell spice/pump_wells.spice (the kit's isolbox for each isolated p-well, a deep n-well junction for each transfer-switch n-well) stands beside it in every deck. model/fringepump_model.sv is a real-number model of the pump whose output follows the supply and the switching frequency, model/fringepump_model_top.sv holds it with an oscillator model and the sequencer RTL behind the macro's own pins, and doc/datasheet.md is the datasheet.

## 2. Results

Every figure below comes from one run of .ci/run on a fresh clone of commit 37c3aa3 (`signoff run` on signoff/fringepump.toml, signoff/review_cases.toml and signoff/pump_core.toml, each SIGNOFF PASS, 25.4 minutes on 8 cores). The same figures come from `signoff sim signoff/fringepump.toml BENCH --corner CORNER`, which runs the same decks with the same seeds. The later commits of this revision change only documents. The whole-circuit benches hold pump_core as its merged extracted netlist with pump_wells beside it and every other block as its schematic, so their figures are marked "extracted core", and the ready detector and the oscillator are schematics with estimated wire loads.

The binding rows of the specification are given first, at each corner where the locked limits hold them.

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| function_typical, function (VOUT, full load) | at least 1.95 V | 2.305 V | 2.029 V | 2.557 V | extracted core | pump |
| output_min (VOUT at 1.08 V, full load) | at least 1.95 V | 2.053 V | 2.029 V | 2.067 V | extracted core | pump |
| ripple (peak to peak, full load) | at most 80 mV | 19.6 mV | 22.8 mV | 18.8 mV | extracted core | pump |
| ready_time (EN to READY from ground) | at most 2 us | 0.707 us | 0.915 us | 0.571 us | extracted core | pump |
| ready_accuracy (VOUT at READY against settled) | at most 10% | 0.15% | 0.41% | 0.65% | extracted core | pump |
| ready_threshold (rising trip over VDD, 10 samples, 1.08 and 1.32 V) | at least 1.75 | 1.807 lowest | 1.806 lowest | 1.809 lowest | schematic | ready |
| frequency (after trim, 10 samples, 1.08 and 1.32 V, -40 and 85 C) | 8.5 to 11.5 MHz | 9.473 to 10.303 MHz | 9.543 to 10.254 MHz | 9.429 to 10.293 MHz | schematic | trim |
| efficiency (full load, 1.2 V, 27 C) | at least 70% | 76.4% | | | extracted core | pump |
| noload_current (1.2 V, 27 C) | at most 120 uA | 54.9 uA | | | extracted core | noload |
| powerdown_current (1.32 V, 85 C, routed sequencer behind its header) | at most 500 nA | | | 236.1 nA | extracted core and routed sequencer | powerdown |
| model_agreement (mean VOUT at 100 uA, corner's supply and far supply, larger error) | at most 30 mV | 3.07 mV | 2.38 mV | 3.07 mV | model against extracted core | model |
| sequencer_bench (failed checks of 52) | at most 0 | 0 | | | RTL in Icarus | sequencer |
| sequencer_reset (outputs unknown after reset) | at most 0 | 0 | | | RTL in Icarus | sequencer |
| flow_routing (violations after detailed routing) | at most 0 | 0 | | | routed sequencer | flow |
| flow_slack_slow (worst setup or hold slack, slow Liberty, 5% derate) | at least 0 ns | 0.297 ns | | | routed sequencer | flow |
| flow_slack_fast (worst setup or hold slack, fast Liberty, 5% derate) | at least 0 ns | 0.095 ns | | | routed sequencer | flow |

The logic and flow rows sit in the typical column because they do not depend on a process corner of the analog blocks. The flow times its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and both worst slacks are hold slacks. The flow bench ran the flow again inside sign-off and routed the same netlist as `make flow`.

The model takes its parameters from block runs in the same bench at the corner: pump_core alone at 1.08 and 1.32 V and 50 and 150 uA, the clock chain's trim search and start, and the ready detector's trips and blanking time. It is compared with one whole-circuit run at 100 uA whose supply steps to the far end of the range. The following table gives the parameters and the comparison.

| Figure | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|
| trim code and switching frequency | 15, 9.921 MHz | 16, 9.761 MHz | 14, 10.060 MHz | schematic clock chain | model |
| V0 = a VDD - b (a, b) | 2.0052, 0.0122 V | 1.9977, 0.0032 V | 2.0018, 0.0072 V | extracted core alone | model |
| Rout at 1.08 and 1.32 V | 805.4, 678.5 ohm | 993.0, 763.3 ohm | 693.8, 615.6 ohm | extracted core alone | model |
| rising and falling trip over VDD | 1.8212, 1.8024 | 1.8206, 1.8017 | 1.8223, 1.8036 | schematic detector | model |
| blanking time | 0.620 us | 0.847 us | 0.474 us | schematic detector | model |
| supplies of the two windows | 1.20, 1.08 V | 1.08, 1.32 V | 1.32, 1.08 V | | model |
| error at the corner's and the far supply | -1.56, +3.07 mV | -0.46, -2.38 mV | +0.73, +3.07 mV | model against extracted core | model |
| READY time error (model less transistors) | -0.086 us | -0.067 us | -0.097 us | model against extracted core | model |

The datasheet's trim procedure runs end to end in Icarus on the model of the macro (trim_procedure bench, 17 checks, 0 failures): it finds code 15, the trim bench's code at typical, and gives no TRIM_DONE within 200 us with IBIAS off or EN low.

The stretch rows are printed and gate nothing. Efficiency at typical is 76.4% against the 78% stretch, which the schematic core met (79.6%) and the extracted core misses. READY comes within the 1 us stretch at every corner (0.915 us at slow_cold at worst). The untrimmed switching frequency at code 16 spans 9.148 to 10.637 MHz at typical, 9.092 to 10.541 MHz at slow_cold and 9.280 to 10.856 MHz at fast_hot over the same runs.

The drawn core alone (signoff/pump_core.toml) gave SIGNOFF PASS in the same run: no DRC error in the kit's KLayout deck, an LVS match of the merged netlist, no floating well or box net, and the following figures of its core testbench.

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| core_output (core alone, 1.08 V, full load, lowest output) | at least 1.95 V | 2.059 V | 2.035 V | 2.073 V | extracted core | core |
| well_ties (well and box nets of Magic's extraction with no device terminal) | at most 0 | 0 | 0 | 0 | extracted core | wells |

The rows of the review cases (signoff/review_cases.toml) hold the fixes of doc/design_review.rst.

| Row | Limit | typical | slow_cold | fast_hot | Source | Bench |
|---|---|---|---|---|---|---|
| gap_charge (charge back from VOUT in one gap) | at most 0.5 pC | 0.045 pC | 0.041 pC | 0.049 pC | extracted core | core |
| cold_start_booster (booster node at EN after a cold supply) | at least 1.0 V | 1.20 V | 1.08 V | 1.32 V | extracted core | core |
| cold_start_output (core VOUT, full load) | at least 1.95 V | 2.309 V | 2.035 V | 2.560 V | extracted core | core |
| ready_falling_threshold (falling trip over VDD, 10 samples, 1.08 and 1.32 V) | at least 1.75 | 1.788 lowest | 1.788 lowest | 1.790 lowest | schematic | ready |
| wake_false_ready (READY pulses after a wake at 1.5 VDD) | at most 0 | 0 | 0 | 0 | schematic | ready_wake |
| wake_tap_voltage (divider tap in sleep, VOUT at 2.6 V) | at most 1.5 V | 0.0091 V | 0.0118 V | 0.0049 V | schematic | ready_wake |
| wake_divider_current (from VOUT in sleep) | at most 50 nA | 0.0007 nA | 0.00002 nA | 0.15 nA | schematic | ready_wake |
| charged_start_swing (EN to the first held transfer-gate swing, VOUT charged to 2.64 V, 1.08 V) | at most 50 ns | 23.4 ns | 23.8 ns | 23.1 ns | extracted core | core_charged |
| op_start_output (whole circuit from its operating point, fuse code 16, full load) | at least 1.95 V | | | 2.559 V | extracted core | op_start |
| ready_step_response (READY fall after VDD steps from 1.08 to 1.32 V, VOUT held at 2.07 V) | at most 0.5 us | 0.214 us | 0.230 us | 0.161 us | schematic | ready_step |
| ready_en_level_hold (READY low time, EN at 1.08 V, VDD at 1.32 V, VOUT at 1.93 VDD) | at most 0 us | 0 | 0 | 0 | schematic | ready_en_level |
| ready_en_level_trip (rising trip shift with EN at 1.08 V against EN at VDD) | at most 0.005 | 0.000003 | 0.000005 | 0.000005 | schematic | ready_en_level |
| trim_procedure (failed checks of the trim procedure on the model of the macro) | at most 0 | 0 | | | model and RTL in Icarus | trim_procedure |

The records too long for CI use the model through `make model-records`: the output from 0 to 300 uA and 20 sleep and wake cycles at each corner, with the parameters of the model bench, in doc/model_records.md. The lowest VTEST of the routed sequencer at the counter's largest carry is 1.161 V at typical and 1.044 V at slow_cold, 96.8% and 96.7% of VDD (`make vtest`, records/vtest.txt).

The shortest bench of each block was also run once at the crossings of the ranges, outside CI (`make crossings`). doc/crossings.md gives every figure of its last run, in which two of its 11 crossings each lost one run to a stopped transient. The power-down run lost there was run again by hand with the cornered supply ramp and gave 4.098 nA (`signoff sim crossings/crossings.toml powerdown --corner slow_cold_hv_plus_50mv`), and the trim run at ss with both passives low stays listed in signoff/pending.

## 3. Set-up

The project needs the `signoff` command, installed on the machine, together with ngspice, xschem, KLayout, Magic, netgen, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA, OpenROAD-flow-scripts in $FLOW_HOME and the IHP SG13G2 PDK under $PDK_ROOT. `make plots` also needs matplotlib, which it installs from PyPI when it is missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make netlists` | netlists every schematic into build/ |
| `make layout` | draws pump_core into build/gds/pump_core.gds |
| `make extract` | runs LVS on pump_core and writes Magic's extracted netlist to build/extracted/ |
| `make merged` | extracts pump_core again from its current layout and merges its parallel fingers into build/merged/pump_core.spice, the netlist that every bench simulates |
| `make plot` | draws doc/pump_core_layout.png from the GDS |
| `make flow` | takes the trim sequencer through the stock OpenROAD flow, times it at the slow and fast corners and writes build/trim_sequencer.spice from the flow's CDL (write_cdl with the kit's CDL) and SPEF |
| `make vtest` | runs the routed sequencer on VTEST through the counter's largest carry at typical and slow_cold, into records/vtest.txt |
| `make sequencer` | runs the sequencer's testbench and reset test in Icarus |
| `make trim-procedure` | runs the datasheet's trim procedure on the model of the macro in Icarus |
| `make en-threshold` | sweeps the switching point of the ready detector's EN buffer at each corner, 1.08 and 1.32 V |
| `make pump` | runs the whole circuit at the typical corner, printing its figures |
| `make records` | runs the model bench at the three corners into build/records |
| `make model-records` | runs the model's load sweep and sleep-wake records from build/records into doc/model_records.md |
| `make plots` | draws the datasheet's curves from build/records and the oscillator tables |
| `make oscillator-codes` | sweeps all 32 codes of the transistor oscillator at each corner's process, 27 C and 1.2 V, into tests/cases/oscillator_codes_*.txt |
| `make trim-search-case` | records the steps of one typical trim search in tests/cases/trim_search_typical.txt |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.md |
| `make test` | runs exactly what CI runs: the netlists, the layout and merged extraction, the flow, the measurement tests, `signoff run` on every configuration in signoff/, the bench wall times and the pending list |

`signoff sim signoff/fringepump.toml BENCH --corner typical` runs one bench at one corner while designing.

## 4. Benches

The benches are plain ngspice decks in benches/, except the trim search, the model, the trim procedure, the sequencer, the flow and the well check, which are command benches. Each whole-circuit bench starts from every node at 0 V (`uic`), trims the oscillator at 27 C and 1.2 V with the sequencer's search in one short transient with the supply up (benches/trim_search.ctl), and then runs at the corner from a cold start: VDD ramps from 0 over 1 us, EN rises at 1.2 us, and the figures read the last microsecond, 3 to 4 us after EN. The op_start bench instead starts the whole circuit from its operating point with EN low. The model bench runs the core, the clock chain and the detector as blocks and then the whole circuit once through a supply step. The sequencer and trim-procedure benches run in Icarus, the flow bench runs flow/run.sh in its own folder and fails when its routed netlist differs from the one that `make flow` built for the power-down bench, and the well check reads Magic's extraction of the current layout.

The following table gives the CPU time of one run of each bench before this revision (the CI run at commit 8f394f8) and after it (the CI run named in section 2), where the runs of three configurations shared eight cores. It is ngspice's analysis time where the run reports one, otherwise the wall time of the run, which for a queued run includes its time in the queue.

| Bench | Configuration | Holds | Runs in CI | Before | After | Target |
|---|---|---|---|---|---|---|
| pump | fringepump | whole circuit at full load | 6 | 462 to 515 s | 325 to 347 s | 300 s |
| noload | fringepump | whole circuit with no DC load | 1 | 573 s | 311 s | 300 s |
| model | fringepump | core alone, clock chain, detector, one whole-circuit run through a supply step | 3 | 340 to 357 s | 240 to 252 s | 8 min |
| powerdown | fringepump | macro with the routed sequencer, EN low for 1 ms, with a copy of each analog leaf cell on its own ammeter | 1 | 157 s | 160 s | 2 min |
| ready | fringepump, review_cases | ready_detector on a VOUT ramp that crosses each trip at 0.001 VDD/us | 60 and 60 | 2.6 to 5 s | 3 to 11 s wall | 10 s |
| trim | fringepump | oscillator, divider and phase_generator | 120 | 26 to 39 s | 25 to 42 s | 40 s |
| sequencer | fringepump | trim sequencer RTL, testbench and reset test in Icarus | 1 | 0.6 s | 0.7 s wall | none |
| flow | fringepump | the flow script in its own folder, on 2 cores | 1 | 0.1 s (reports only) | 129 s wall | none |
| core | pump_core, review_cases | extracted pump_core alone at full load from a cold supply | 3 and 3 | 160 to 200 s | 56 to 58 s alone, 135 to 143 s wall in CI | none |
| wells | pump_core | floating well and box nets in Magic's extraction | 3 | | under 1 s, 77 s wall in CI | none |
| core_charged | review_cases | extracted pump_core enabled with VOUT charged to 2.64 V | 3 | | 20 to 26 s wall | none |
| op_start | review_cases | whole circuit from its operating point at fast_hot | 1 | | 280 s | none |
| ready_wake | review_cases | ready_detector through sleep and wake with VOUT charged | 3 | 3 s alone | 74 s wall | none |
| ready_step, ready_en_level | review_cases | ready_detector through a supply step, and with EN below VDD | 3 and 3 | | 3 to 11 s alone | none |
| trim_procedure | review_cases | the trim procedure on the model of the macro in Icarus | 1 | | 9 s wall | none |

"Alone" is a run with the machine otherwise idle. A wall time in CI includes the time that a run waits in its configuration's queue, which is long where a configuration runs on one core. The merged netlist of pump_core cut the core bench from about 165 s to 56 s alone (doc/notes/pump_core-merged-fingers.md) and each whole-circuit run by about 35%. The whole-circuit runs still miss the 300 s target by up to 16% with eight busy cores, and one trim run of 120 took 41.7 s against 40 s, which signoff/pending records. The step cap of 0.2 ns stays, because the oscillator's PSP devices stall with "timestep too small" at random points with longer steps (doc/notes/benches-timestep-stall.md). tests/run_all.sh runs the macro on six cores and each other configuration on one core of its own, all at once. In the CI run of section 2 the configuration fringepump took 1371 s of wall time, review_cases 754 s and pump_core 238 s, and .ci/run took 25.4 minutes, against the plan's 25 minutes and the specification's aim of 30 minutes. CI prints the wall time of every run from the run folders (tests/bench_times.py).

## 5. Layout and planted faults

pump_core measures 559.6 x 379.3 um. The two halves are mirror images about the centre line, each flying capacitor is a 3 x 3 array of 75 x 75 um cap_cmim units in one orientation, and a row of devices below the arrays holds the drivers beside their bottom plates, the switches in their own wells with their tie devices, and the boosters. doc/pump_core_layout.md describes the floorplan, the wells and the strap widths, and doc/pump_core_layout.png shows the drawn core. The extraction is capacitance only, and it lowers the slow_cold output at 1.08 V from 2.047 V on the schematic to 2.029 V. Each isolbox contact ring is tied to VDD by two vias. Magic extracts no isolbox, so LVS cannot see that tie, and the well check (benches/wells.py, row well_ties of signoff/pump_core.toml) counts the well and box nets of Magic's extraction that touch no device terminal.

The planted faults are listed below, each with the check that catches it. All five were caught in the CI run of section 2.

| Fault | Kind | Slip | Caught by |
|---|---|---|---|
| tests/faults/pwell_tap_via.patch | layout | the p-well taps of the charge switches lose their Via1 | lvs of pump_core |
| tests/faults/isolbox_ring_via.patch | layout | the isolbox rings of the charge switches lose their Via1, so each nBuLay box floats and LVS still matches | row well_ties of pump_core |
| tests/faults/ready_offset_length.patch | circuit | the detector's offset segment RA drawn 1.350 um long for 13.50 um | row ready_threshold, at fast_hot only, by a thin margin (signoff/pending) |
| tests/faults/ready_divider_unit_width.patch | circuit, moves a figure of the model | unit RO6 of the VOUT divider drawn at twice the unit width, so the rising trip that the model takes from the detector falls from about 1.82 to about 1.705 VDD, below the ready deck's slow window | row ready_threshold |
| tests/faults/sequencer_short_window.patch | logic | the count window closes after 15 reference cycles instead of 16 | row sequencer_bench |

## 6. Open items

signoff/pending lists every row that is not met and every part of the specification that is not built yet, each with its reason, and CI prints it whole. The ready detector and the oscillator are not drawn yet. The rest are design risks and misses: the whole-circuit CPU time, the efficiency stretch on the extracted core, the switch resistance against its budget, the well forward bias in the first cycles, unmodelled well junctions, simulator stalls that the benches step around rather than mend, the thin catch of one planted fault, a glitch of the plate phases at enable and the MIM area of the VTEST decoupling.

## 7. Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix, and doc/design_review.rst keeps the findings of the reviews of the plan, the work orders and the built macro, with the run that covers each.
