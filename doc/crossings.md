# Crossings of the ranges

The corners of the specification pair slow devices with the lowest supply and the coldest
temperature, and fast devices with the highest supply and the hottest. We also ran the shortest
testbenches at the crossings of those ranges, and with the passives against the transistors.
`make crossings` runs them from crossings/idac_crossings.toml, which CI does not run. The
figures below come from that run on 2026-12-24, with idac_core extracted and idac_out as its
schematic (its layout was drawn after the run), and no mismatch.

| corner | process | VDDA | temp | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 2.2 V | 125 C | bcs |
| slow_passives_fast | ss | 3.3 V | 27 C | bcs |
| fast_passives_slow | ff | 3.3 V | 27 C | wcs |

| row | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| inl (transfer) | 1 LSB | 0.099 | 0.046 | 0.086 | 0.093 |
| full_scale (transfer) | 3 % | 0.62 | 0.52 | 0.34 | 0.46 |
| loop_stability (stability) | 60 deg | 83.3 | 84.8 | 81.3 | 83.3 |
| loop_step_overshoot (stability) | 14.5 % | 0 | 2.4 | 0.6 | 0 |
| function (function) | 1 LSB | 0.22 | 0.79 | 0.37 | 0.39 |
| shifter_worst_pair (function) | 200 ns | 29.2 | 32.5 | 32.5 | 27.0 |

Every run finished and every row was met. The function error at ff, 2.2 V, 125 C (0.79 LSB) is
the closest to its limit. At tt and at the slow corner the same testbench read 0.09 and 0.20 LSB
in this session's runs. The cause of the larger error hot at 2.2 V was not traced, so we keep
the case in mind: a change to the output stage or the loop headroom should rerun it.
