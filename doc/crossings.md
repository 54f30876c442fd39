# Crossings of the ranges

The corners of the specification pair slow devices with the lowest supply and the coldest
temperature, and fast devices with the highest supply and the hottest. We also ran the shortest
testbenches at the crossings of those ranges, and with the passives against the transistors,
from crossings/idac_crossings.toml, which CI does not run. The figures below come from one run of
the commands of `make crossings` (six at a time) on 2026-12-25 on the files of commit ca6f9cb,
with idac_core and idac_out extracted from their layouts, the other blocks as schematics, every
n-well junction in the testbenches that count them, and no mismatch. The wake-up testbench ran
its worst case at code 0 with OUT at VDDA/2: 0.9 MHz with PD 22 ns after an edge for the time and
its glitch, and 1.1 MHz with PD 18 ns before an edge for the glitch with the shortest bias phase.

| corner | process | VDDA | temp | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 2.2 V | 125 C | bcs |
| slow_passives_fast | ss | 3.3 V | 27 C | bcs |
| fast_passives_slow | ff | 3.3 V | 27 C | wcs |

| row | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| inl (transfer) | 1 LSB | no figure | 0.057 | 0.116 | 0.124 |
| full_scale (transfer) | 3 % | no figure | 0.68 | 0.61 | 0.84 |
| loop_stability (stability) | 60 deg | no figure | 85.0 | 81.6 | 83.6 |
| loop_step_overshoot (stability) | 14.5 % | no figure | 1.58 | 0.33 | 0.02 |
| function (function) | 1 LSB | 0.035 | 0.004 | 0.026 | 0.037 |
| shifter_worst_pair (function) | 200 ns | 29.2 | 32.5 | 32.5 | 27.0 |
| wakeup_worst, code 0 (wakeup) | 20 us | 17.1 | 18.9 | 17.6 | 17.6 |
| wakeup_worst_glitch, code 0 (wakeup) | 2 fC | 0.53 | 0.38 | 0.46 | 0.34 |
| wakeup_fast_clock_glitch, code 0 (wakeup) | 2 fC | 0.52 | 0.38 | 0.46 | 0.35 |
| startup (startup) | 25 us | 14.9 | 16.6 | 15.5 | 15.5 |
| vdd_absent_idd_target (startup) | 40 nA | 7.6 | 25.3 | 7.1 | 7.4 |
| idd_powerdown_target (idd) | 40 nA | 7.7 | 25.0 | 7.1 | 7.3 |
| idd_active (idd) | 15 uA | 12.5 | 12.1 | 12.4 | 12.4 |

Two testbenches gave no figure at slow_cold_high (ss, 3.6 V, -40 C): the operating points of
`transfer` and `stability` failed gmin and source stepping from their nodesets, and the transient
fallback stopped with 'timestep too small'. The nodesets hold the loop's levels a VSG near 0.8 V
below VDDA, and at 3.6 V and -40 C the loop sits further from that guess. This is the same
weakness as the second DC state of the loop at the slow corner, which stands in signoff/pending.
Every other row was met. The wake-up at fast_hot_low (18.9 us) equals the fast corner's, so the
worst case of the wake-up does not move with the supply.
