# ready_detector: blanking time on the extracted detector

## 1. Observation

With the detector and the oscillator drawn, READY came 0.950 us after EN at typical and 1.276 us at slow_cold in the pump bench, against 0.707 and 0.915 us with both blocks as schematics, so the 1 us stretch row is missed at slow_cold. The blanking deck (benches/ready_blanking.sp, VOUT stepped to 2 VDD at EN, `signoff sim records/records.toml ready_blanking --corner slow_cold`) gives the timer alone as 0.650 us on the schematic (`--schematic`) and 0.898 us on the merged extraction.

## 2. Cause

The timer is four rhigh units of 146 um in series with the 18 x 18 um cap_cmim CT. The extraction adds the units' body and track capacitance along the chain and on the tim net, which lengthens the timer by 0.25 us at slow_cold. The rest of the delay comes from the VOUT tap, which follows the output through a divider that the extraction has also loaded.

## 3. Attempts

CT was drawn smaller in scratch copies of the layout and schematic, and the blanking deck and the ready_wake bench were run at every corner.

| CT | Blanking at slow_cold | wake_false_ready (typical, slow_cold, fast_hot) |
|---|---|---|
| 18 x 18 um (drawn) | 0.898 us | 0, 0, 0 |
| 15 x 15 um | 0.775 us | 0, 0, 0 |
| 13 x 13 um | 0.718 us | 0, 0, 4 |

At 13 um READY pulses four times after a wake at 1.5 VDD at fast_hot, because the reference tap has not settled when the timer runs out. 15 um keeps the wake rows but saves only about 0.12 us, which leaves READY above 1 us at slow_cold, and its margin to the false READY at fast_hot was not measured, so CT stays at 18 um. Meeting the stretch needs the reference tap to settle faster after EN (a lower divider impedance at the tap, or a precharge of the tap from the timer), so that a shorter timer stays safe. This was not tried.
