=====================================
fringepump design review of the plan
=====================================

1. Findings
===========

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below was shown with a
failing case. The table gives the case, its severity, the fix that the design
carries and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At typical with VOUT at 2.33 V, both transfer PMOS gated by the
       opposite plate conduct from VOUT during a 2 ns gap, 2 to 6 pC per
       gap, so efficiency, no-load current and ripple all miss.
     - high
     - No switch is gated by a flying plate. Two gate boosters drive the
       switches, and the windows S1 and S2 lie inside P1 and P2.
     - core bench row gap_charge at every corner (review_cases
       configuration), rows ripple, efficiency and noload_current
   * - R2
     - At slow_cold the charge switches, gated by the opposite plate,
       recharge a plate only to VOUT less a threshold, so READY comes late.
     - medium to high
     - The NMOS booster drives the charge switches fully from the first
       window. Its nodes rest at VDD in power-down. In the core bench a
       booster without precharge recovered in about eight cycles rather
       than stalling, with READY's level reached in 0.63 us instead of
       0.29 us at slow_cold.
     - row ready_time at every corner, and `make crossings` at slow_cold
       with both HV thresholds 50 mV up (doc/crossings.md): READY 1.036 us
       after EN and VOUT 2.021 V on the whole circuit with the extracted
       core, the booster node at 1.081 V at the EN edge.
   * - R3
     - The trim result had no pin, so the fuses could not be programmed.
     - high
     - TRIM_CODE[4:0] holds the result, and TRIM_START resets and starts
       the search.
     - sequencer bench, not built yet (listed in signoff/pending)
   * - R4
     - The sequencer's standard cells and a grounded IBIAS pin would draw
       0.45 to 1.3 uA in power-down at fast_hot.
     - high
     - The sequencer sits behind an HV PMOS header in trim_select, and the
       IBIAS input is opened in power-down.
     - row powerdown_current with each block's share printed. The routed
       sequencer netlist is not in the bench yet (listed in signoff/pending).
   * - R5
     - An ideal load sink has no DC path with EN low, and a power-down
       figure taken soon after the pump stops includes charge flowing back.
     - medium
     - The load is a kit NMOS mirror. The power-down bench starts from a
       cold supply and prints its figure only when two windows 20 us apart
       agree within 5%.
     - pump bench ``vout_en_v``, powerdown bench ``window_early_na`` and
       ``window_late_na``
   * - R6
     - The search kept the largest code at or below 20 MHz, a one-sided
       residual of a whole step.
     - medium
     - A last count at the chosen code plus one keeps the nearer code.
     - trim bench ``trim_error_pct`` for every sample, and `make crossings`
       at typical with rppd and cap_cmim both high and both low
       (doc/crossings.md): 10.08 and 10.04 MHz after trim
   * - R7
     - The benches as first planned needed 200 to 850 CPU minutes.
     - medium
     - Short transients and CPU targets for each bench.
     - CI prints each bench's wall time, and README.md records the CPU
       time per run.

2. Second reading
=================

A second reading of the plan gave four more cases, listed below with what the
design does about each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After VDD is first applied nothing charges the booster nodes, and a
       booster that starts from 0 V stalls at slow_cold. A bench that starts
       with VDD already applied hides it.
     - high
     - Each booster node has a precharge device that conducts only while EN
       is low. Every whole-circuit bench ramps VDD from 0 with all
       capacitors discharged and raises EN 1 us after the ramp.
     - pump bench at every corner, core bench rows cold_start_booster and
       cold_start_output (review_cases configuration)
   * - S2
     - The output and ripple rows are bound on the extracted core, but the
       pump bench would measure the schematic.
     - high
     - The pump bench must take the extracted pump_core netlist once the
       core is drawn, and fail when it is missing.
     - signoff/fringepump.toml and signoff/review_cases.toml take
       pump_core's layout, so the pump and core benches simulate the
       extracted core, and a missing extraction fails the run
   * - S3
     - The two port tables of the plan disagree on when TRIM_CODE is lost,
       so a tester could read and fuse the reset value.
     - high
     - TRIM_CODE holds the result while TRIM_START stays high. The
       datasheet's trim procedure must read TRIM_CODE before TRIM_START
       falls.
     - not built yet: the sequencer and the datasheet are listed in
       signoff/pending with this rule
   * - S4
     - With VOUT charged after a packet, a simple cut-off of the VOUT
       divider either leaves it conducting or lets its tap rise to VOUT,
       and on wake-up READY can assert falsely.
     - medium
     - The detector's cut-off switches sit between each tap and the
       resistors above it, so the taps rest at VSS. The switches alone still
       let READY pulse after a wake at 1.5 VDD, because the upper chain
       dumps its charge into the VOUT tap, so an RC timer that tracks the
       divider holds READY low for 0.23 to 0.50 us after EN.
     - ready_wake bench, rows wake_false_ready, wake_tap_voltage and
       wake_divider_current (review_cases configuration)

