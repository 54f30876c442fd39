# Matching budget of the bipolar zero

The untrimmed zero is the mean of codes 31 and 32 with OUT at VDDA/2. We size for a sigma of
0.27 LSB in total against the specification's 0.5 LSB, because a sigma estimated from 30 samples
scatters by about 13%. A ratio error r between the I2 and I5 paths moves the zero by 18 r LSB,
and a threshold mismatch between the loop devices by 36 sigma(Vth)/(n UT) LSB, with n UT near
40 mV at 27 C. The kit gives sigma(Vth) = 4.5 mV/sqrt(WL) for the hv PMOS and 7 mV/sqrt(WL) for
the hv NMOS, with WL in um2.

| contributor | devices | analysis | sigma of zero |
|---|---|---|---|
| loop devices M2, M4, M5, M6 | two 200/1.25 halves, 500 um2 a device | sigma(Vth) 0.20 mV | 0.18 LSB |
| I2 and I5 sink mirrors | 8/40, 320 um2, near gm/I = 7 /V | path ratio 0.57% | 0.10 LSB |
| output stage, source against sink path | 8/40 NMOS, 10/20 PMOS | path ratio 0.64% | 0.115 LSB |
| standing units | 2 x 4.5 array units | | 0.03 LSB |
| total (root sum of squares) | | | 0.24 LSB |

## Runs that check it

| run | what it holds | analysis | measured |
|---|---|---|---|
| `signoff sim signoff/idac_core.toml core_transfer --corner tt --samples 30` (extracted core, 2026-12-24) | loop devices and sink mirrors | 0.21 LSB | sigma of core_zero_lsb 0.207 LSB |
| `transfer` at tt, 30 samples, clean-clone CI run of commit 8086719 | the whole converter | 0.24 LSB | 0.286 LSB |

The output stage and the standing units were not run on their own over mismatch samples, so
their shares stand on the analysis and on the whole converter's figure, which lies 20% above the
analysis, about one and a half times the 13% scatter of a 30-sample estimate.
