# fringepump datasheet

## 1. Description

fringepump is a hard macro on IHP SG13G2 that generates the boosted gate supply of the antenna T/R switch in a low-power 2.4 GHz transceiver. A cross-coupled CMOS voltage doubler, switched at 10 MHz, lifts a 1.08 to 1.32 V supply to at least 1.95 V at 100 uA into 100 pF, and READY is asserted within 2 us of enable with the output starting from ground.

The doubler has two 75 pF flying capacitors in antiphase. Each top plate is recharged to VDD through an HV NMOS charge switch in an isolated p-well and passes its charge to VOUT through an HV PMOS transfer switch. Two auxiliary HV PMOS tie each transfer switch's n-well to whichever of its terminals is higher, so its source-bulk junction never forward-biases, and two auxiliary HV NMOS tie each charge switch's p-well to the lower terminal. Small gate boosters drive the switches only inside windows that lie within each plate phase, so no switch conducts while a plate moves.

A relaxation oscillator, trimmed by a 5-bit code, runs at 20 MHz from a 5 uA reference current. A toggle flip-flop halves it to a 50% duty cycle, and a non-overlapping phase generator makes the plate phases P1, P2 and the switch windows S1, S2. A ready detector compares an rhigh divider of VOUT with a fraction of VDD in a hysteretic comparator. In test mode a trim sequencer counts oscillator cycles against a tester reference clock and finds the code, which fuses outside the macro then hold.

## 2. Block diagram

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
      +----------------+----> READY