3. Review of the first working circuit
======================================

The netlists, benches and run logs of the first working circuit were read, and
a few held-out whole-circuit cases were run on the schematics. Four faults were
shown, each with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - CI took 37.5 minutes on 8 cores. Each whole-circuit run simulated
       about 25 us at a 0.2 ns step cap, 16.8 us of it in six trim steps
       that each restarted from a cold supply ramp.
     - high
     - The trim search is one transient with the supply up, each code read
       within one window while the oscillator runs. The main run ends 4 us
       after EN. The stall behind the step cap was reproduced in one small
       deck and bisected to the oscillator's PSP devices, and the cap stays
       because it costs about 11% (doc/notes/benches-timestep-stall.md).
     - CI's wall-time table, and the CPU column of README.md
   * - L2
     - At fast_hot with the load stepped to 510 uA, VOUT settles at
       1.729 VDD and READY stays high, because the falling trip sat near
       1.69 VDD.
     - high
     - Two rhigh segments below the VDD/4 tap, selected by READY, place
       the rising trip near 1.82 VDD and the falling trip near 1.80 VDD.
       The regenerative load of the comparator was removed.
     - ready bench row ready_falling_threshold at every corner, both
       supplies and 10 samples (review_cases configuration)
   * - L3
     - The static rising trip was 1.760 VDD at fast_hot with a sigma near
       0.011, and the bench's ramp added about 0.012 VDD of delay.
     - medium
     - Both trips now lie above 1.787 VDD in every sample. The ready bench
       crosses each trip at 0.001 VDD/us, and halving that rate moves
       either trip by at most 0.42 mV. The cut-off switches take at most
       0.27% of either divider.
     - row ready_threshold (locked) and row ready_falling_threshold
   * - L4
     - The pump bench's operating point at t = 0 converged only by
       ngspice's transient fallback.
     - low
     - Every whole-circuit transient starts with every node at 0 V
       (``uic``), the supply ramping from 0.
     - pump, noload and powerdown benches in CI

4. Review of the next two work orders
=====================================

