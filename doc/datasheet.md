# meanzero_idac datasheet

meanzero_idac is a 6-bit bipolar current DAC macro on IHP SG13G2 with the 3.3 V sg13_hv devices.
It sources or sinks up to the scale current Iscale at OUT, for offset trim and sensor bias
currents set by firmware. Code D gives

    Iout = Iscale (2D - 63)/63,    LSB = 2 Iscale/63 (31.7 nA at Iscale = 1 uA)

so the output is offset binary around zero, and the bipolar zero is the mean of codes 31 and 32.
A subthreshold translinear loop of six matched PMOS divides the scale current by the ratio of
the two array currents, so the full scale follows ISCALE and the reference current cancels.

## Block diagram

```
 IREF ----> idac_refmirror --VBP,VBPC--> idac_array ==I2A,I5A==> idac_core ==O4,O6==> idac_out --> OUT
 ISCALE --> idac_scalemirror ------------------ISRC-------------> idac_core
 D[5:0] --> idac_seq (31 or 32 while clamped) --> idac_lshv x6 --CODE_A/CODEB_A--> idac_array
 PD, CLK -> idac_seq --BIAS_EN, CLAMP--> idac_lshv x2 --> power-down and release switches
```

The array steers D + 18 units to I2 and 81 - D units to I5, the scale mirror feeds
ISRC = (11/7) Iscale into the loop, and the loop gives I4 - I6 = ISRC (I2 - I5)/(I2 + I5). The
output stage copies I4 and I6 to one summing node and connects it to OUT through one
transmission gate.

## Pins

| pin | range | function |
|---|---|---|
| VDDA, VSSA | 2.2 to 3.6 V | analog supply and ground |
| VDD, VSS | 1.08 to 1.32 V | logic supply and ground |
| IREF | 1 uA sunk | reference current |
| ISCALE | 0.1 to 1 uA sunk | scale current, sets the full scale |
| D[5:0] | VDD logic | code, offset binary, not registered |
| PD | VDD logic | power-down when high; must be high while VDD or VDDA ramps |
| CLK | VDD logic, 1 MHz (0.9 to 1.1 MHz) | sequencer clock, needed only for wake-up |
| OUT | 0.5 V to VDDA - 0.6 V | output current, positive when sourced |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| VDDA | 2.2 V | 3.3 V | 3.6 V |
| VDD | 1.08 V | 1.2 V | 1.32 V |
| temperature | -40 C | 27 C | 125 C |
| IREF | | 1 uA | |
| ISCALE | 0.1 uA | 1 uA | 1 uA |
| OUT voltage | 0.5 V | | VDDA - 0.6 V |
| CLK | 0.9 MHz | 1 MHz | 1.1 MHz |

## Electrical characteristics

The figures come from the clean-clone CI run of commit 217969f on 2026-12-25, with Iscale and
IREF at 1 uA through 1 MOhm and OUT held through 10 kOhm with 10 pF. idac_core and idac_out are
simulated from their extracted layouts (capacitance only), the other analog blocks from their
schematics, and the sequencer as its RTL. Corners: tt (3.3 V, 27 C, VDD 1.2 V), slow (ss, 2.2 V,
-40 C, VDD 1.08 V) and fast (ff, 3.6 V, 125 C, VDD 1.32 V). The mismatch figures come from 30
fixed-seed samples at tt.

| parameter | condition | tt | slow | fast | limit |
|---|---|---|---|---|---|
| INL | every code, OUT at 0.5 V, VDDA/2 and VDDA - 0.6 V | 0.092 LSB | 0.066 LSB | 0.087 LSB | 1 LSB |
| INL | Iscale 100 nA, 125 C | 0.114 LSB | | | 1 LSB (stretch) |
| DNL | worst of 30 mismatch samples | 0.239 LSB | | | 0.5 LSB |
| zero error sigma | 30 mismatch samples, OUT at VDDA/2 | 0.227 LSB | | | 0.5 LSB |
| full-scale error | against ISCALE | 0.41 % | 0.32 % | 0.57 % | 3 % |
| full-scale error | Iscale 100 nA, 125 C | 7.1 % low | | | none (3 % at 1 uA) |
| settled code error | codes stepped through the pins after wake-up | 0.024 LSB | 0.033 LSB | 0.021 LSB | 1 LSB |
| supply current | active, worst of codes 0 and 63 | 9.8 uA | | | 15 uA |
| supply current | power-down | | | 45.8 nA | 50 nA |
| supply current | VDD absent, PD low | 10.4 nA | 6.7 nA | 46.2 nA | 50 nA |
| OUT leakage | VDD absent | 0.007 nA | 0.004 nA | 0.012 nA | 1.6 nA |
| loop phase margin | codes 0, 31 and 63 | 82.2 deg | 82.8 deg | 85.3 deg | 60 deg |
| loop step overshoot | 20 nA into N1, codes 0 and 63 | 0.22 % | 0 % | 2.2 % | 14.5 % |

