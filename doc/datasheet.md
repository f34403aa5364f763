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

Inside the ready detector EN passes through two inverters on VDD before it reaches the divider switches, the bias switch and the blanking timer, so a high EN below VDD still closes the switches fully. The input levels of EN at that buffer are given in the following table.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VIH, EN high | 0.7 VDD | VDD | V |
| VIL, EN low | 0 | 0.3 VDD | V |

The buffer switches at 0.471 to 0.491 VDD over the three corners at 1.08 and 1.32 V, and its output is at its rail with EN at 0.7 VDD and at 0.3 VDD (`make en-threshold`, schematic). The oscillator, divider and pump_core also take EN, and their own switching points were not measured for this table. With EN held at 1.08 V on a 1.32 V supply and VOUT at 1.93 VDD, READY stays high, and the rising trip lies within 0.00001 VDD of the trip with EN at VDD (ready_en_level bench of signoff/review_cases.toml, every corner, schematic).

When VDD rises from 1.08 to 1.32 V in 100 ns with VOUT held at 2.07 V, below the trip at the new supply, READY falls 0.16 us (fast_hot) to 0.23 us (slow_cold) after the step begins (ready_step bench of signoff/review_cases.toml, schematic). The supply slew up to which READY keeps its meaning with the pump running was not measured.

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
| efficiency | 100 uA, all blocks counted, 1.2 V, 27 C | at least 70% | 76.4% | typical only | extracted core | pump |
| noload_current | no DC load, 1.2 V, 27 C | at most 120 uA | 54.9 uA | typical only | extracted core | noload |
| powerdown_current | EN low, 1.32 V, 85 C, routed sequencer behind its header | at most 500 nA | | 236.1 nA (fast_hot) | extracted core | powerdown |
| model_agreement | model against transistors, mean VOUT at 100 uA at the corner's supply and after a step to the far end of the range, larger error | at most 30 mV | 3.07 mV | 3.07 mV (typical, fast_hot) | model against extracted core | model |
| sequencer_bench | failed checks of the self-checking testbench | at most 0 | 0 of 52 | 0 | RTL in Icarus | sequencer |
| sequencer_reset | outputs unknown after reset | at most 0 | 0 | 0 | RTL in Icarus | sequencer |
| flow_routing | violations after detailed routing | at most 0 | 0 | 0 | routed sequencer | flow |
| flow_slack_slow | worst setup or hold slack, slow Liberty, 5% derate | at least 0 ns | 0.297 ns | 0.297 ns (hold) | routed sequencer | flow |
| flow_slack_fast | worst setup or hold slack, fast Liberty, 5% derate | at least 0 ns | 0.095 ns | 0.095 ns (hold) | routed sequencer | flow |

The drawn core alone meets its own row, core_output (lowest VOUT of the core at 1.08 V and 100 uA, at least 1.95 V), with 2.059 V at typical, 2.035 V at slow_cold and 2.073 V at fast_hot on its extracted netlist (bench core of signoff/pump_core.toml).

The stretch rows of the specification are printed by sign-off and gate nothing.

| Row | Limit | Typical | Worst (corner) | Status |
|---|---|---|---|---|
| efficiency_stretch | at least 78% | 76.4% | typical only | missed |
| ready_time_stretch | at most 1 us | 0.707 us | 0.915 us (slow_cold) | met |
| frequency_untrimmed | reported, code 16 | 9.148 to 10.637 MHz | 9.092 to 10.856 MHz over all corners | no limit |

## 6. Typical curves

The curves below come from the model bench (`make records`, one run at each corner on the commit of section 12, which gives the same figures as the CI run) and from the model driven with the parameters of those runs. Output against load is the model's settled output at the corner's supply from 0 to 300 uA, with the transistors' mean output at 100 uA as dots.

![Output against load](datasheet_output_load.png)

The start-up from enable is the transistors' output at 100 uA with READY at each corner, and the model at typical.

![Start-up](datasheet_start_up.png)

Frequency against code is the switching frequency of the transistor oscillator, divider and phase generator at 27 C and 1.2 V, at the process and passives of each corner, where the trim search runs (`make oscillator-codes`).