The work orders for the drawn core and for the model, sequencer and datasheet
were read against the specification, the plan and the first working circuit.
W1, W2 and W5 concern the drawn core, W3 the model bench and W4 the trim
sequencer and its procedure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Two kit isolbox instances in pump_core's schematic have no
       counterpart in what Magic extracts, so LVS cannot match and no
       extracted netlist exists for the output rows.
     - high
     - A drawn test of one HV NMOS in an isolated p-well showed that Magic
       extracts only the MOS, with the p-well as its body. pump_core's
       schematic now holds exactly that and brings its four wells out as
       ports, and the junction cell pump_wells (isolbox and n-well
       junctions sized from the drawn wells) stands beside it in every deck
       (doc/notes/pump_core-isolbox-lvs.md).
     - lvs of signoff/pump_core.toml, and the core and pump benches on the
       extracted netlist with pump_wells
   * - W2
     - Once pump_core is simulated from its layout, a fault planted in its
       schematic moves no figure, and seven of nine flying units still pass.
     - medium
     - The circuit fault goes into ready_detector, which stays schematic: a
       decimal slip in the length of the offset segment RA lowers the
       rising trip to about 1.77 VDD.
     - fault ready_offset_length in signoff/fringepump.toml, caught by row
       ready_threshold. The second circuit fault, ready_divider_unit_width
       (unit RO6 of the VOUT divider at twice its width), moves the rising
       trip that the model takes from the ready bench to about 1.70 VDD and
       is caught by the same row
   * - W3
     - Three whole-circuit transients per corner for the model, each with
       its own trim, add about 45 CPU minutes, and CI would rise to about
       34 minutes.
     - medium
     - The model bench trims once in a block run of the oscillator,
       divider and phase generator and runs one whole-circuit transient per
       corner with a load staircase of 50, 150 and 100 uA. V0 and Rout come
       from the first two steps, t0 and the READY delay from the start, and
       the model is compared on the third step. The review of the built
       macro (M2) showed that this comparison could not fail, and the bench
       was replaced.
     - bench model in signoff/fringepump.toml, row model_agreement, and the
       CPU time table of README.md
   * - W4
     - A trim procedure of TEST, TRIM_START, REF_CLK and TRIM_DONE alone
       leaves EN low. The oscillator is stopped, every count is 0, every bit
       is kept, and TRIM_DONE offers code 31 (12.1 to 13.2 MHz) for the
       fuses.
     - high
     - The datasheet's procedure raises EN with IBIAS on before TRIM_START.
       A count below 160 (half the target of 320) ends the search in its
       failed state, with TRIM_DONE low and TRIM_CODE at 0, and the code
       to the oscillator returns to FUSE[4:0].
     - the sequencer bench's stopped-oscillator and missing-reference
       cases (row sequencer_bench), and the trim procedure of
       doc/datasheet.md
   * - W5
     - review_cases would still simulate pump_core's schematic, which has
       lost its wire loads, and a forward-bias run on a capacitance-only
       extraction would lack the n-well junctions.
     - medium
     - signoff/review_cases.toml takes pump_core's layout, and pump_wells
       holds the well junctions in every simulation of the core.
     - review_cases in CI; the forward-bias figures in
       doc/notes/pump_core-well-forward-bias.md

5. Review of the built macro
============================