At Iscale 100 nA and 125 C the n-well junctions of the loop devices leak a few nA, which the
full scale loses (7.1 % at tt, with 0.114 LSB of INL); the specification's 3 % holds at the
1 uA scale current of its testbench. doc/model_records.md shows the same from the model at
0.1, 0.3 and 1 uA.

The Verilog-A model (model/idac.va) takes its parameters from runs of the blocks at each corner.
Its full scale agrees with the transistors' at codes 0 and 63 within 0.015 % at tt, 0.002 %
at slow and 0.009 % at fast, and its own full-scale error is 0.33 % at worst (CI run of
commit 217969f). doc/model_records.md holds every code at three scale currents and temperatures,
from the model.

## Power-down and wake-up

In power-down every NMOS gate line is pulled to VSSA, every PMOS gate line to VDDA, IREF and
ISCALE are shunted to VSSA, and OUT is disconnected. PD clears the sequencer asynchronously.
When PD falls, BIAS_EN is asserted two clocks later. The array is then held at code 31 for 12
clocks while the loop and the bias lines settle, and two small followers park the summing node
at OUT's level. In the 14th clock the sequencer applies D and releases the clamp together, and
the release edges of the output switch are current-starved (about 3 V/us), so the switch charge
leaves as a current inside the glitch band.

| parameter | condition | tt | slow | fast | limit |
|---|---|---|---|---|---|
| wake-up | code 63, PD falling to OUT within 0.5 LSB | 20.7 us | 19.9 us | 22.4 us | 25 us |
| wake-up | codes 63, 1, 8, 31, 32, 55, 62 at three OUT levels | 21.1 us | 20.1 us | 22.8 us | 25 us |
| glitch charge | outside 0 to the final value, widened by 0.5 LSB | 0 fC | 0 fC | 0 fC | 2 fC |
| start-up | VDDA ramp from 0.1 V with PD high, both loop states | 20.7 us | 19.9 us | 22.3 us | 25 us |

A code change after wake-up settles within 0.5 LSB in 7.7 us at tt, 6.9 us at slow and 9.4 us
at fast for the full-scale steps 0 to 63, 63 to 1 and 1 to 62, with OUT at VDDA/2 (scratch runs
of the function testbench with OUT written out, on the files of commit 84e7da8, before that
testbench carried the n-well junctions). Code 0 comes
within 0.5 LSB 21.5, 20.6 and 23.6 us after PD falls in the same runs.

D is not registered. After wake-up it passes straight to the array, so no setup or hold time to
CLK applies and a stopped clock does not freeze the code. With VDD absent the level shifters put
the macro in power-down.

![Wake-up](datasheet_wakeup.png)

## Curves

![Transfer](datasheet_transfer.png)

![INL and DNL](datasheet_linearity.png)

![Zero over the mismatch samples](datasheet_zero.png)

![Loop gain](datasheet_loop.png)

The plots are drawn by `make datasheet` (scripts/plot_datasheet.py) from the data of a signoff run
of signoff/idac.toml. The ones here come from the CI run of commit 217969f.

## Sequencer

The sequencer passes its self-checking Icarus testbench and reset test with no failure and no
unknown output. The stock OpenROAD flow of the kit places and routes it at 1 MHz with a 5% derate
with 599.6 ns of setup slack, 0.122 ns of hold slack and 0 routing
violations (CI run of commit 217969f, flow/README.md).

## Layout

Sizes as the layout scripts print them and areas as signoff reports them, in the CI run of
commit 217969f.

| block | size | area |
|---|---|---|
| idac_core | 472.0 x 98.8 um | 47789 um2 |
| idac_out | 347.0 x 124.0 um | 43980 um2 |

Each loop device is two halves, each in its own n-well tied to that device's source, in one
common-centroid row with a dummy at each end. The mirrors are interdigitated with dummies, a
p-tap ring surrounds the loop row, and the 2 pF MIM capacitor lies below the row at its right
end, off the row's centre. Both blocks are
DRC clean and match their schematics in LVS.

![idac_core](layout_idac_core.png)

![idac_out](layout_idac_out.png)

## Open items

The output stage alone misses its 2 fC project row at two of 27 cases in its own testbench (tt,
code 63 at VDDA/2 and code 0 at VDDA - 0.6 V), where the testbench steps the core currents at the
clamp release. It is listed with its attempts in signoff/pending; the macro's own wake-up glitch
is 0 fC in all 63 cases.
