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

The pins of the macro are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| EN | input | high runs the pump, low is power-down |
| IBIAS | input | 5 uA reference current into the macro, off in power-down |
| FUSE[4:0] | input | oscillator code from the fuses outside the macro |
| TEST | input | test mode: powers the trim sequencer and selects its code |
| TRIM_START | input | low resets the sequencer, the rising edge starts the search |
| REF_CLK | input | 1 MHz reference clock from the tester |
| VOUT | output | boosted output, 90 pF on-chip reservoir |
| READY | output | high when VOUT is above 1.75 VDD |
| TRIM_CODE[4:0] | output | code found by the search, held while TRIM_START stays high |
| TRIM_DONE | output | the search has finished with a valid code |

TRIM_CODE and TRIM_DONE are valid only in test mode. Outside it the sequencer is unpowered, and these outputs must not be used.

## 4. Operating conditions

The macro is specified over the following conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Reference current IBIAS | | 5 | | uA |
| Load current from VOUT | 0 | | 100 | uA |
| External load capacitance on VOUT (switch gate) | | 10 | | pF |
| REF_CLK frequency, test mode | | 1 | | MHz |

## 5. Electrical characteristics

The following table gives every row of the specification with its limit and its figures at the three corners of the sign-off: typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, capacitors low and resistors high) and fast_hot (ff, 1.32 V, 85 C, capacitors high and resistors low). The typical column is the typical corner, and the worst column the worst figure of all corners, samples and supplies that the row covers. Every figure comes from the CI run named in section 12. "Extracted core" means the whole circuit with pump_core as its extracted layout and every other block as its schematic.

| Row | Condition | Limit | Typical | Worst (corner) | Source | Bench |
|---|---|---|---|---|---|---|
| function_typical | VOUT, 100 uA, typical corner | at least 1.95 V | 2.305 V | 2.305 V | extracted core | pump |
| function | VOUT, 100 uA, every corner | at least 1.95 V | 2.305 V | 2.029 V (slow_cold) | extracted core | pump |
| output_min | VOUT at 1.08 V, 100 uA | at least 1.95 V | 2.053 V | 2.029 V (slow_cold) | extracted core | pump |
| ripple | VOUT peak to peak, 100 uA | at most 80 mV | 19.6 mV | 22.8 mV (slow_cold) | extracted core | pump |
| ready_time | EN to READY, VOUT from ground, 100 uA | at most 2 us | 0.707 us | 0.915 us (slow_cold) | extracted core | pump |
| ready_accuracy | VOUT at READY against its settled value | at most 10% | 0.15% | 0.65% (fast_hot) | extracted core | pump |
| ready_threshold | rising trip over VDD, 10 samples, 1.08 and 1.32 V | at least 1.75 | 1.807 lowest | 1.806 (slow_cold) | schematic | ready |
| frequency | switching frequency after trim, 10 samples, 1.08 and 1.32 V, -40 and 85 C | 8.5 to 11.5 MHz | 9.473 to 10.303 MHz | 9.429 MHz (fast_hot) | schematic | trim |
| efficiency | 100 uA, all blocks counted, 1.2 V, 27 C | at least 70% | 76.2% | typical only | extracted core | pump |
| noload_current | no DC load, 1.2 V, 27 C | at most 120 uA | 55.9 uA | typical only | extracted core | noload |
| powerdown_current | EN low, 1.32 V, 85 C, routed sequencer behind its header | at most 500 nA | | 229.3 nA (fast_hot) | extracted core | powerdown |
| model_agreement | model against transistors, mean VOUT on the 100 uA step | at most 30 mV | 0.84 mV | 4.32 mV (slow_cold) | model against extracted core | model |
| sequencer_bench | failed checks of the self-checking testbench | at most 0 | 0 of 52 | 0 | RTL in Icarus | sequencer |
| sequencer_reset | outputs unknown after reset | at most 0 | 0 | 0 | RTL in Icarus | sequencer |
| flow_routing | violations after detailed routing | at most 0 | 0 | 0 | routed sequencer | flow |
| flow_slack_slow | worst setup or hold slack, slow Liberty, 5% derate | at least 0 ns | 0.297 ns | 0.297 ns (hold) | routed sequencer | flow |
| flow_slack_fast | worst setup or hold slack, fast Liberty, 5% derate | at least 0 ns | 0.095 ns | 0.095 ns (hold) | routed sequencer | flow |

The drawn core alone meets its own row, core_output (lowest VOUT of the core at 1.08 V and 100 uA, at least 1.95 V), with 2.059 V at typical, 2.035 V at slow_cold and 2.073 V at fast_hot on its extracted netlist (bench core of signoff/pump_core.toml).

The stretch rows of the specification are printed by sign-off and gate nothing.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| efficiency_stretch | at least 78% | 76.2% | typical only | missed |
| ready_time_stretch | at most 1 us | 0.707 us | 0.915 us (slow_cold) | met |
| frequency_untrimmed | reported, code 16 | 9.148 to 10.637 MHz | 9.092 to 10.856 MHz over all corners | no limit |

## 6. Typical curves

