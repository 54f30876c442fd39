# Crossings of the ranges

The corners of the specification pair slow devices with the lowest supply and the coldest
temperature, and fast devices with the highest supply and the hottest. We also ran the shortest
testbenches at the crossings of those ranges, and with the passives against the transistors.
`make crossings` runs them from crossings/idac_crossings.toml, which CI does not run. The figures
below come from that run on 2026-12-25 on the files of commit 217969f (5.5 minutes of wall time, 21
CPU minutes), with idac_core and idac_out extracted from their layouts, the other blocks as
schematics, the n-well junctions of the loop devices in every testbench, and no mismatch. Every one
of the 12 runs converged in its own analysis: the run logs show gmin stepping completed and no
transient fallback.

| corner | process | VDDA | temp | passives |
|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | -40 C | wcs |
| fast_hot_low | ff | 2.2 V | 125 C | bcs |
| slow_passives_fast | ss | 3.3 V | 27 C | bcs |
| fast_passives_slow | ff | 3.3 V | 27 C | wcs |

| row | limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| inl (transfer) | 1 LSB | 0.103 | 0.047 | 0.089 | 0.096 |
| full_scale (transfer) | 3 % | 0.64 | 0.74 | 0.35 | 0.48 |
| loop_stability (stability) | 60 deg | 83.3 | 84.8 | 81.3 | 83.3 |
| loop_step_overshoot (stability) | 14.5 % | 0 | 2.4 | 0.64 | 0.03 |
| function (function) | 1 LSB | 0.024 | 0.006 | 0.022 | 0.026 |
| shifter_worst_pair (function) | 200 ns | 29.2 | 32.5 | 32.5 | 27.0 |

Every run finished and every row was met. An earlier run of the function rows, with 10 us
dwells, read 0.25, 0.87, 0.42 and 0.44 LSB: it read codes that had not settled, above all hot,
where a full-scale step has a tail of about 2.4 us (doc/failures.md). An earlier run of this
configuration, on 2026-12-24 with idac_out as its schematic and before the power-down switch in
M1's drain, read 0.79 LSB at fast_hot_low with the same 10 us dwells. The full-scale error at
fast_hot_low rose from 0.53 % to 0.74 % when the transfer testbench took on the wells.