The built macro was read as a whole (extracted core, model, sequencer and
flow), tried as an integrator would, and a few held-out whole-circuit cases
were run on the extracted core. Ten faults were shown. M8, the blocks still
undrawn, is planned for the next revision.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With the single Via1 of each isolbox contact ring removed, Magic
       extracts each nBuLay box as a floating net, LVS still matches, DRC
       is clean and every row passes, because pump_wells ties the box to
       VDD by itself.
     - high
     - Two vias on every ring. benches/wells.py reads Magic's extraction of
       the current layout and counts the well and box nets that touch no
       device terminal. LVS cannot see the tie, which signoff/pending
       records as a tool limit.
     - row well_ties (signoff/pump_core.toml, at most 0) and the fault
       isolbox_ring_via, which drops the ring vias and is caught by it
   * - M2
     - V0 was a constant and VDD entered only READY, so at typical, 1.08 V
       and 100 uA the model gave 2.322 V against 2.053 V. The agreement row
       compared a staircase step with a line through two steps of the same
       run and could not fail, and the READY delay was copied from it.
     - high
     - V0 = a VDD - b and Rout = 1/(2 f Cfly) + Rsw(VDD) are fitted from
       pump_core alone at 1.08 and 1.32 V and 50 and 150 uA with bench
       phases at the trimmed period, t0 from the clock chain, both trips
       and the blanking time from the detector's own runs. One whole-circuit
       run at 100 uA is compared at the corner's supply and after a step to
       the far end of the range. A model of the macro at its pins runs the
       datasheet's trim procedure in Icarus.
     - model bench at every corner, row model_agreement (2.4 to 3.1 mV);
       trim_procedure bench and row in review_cases
   * - M3
     - Held-out whole-circuit runs at fast_hot from an operating point, and
       a power-down crossing run at slow_cold with both HV thresholds 50 mV
       up, stopped with "timestep too small" naming a well junction of
       pump_wells.
     - medium
     - No junction is involved: the power-down stop came at the same time
       with pump_wells removed. On a slow supply ramp at -40 C the Newton
       iterates of the idle trim logic run away to NaN on long steps, and
       ngspice retries from that iterate. The power-down bench's ramp has a
       breakpoint every 20 ns, and every junction stays in every deck
       (doc/notes/benches-powerdown-ramp-stall.md, benches/stall_powerdown.sp).
       The fast_hot runs no longer stop; a pump run at fast_hot that
       stopped in steady pumping runs through with rshunt
       (doc/notes/benches-pump-stall-rshunt.md).
     - op_start bench, row op_start_output at fast_hot (review_cases);
       `signoff sim crossings/crossings.toml powerdown --corner
       slow_cold_hv_plus_50mv` (4.098 nA); signoff/pending rows
       sim_ramp_step_runaway and sim_pump_stall
   * - M4
     - The sequencer never ran on VTEST. At the counter's carry from 1023
       to 1024, with a reference edge on the same oscillator edge, the
       routed netlist pulled VTEST to 92.9% of VDD at typical and slow_cold
       behind the 40 um header with the flow's decap cells.
     - medium
     - The flow places decap cells on VTEST before detailed routing, and
       trim_select's header is 120/0.45 um with four 74 x 74 um cap_cmim
       units on VTEST. The lowest VTEST is 96.8% of VDD at typical and
       96.7% at slow_cold (doc/notes/sequencer-vtest-droop.md).
     - `make vtest` (records/vtest.txt and datasheet section 10);
       powerdown_current with the new header
   * - M5
     - Magic lists every finger as a device, 235 instances for 76, and the
       core bench took about 165 s per run against 55 s on the schematic.
     - medium
     - `make merged` merges parallel fingers into one instance with summed
       width, finger count and junctions, keeping every net, and the merged
       netlist is pump_core's ``extracted`` netlist in every configuration.
       The core bench moved by under 0.1 mV, 0.6% and 0.1 ns at each corner
       and ran in 56 to 58 s (doc/notes/pump_core-merged-fingers.md).
     - lvs and pex of signoff/pump_core.toml on the merged netlist, and the
       CPU column of README.md
   * - M6
     - At slow_cold with VOUT held at 2.7 V and VDD at 1.08 V, the level
       shifter's 1 um pull-downs flipped ENH only 37 ns after EN, so the
       precharge devices undid the first window's gate swing, and the
       first held swing came 73.6 ns after EN.
     - low
     - 4 um pull-downs flip ENH within 2 ns in the same case
       (doc/notes/pump_core-vmax-shifter.md).
     - core_charged bench, row charged_start_swing at every corner, at most
       50 ns (review_cases): 23.1 to 23.8 ns
   * - M7
     - VDD stepped from 1.08 to 1.32 V in 100 ns with VOUT below
       1.75 x 1.32 V; READY must fall within 0.5 us.
     - low
     - None needed. The bench, fixed before any design work, found the row
       met at every corner (0.16 to 0.23 us). The dividers track the step
       within about 50 ns and the comparator sets the rest; a compensating
       capacitor on the reference tap saved only 24 ns
       (doc/notes/ready_detector-supply-step-en-level.md).
     - ready_step bench, row ready_step_response at every corner
   * - M8
     - Only pump_core is drawn, the frequency and trip figures rest on
       schematics with estimated wire loads, and the datasheet lacks
       ratings, pin levels and the IBIAS range.
     - medium
     - The ready detector and the oscillator are drawn
       (layout/ready_detector.py, layout/oscillator.py), each with its own
       configuration of kind analog, and every configuration simulates their
       merged extractions. The extraction halved the oscillator's frequency,
       mended by moving its comparator tracks beside the device row, doubling
       the comparator's bias and shrinking the ramp capacitor; the detector's
       tap and comparator tracks are shielded from its logic
       (doc/notes/oscillator-drawn-loop-delay.md,
       doc/notes/ready_detector-track-coupling.md). The datasheet gives
       absolute maximum ratings, pin domains, levels and loads, the IBIAS
       range of 4 to 6 uA with its pin voltage, the current of each block and
       the drawn areas. The divider, phase generator, trim_select, the
       reservoir, the wiring between blocks and the macro's top level with
       its LEF are planned for the next revision.
     - signoff/ready_detector.toml (row detector_trip) and
       signoff/oscillator.toml (row oscillator_trimmed); `make pin-loads`,
       `make ibias-range` and `make current-split`; signoff/pending rows
       divider_drawn, phase_generator_drawn, trim_select_drawn,
       analog_top_drawn and macro_top_lef
   * - M9
     - `signoff run` never ran the flow, and the routed netlist for SPICE
       came from a hand-written parser of the routed Verilog that dropped
       the physical-only cells.
     - low
     - The flow bench runs flow/run.sh in its own folder and fails when its
       netlist differs from the one that `make flow` built for the
       power-down bench. The netlist comes from write_cdl with the kit's
       CDL, with every cell's pin order checked against the kit's SPICE and
       the wire loads from the SPEF.
     - rows flow_routing, flow_slack_slow and flow_slack_fast in CI
   * - M10
     - At slow_cold with EN high at 1.08 V and VDD at 1.32 V, READY stayed
       low for 2.99 of 3 us and the rising trip moved to 2.11 VDD, because
       the VOUT divider's cut-off switches took EN's own level as gate
       drive.
     - medium
     - EN is buffered by an inverter pair on VDD before the divider
       switches, the bias switch and the blanking timer. The datasheet
       gives EN's input levels.
     - ready_en_level bench, rows ready_en_level_hold and
       ready_en_level_trip at every corner; `make en-threshold`