The curves below come from the model bench (`make records`, one run at each corner on the commit of section 12, which gives the same figures as the CI run) and from the model driven with the parameters of those runs. Output against load is the model's settled output from 0 to 300 uA, with the transistors' mean output on the three steps of the model bench as dots.

![Output against load](datasheet_output_load.png)

The start-up from enable is the transistors' output at 50 uA with READY at each corner, and the model at typical.

![Start-up](datasheet_start_up.png)

Frequency against code is the switching frequency of the transistor oscillator, divider and phase generator at 27 C and 1.2 V, at the process and passives of each corner, where the trim search runs (`make oscillator-codes`).

![Frequency against code](datasheet_frequency_code.png)

Efficiency against load counts every block and the reference current, on the three steps of the model bench.

![Efficiency against load](datasheet_efficiency_load.png)

## 7. Layout

pump_core is drawn and measures 559.6 x 379.3 um. The two halves are mirror images about the centre line, each flying capacitor is a 3 x 3 array of 75 x 75 um cap_cmim units, and the drivers, switches with their tie devices and boosters sit in one row below the arrays. The core is clean in the kit's DRC deck and matches its schematic in LVS. doc/pump_core_layout.md describes the floorplan, wells and straps.

![pump_core layout](pump_core_layout.png)

The oscillator, divider, phase generator, ready detector, trim_select and the 90 pF reservoir are not drawn. The trim sequencer is placed and routed by the stock OpenROAD flow on sg13g2_stdcell (section 9).

## 8. Power-down

With EN low the oscillator stops, the divider is reset, every phase is held inactive, the drivers' header opens, both detector dividers and all bias are cut, READY is forced low and the IBIAS input floats. VOUT keeps its charge, apart from the load and leakage. The trim sequencer is powered through an HV PMOS header only while TEST is high, and isolation gates on VDD hold its outputs at the code multiplexer. The power-down current at fast_hot, with the routed sequencer behind its header, is given in section 5.

## 9. Trim sequencer

The sequencer sets the five code bits from the top. Each trial waits two reference cycles for the oscillator to settle and counts oscillator cycles over 16 reference cycles. A bit is kept while the count stays at or below 320 (20 MHz against 1 MHz). The code above the chosen one is always the last rejected trial, so its count is kept, and the nearer of the two counts to 320 gives the result. The residual error is therefore half a trim step. A count below 160 ends the search in a failed state, with TRIM_DONE low and TRIM_CODE at 0, and the oscillator returns to FUSE[4:0]. The counter runs on the oscillator clock and is started, stopped and read through two-flop synchronisers with a handshake. A search takes about 114 reference cycles, 114 us at 1 MHz, and one more trial of about 23 cycles when it ends at code 0.

The sequencer's figures are given in the following table.

| Figure | Value |
|---|---|
| Cells after the flow | 581 standard cells, 77 flip-flops, 26 clock buffers, 697 decap cells |
| Die | 172.1 x 172.1 um, 49% utilisation |
| Setup slack, slow and fast Liberty | 21.9 ns, 23.6 ns |
| Hold slack, slow and fast Liberty | 0.297 ns, 0.095 ns |
| Code found on the corner sweeps of section 6 | 15 (typical), 16 (slow_cold), 14 (fast_hot) |
| Code found on the trim bench's typical search | 15, as the ngspice search |
| VTEST in power-down at fast_hot | 0.05 mV |

The clocks are constrained at 25 ns (osc_clk) and 1000 ns (ref_clk), asynchronous to each other, with each crossing bounded by one oscillator period and TRIM_START's path false, because it reaches only the reset synchronisers.

The sequencer runs from VTEST, which an HV PMOS header of 120/0.45 um in trim_select feeds from VDD while TEST is high. VTEST is decoupled by the 697 decap cells that the flow places in the sequencer and by four cap_cmim units of 74 x 74 um in trim_select, about 52 pF in all at slow_cold. Its timing is signed off at the 1.08 V Liberty, so VTEST must stay within 5% of VDD. The worst edge is the counter's carry from 1023 to 1024, on which every count bit toggles, with a reference clock edge on the same oscillator edge. The VTEST testbench runs the routed netlist with its wire loads from the flow's SPEF behind the header, from count 1019 through that carry, with both clocks fed through 1 kohm with 1 ns edges. Its results are given in the following table (`make vtest`, record in records/vtest.txt).

| Figure | typical | slow_cold |
|---|---|---|
| Lowest VTEST | 1.161 V (96.8% of 1.2 V) | 1.044 V (96.7% of 1.08 V) |
| Charge from the header over the carry edge's cycle | 2.93 pC | 2.48 pC |
| Charge from the header over the cycle before it | 1.07 pC | 0.90 pC |

## 10. Trim procedure

The code is found on the tester at 27 C and 1.2 V and then programmed into the fuses. The steps are as follows.

