# Matching budget of the bipolar zero

The untrimmed zero is the mean of codes 31 and 32 with OUT at VDDA/2. With 18 standing units a
side the array has 99 units and ISRC = (11/7) Iscale, so a ratio error r between the I2 and I5
paths, or between the source and sink paths of the output stage, moves the zero by 24.75 r LSB,
and a threshold mismatch between the loop devices by 49.5 sigma(Vth)/(n UT) LSB, with n UT near
40 mV at 27 C. Both factors were 18 r and 36 sigma(Vth)/(n UT) with the 4.5 standing units of
release 0.3. The kit gives sigma(Vth) = 4.5 mV/sqrt(WL) for the hv PMOS and 7 mV/sqrt(WL) for the
hv NMOS, with WL in um2.

| contributor | devices | analysis | sigma of zero |
|---|---|---|---|
| loop devices M2, M4, M5, M6 | two 200/1.25 halves, 500 um2 a device | sigma(Vth) 0.20 mV | 0.25 LSB |
| I2 and I5 sink mirrors | 8/40, 320 um2 | path ratio 0.57% | 0.14 LSB |
| output stage, source against sink path | 8/40 NMOS, 10/20 PMOS | path ratio 0.64% | 0.16 LSB |
| array units | 99 units of 0.7/14, 1.7% each | | 0.08 LSB |
| total (root sum of squares) | | | 0.34 LSB |

The standing units that make the wake-up fast cost about a third more zero sigma than the 0.24 LSB
of release 0.3, against the specification's 0.5 LSB.

## Runs that check it

| run | what it holds | analysis | measured |
|---|---|---|---|
| `signoff sim signoff/idac_core.toml core_transfer --corner tt --samples 30` (extracted core, 2026-12-24, 4.5 standing units) | loop devices and sink mirrors | 0.21 LSB | sigma of core_zero_lsb 0.207 LSB |
| `transfer` at tt, 30 samples, clean-clone CI run of commit f46418b (4.5 standing units) | the whole converter | 0.24 LSB | 0.227 LSB |
| `transfer` at tt, 30 samples, clean-clone CI run of commit 74223b9 (18 standing units) | the whole converter | 0.34 LSB | 0.292 LSB |

The whole converter lies 14% below the analysis in this run, within the scatter of a 30-sample
estimate. The worst DNL of the same 30 samples is 0.307 LSB, against 0.239 LSB with the 1/20 array
units of release 0.3.