6. Review of the repaired macro
===============================

The macro after the repairs of section 5 was read as a whole, and held-out
whole-circuit runs were made again on the merged extracted core. Six faults
were shown. Each is mended or stated as below, with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The four 74 x 74 um cap_cmim units that decouple VTEST take the
       macro's MIM to about 107% of the 174,800 um2 per chip that rule
       MIM.gR recommends, so a chip that places the macro keeps no MIM of
       its own.
     - medium to high
     - VTEST is decoupled by four thin-oxide NMOS capacitors behind the
       header, about 25 pF in all, which leak only in test mode. VTEST
       stays at 96.4% of VDD at the counter's largest carry at typical and
       slow_cold, and the macro's MIM is 164,862 um2, 94.3% of MIM.gR
       (doc/notes/sequencer-vtest-droop.md, datasheet section 8).
     - `make vtest`; signoff/trim_select.toml, row header_drop
   * - N2
     - As EN rises at typical, P2 pulses while P1 rises, so both plate
       phases are high together. The first run of the phase bench on the
       unmended generator gave 1.49 to 1.85 ns of overlap and one or two
       crossings before the divider's first edge at the three corners
       (doc/notes/phase-generator-enable-overlap.md).
     - medium
     - Both entry NORs take armb from an arming latch that EN low clears and
       the divider's first Q edge after EN sets, so no phase moves before
       that edge. The guard inverters are 1.3 um long so that the drawn
       gaps stay above 2 ns (doc/notes/phase-generator-guard-delay.md).
     - phase bench, rows phase_enable_overlap, phase_early_crossings and
       phase_window_outside at every corner; signoff/phase_generator.toml,
       row phase_gap
   * - N3
     - A deck of the macro from an operating point at zero supply at
       slow_cold, ramped to 1.08 V in 1 us, failed its operating point. On
       the circuit of commit 914dff8 it stayed in dynamic gmin stepping until
       signoff stopped it after 20 minutes.
     - medium
     - VOUT and the detector's divider above its cut-off switch have no DC
       path at zero supply, by design, since VOUT keeps its charge in
       power-down, and each gmin step solves the routed sequencer again at
       about two CPU minutes. The circuit keeps its floating output, and the
       datasheet's simulation notes give rshunt=1e12 with reltol=1e-4 and
       method=gear, each with its reason
       (doc/notes/zero-start-operating-point.md).
     - signoff/power_up.toml, rows zero_start_op and zero_start_ready at
       slow_cold, with exactly the notes' options
   * - N4
     - READY's response to a supply step and the slew up to which it keeps
       its meaning were not stated. In a whole-circuit run at full load a
       supply step of 0.24 V in 100 ns left READY high while VOUT was below
       1.75 VDD.
     - low
     - No circuit change. The datasheet gives the response time of the
       ready_step row and the slew up to which READY stays meaningful, from
       whole-circuit runs at slow_cold at three rise times.
     - row ready_step_response; `make ready-slew`
   * - N5
     - The CPU targets were judged on what one busy CI run printed as wall
       time.
     - low
     - tests/bench_times.py prints each run's CPU time from ngspice's own
       count ("Total analysis time") beside its wall time, and the README's
       table and signoff/pending judge the targets on it.
     - CI's bench time table
   * - N6
     - EN at 0.3 or 0.7 VDD, EN high while VDD ramps, or a code trimmed at
       5 uA and run at 4 uA each missed a row at slow_cold or fast_hot.
     - medium
     - Datasheet conditions, no circuit change.
     - no bench
