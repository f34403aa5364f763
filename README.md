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

The leaf cells are xschem schematics in xschem/, one cell a file, drawn with wires along their signal paths. spice/fringepump.spice holds the analog top level fringepump_analog, which instantiates them with the 90 pF reservoir, and the macro fringepump, which adds the trim sequencer on its VTEST rail. The sequencer is rtl/trim_sequencer.sv, taken through the stock OpenROAD flow on sg13g2_stdcell by flow/run.sh, and its routed netlist is written by the flow's write_cdl with the kit's CDL and converted to build/trim_sequencer.spice with its wire loads. It runs on VTEST behind a 120 um HV PMOS header in trim_select, decoupled by the flow's decap cells and four thin-oxide NMOS capacitors behind the header. The whole-circuit benches hold fringepump_analog alone, because the sequencer is unpowered outside test mode, and the power-down bench holds the whole macro. model/fringepump_model.sv is a real-number model of the pump whose output follows the supply and the switching frequency, model/fringepump_model_top.sv holds it with an oscillator model and the sequencer RTL behind the macro's own pins, and doc/datasheet.md is the datasheet.

Every leaf block is drawn, each by a layout script of its own with the kit's PCells: pump_core (layout/pump_core.py), the ready detector (layout/ready_detector.py), the oscillator (layout/oscillator.py), the divider (layout/divider.py), the phase generator (layout/phase_generator.py) and trim_select (layout/trim_select.py). Each has its own sign-off configuration of kind analog, and every bench of the macro simulates its extracted netlist, with the parallel fingers that Magic lists one by one merged into one device each (`make merged`, layout/merge_fingers.py). The analog top fringepump_analog is drawn from them with the reservoir and the wiring between blocks (layout/fringepump_analog.py), and the whole-circuit benches take that wiring's loads from its extraction (section 4). Magic extracts no well junction, so pump_core brings its four switch wells out as ports, and the junction cell spice/pump_wells.spice (the kit's isolbox for each isolated p-well, a deep n-well junction for each transfer-switch n-well) stands beside it in every deck.

## 2. Results

Every figure below comes from one run of .ci/run on a fresh clone of commit eac39ef with an empty HOME, which exited 0 after 35 minutes on 8 cores. pump_core, ready_detector, oscillator, divider, phase_generator, trim_select, fringepump_analog, power_up and review_cases gave SIGNOFF PASS, and fringepump gave SIGNOFF OPEN with only the items of signoff/pending open. The tables are written from its sign-off reports by doc/results.py (`make results`), and `signoff sim signoff/CONFIG.toml BENCH --corner CORNER` runs the same decks with the same seeds. Each table gives, for every row, the worst figure at each corner over the row's samples and supplies (a range where the row has two limits or none). The netlist column says what the bench holds, and in parentheses the word that signoff records for the run: "layout" and "configured" for drawn cells' merged extractions, "schematic" wherever a run also holds a cell that has no layout of its own, such as the routed sequencer's standard cells. The later commits of this revision change only documents, signoff/pending, the records written outside CI and the table generator doc/results.py with its test, apart from commit d7a784d, which moves the sequencer's clock-input load into an include of its own and leaves every deck's netlist as it was. A second clean-clone CI run at d7a784d exited 0 after 34.5 minutes with the same verdicts.

The binding rows of the specification and its stretch rows (signoff/fringepump.toml) are given first.

<!-- results fringepump -->
<!-- generated by doc/results.py from signoff/fringepump.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| function_typical | at least 1.95 V | 2.297 V |  |  | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| function | at least 1.95 V | 2.297 V | 2.011 V | 2.553 V | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| output_min | at least 1.95 V | 2.041 V | 2.011 V | 2.059 V | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| ripple | at most 80 mV | 21.65 mV | 28.3 mV | 19.83 mV | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| ready_time | at most 2 us | 0.9784 us | 1.345 us | 0.7725 us | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| ready_accuracy | at most 10 % | 0.1764 % | 0.4822 % | 0.1128 % | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| ready_threshold | at least 1.75 | 1.81 | 1.81 | 1.811 | ready_detector extracted (signoff: configured) | ready |
| frequency | 8.5 to 11.5 MHz | 9.335 to 10.43 MHz | 9.308 to 10.44 MHz | 9.357 to 10.52 MHz | oscillator, divider and phase generator extracted (signoff: configured) | trim |
| efficiency | at least 70 % | 72.84 % |  |  | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| noload_current | at most 120 uA | 67.14 uA |  |  | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | noload |
| powerdown_current | at most 500 nA |  |  | 241.8 nA | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction, routed sequencer (signoff: schematic) | powerdown |
| model_agreement | at most 30 mV | 13.22 mV | 10.51 mV | 10.58 mV | model against the whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | model |
| sequencer_bench | at most 0 | 0 |  |  | RTL in Icarus (signoff: configured) | sequencer |
| sequencer_reset | at most 0 | 0 |  |  | RTL in Icarus (signoff: configured) | sequencer |
| flow_routing | at most 0 | 0 |  |  | routed sequencer (signoff: configured) | flow |
| flow_slack_slow | at least 0 ns | 0.2965 ns |  |  | routed sequencer (signoff: configured) | flow |
| flow_slack_fast | at least 0 ns | 0.0954 ns |  |  | routed sequencer (signoff: configured) | flow |
| efficiency_stretch (stretch) | at least 78 % | 72.84 % |  |  | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| ready_time_stretch (stretch) | at most 1 us | 0.9784 us | 1.345 us | 0.7725 us | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | pump |
| frequency_untrimmed (stretch) | reported | 9.606 to 11.71 MHz | 9.177 to 11.17 MHz | 9.938 to 12.23 MHz | oscillator, divider and phase generator extracted (signoff: configured) | trim |
<!-- end results -->

The stretch rows gate nothing. Efficiency at typical misses the 78% stretch (72.84%), and READY misses the 1 us stretch at slow_cold (1.345 us) (signoff/pending, efficiency_extracted and ready_time_stretch). The planted fault ready_offset_length is not caught on the drawn detector, so fringepump gives SIGNOFF OPEN with that fault listed in signoff/pending (section 5).

Every drawn block meets its own rows alone (signoff/pump_core.toml, ready_detector.toml, oscillator.toml, divider.toml, phase_generator.toml and trim_select.toml), and the analog top meets top_output on its flat extraction (signoff/fringepump_analog.toml). Each is clean in the kit's DRC deck and matches its schematic in LVS.

<!-- results pump_core -->
<!-- generated by doc/results.py from signoff/pump_core.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| core_output | at least 1.95 V | 2.059 V | 2.034 V | 2.073 V | pump_core extracted (signoff: layout) | core |
| well_ties | at most 0 | 0 | 0 | 0 | pump_core extracted (signoff: layout) | wells |
<!-- end results -->

<!-- results ready_detector -->
<!-- generated by doc/results.py from signoff/ready_detector.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| detector_trip | at least 1.75 | 1.81 | 1.81 | 1.811 | ready_detector extracted (signoff: layout) | ready |
<!-- end results -->

<!-- results oscillator -->
<!-- generated by doc/results.py from signoff/oscillator.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| oscillator_trimmed | 8.5 to 11.5 MHz | 9.474 to 10.4 MHz | 9.332 to 10.3 MHz | 9.483 to 10.44 MHz | oscillator, divider and phase generator extracted (signoff: layout) | trim |
<!-- end results -->

<!-- results divider -->
<!-- generated by doc/results.py from signoff/divider.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| divider_duty | 49 to 51 % | 50.07 % | 50.11 % | 50.05 % | divider extracted (signoff: layout) | divider |
<!-- end results -->

<!-- results phase_generator -->
<!-- generated by doc/results.py from signoff/phase_generator.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| phase_gap | at least 2 ns | 2.453 ns | 2.838 ns | 2.163 ns | phase generator extracted (signoff: layout) | phase_gap |
<!-- end results -->

<!-- results trim_select -->
<!-- generated by doc/results.py from signoff/trim_select.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| header_drop | at most 15 mV | 7.908 mV | 12.02 mV | 6.969 mV | trim_select extracted (signoff: layout) | header |
<!-- end results -->

<!-- results fringepump_analog -->
<!-- generated by doc/results.py from signoff/fringepump_analog.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| top_output | at least 1.95 V |  | 2.011 V |  | whole circuit, flat extraction of the drawn fringepump_analog (signoff: layout) | pump |
<!-- end results -->

The rows of the review cases (signoff/review_cases.toml) hold the fixes of doc/design_review.rst.

<!-- results review_cases -->
<!-- generated by doc/results.py from signoff/review_cases.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| gap_charge | at most 0.5 pC | 0.04514 pC | 0.04134 pC | 0.04939 pC | pump_core extracted (signoff: configured) | core |
| cold_start_booster | at least 1 V | 1.201 V | 1.081 V | 1.321 V | pump_core extracted (signoff: configured) | core |
| cold_start_output | at least 1.95 V | 2.309 V | 2.034 V | 2.56 V | pump_core extracted (signoff: configured) | core |
| wake_false_ready | at most 0 | 0 | 0 | 0 | ready_detector extracted (signoff: configured) | ready_wake |
| wake_tap_voltage | at most 1.5 V | 0.02228 V | 0.03052 V | 0.01879 V | ready_detector extracted (signoff: configured) | ready_wake |
| wake_divider_current | at most 50 nA | -5.384e-05 nA | 0.01909 nA | 0.1466 nA | ready_detector extracted (signoff: configured) | ready_wake |
| ready_falling_threshold | at least 1.75 | 1.789 | 1.79 | 1.791 | ready_detector extracted (signoff: configured) | ready |
| charged_start_swing | at most 50 ns | 23.4 ns | 23.75 ns | 23.13 ns | pump_core extracted (signoff: configured) | core_charged |
| op_start_output | at least 1.95 V |  |  | 2.557 V | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction (signoff: configured) | op_start |
| ready_step_response | at most 0.5 us | 0.3179 us | 0.3445 us | 0.2519 us | ready_detector extracted (signoff: configured) | ready_step |
| ready_en_level_hold | at most 0 us | 0 us | 0 us | 0 us | ready_detector extracted (signoff: configured) | ready_en_level |
| ready_en_level_trip | at most 0.005 | 4.545e-06 | 6.818e-06 | 3.03e-06 | ready_detector extracted (signoff: configured) | ready_en_level |
| trim_procedure | at most 0 | 0 |  |  | model and RTL in Icarus (signoff: configured) | trim_procedure |
| phase_enable_overlap | at most 0 ns | 0 ns | 0 ns | 0 ns | divider and phase generator extracted (signoff: configured) | phase |
| phase_early_crossings | at most 0 | 0 | 0 | 0 | divider and phase generator extracted (signoff: configured) | phase |
| phase_window_outside | at most 0 ns | 0 ns | 0 ns | 0 ns | divider and phase generator extracted (signoff: configured) | phase |
<!-- end results -->

The operating point at zero supply of doc/design_review.rst (N3) is held by signoff/power_up.toml, whose options are those of the datasheet's simulation notes.

<!-- results power_up -->
<!-- generated by doc/results.py from signoff/power_up.toml in the CI run at eac39ef -->
| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| zero_start_op | at most 0 |  | 0 |  | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction, routed sequencer (signoff: schematic) | zero_start |
| zero_start_ready | at most 0 ns |  | 0 ns |  | whole circuit, every leaf block extracted, wiring between blocks from the top's extraction, routed sequencer (signoff: schematic) | zero_start |
<!-- end results -->

The supply current divides between the blocks as in the following table, at typical with no load and at 100 uA, each block on its own ammeter and wired as in fringepump_analog (`make current-split`, records/current_split.txt, outside CI). Every leaf block is its merged extraction, with the wiring between blocks from the top's extraction.

| Block | No load (uA) | 100 uA load (uA) |
|---|---|---|
| pump_core with its wells | 34.12 | 246.16 |
| oscillator | 13.10 | 13.10 |
| phase_generator | 8.56 | 8.56 |
| IBIAS reference, into the pin | 5.09 | 5.09 |
| ready_detector | 3.14 | 3.15 |
| divider | 3.13 | 3.13 |
| trim_select | under 0.001 | under 0.001 |
| Total from VDD | 67.15 | 279.19 |

The core draws 34.12 uA above twice the 105.57 uA that the load mirror sinks, 3.40 pC per cycle at 10.03 MHz. The drawn blocks and their wiring raise the supply current with no load from 60.85 uA, with the divider and the phase generator as schematics and estimated wiring, to 67.15 uA, mostly in the phase generator (4.49 to 8.56 uA) and the divider (0.96 to 3.13 uA), which now charge their own drawn wiring and the wiring between blocks every cycle. Efficiency at typical falls from 75.0% to 72.8% in this run, and the oscillator's comparator bias, doubled to drive its drawn wiring, already cost 1.4 points before. Three attempts at the 78% stretch are recorded in doc/notes/efficiency-stretch-attempts.md: IBIAS at 2.5 uA (78.19%, but the trim search runs out of codes at slow_cold), the two bottom plates joined in the non-overlap gap (78.27%, a change of pump_core's schematic and layout) and both (80.13%), all on the schematic oscillator.

