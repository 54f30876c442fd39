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
 PD ------> idac_seqswitch --VDD_SEQ, PD_SEQ--> idac_seq, and CLAMP on to its shifter while PD_SEQ is high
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
| CLK | VDD logic, 1 MHz (0.9 to 1.1 MHz) | sequencer clock, needed only for wake-up; may run or stop while PD is high |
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

The figures come from the clean-clone CI run of commit eb8dde5 on 2026-12-25, with Iscale and
IREF at 1 uA through 1 MOhm and OUT held through 10 kOhm with 10 pF. idac_core and idac_out are
simulated from their extracted layouts (capacitance only), the other analog blocks from their
schematics, and the sequencer as its RTL, except in the supply currents, where it is its
synthesised netlist on the kit's cells. Corners: tt (3.3 V, 27 C, VDD 1.2 V), slow (ss, 2.2 V,
-40 C, VDD 1.08 V) and fast (ff, 3.6 V, 125 C, VDD 1.32 V). The mismatch figures come from 30
fixed-seed samples at tt. Every n-well junction is counted in the supply currents, from the GDS
for the drawn blocks and from estimated outlines for the others.

| parameter | condition | tt | slow | fast | limit |
|---|---|---|---|---|---|
| INL | every code, OUT at 0.5 V, VDDA/2 and VDDA - 0.6 V | 0.120 LSB | 0.065 LSB | 0.124 LSB | 1 LSB |
| INL | Iscale 100 nA, 125 C | 0.010 LSB | | | 1 LSB (stretch) |
| DNL | worst of 30 mismatch samples | 0.307 LSB | | | 0.5 LSB |
| zero error sigma | 30 mismatch samples, OUT at VDDA/2 | 0.292 LSB | | | 0.5 LSB |
| full-scale error | (I(63) - I(0))/2 against the current into ISCALE, zero offset excluded, worst of the three OUT levels | 0.73 % | 0.76 % | 0.61 % | 3 % |
| settled code error | codes stepped through the pins after wake-up | 0.032 LSB | 0.027 LSB | 0.040 LSB | 1 LSB |
| supply current | active, VDDA and VDD, worst of codes 0 and 63, CLK held low while awake | 12.4 uA | | | 15 uA |
| supply current, VDD share | active, code 63, CLK held low while awake | 0.006 uA | | 1.10 uA | |
| supply current | power-down, VDDA and VDD, CLK running at 1 MHz | 7.1 nA | | 32.4 nA | 50 nA |
| supply current, VDD share | power-down, CLK running at 1 MHz | 0.14 nA | | 3.4 nA | |
| supply current | VDDA with VDD absent, PD low | 7.1 nA | 4.7 nA | 29.8 nA | 50 nA |
| OUT leakage | VDD absent | 0.007 nA | 0.004 nA | 0.011 nA | 1.6 nA |
| loop phase margin | codes 0, 31 and 63 | 82.5 deg | 83.1 deg | 85.4 deg | 60 deg |
| loop step overshoot | 20 nA into N1, codes 0 and 63 | 0.09 % | 0.01 % | 1.6 % | 14.5 % |

The full-scale error is held to 3 % at Iscale 1 uA only. At 100 nA and 125 C it is -5.44 % at
tt, printed by the transfer testbench in the inl_low_scale case of the clean-clone CI run of
commit 10a2540 (the circuit of eb8dde5), and about 6.3 % low at the fast corner in a scratch run
(`signoff sim signoff/idac.toml transfer --corner fast`), because the n-well and drain junctions
of M4 and M6 leak a few nA from N3 there. The range of ISCALE over which 3 % holds when hot has
not been measured. doc/model_records.md shows the same trend from the model at 0.1, 0.3 and 1 uA.

The Verilog-A model (model/idac.va) takes its parameters from runs of the blocks at each corner.
Its full scale agrees with the transistors' at codes 0 and 63 within 0.0007 % at tt, 0.015 % at
slow and 0.005 % at fast, its output at codes 1, 31, 32 and 62 within 0.032 LSB at worst, and its
own full-scale error, taken the same way at OUT VDDA/2, is 0.53 % at worst (CI runs of commits 74223b9 and eb8dde5). The model stands for idac_analog,
so its power-down current is idac_analog's VDDA current fitted at each corner, and it leaves out
the sequencer and its supply switch, whose VDD current the supply rows above include.

