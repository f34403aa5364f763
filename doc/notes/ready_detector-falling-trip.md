# ready_detector: falling trip below 1.75 VDD

## 1. Observation

READY stayed high at fast_hot with the load stepped from 100 to 510 uA, while VOUT settled at 1.729 VDD. The falling trip of the detector lay near 1.69 VDD at every corner, which is 1.83 V at a 1.08 V supply and below the 1.95 V output minimum. READY is meant to say that VOUT is above 1.75 VDD, so both trips must lie above that ratio for every sample.

## 2. Cause

The dividers balanced at exactly 1.75 VDD (VOUT/7 against VDD/4), and the hysteresis came from the cross-coupled loads (M5 and M6 at 1.2 times M3 and M4). That hysteresis is symmetric about the balance point and was 104 to 152 mV at VOUT, so the rising trip sat about 0.04 VDD above 1.75 VDD and the falling trip the same amount below it.

## 3. Fix

The balance point and the hysteresis are now set by resistors in the VDD divider, and the comparator itself has none.

1. Two short rhigh segments sit below the VDD/4 tap: RH (1.05% of a unit) between tapr and taprl, and RA (4.52% of a unit) between taprl and the bottom unit. Both are 1.4 um wide, so their mismatch adds less than 0.001 VDD.
2. Two minimum NMOS pass the reference to M2: MHI passes tapr while READY is low, and MLO passes taprl while READY is high. They carry no DC current, so their on-resistance does not enter the ratio. The trips follow from the units alone, at 7(1 + a + h)/(4 + a + h) = 1.821 VDD rising and 7(1 + a)/(4 + a + h) = 1.804 VDD falling, with a and h the shares of RA and RH.
3. M5 and M6 are 0.8 times M3 and M4, which gives gain without a latch. Their mismatch therefore never adds a hysteresis of its own.
4. The input pair was doubled to 20/1 um and the loads were lengthened to 16 um. In scratch runs at typical and 1.08 V over the same ten samples, this lowered the sigma of the rising trip ratio from 0.016 to 0.014.

The select gates are driven from the output buffer (rdyb for MHI, READY for MLO). The reason is given in ready_detector: bench trip included the comparator delay.

## 4. Results

The three runs below, one for each corner, each cover ten mismatch samples at 1.08 and 1.32 V.

    signoff sim signoff/fringepump.toml ready --corner typical
    signoff sim signoff/fringepump.toml ready --corner slow_cold
    signoff sim signoff/fringepump.toml ready --corner fast_hot

The trip ratios over the ten samples are given below (rising, then falling).

| Corner | VDD | Rising min | Rising mean | Rising sigma | Falling min | Falling mean | Falling sigma | Falling mean less 3 sigma |
|---|---|---|---|---|---|---|---|---|
| typical | 1.08 V | 1.8085 | 1.8220 | 0.0144 | 1.7895 | 1.8031 | 0.0143 | 1.7602 |
| typical | 1.32 V | 1.8071 | 1.8211 | 0.0133 | 1.7882 | 1.8022 | 0.0132 | 1.7626 |
| slow_cold | 1.08 V | 1.8074 | 1.8216 | 0.0144 | 1.7884 | 1.8025 | 0.0143 | 1.7596 |
| slow_cold | 1.32 V | 1.8064 | 1.8205 | 0.0132 | 1.7875 | 1.8018 | 0.0132 | 1.7624 |
| fast_hot | 1.08 V | 1.8152 | 1.8269 | 0.0150 | 1.7969 | 1.8089 | 0.0150 | 1.7639 |
| fast_hot | 1.32 V | 1.8089 | 1.8224 | 0.0134 | 1.7901 | 1.8037 | 0.0133 | 1.7638 |

The highest rising trip in these runs is 1.866 VDD (fast_hot, 1.08 V). The hysteresis is 19 to 21 mV at VOUT at 1.08 V and 24 to 26 mV at 1.32 V. The supply current of the detector with READY high is 2.68 to 4.95 uA, the highest at fast_hot and 1.32 V.

Scratch runs of an earlier sizing (RA 4.0% and RH 1.6% of a unit) at typical and 1.08 V, with the mismatch of one group switched off (mm_ok=0), gave a sigma of 0.008 from the rhigh units alone and 0.005 from the transistors alone. The rhigh units are therefore the larger share, and a smaller sigma would need larger units, which would slow the taps after a wake.

READY does not chatter on a 10 MHz sine of 20 mV peak to peak added to VOUT. A copy of the bench with that ripple and a 5 ns step limit gave exactly one rising and one falling edge for the samples with the smallest hysteresis (fast_hot 1.08 V sample 6, slow_cold 1.08 V sample 1), and also at 40 mV peak to peak for the first of them.