![Frequency against code](datasheet_frequency_code.png)

Efficiency at 100 uA against supply counts every block and the reference current, from the whole-circuit run of the model bench.

![Efficiency against supply](datasheet_efficiency_supply.png)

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

model/fringepump_model.sv is a real-number SystemVerilog model of the pump and the ready detector. Its output and output resistance follow the supply and the switching frequency.

```
V0     = a VDD - b                            open-circuit output
Rout   = 1 / (2 f Cfly) + Rsw(VDD)            output resistance
VOUT  -> V0 - Iload Rout, time constant Rout Cout (Cout = 100 pF), from t0 after EN
ripple = k Iload / (2 f Cout) peak to peak    sawtooth at 2 f around the mean
READY  = VOUT above the rising trip x VDD, below the falling trip x VDD, low for tb after EN
```

Rsw is taken linear in VDD between its values at 1.08 and 1.32 V. The switching frequency f is an input of the model, so Rout follows the trim code in the model of the macro, and the pump stops when f is 0. With EN low the load discharges Cout and READY is low.

### 11.1 Parameters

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

### 11.2 Comparison with the transistors

The whole circuit (extracted pump_core, every other block as its schematic) runs one transient in the same bench. VDD ramps up over 1 us, EN rises at 1.2 us with VOUT at ground, and a 100 uA kit mirror loads the output. At 2.6 us the supply steps in 100 ns to the far end of the range, which is 1.08 V at typical and fast_hot and 1.32 V at slow_cold, and the run ends at 3.8 us. The transistors' mean output is taken over the last four switching periods (between rising edges of Q) before the step and before the end, and the bench stops if their two halves differ by more than 2 mV, and the model is driven through the same step with the measured load currents in Icarus (model/supply_step_tb.sv). model.vout_error_mv, which the specification's row model_agreement holds to 30 mV, is the larger of the two windows' errors. The READY time error (model less transistors, from EN) is printed and gates nothing. No comparison point is one that a parameter was fitted on: the core was fitted alone at 50 and 150 uA, and the comparison is the whole circuit with its own clock chain and detector at 100 uA.

The parameters and the agreement are given in the following table, from the model bench in the CI run of section 12, with pump_core as its merged extracted netlist. `make records` runs the same bench (`signoff sim signoff/fringepump.toml model --corner CORNER --out build/records/model_CORNER`). The row is met at every corner with a margin of about 27 mV.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 15 | 16 | 14 |
| f (MHz) | 9.921 | 9.761 | 10.060 |
| t0 (ns) | 1.9 | 2.7 | 1.5 |
| Cfly (pF) | 76.05 | 68.44 | 83.66 |
| a, b (V) | 2.0052, 0.0122 | 1.9977, 0.0032 | 2.0018, 0.0072 |
| Rout at 1.08 and 1.32 V (ohm) | 805.4, 678.5 | 993.0, 763.3 | 693.8, 615.6 |
| Rsw at 1.08 and 1.32 V (ohm) | 142.7, 15.7 | 244.5, 14.8 | 99.7, 21.5 |
| k | 0.368 | 0.427 | 0.341 |
| Rising and falling trip over VDD | 1.8212, 1.8024 | 1.8206, 1.8017 | 1.8223, 1.8036 |
| Blanking timer alone (us) | 0.494 | 0.649 | 0.383 |
| tb (us) | 0.620 | 0.847 | 0.474 |
| Supply of the two windows (V) | 1.20, 1.08 | 1.08, 1.32 | 1.32, 1.08 |
| Load in the two windows (uA) | 105.6, 104.6 | 104.6, 106.8 | 106.5, 104.7 |
| VOUT at the corner's supply, transistors and model (V) | 2.3172, 2.3157 | 2.0508, 2.0503 | 2.5688, 2.5695 |
| VOUT at the far supply, transistors and model (V) | 2.0660, 2.0690 | 2.5547, 2.5524 | 2.0789, 2.0820 |
| Error at the corner's and the far supply (mV) | -1.56, +3.07 | -0.46, -2.38 | +0.73, +3.07 |
| READY after EN, transistors and model (us) | 0.707, 0.621 | 0.915, 0.847 | 0.571, 0.475 |
| READY time error (us) | -0.086 | -0.068 | -0.096 |
| vout_error_mv | 3.07 | 2.38 | 3.07 |