## Power-down and wake-up

In power-down every NMOS gate line and the array's gate line VBP are pulled to VSSA, the other
PMOS gate lines to VDDA, the array's supply VA is cut from VDDA and pulled low, IREF and ISCALE are
shunted to VSSA, and OUT is disconnected. The sequencer's supply is cut from VDD and held at VSS,
and an isolation gate holds the clamp channel clamped. CLK may run in power-down.

As PD falls the sequencer's supply comes up within tens of ns, and its reset lets go a little
later, 65 to 277 ns after PD. BIAS_EN follows the reset at once. The reset also passes through two
flip-flops, and from the second rising edge of CLK after it lets go the sequencer counts 9 clocks
to the clamp release and one more to applying D, so the clamp opens at the 11th edge and D reaches
the array at the 12th. Until then the array
holds the midscale code on D's side of zero (31, or 32 for D of 32 and above), and two small
followers, with extra tail current until the release, park the summing node at OUT's level. The
release edges of the output switch are current-starved (about 3 V/us), so the switch charge leaves
as a current inside the glitch band, and OUT carries the held code's half LSB, which lies between
zero and the final value, for the clock before D.

| parameter | condition | tt | slow | fast | limit |
|---|---|---|---|---|---|
| wake-up | code 63, PD falling to OUT within 0.5 LSB | 15.5 us | 15.1 us | 16.4 us | 25 us |
| wake-up | codes 0, 1, 8, 31, 32, 55, 62, 63 at three OUT levels | 15.8 us | 15.4 us | 17.1 us | 25 us |
| wake-up, worst case | 0.9 MHz, reset letting go just after a CLK edge, codes 0 and 63 | 17.7 us | 17.2 us | 19.0 us | 20 us (design target) |
| glitch charge | at the pin, outside 0 to the final value widened by 0.5 LSB, every case but one | 0.90 fC | 0.61 fC | 1.91 fC | 2 fC |
| glitch charge | code 32, OUT at 0.5 V (open) | 3.54 fC | 0.63 fC | 8.58 fC | 2 fC |
| start-up | VDDA ramp from 0.1 V with PD high, both loop states | 15.4 us | 15.1 us | 16.4 us | 25 us |

The wake-up times hold for a clock of 0.9 to 1.1 MHz at Iscale = 1 uA.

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
of signoff/idac.toml. The ones here come from the CI run of commit 74223b9.

## Sequencer

The sequencer passes its self-checking Icarus testbench and reset test with no failure and no
unknown output. The stock OpenROAD flow of the kit places and routes it at 1 MHz with a 5% derate
with 599.3 ns of setup slack, 0.097 ns of hold slack and 0 routing
violations (CI run of commit 74223b9, flow/README.md).

## Layout

Sizes as the layout scripts print them and areas as signoff reports them, in the CI run of
commit 74223b9.

| block | size | area |
|---|---|---|
| idac_core | 472.0 x 98.8 um | 47789 um2 |
| idac_out | 387.8 x 124.0 um | 49120 um2 |

Each loop device is two halves, each in its own n-well tied to that device's source, in one
common-centroid row with a dummy at each end. The mirrors are interdigitated with dummies, a
p-tap ring surrounds the loop row, and the 2 pF MIM capacitor lies below the row at its right
end, off the row's centre. Both blocks show no errors in the kit's KLayout DRC rules as signoff
runs them and match their schematics in LVS. The metal density and antenna rules were not run.

![idac_core](layout_idac_core.png)

![idac_out](layout_idac_out.png)

## Open items

The wake-up glitch misses 2 fC for code 32 with OUT at 0.5 V (3.54 fC at tt, 8.58 fC at fast).
While REL_A ramps, the pin carries about 25 nA above the held current at every code, and only
codes 31 and 32 have their band edge close enough to show it. Probe runs of the design review at
tt split it into coupling from the REL_A track to OUT, the gate charge of the switch's NMOS half,
and a few fC from the parking followers. At ss, 2.2 V, -40 C the loop also has a second stable DC
state, which the startup testbench does not start from. Both are listed with their attempts in
signoff/pending, beside the parts of the design not built yet.