1. Apply VDD at 1.2 V and the 5 uA IBIAS, raise EN and wait for READY. The oscillator runs only with EN high and IBIAS on.
2. Raise TEST. The sequencer is powered, and its code replaces FUSE[4:0] at the oscillator.
3. Apply the 1 MHz REF_CLK.
4. Raise TRIM_START. Its rising edge starts the search.
5. Wait for TRIM_DONE. If it is still low 200 us after TRIM_START rose, the search has failed (a stopped oscillator, no IBIAS or no REF_CLK), and no code may be programmed.
6. Read TRIM_CODE[4:0] while TRIM_START is still high. Lowering TRIM_START resets the sequencer and clears TRIM_CODE.
7. Lower TRIM_START, then TEST.
8. Program the code into the fuses.
9. With TEST low and FUSE[4:0] holding the code, check the switching frequency against 10 MHz within 15%. The macro has no clock pin, so the frequency is read from the ripple of VOUT or of the supply current, both at twice the switching frequency. Steps 2 to 7 can also be repeated, and the search must return the programmed code.

## 11. Real-number model

model/fringepump_model.sv is a real-number SystemVerilog model of the pump. After a start delay t0 the mean output relaxes towards V0 - Iload Rout with the time constant Rout Cout (Cout = 100 pF). A sawtooth at twice the switching frequency, of the measured peak-to-peak amplitude scaled to the load, is added. READY follows the detector's rising and falling trips over VDD, held low until the ready delay after EN has passed. In power-down the load discharges Cout.

The model bench (benches/model.py) trims once in a block run of the oscillator, divider and phase generator, reads both trips from the ready bench's deck, and runs the whole circuit once per corner under a load staircase of 50, 150 and 100 uA. V0 and Rout come from the first two steps, t0 from the time at which the output first reaches 90% of its first step, the ready delay from the start and the ripple from the 150 uA step. The model then runs the same staircase in Icarus, and its mean output over the last 0.3 us of the 100 uA step is compared with the transistors'. The parameters and the agreement of the CI run are given in the following table.

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 15 | 16 | 14 |
| V0 (V) | 2.3931 | 2.1524 | 2.6335 |
| Rout (ohm) | 712.7 | 985.3 | 604.1 |
| t0 (us) | 0.0739 | 0.0693 | 0.0915 |
| Ready delay after EN (us) | 0.655 | 0.815 | 0.542 |
| Ripple at about 155 uA (mV) | 30.94 | 34.45 | 28.97 |
| Switching frequency (MHz) | 9.919 | 9.758 | 10.067 |
| Rising and falling trip over VDD | 1.8212, 1.8024 | 1.8206, 1.8017 | 1.8223, 1.8036 |
| Load on the third step (uA) | 105.59 | 104.56 | 106.48 |
| Mean VOUT on the third step, transistors (V) | 2.3169 | 2.0444 | 2.5685 |
| Mean VOUT on the third step, model (V) | 2.3178 | 2.0487 | 2.5692 |
| Agreement (mV) | 0.84 | 4.32 | 0.64 |

The load mirror gives 54, 155 and 105 uA on the three steps, and the model is driven with the measured currents.

The records that are too long for CI (the output from 0 to 300 uA and 20 sleep and wake cycles at each corner) use the model through `make model-records` and are kept in doc/model_records.md. The model has no blanking timer of its own beyond the ready delay, so after a short sleep with VOUT still above the trip it asserts READY as soon as that delay has passed.

## 12. Runs and what was not run

Every figure of sections 5, 9 and 11 comes from one run of .ci/run on a fresh clone of commit 8f394f8 (`signoff run` on signoff/fringepump.toml, signoff/pump_core.toml and signoff/review_cases.toml, each SIGNOFF PASS). The cell count, die size and setup slacks come from the same run's flow reports. The curves of section 6 come from `make records`, `make model-records` and `make oscillator-codes` on the same sources, and the model bench gave the same figures there as in CI. The later commits of this revision redraw the xschem schematics with wires and leave every netlist unchanged byte for byte, and the final CI run of the revision gave the same figures.

The following were not run, and no figure in this datasheet rests on them.

- The trim procedure of section 10 was not simulated end to end with the transistor oscillator and the routed sequencer together. The sequencer testbench drives the RTL with a model oscillator whose frequency against code is the transistor sweep of section 6, and one of its cases checks that it picks the same code as the ngspice trim search.
- The routed sequencer was simulated in SPICE unpowered in the power-down bench, and powered only over the five oscillator edges of the VTEST testbench, at typical and slow_cold. fast_hot was not run there, and the testbench holds trim_select and the sequencer alone, with the oscillator replaced by a clock source. Its timing comes from OpenSTA on the flow's parasitics, one extraction corner for both timing corners, and no gate-level simulation with delays was run.
- Only pump_core is drawn. The other blocks and the reservoir are schematics with estimated wire loads, and the macro has no layout of its own, so no DRC, LVS or extraction of the whole macro was run.
- No noise analysis and no latch-up or substrate-injection simulation was run. In the first cycles after EN the switch wells of the extracted core forward-bias for a few nanoseconds (signoff/pending, core_well_forward_bias).
- Mismatch samples were run only where the specification asks for them (ready trips and trimmed frequency).
- The model bench and the whole-circuit benches ran at the three sign-off corners only. The block benches also ran at the crossings of the ranges, outside CI, in doc/crossings.md.