The model's output differs from the transistors' by at most 3.1 mV at either supply. Its READY comes 0.07 to 0.10 us early. The cause was not traced. The detector's bias comes from the oscillator in the whole circuit and from a bench mirror in its own runs, and the transistors' output rises in steps of one half period where the model's is a single pole.

The model takes both trips from the ready deck's run, never from constants. The planted fault ready_divider_unit_width (unit RO6 of the detector's VOUT divider drawn at twice its width) moves the rising trip from 1.821 to 1.705 VDD at typical. READY then rises before the deck's slow window (1.78 to 1.89 VDD), so the deck prints no rising trip and ready_threshold fails. The model bench's figure rise_ratio, the model's own rising trip, goes with it: the bench stops with "the ready run left no trip_ratio" and prints no vout_error_mv. CI reruns only ready_threshold under this fault, and the model bench was not run under it (the trip was checked on the ready deck alone with the patched schematic).

### 11.3 Model of the macro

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

The testbench model/trim_procedure_tb.sv runs the procedure of section 10 on this model in Icarus and checks itself (bench trim_procedure of signoff/review_cases.toml, `make trim-procedure`). The search returns TRIM_CODE 15, which is the code of the ngspice trim search at typical (tests/cases/trim_search_typical.txt), with TRIM_DONE 113 us after TRIM_START. With the code on FUSE[4:0] the switching frequency is 9.92 MHz, and a second search returns the same code. With IBIAS off, and again with EN low, no TRIM_DONE comes within 200 us of TRIM_START. All 17 checks pass.

The records that are too long for CI (the output from 0 to 300 uA and 20 sleep and wake cycles at each corner) use the model with the parameters of the runs above through `make model-records` and are kept in doc/model_records.md. The curves of section 6 that use the model bench were made again from the same runs by `make plots`, and the efficiency curve is now efficiency at 100 uA against supply (datasheet_efficiency_supply.png), because the bench no longer steps the load in the whole circuit.

## 12. Runs and what was not run

Every figure of sections 5 and 8 comes from one run of .ci/run on a fresh clone of commit 37c3aa3 (`signoff run` on signoff/fringepump.toml, signoff/pump_core.toml and signoff/review_cases.toml, each SIGNOFF PASS). The flow's figures in section 9 come from the same run, and the VTEST figures from `make vtest`. The model's figures in section 11 come from the same CI run. The curves of section 6 and doc/model_records.md come from `make records`, `make model-records` and `make plots` on the sources before the whole-circuit decks took rshunt, whose model bench gave the same figures as the CI run but for 0.04 mV at slow_cold. The later commits of this revision change only documents.

The following were not run, and no figure in this datasheet rests on them.

- The trim procedure of section 10 was not simulated end to end with the transistor oscillator and the routed sequencer together. It runs end to end in Icarus on the model of the macro (section 11.3), whose oscillator model follows the transistor sweep of section 6, and picks the same code as the ngspice trim search at typical.
- The routed sequencer was simulated in SPICE unpowered in the power-down bench, and powered only over the five oscillator edges of the VTEST testbench, at typical and slow_cold. fast_hot was not run there, and the testbench holds trim_select and the sequencer alone, with the oscillator replaced by a clock source. Its timing comes from OpenSTA on the flow's parasitics, one extraction corner for both timing corners, and no gate-level simulation with delays was run.
- Only pump_core is drawn. The other blocks and the reservoir are schematics with estimated wire loads, and the macro has no layout of its own, so no DRC, LVS or extraction of the whole macro was run.
- No noise analysis and no latch-up or substrate-injection simulation was run. In the first cycles after EN the switch wells of the extracted core forward-bias for a few nanoseconds (signoff/pending, core_well_forward_bias).
- Mismatch samples were run only where the specification asks for them (ready trips and trimmed frequency).
- The model bench and the whole-circuit benches ran at the three sign-off corners only. The block benches also ran at the crossings of the ranges, outside CI, in doc/crossings.md.
