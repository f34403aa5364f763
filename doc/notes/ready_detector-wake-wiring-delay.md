# ready_detector: late READY after the wake on the extracted detector

## 1. Observation

On the first drawn detector the wake testbench at slow_cold printed no figures (`signoff sim signoff/review_cases.toml ready_wake --corner slow_cold`), because READY did not rise again before the deck's end at 9 us. With its internal nets saved, the same deck showed READY rising between 9.0 and 9.5 us. The schematic rose at 8.720 us.

## 2. Cause

The crossing of tapo over ref came 56 ns later than on the schematic, the comparator's outputs da and db crossed 60 ns later after it, and the second stage (pg, cout) took 114 ns longer. The extraction gave da 63 fF, db 75 fF, pg 42 fF and cout 44 fF of wiring. The da and db tracks lay side by side (15 fF between them), the tracks of cs and ref lay beside them, and the PMOS mirror M9 and M10 sat at the far end of the row, so pg and cout ran across the NMOS logic.

## 3. Fix

The comparator and tap tracks alternate with the divider's inner nodes at twice the track spacing. M9, M10 and the NOR's PMOS are placed at the left end of the PMOS group beside the loads, the NOR's NMOS at the left end of the NMOS group, and MHI, MLO and MCLR at the left end of the loads. Wiring fell to 39 fF on da, 44 fF on db, 13 fF on pg and 20 fF on cout. READY returned at 8.970 us after the track change and at 8.906 us after the placement change, 94 ns inside the testbench's window.

When the MOS rows were later stacked beside the resistor array, the loads and the second stage moved to rows of their own, joined to the comparator by Metal5 links, and da and db gained 10 to 15 fF of wiring, most of it to VSS. READY then returned at 8.940 us, 60 ns inside the window, with static nets between the links of da, db, pg and cout. Moving the VSS link away from da and db changed it by under 1 ns.