```

## 3. Pins

The pins of the macro are listed in the following table. Every logic input drives transistor gates alone, so it draws no DC current, and every logic input but EN needs no defined level while its own domain is unpowered. The loads are the input capacitance at 1 MHz at typical and 1.2 V, in power-down with test mode off, on the drawn blocks with the wiring between them from the analog top's extraction (`make pin-loads`, records/pin_loads.txt). EN's load is mostly that wiring, about 90 fF in the top's channel. TEST and FUSE[4:0] took 6.8 and 5.3 fF with trim_select as a schematic, and their rise on its extraction was not split further.

| Pin | Direction | Domain | Description | Levels | Load |
|---|---|---|---|---|---|
| VDD, VSS | supply | | 1.08 to 1.32 V, ground | | |
| EN | input | VDD | high runs the pump, low is power-down. Must be held low while VDD ramps and raised once VDD is within 1.08 to 1.32 V (section 9) | CMOS, rail to rail | 183.5 fF |
| IBIAS | current input | VDD | reference current sunk by the macro, off in power-down | section 5 | |
| FUSE[4:0] | input | VDD | oscillator code from the fuses outside the macro | CMOS, rail to rail | 16.6 to 18.3 fF |
| TEST | input | VDD | test mode: powers the trim sequencer and selects its code | CMOS, rail to rail | 122.0 fF |
| TRIM_START | input | VTEST | low resets the sequencer, the rising edge starts the search | CMOS on VTEST | 3.3 fF |
| REF_CLK | input | VTEST | 1 MHz reference clock from the tester | CMOS on VTEST | 16.7 fF |
| VOUT | output | VOUT | boosted output, 90 pF on-chip reservoir | about 2 VDD | section 5 |
| READY | output | VDD | high when VOUT is above the rising trip | CMOS, 1.2/0.6 um inverter | 20 fF in the benches |
| TRIM_CODE[4:0] | output | VTEST | code found by the search, held while TRIM_START stays high | CMOS on VTEST | 20 fF in the benches |
| TRIM_DONE | output | VTEST | the search has finished with a valid code | CMOS on VTEST | 20 fF in the benches |

VTEST is the sequencer's own rail, fed from VDD through the header in trim_select while TEST is high and about 97% of VDD then (section 10). FUSE[4:0] also reaches the sequencer's fuse inputs on VTEST. The switching points of FUSE[4:0], TEST, TRIM_START and REF_CLK were not measured, so they must be driven rail to rail in their own domain.

TRIM_CODE and TRIM_DONE are valid only in test mode. Outside it the sequencer is unpowered, and these outputs must not be used.

EN also drives the oscillator's IBIAS cut switch and the enable gates of the oscillator, divider, phase generator and pump_core directly, so with EN at 0.3 VDD the power-down current at fast_hot misses its limit, and with EN at 0.7 VDD the output misses 1.95 V at slow_cold.

Inside the ready detector EN passes through two inverters on VDD before it reaches the divider switches, the bias switch and the blanking timer, so a high EN below VDD still closes the switches fully. The following table gives the input levels at that buffer, and they hold for the detector's buffer alone, not for the EN pin.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VIH, EN high | 0.7 VDD | VDD | V |
| VIL, EN low | 0 | 0.3 VDD | V |

The buffer switches at 0.471 to 0.491 VDD over the three corners at 1.08 and 1.32 V, and its output is at its rail with EN at 0.7 VDD and at 0.3 VDD (`make en-threshold`, extracted detector). With EN held at 1.08 V on a 1.32 V supply and VOUT at 1.93 VDD, READY stays high, and the rising trip lies within 0.00001 VDD of the trip with EN at VDD (ready_en_level bench of signoff/review_cases.toml, every corner, extracted detector).

When VDD rises from 1.08 to 1.32 V in 100 ns with VOUT held at 2.07 V, below the trip at the new supply, READY falls 0.25 us (fast_hot) to 0.34 us (slow_cold) after the step begins (ready_step bench of signoff/review_cases.toml, extracted detector, CI run of section 14). With the pump running, VOUT follows a rising supply only with the output's own time constant, so READY keeps its meaning (high only with VOUT at or above 1.75 VDD) up to a certain slew. The following table gives whole-circuit runs at slow_cold and full load in which the supply rises from 1.08 to 1.32 V over four times, 1.4 us after EN (`make ready-slew`, records/ready_slew.txt, every block extracted).

| Rise time | Slew | Lowest VOUT/VDD | READY high below 1.75 VDD | READY low after the rise begins |
|---|---|---|---|---|
| 100 ns | 2.4 V/us | 1.649 | 104 ns | 368 ns |
| 200 ns | 1.2 V/us | 1.720 | 47 ns | 332 ns |
| 300 ns | 0.8 V/us | 1.754 | 0 ns | 241 ns |
| 1 us | 0.24 V/us | 1.828 | 0 ns | 0 ns |

READY therefore keeps its meaning for supply slews up to 0.8 V/us, at which VOUT comes within 0.004 VDD of 1.75 VDD. A faster rise leaves READY high for up to its response time while VOUT is below 1.75 VDD. A rise near that slew can also take VOUT below the falling trip of about 1.80 VDD while it stays above 1.75 VDD, so READY falls for a while although VOUT meets its limit.

## 4. Absolute maximum ratings

Stresses beyond the following ratings can damage the macro. The ratings are limits of the kit's devices, not conditions under which the rows of section 6 hold. The device limits come from the SG13G2 Process Specification (Rev. 1.2), sections 2.1 and 2.2 for the thin-oxide MOS, 2.4 and 2.5 for the thick-oxide (HV) MOS and 2.12 for the MIM capacitor.

| Pin or quantity | Min | Max | Unit | Reason |
|---|---|---|---|---|
| VDD | -0.3 | 1.65 | V | the thin-oxide logic, drivers and comparators take at most 1.65 V from gate to source, and VOUT, about 2 VDD, then stays within the HV rating |
| VOUT | -0.3 | 3.3 | V | VOUT reaches the sources, wells and gates of the HV transfer switches, their auxiliary devices and the VMAX selector, rated 3.3 V from gate to source |
| EN, FUSE[4:0], TEST | -0.3 | 1.65 | V | thin-oxide gates only. With VDD above 1.35 V the low level must also stay within 1.65 V of VDD, because the PMOS gates see VDD less the input |
| TRIM_START, REF_CLK | -0.3 | 1.65 | V | thin-oxide gates of the sequencer's standard cells only |
| IBIAS | -0.3 | VDD + 0.3 | V | drain of the thin-oxide input switch, whose junctions forward-bias beyond 0.3 V outside the rails |
| READY | -0.3 | VDD + 0.3 | V | drains of a thin-oxide inverter, whose junctions forward-bias beyond 0.3 V outside the rails |
| TRIM_CODE[4:0], TRIM_DONE | -0.3 | VTEST + 0.3 | V | drains of the sequencer's output cells. VTEST is 0 V outside test mode, so these pins must not be driven then |
| Junction temperature | -40 | 125 | C | the thin-oxide gate rating of 1.65 V is given at 125 C |

Every capacitor but the VTEST decoupling is a cap_cmim with a breakdown of at least 15 V, far beyond these ratings. The VTEST decoupling is thin-oxide NMOS gates on VTEST, which never exceeds VDD, so the VDD rating covers it. No ESD protection is placed in the macro, because every pin is an on-chip net of the transceiver. The output current into a short from VOUT to VSS is not rated and was not simulated.

## 5. Operating conditions

The macro is specified over the following conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current IBIAS | 4 | 5 | 6 | uA |
| Load current from VOUT | 0 | | 100 | uA |
| External load capacitance on VOUT (switch gate) | | 10 | | pF |
| REF_CLK frequency, test mode | | 1 | | MHz |

IBIAS may lie anywhere from 4 to 6 uA. The following table gives the runs at both ends of that range (`make ibias-range`, records/ibias_range.txt), with the drawn detector and oscillator and the extracted core, and every row that they measure holds. The pump figures come from the current split bench at 100 uA, and the trim figures from the trim bench at the corner's own supply and temperature, without mismatch, with the code trimmed at the run's own IBIAS. The frequency row therefore holds over 4 to 6 uA only with the code trimmed at the IBIAS of use, and a code trimmed at 5 uA and run at 4 uA misses it at slow_cold. The trim search takes up the comparator's delay, which grows as its bias falls, with codes 5 to 24. At 2.5 uA the search ran out of codes at slow_cold on the schematic oscillator (doc/notes/efficiency-stretch-attempts.md), which is why the range stops at 4 uA. READY stays within the 2 us limit at both ends, but above the 1 us stretch at slow_cold.

| Corner | IBIAS | VOUT | EN to READY | Efficiency | Trim code | Trimmed frequency |
|---|---|---|---|---|---|---|
| typical | 4 uA | 2.305 V | 0.994 us | 75.6% | 16 | 9.802 MHz |
| typical | 6 uA | 2.306 V | 0.914 us | 74.6% | 8 | 10.094 MHz |
| slow_cold | 4 uA | 2.026 V | 1.333 us | 78.1% | 24 | 9.325 MHz |
| slow_cold | 6 uA | 2.027 V | 1.235 us | 76.0% | 11 | 9.450 MHz |
| fast_hot | 4 uA | | | | 15 | 10.412 MHz |
| fast_hot | 6 uA | | | | 5 | 10.175 MHz |

The IBIAS pin sinks the reference through a diode-connected NMOS, and the following table gives its voltage while it does (ibias_pin bench, oscillator running at the middle code). The bias generator must therefore keep its current with the pin at up to 0.42 V, which leaves it at least 0.66 V below VDD at 1.08 V.

| Corner | 1.08 V, 4 uA | 1.08 V, 6 uA | 1.32 V, 4 uA | 1.32 V, 6 uA |
|---|---|---|---|---|
| typical | 0.265 V | 0.287 V | 0.262 V | 0.281 V |
| slow_cold | 0.375 V | 0.413 V | 0.358 V | 0.375 V |
| fast_hot | 0.173 V | 0.196 V | 0.172 V | 0.193 V |

## 6. Electrical characteristics

The following table gives every row of the specification with its limit and its worst figure at each corner of the sign-off: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, capacitors low and resistors high) and fast_hot (ff, 1.32 V, 85 C, capacitors high and resistors low), over the row's samples and supplies. The figures come from the CI run named in section 14, and the table is written from its report by doc/results.py. The netlist column says what each bench holds, and in parentheses the word that signoff records for the run, "schematic" wherever a cell without a layout of its own takes part, such as the routed sequencer's standard cells. The stretch rows are printed by sign-off and gate nothing.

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

READY's trips are set above the 1.75 VDD that the specification asks, so that mismatch never brings either below it. On the drawn detector the rising trip lies between 1.810 and 1.841 VDD and the falling trip between 1.789 and 1.821 VDD over 10 mismatch samples at 1.08 and 1.32 V at every corner (rows ready_threshold and ready_falling_threshold), with about 0.02 VDD of hysteresis, and the model bench's runs without mismatch give 1.822 and 1.802 VDD at typical. READY is therefore asserted only once VOUT is at least 1.81 VDD, and deasserted at 1.79 VDD at the latest.

The drawn blocks alone meet their own rows: core_output (pump_core, lowest VOUT at 1.08 V and 100 uA), detector_trip (ready_detector, rising trip over VDD), oscillator_trimmed (oscillator, switching frequency after the trim search), divider_duty (divider, Q's duty cycle at a 20 MHz clock), phase_gap (phase generator, smallest non-overlap gap), header_drop (trim_select, the header's drop at 57 uA) and top_output (the analog top's flat extraction, lowest VOUT at 1.08 V and 100 uA), as follows.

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

The supply current divides between the blocks as in the following table, at typical with no load and at 100 uA (`make current-split`, records/current_split.txt). Each block is on its own ammeter, wired as in fringepump_analog, and the means are taken over the same last microsecond as the no-load and pump benches. Every leaf block is its merged extraction, with the wiring between blocks from the analog top's extraction.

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

The bench's load mirror sinks 105.57 uA, so the core draws 34.12 uA above twice the load, 3.40 pC per cycle at the trimmed 10.03 MHz, and the efficiency is 72.84%. The phase generator and the divider charge their drawn wiring and the wiring between blocks every cycle, and the oscillator's comparator bias was doubled to drive its drawn wiring. Three attempts at the efficiency stretch row are in doc/notes/efficiency-stretch-attempts.md.

## 7. Typical curves

The curves below come from the model bench (`make records`, one run at each corner on the commit of section 14, which gives the same figures as the CI run) and from the model driven with the parameters of those runs. Output against load is the model's settled output at the corner's supply from 0 to 300 uA, with the transistors' mean output at 100 uA as dots.

![Output against load](datasheet_output_load.png)

The start-up from enable is the transistors' output at 100 uA with READY at each corner, and the model at typical.

![Start-up](datasheet_start_up.png)

Frequency against code is the switching frequency of the transistor oscillator, divider and phase generator at 27 C and 1.2 V, at the process and passives of each corner, where the trim search runs (`make oscillator-codes`).

![Frequency against code](datasheet_frequency_code.png)

Efficiency at 100 uA against supply counts every block and the reference current, from the whole-circuit run of the model bench.

![Efficiency against supply](datasheet_efficiency_supply.png)

## 8. Layout

Every block is drawn, each by a layout script of its own with the kit's PCells, and each is clean in the kit's DRC deck and matches its schematic in LVS. The analog top fringepump_analog places the six leaf blocks, draws the 11 reservoir units and the wiring between them, and is itself clean in DRC and matched in LVS on its flat extraction (doc/fringepump_analog_layout.md). Every whole-circuit and block bench simulates the leaves' merged extractions, and the whole-circuit benches add the wiring between blocks taken from the top's extraction. The drawn sizes are given in the following table.

| Block | Size | Area (mm2) | Source |
|---|---|---|---|
| pump_core | 559.6 x 379.3 um | 0.212 | drawn |
| ready_detector | 166.9 x 194.8 um | 0.033 | drawn |
| oscillator | 458.0 x 62.3 um | 0.029 | drawn |
| reservoir | 2 x 6 slots of 75.2 um, 11 units of 74 x 74 um | 0.068 | drawn |
| trim_select | 167.9 x 138.0 um | 0.023 | drawn |
| divider | 68.1 x 31.1 um | 0.002 | drawn |
| phase_generator | 149.1 x 30.2 um | 0.005 | drawn |
| fringepump_analog, with its supply rings | 947.9 x 516.6 um | 0.490 | drawn |
| trim sequencer | 172.1 x 172.1 um die of the flow | 0.030 | placed and routed |
| Macro | | about 0.52 before its top level | estimated |

The analog top alone exceeds the plan's 0.34 mm2 for the whole macro, because the blocks' own bounding boxes and the reservoir already take 0.371 mm2, mostly in the detector's and the oscillator's rows of unit devices (signoff/pending, analog_top_area). The MIM area of the drawn top is 164,862 um2: 104,186 um2 in pump_core's flying capacitors and boosters, 60,236 um2 in the reservoir, 324 um2 in the ready detector and 116 um2 in the oscillator. That is 94.3% of the 174,800 um2 per chip that rule MIM.gR recommends (SG13G2 Layout Rules, section 6.11), so a chip that places the macro has about 9,900 um2 of MIM left within that recommendation. The figure is the merged MIM layer (36/0) of the GDS, counted with KLayout. trim_select holds no MIM.

pump_core's two halves are mirror images about the centre line, each flying capacitor is a 3 x 3 array of 75 x 75 um cap_cmim units, and the drivers, switches with their tie devices and boosters sit in one row below the arrays (doc/pump_core_layout.md). The ready detector's VOUT and VDD dividers are 17 rhigh units in one array in a common orientation with a dummy at each end, and its input pair is split A B B A in one n-well (doc/ready_detector_layout.md). The oscillator's charging mirror, the fixed part and the bias diode are unit devices in one row with dummies at both ends, beside the ramp and reference capacitors, and its comparator pair is split A B B A (doc/oscillator_layout.md). The divider and the phase generator are each one row of PMOS above one row of NMOS on shared VDD and VSS rails (doc/divider_layout.md, doc/phase_generator_layout.md). trim_select holds the VTEST header, its MOS decoupling and the five select bits in four rows (doc/trim_select_layout.md).

![pump_core layout](pump_core_layout.png)

The analog top places the reservoir in two columns at the left, the clock chain along the bottom with the phase generator nearest the core's switches, and the ready detector and trim_select in a column at the core's right, the detector next to the core's output. VDD and VSS are two rings with a strap into each block, and VOUT runs on 10 um of TopMetal1 from the core to the reservoir and the detector.

![fringepump_analog layout](fringepump_analog_layout.png)

The MIM arrays must be kept clear by the integrator. The flying capacitors' bottom plates (Metal5) swing from VSS to VDD and their top plates (TopMetal1) from VDD to 2 VDD at the switching frequency, so a wire routed over the arrays on TopMetal2, or under them on Metal1 to Metal4, picks up a 1.2 V square wave at 10 MHz through the plate, and any capacitance added to a plate is charged every cycle: 0.1 pF more on a bottom plate costs about 1.2 uA from VDD at 1.2 V, about 0.4% of efficiency at full load. Every figure of section 6 was extracted without metal fill. The integrator must therefore route nothing over or under pump_core's arrays and the reservoir, and exclude fill there with the kit's nofill layers (Metal1 to Metal5, TopMetal1 and TopMetal2 nofill, datatype 23, or NoMetFiller, 160/0; SG13G2 Layout Rules, sections 5.18, 5.23 and 5.26), and check the chip's metal density rules (Mn.j, TM1.c and TM2.c) with the arrays excluded.

The trim sequencer is placed and routed by the stock OpenROAD flow on sg13g2_stdcell (section 10). The macro's top level, with the sequencer placed beside fringepump_analog, its boundary pins and its LEF, is not drawn yet.

## 9. Power-down

With EN low the oscillator stops, the divider is reset, every phase is held inactive, the drivers' header opens, both detector dividers and all bias are cut, READY is forced low and the IBIAS input floats. VOUT keeps its charge, apart from the load and leakage. The trim sequencer is powered through an HV PMOS header only while TEST is high, and isolation gates on VDD hold its outputs at the code multiplexer. The power-down current at fast_hot, with the routed sequencer behind its header, is given in section 6.

EN must be held low while VDD ramps and raised once VDD is within its operating range, because pump_core precharges its gate boosters only while EN is low. With EN high during the ramp the output can stay below 1.95 V with READY low at slow_cold.

## 10. Trim sequencer

The sequencer sets the five code bits from the top. Each trial waits two reference cycles for the oscillator to settle and counts oscillator cycles over 16 reference cycles. A bit is kept while the count stays at or below 320 (20 MHz against 1 MHz). The code above the chosen one is always the last rejected trial, so its count is kept, and the nearer of the two counts to 320 gives the result. The residual error is therefore half a trim step. A count below 160 ends the search in a failed state, with TRIM_DONE low and TRIM_CODE at 0, and the oscillator returns to FUSE[4:0]. The counter runs on the oscillator clock and is started, stopped and read through two-flop synchronisers with a handshake. A search takes about 114 reference cycles, 114 us at 1 MHz, and one more trial of about 23 cycles when it ends at code 0.

The sequencer's figures are given in the following table.

| Figure | Value |
|---|---|
| Cells after the flow | 581 standard cells, 77 flip-flops, 26 clock buffers, 697 decap cells |
| Die | 172.1 x 172.1 um, 49% utilisation |
| Setup slack, slow and fast Liberty | 21.9 ns, 23.6 ns |
| Hold slack, slow and fast Liberty | 0.297 ns, 0.095 ns |
| Code nearest 10 MHz on the corner sweeps of section 7 | 12 (typical), 16 (slow_cold), 9 (fast_hot) |
| Code found by the ngspice search of the pump bench (CI run) | 12 (typical), 15 (slow_cold), 10 (fast_hot) |
| Code found by the sequencer on the model of the macro at typical | 12, as the ngspice search |
| VTEST in power-down at fast_hot (powerdown bench, CI run) | 0.12 mV |

The clocks are constrained at 25 ns (osc_clk) and 1000 ns (ref_clk), asynchronous to each other, with each crossing bounded by one oscillator period and TRIM_START's path false, because it reaches only the reset synchronisers.

The sequencer runs from VTEST, which an HV PMOS header of 120/0.45 um in trim_select feeds from VDD while TEST is high. VTEST is decoupled by the 697 decap cells that the flow places in the sequencer and by four thin-oxide NMOS of 128/4 um in trim_select, about 48 pF in all at slow_cold, with no MIM. Its timing is signed off at the 1.08 V Liberty, so VTEST must stay within 5% of VDD. The worst edge is the counter's carry from 1023 to 1024, on which every count bit toggles, with a reference clock edge on the same oscillator edge. The VTEST testbench runs the routed netlist with its wire loads from the flow's SPEF behind the extracted trim_select, from count 1019 through that carry, with both clocks fed through 1 kohm with 1 ns edges. Its results are given in the following table (`make vtest`, record in records/vtest.txt).

| Figure | typical | slow_cold |
|---|---|---|
| Lowest VTEST | 1.157 V (96.4% of 1.2 V) | 1.041 V (96.4% of 1.08 V) |
| Charge from the header over the carry edge's cycle | 2.95 pC | 2.50 pC |
| Charge from the header over the cycle before it | 1.07 pC | 0.90 pC |

## 11. Trim procedure

The code is found on the tester at 27 C and 1.2 V and then programmed into the fuses. The steps are as follows.

1. Apply VDD at 1.2 V and the reference current that will bias the macro in use, raise EN and wait for READY. The oscillator runs only with EN high and IBIAS on.
2. Raise TEST. The sequencer is powered, and its code replaces FUSE[4:0] at the oscillator.
3. Apply the 1 MHz REF_CLK.
4. Raise TRIM_START. Its rising edge starts the search.
5. Wait for TRIM_DONE. If it is still low 200 us after TRIM_START rose, the search has failed (a stopped oscillator, no IBIAS or no REF_CLK), and no code may be programmed.
6. Read TRIM_CODE[4:0] while TRIM_START is still high. Lowering TRIM_START resets the sequencer and clears TRIM_CODE.
7. Lower TRIM_START, then TEST.
8. Program the code into the fuses.
9. With TEST low and FUSE[4:0] holding the code, check the switching frequency against 10 MHz within 15%. The macro has no clock pin, so the frequency is read from the ripple of VOUT or of the supply current, both at twice the switching frequency. Steps 2 to 7 can also be repeated, and the search must return the programmed code.

## 12. Real-number model

model/fringepump_model.sv is a real-number SystemVerilog model of the pump and the ready detector. Its output and output resistance follow the supply and the switching frequency.

```
V0     = a VDD - b                            open-circuit output
Rout   = 1 / (2 f Cfly) + Rsw(VDD)            output resistance
VOUT  -> V0 - Iload Rout, time constant Rout Cout (Cout = 100 pF), from t0 after EN
ripple = k Iload / (2 f Cout) peak to peak    sawtooth at 2 f around the mean
READY  = VOUT above the rising trip x VDD, below the falling trip x VDD, low for tb after EN
```

Rsw is taken linear in VDD between its values at 1.08 and 1.32 V. The switching frequency f is an input of the model, so Rout follows the trim code in the model of the macro, and the pump stops when f is 0. With EN low the load discharges Cout and READY is low.

### 12.1 Parameters

The model bench (benches/model.py, bench model of signoff/fringepump.toml) takes every parameter from block runs that it makes at the corner. The following table gives each parameter and its run.

| Parameter | Block run |
|---|---|
| f | oscillator, divider and phase generator with the core's driver loads: the trim bench's search at 27 C and 1.2 V, then the trimmed code at the corner |
| t0 | the same clock chain at the corner and the trimmed code, started from power-down: EN to the first plate phase that stays high for at least 10 ns |
| Cfly | the units of one flying capacitor as the simulated netlist of pump_core lists them, charged by a voltage ramp in the core run, so the corner's capacitor models apply |
| a, b | pump_core alone (extracted) with bench phases at the trimmed period, the reservoir and switch gate of the macro and a kit mirror load, at 1.08 and 1.32 V and 50 and 150 uA: V0 at each supply from the two loads |
| Rsw at 1.08 and 1.32 V | the same core run: Rout at each supply from the two loads, less 1 / (2 f Cfly) |
| k | the same core run: mean of the ripple factor at 150 uA at both supplies |
| rising and falling trip | ready_detector alone on a slow VOUT ramp (benches/ready.sp) at the corner's supply |
| tb | ready_detector alone, EN rising with VOUT rising from ground as the model's own start at the corner (V0, Rout, Cout and t0 above) |

The core run is one transient. The load steps from 50 to 150 uA at 1.08 V, the supply then steps to 1.32 V and the load back to 50 uA. Each level is the mean over the last two phase periods before the next step, and the bench stops if the two periods differ by more than 2 mV. The bench also prints the detector's timer alone (blanking_timer_us, VOUT stepped to 2 VDD at EN). READY comes 0.09 to 0.20 us later on the rising output than on the stepped one, because the VOUT tap follows the output through its divider, so the model uses tb.

### 12.2 Comparison with the transistors

The whole circuit (every leaf block as its merged extraction, with the wiring between blocks from the top's extraction) runs one transient in the same bench. VDD ramps up over 1 us, EN rises at 1.2 us with VOUT at ground, and a 100 uA kit mirror loads the output. At 2.6 us the supply steps in 100 ns to the far end of the range, which is 1.08 V at typical and fast_hot and 1.32 V at slow_cold, and the run ends at 3.8 us. The transistors' mean output is taken over the last four switching periods (between rising edges of Q) before the step and before the end, and the bench stops if their two halves differ by more than 2 mV, and the model is driven through the same step with the measured load currents in Icarus (model/supply_step_tb.sv). model.vout_error_mv, which the specification's row model_agreement holds to 30 mV, is the larger of the two windows' errors. The READY time error (model less transistors, from EN) is printed and gates nothing. No comparison point is one that a parameter was fitted on: the core was fitted alone at 50 and 150 uA, and the comparison is the whole circuit with its own clock chain and detector at 100 uA.

The parameters and the agreement are given in the following table, from the model bench of `make records` on every drawn block with the top's wiring (`signoff sim signoff/fringepump.toml model --corner CORNER --out build/records/model_CORNER`), the same bench and netlists as the CI run of section 14. The row is met at every corner with a margin of at least 16.8 mV.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 12 | 15 | 10 |
| f (MHz) | 10.078 | 9.332 | 10.436 |
| t0 (ns) | 5.2 | 8.6 | 3.7 |
| Cfly (pF) | 76.05 | 68.44 | 83.66 |
| a, b (V) | 2.0057, 0.0129 | 1.9989, 0.0045 | 2.0001, 0.0052 |
| Rout at 1.08 and 1.32 V (ohm) | 799.4, 671.2 | 1007.5, 790.2 | 685.6, 599.7 |
| Rsw at 1.08 and 1.32 V (ohm) | 147.0, 18.8 | 224.6, 7.3 | 112.9, 26.9 |
| k | 0.365 | 0.436 | 0.334 |
| Rising and falling trip over VDD | 1.8219, 1.8017 | 1.8213, 1.8010 | 1.8231, 1.8029 |
| Blanking timer alone (us) | 0.694 | 0.898 | 0.557 |
| tb (us) | 0.848 | 1.165 | 0.656 |
| Supply of the two windows (V) | 1.20, 1.08 | 1.08, 1.32 | 1.32, 1.08 |
| Load in the two windows (uA) | 105.6, 104.5 | 104.5, 106.8 | 106.5, 104.7 |
| VOUT at the corner's supply, transistors and model (V) | 2.3114, 2.3163 | 2.0384, 2.0489 | 2.5660, 2.5711 |
| VOUT at the far supply, transistors and model (V) | 2.0564, 2.0697 | 2.5488, 2.5497 | 2.0727, 2.0832 |
| Error at the corner's and the far supply (mV) | +4.86, +13.22 | +10.51, +0.82 | +5.15, +10.58 |
| READY after EN, transistors and model (us) | 0.978, 0.848 | 1.345, 1.165 | 0.772, 0.656 |
| READY time error (us) | -0.130 | -0.180 | -0.117 |
| Lowest VOUT/VDD from the step on | 1.890 | 1.649 | 1.907 |
| READY high below 1.75 VDD after the step (ns) | 0 | 105 | 0 |
| vout_error_mv | 13.22 | 10.51 | 10.58 |

The model's output differs from the transistors' by at most 13.2 mV at either supply, against 3.1 mV when the divider, phase generator and trim_select were schematics with estimated wiring, and it lies above the transistors' in all six windows. Its READY comes 0.12 to 0.18 us early. Neither cause was traced. The detector's bias comes from the oscillator in the whole circuit and from a bench mirror in its own runs, and the transistors' output rises in steps of one half period where the model's is a single pole. At slow_cold the supply steps up, and READY stays high for 105 ns after the step while VOUT is below 1.75 VDD (section 3).

The model takes both trips from the ready deck's run, never from constants. The planted fault ready_divider_unit_width (unit RO6 of the detector's VOUT divider drawn at twice its width) moves the rising trip from 1.821 to 1.705 VDD at typical. READY then rises before the deck's slow window (1.78 to 1.89 VDD), so the deck prints no rising trip and ready_threshold fails. The model bench's figure rise_ratio, the model's own rising trip, goes with it: the bench stops with "the ready run left no trip_ratio" and prints no vout_error_mv. CI reruns only ready_threshold under this fault, and the model bench was not run under it (the trip was checked on the ready deck alone with the patched schematic).

### 12.3 Model of the macro

model/fringepump_model_top.sv holds the pump model, an oscillator model and the trim sequencer's RTL (rtl/trim_sequencer.sv) behind the macro's pins. Its ports are listed in the following table.

| Port | Type | Description |
|---|---|---|
| VDD | real input | supply in volts |
| EN | input | high runs the pump |
| IBIAS | input | high with the reference current on |
| FUSE[4:0] | input | fuse code |
| TEST, TRIM_START, REF_CLK | input | as on the macro |
| IOUT | real input | load current drawn from VOUT in amperes, which stands for the load |
| VOUT | real output | output in volts |
| READY, TRIM_CODE[4:0], TRIM_DONE | output | as on the macro |

The oscillator model runs at twice the switching frequency of the transistor sweep at typical (tests/cases/oscillator_codes_typical.txt, made by `make oscillator-codes` and read at the start of a simulation through +oscillator_codes) only while EN is high and IBIAS is on. TEST selects the sequencer's code, otherwise FUSE[4:0], as trim_select does. While TEST is low the sequencer is held in reset and TRIM_CODE and TRIM_DONE are low. The pump uses the fit at typical.

The testbench model/trim_procedure_tb.sv runs the procedure of section 11 on this model in Icarus and checks itself (bench trim_procedure of signoff/review_cases.toml, `make trim-procedure`). The search returns TRIM_CODE 12, which is the code of the ngspice trim search at typical on the drawn oscillator (tests/cases/trim_search_typical.txt), with TRIM_DONE 113 us after TRIM_START. With the code on FUSE[4:0] the switching frequency is 9.99 MHz, the sweep's figure at code 12, and a second search returns the same code. With IBIAS off, and again with EN low, no TRIM_DONE comes within 200 us of TRIM_START. All 17 checks pass.

The records that are too long for CI (the output from 0 to 300 uA and 20 sleep and wake cycles at each corner) use the model with the parameters of the runs above through `make model-records` and are kept in doc/model_records.md. The curves of section 7 that use the model bench were made again from the same runs by `make plots`, and the efficiency curve is now efficiency at 100 uA against supply (datasheet_efficiency_supply.png), because the bench no longer steps the load in the whole circuit.

## 13. Simulation notes

The macro's netlists are simulated in ngspice with the kit's corner libraries and the options in the following table. A deck of the whole macro needs all three. Every whole-circuit figure of this datasheet was made with all three, and the figures of single blocks with the first two. signoff/power_up.toml runs the macro with exactly these options from an operating point at zero supply (rows zero_start_op and zero_start_ready at slow_cold).

| Option | Value | Reason |
|---|---|---|
| reltol | 1e-4 | The trips and output levels are read to about 0.1 mV, below the error that the default of 1e-3 allows on a 2.3 V node. |
| method | gear | The flying plates switch in about a nanosecond, and the default trapezoidal rule rings from point to point on such edges. |
| rshunt | 1e12 | With EN low or the supply at 0 V, VOUT and the detector's divider above its cut-off switch have no DC path, because VOUT keeps its charge in power-down. Their operating point at slow_cold is ill-conditioned without a shunt, and a deck of the macro from zero supply then stays in gmin stepping for tens of minutes (doc/notes/zero-start-operating-point.md). The shunt draws 2.3 pA from VOUT at 2.3 V. |

A transient of the whole circuit must also limit its step to 0.2 ns while the pump runs, because longer steps stopped with "timestep too small" at random points. A deck from zero supply with EN low runs through with steps of up to 1 ns.

## 14. Runs and what was not run

Every figure of sections 6 and 9 comes from one run of .ci/run on a fresh clone of commit eac39ef (`signoff run` on every configuration in signoff/, with an empty HOME, exit 0 after 35 minutes on 8 cores: pump_core, ready_detector, oscillator, divider, phase_generator, trim_select, fringepump_analog, power_up and review_cases SIGNOFF PASS, fringepump SIGNOFF OPEN with only the items of signoff/pending open). The flow's figures in section 10 come from the same run. The VTEST figures come from `make vtest` on trim_select's extraction with its MOS decoupling. The parameter table of section 12.2, the curves of section 7 and doc/model_records.md come from `make records`, `make model-records` and `make plots`, and the current split of section 6, the pin loads of section 3 and the slews of section 3 from `make current-split`, `make pin-loads` and `make ready-slew`, all run outside CI on the circuits and benches of the CI run. The later commits of this revision change only documents, signoff/pending, the records that these targets wrote and the table generator doc/results.py with its test, apart from commit d7a784d, which moves the sequencer's clock-input load into an include of its own and leaves every deck's netlist as it was. A second clean-clone CI run at d7a784d exited 0 after 34.5 minutes with the same verdicts.

The IBIAS range of section 5 (`make ibias-range`) was run on the circuits of commit 914dff8, with the divider, phase generator and trim_select as schematics and estimated wiring between blocks, and was not run again. The EN buffer's levels (`make en-threshold`) come from the ready detector alone, whose netlist has not changed since that commit. The failing cases of sections 3, 5 and 9 (EN at 0.3 and 0.7 VDD, EN high while VDD ramps, and a code trimmed at 5 uA and run at 4 uA) come from single runs on the flat extraction of fringepump_analog, with the routed sequencer for the power-down current, and no bench or make target of the project repeats them. The frequency row was not run with mismatch at the ends of the IBIAS range, the no-load bench was not run there, and the pump bench did not run at fast_hot there.

The following were not run, and no figure in this datasheet rests on them.

- The trim procedure of section 11 was not simulated end to end with the transistor oscillator and the routed sequencer together. It runs end to end in Icarus on the model of the macro (section 12.3), whose oscillator model follows the transistor sweep of section 7, and picks the same code as the ngspice trim search at typical.
- The routed sequencer was simulated in SPICE unpowered in the power-down bench, and powered only over the five oscillator edges of the VTEST testbench, at typical and slow_cold. fast_hot was not run there, and the testbench holds trim_select and the sequencer alone, with the oscillator replaced by a clock source. Its timing comes from OpenSTA on the flow's parasitics, one extraction corner for both timing corners, and no gate-level simulation with delays was run.
- The whole-circuit benches simulate each leaf's extraction with the wiring between blocks taken from the analog top's extraction, and the top's flat extraction was simulated only in the row top_output, at slow_cold and 1.08 V. The macro's own top level, with the routed sequencer placed, is not drawn, so no DRC, LVS or extraction of the whole macro was run, and the wiring between fringepump_analog and the sequencer is not in any deck.
- No noise analysis and no latch-up or substrate-injection simulation was run. In the first cycles after EN the switch wells of the extracted core forward-bias for a few nanoseconds (signoff/pending, core_well_forward_bias).
- Mismatch samples were run only where the specification asks for them (ready trips and trimmed frequency).
- The model bench and the whole-circuit benches ran at the three sign-off corners only. The block benches also ran at the crossings of the ranges, outside CI, in doc/crossings.md.
