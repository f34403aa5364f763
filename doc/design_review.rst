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
     - row ready_time at every corner. The run with HV thresholds raised
       50 mV is not done yet (listed in signoff/pending).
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
     - trim bench ``trim_error_pct`` for every sample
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
     - not built yet: the core layout and its configuration are listed in
       signoff/pending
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