The records too long for CI use the model through `make model-records`: the output from 0 to 300 uA and 20 sleep and wake cycles at each corner, with the parameters of the model bench, in doc/model_records.md. The lowest VTEST of the routed sequencer at the counter's largest carry, with trim_select's MOS decoupling, is 1.156 V at typical and 1.041 V at slow_cold, 96.4% of VDD at both (`make vtest`, records/vtest.txt). The IBIAS range of 4 to 6 uA, the pin loads and the levels of the ready detector's EN buffer are in the datasheet, from `make ibias-range`, `make pin-loads` and `make en-threshold`.

The shortest bench of each block was run at the crossings of the ranges (`make crossings`, doc/crossings.md) before the detector and the oscillator were drawn, and was not run again on the drawn blocks.

## 3. Set-up

The project needs the `signoff` command, installed on the machine, together with ngspice, xschem, KLayout, Magic, netgen, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA, OpenROAD-flow-scripts in $FLOW_HOME and the IHP SG13G2 PDK under $PDK_ROOT. `make plots` also needs matplotlib, which it installs from PyPI when it is missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make netlists` | netlists every schematic into build/ |
| `make layout` | draws every leaf block (pump_core, ready_detector, oscillator, divider, phase_generator and trim_select) into build/gds/ (`make layout-CELL` draws one) |
| `make extract` | runs LVS on each drawn cell and writes Magic's extracted netlist to build/extracted/ (`make extract-CELL` for one) |
| `make merged` | extracts each drawn cell again from its current layout and merges its parallel fingers into build/merged/CELL.spice, the netlist that every bench simulates (`make merged-CELL` for one) |
| `make plot` | draws doc/CELL_layout.png of each drawn cell from its GDS |
| `make flow` | takes the trim sequencer through the stock OpenROAD flow, times it at the slow and fast corners and writes build/trim_sequencer.spice from the flow's CDL (write_cdl with the kit's CDL) and SPEF |
| `make vtest` | runs the routed sequencer on VTEST through the counter's largest carry at typical and slow_cold, into records/vtest.txt |
| `make pin-loads` | measures the input capacitance of the logic pins at typical, into records/pin_loads.txt |
| `make current-split` | runs the whole circuit at typical with an ammeter on each block, with no load and at 100 uA, into records/current_split.txt |
| `make ibias-range` | runs the current split bench at 100 uA and the trim bench at both ends of the IBIAS range at typical and slow_cold, the trim bench also at fast_hot, and the IBIAS pin at every corner, into records/ibias_range.txt |
| `make sequencer` | runs the sequencer's testbench and reset test in Icarus |
| `make trim-procedure` | runs the datasheet's trim procedure on the model of the macro in Icarus |
| `make ready-slew` | runs the whole circuit at slow_cold and full load through rising supply slews of 100 ns to 1 us, into records/ready_slew.txt |
| `make en-threshold` | sweeps the switching point of the ready detector's EN buffer at each corner, 1.08 and 1.32 V |
| `make pump` | runs the whole circuit at the typical corner, printing its figures |
| `make records` | runs the model bench at the three corners into build/records |
| `make model-records` | runs the model's load sweep and sleep-wake records from build/records into doc/model_records.md |
| `make plots` | draws the datasheet's curves from build/records and the oscillator tables |
| `make oscillator-codes` | sweeps all 32 codes of the transistor oscillator at each corner's process, 27 C and 1.2 V, into tests/cases/oscillator_codes_*.txt |
| `make trim-search-case` | records the steps of one typical trim search in tests/cases/trim_search_typical.txt |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes doc/crossings.md |
| `make test` | runs exactly what CI runs: the netlists, the layouts and merged extractions, the flow, the measurement tests, `signoff run` on every configuration in signoff/, the bench times and the pending list |
| `make results` | writes the results tables of this README from the sign-off reports in build/signoff (doc/results.py) |

`signoff sim signoff/fringepump.toml BENCH --corner typical` runs one bench at one corner while designing.

## 4. Benches

The benches are plain ngspice decks in benches/, except the trim search, the model, the trim procedure, the sequencer, the flow and the well check, which are command benches. Each whole-circuit bench starts from every node at 0 V (`uic`), trims the oscillator at 27 C and 1.2 V with the sequencer's search in one short transient with the supply up (benches/trim_search.ctl), and then runs at the corner from a cold start: VDD ramps from 0 over 1 us, EN rises at 1.2 us, and the figures read the last microsecond, 3 to 4 us after EN. The op_start bench instead starts the whole circuit from its operating point with EN low, and the zero_start bench of signoff/power_up.toml starts the macro with its routed sequencer from an operating point at zero supply, with the options of the datasheet's simulation notes. The whole-circuit benches hold each leaf block's merged extraction inside fringepump_analog, with the wiring between the blocks that layout/wire_loads.py takes from the drawn top's extraction less each leaf's own (spice/wire_loads.spice, placed by benches/analog_wires.inc, and by benches/macro_wires.inc in decks of the macro). The top's flat extraction is not used there, because one pump run on it took 406 CPU s against 339 s with the leaves and the generated loads, with the same lowest output at slow_cold and 1.08 V to 0.2 mV (2.0112 and 2.0114 V, the runs of doc/fringepump_analog_layout.md section 7). signoff/fringepump_analog.toml judges the flat extraction itself on the pump bench at slow_cold (row top_output). The trim bench takes the same loads on CLK, Q, QB, the phases and the trim nets (benches/clock_chain.inc), and every deck without the sequencer also carries its osc_clk input, 8.83 fF on CLK. The model bench runs the core, the clock chain and the detector as blocks and then the whole circuit once through a supply step. The sequencer and trim-procedure benches run in Icarus, the flow bench runs flow/run.sh in its own folder and fails when its routed netlist differs from the one that `make flow` built for the power-down bench, and the well check reads Magic's extraction of the current layout.

The following table gives the CPU time of one run of each bench in the CI run of section 2 (the last column of `python3 tests/bench_times.py build/signoff`, which CI prints), against the CI run of the previous revision, before the divider, phase generator, trim_select and the analog top were drawn (its commit, 0708bb3, was not kept, and its circuits are those of commit 914dff8). It is ngspice's own count, the "Total analysis time" that `rusage time` prints in each run's log, summed over the ngspice runs of a command bench. Benches without ngspice give their wall time. Ten configurations shared eight cores, the macro on six of them and every other on one, so up to fifteen runs competed for the cores and the counts include the slowing of an overloaded machine.

| Bench | Configuration | Holds | Runs in CI | Before | After | Target |
|---|---|---|---|---|---|---|
| pump | fringepump | whole circuit at full load | 6 | 353 to 383 s | 573 to 611 s | 300 s |
| noload | fringepump | whole circuit with no DC load | 1 | 319 s | 399 s | 300 s |
| model | fringepump | core alone, clock chain, detector, one whole-circuit run through a supply step | 3 | 257 to 261 s | 301 to 321 s | 8 min |
| powerdown | fringepump | macro with the routed sequencer, EN low for 1 ms, with a copy of each analog leaf cell on its own ammeter | 1 | 186 s | 212 s | 2 min |
| ready | fringepump, review_cases, ready_detector | ready_detector on a VOUT ramp that crosses each trip at 0.001 VDD/us | 60, 60 and 60 | 2.3 to 5.2 s | 2.4 to 8.3 s | 10 s |
| trim | fringepump, oscillator | oscillator, divider and phase_generator with the top's wiring loads | 120 and 12 | 26.7 to 48.3 s | 30.2 to 71.5 s | 40 s |
| sequencer | fringepump | trim sequencer RTL, testbench and reset test in Icarus | 1 | 0.5 s wall | 1.1 s wall | none |
| flow | fringepump | the flow script in its own folder, on 2 cores | 1 | 150 s wall | 167 s wall | none |
| pump | fringepump_analog | flat extraction of the drawn analog top at full load, slow_cold | 1 | | 641 s | 300 s |
| zero_start | power_up | macro with the routed sequencer from an operating point at zero supply | 1 | | 378 s | 300 s |
| divider | divider | divider alone at a 20 MHz clock | 3 | | 7.0 to 7.7 s | none |
| phase_gap | phase_generator | phase generator alone on bench clocks, at both supply and temperature ends | 12 | | 19.9 to 28.8 s | none |
| header | trim_select | trim_select's header at the sequencer's mean test-mode current | 3 | | 0.5 to 0.7 s | none |
| core | pump_core, review_cases | extracted pump_core alone at full load from a cold supply | 3 and 3 | 65 to 86 s | 111 to 132 s | none |
| wells | pump_core | floating well and box nets in Magic's extraction | 3 | 84 s wall at most | 127 s wall at most | none |
| core_charged | review_cases | extracted pump_core enabled with VOUT charged to 2.64 V | 3 | 9.2 to 11.4 s | 10.8 to 12.6 s | none |
| op_start | review_cases | whole circuit from its operating point at fast_hot | 1 | 351 s | 390 s | none |
| phase | review_cases | divider driving the phase generator through the rise of EN | 3 | | 23.7 to 23.9 s | none |
| ready_wake | review_cases | ready_detector through sleep and wake with VOUT charged | 3 | 2.8 to 3.0 s | 4.4 to 6.0 s | none |
| ready_step, ready_en_level | review_cases | ready_detector through a supply step, and with EN below VDD | 3 and 3 | 1.4 to 2.6 s and 6.4 to 7.5 s | 1.5 to 1.8 s and 6.7 to 8.1 s | none |
| trim_procedure | review_cases | the trim procedure on the model of the macro in Icarus | 1 | 2.8 s wall | 393 s wall | none |

The block benches that did not change (core, ready, ready_wake) took 20 to 60% more CPU time than in the previous run, so much of the rise is the load: fifteen runs on eight cores against ten. A pump run on its own took 339 s on a machine with about five busy cores (doc/fringepump_analog_layout.md, section 7), and the current split bench, the same circuit with an ammeter on each block, 424 and 473 s with about seven (`make current-split`). The rest comes from the drawn divider and phase generator and the wiring between blocks, which add nodes and coupling capacitors to every whole-circuit run and to the trim runs. The step cap of 0.2 ns stays, because the oscillator's PSP devices stall with "timestep too small" at random points with longer steps (doc/notes/benches-timestep-stall.md), and most of a whole-circuit run's cost is steady pumping at that cap. The trim_procedure bench, Icarus alone, took 393 s of wall time in CI against 2.8 s before, and a few seconds in `make trim-procedure` on an idle machine; its time in CI was not looked into. signoff/pending (bench_cpu_whole_circuit) records the misses. In the CI run the configuration fringepump took 1902 s of wall time, review_cases 1165 s, fringepump_analog 708 s, oscillator 666 s, pump_core 425 s, power_up 420 s, ready_detector 370 s, phase_generator 326 s, divider 51 s and trim_select 34 s, and .ci/run took 35 minutes against the specification's aim of 30.

## 5. Layout and planted faults

pump_core measures 559.6 x 379.3 um. The two halves are mirror images about the centre line, each flying capacitor is a 3 x 3 array of 75 x 75 um cap_cmim units in one orientation, and a row of devices below the arrays holds the drivers beside their bottom plates, the switches in their own wells with their tie devices, and the boosters. doc/pump_core_layout.md describes the floorplan, the wells and the strap widths, and doc/pump_core_layout.png shows the drawn core. The extraction is capacitance only, and it lowers the slow_cold output at 1.08 V from 2.047 V on the schematic to 2.029 V. Each isolbox contact ring is tied to VDD by two vias. Magic extracts no isolbox, so LVS cannot see that tie, and the well check (benches/wells.py, row well_ties of signoff/pump_core.toml) counts the well and box nets of Magic's extraction that touch no device terminal.

The ready detector (166.9 x 194.8 um) has its 17 divider units in one array in one orientation, interleaved between the VOUT and VDD dividers with a dummy at each end, and its input pair split A B B A in one n-well (doc/ready_detector_layout.md). The oscillator (458.0 x 62.3 um) is one row of devices above a channel of tracks, with the reference mirror, the bias diode, the fixed part and the five binary-weighted bits as unit fingers in one row closed by dummies, and its input pair split A B B A (doc/oscillator_layout.md). The divider (68.1 x 31.1 um) and the phase generator (149.1 x 30.2 um) are each a row of PMOS above a row of NMOS on shared VDD and VSS rails with a channel of Metal4 tracks between them, and each has a row of its own on the block alone: Q's duty cycle at a 20 MHz clock (signoff/divider.toml) and the smallest non-overlap gap (signoff/phase_generator.toml). trim_select (167.9 x 138.0 um) holds the VTEST header, its MOS decoupling and the select bits in four rows, with the header's drop at the sequencer's mean test-mode current as its row (signoff/trim_select.toml). Every layout script reads the design-rule values that it uses by name from the kit's technology file. The nets that the benches probe inside the drawn cells carry labels in their top cells, so the extractions keep their names.

The analog top fringepump_analog (947.9 x 516.6 um, 0.490 mm2) is drawn by layout/fringepump_analog.py. It places the six leaf blocks' GDS, draws the 11 reservoir units in two columns at the left, VDD and VSS as two rings with a strap into each block, and the wiring between the blocks, VOUT on 10 um of TopMetal1 (doc/fringepump_analog_layout.md). pump_core's four well nets are ports of the top, so pump_wells stands beside it in every deck and its LVS sees no isolbox. The top exceeds the plan's 0.34 mm2 for the whole macro (signoff/pending, analog_top_area).

The planted faults are listed below, each with the check that catches it, and each rebuilds only what that check reads. The CI run of section 2 caught every fault but ready_offset_length.

| Fault | Kind | Slip | Build | Caught by |
|---|---|---|---|---|
| tests/faults/pwell_tap_via.patch | layout | the p-well taps of the charge switches lose their Via1 | layout of pump_core | lvs of pump_core |
| tests/faults/isolbox_ring_via.patch | layout | the isolbox rings of the charge switches lose their Via1, so each nBuLay box floats and LVS still matches | merged netlist of pump_core | row well_ties of pump_core |
| tests/faults/ready_well_tap_via.patch | layout | the n-well tap of the detector's input pair loses its Via1 | layout of ready_detector | lvs of ready_detector |
| tests/faults/oscillator_pair_well_via.patch | layout | the n-well tap of the oscillator's input pair loses its Via1 | layout of oscillator | lvs of oscillator |
| tests/faults/ready_offset_length.patch | circuit | the detector's offset segment RA drawn 1.35 um long for 13.50 um, in its layout and schematic | merged netlist of ready_detector | not caught: the trip stays at 1.779 VDD or above (signoff/pending) |
| tests/faults/ready_divider_unit_width.patch | circuit, moves a figure of the model | unit RO6 of the VOUT divider drawn at twice the unit width, in its layout and schematic, so the rising trip that the model takes from the detector falls from about 1.82 to 1.70 to 1.74 VDD, below the ready deck's slow window | merged netlist of ready_detector | row ready_threshold |
| tests/faults/top_divider_vss_strap.patch | layout | the divider's VSS strap from the top's ring left out | layout of fringepump_analog | lvs of fringepump_analog |
| tests/faults/sequencer_short_window.patch | logic | the count window closes after 15 reference cycles instead of 16 | none | row sequencer_bench |

No slip of the offset segment alone can bring the drawn detector's trip below 1.75 VDD: with RA left out altogether the trip computed from the resistor squares is 1.764 VDD (doc/notes/ready_detector-offset-fault-catch.md). The fault therefore stays planted as a listed miss, and fringepump's verdict is SIGNOFF OPEN.

## 6. Open items

signoff/pending lists every row that is not met and every part of the specification that is not built yet, each with its reason, and CI prints it whole. The macro's top level, with the routed sequencer placed, its boundary pins and its LEF, is not drawn yet, and the analog top exceeds its area budget. The rest are design risks and misses: the uncaught offset fault, the efficiency and READY stretch rows, the whole-circuit CPU time, the switch resistance against its budget, the well forward bias in the first cycles, unmodelled well junctions, simulator stalls that the benches step around rather than mend, the detector's area and wake margin, and the oscillator's code steps at slow_cold.

## 7. Design notes

Each design failure met so far has a short note in doc/notes/ with its cause and fix, and doc/design_review.rst keeps the findings of the reviews of the plan, the work orders and the built macro, with the run that covers each.
