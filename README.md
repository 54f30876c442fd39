# meanzero_idac

meanzero_idac is a 6-bit bipolar current DAC hard macro for the analog domain of a
microcontroller, on IHP SG13G2 with the 3.3 V sg13_hv devices. It sources or sinks up to the
scale current Iscale (1 uA nominal) at its OUT pin, for offset trim and sensor bias currents set
by firmware. Code D gives

    Iout = Iscale (2D - 63)/63,    LSB = 2 Iscale/63 = 31.7 nA at Iscale = 1 uA

so the output is offset binary around zero, and the bipolar zero is the mean of codes 31 and 32.
The full scale follows the scale current, not the process.

The conversion is done by a subthreshold translinear loop of six matched PMOS (M1 to M6), each in
its own n-well with its bulk on its source. The two overlapping loops give I1 I2 = I3 I4 and
I1 I5 = I3 I6. A steering array sends D + 18 units to I2 and 81 - D units to I5, and the scale
mirror feeds ISRC = (11/7) Iscale into the loop, so

    I4 - I6 = ISRC (I2 - I5)/(I2 + I5) = Iscale (2D - 63)/63

and the reference current cancels. The output stage copies I4 and I6 to OUT. The loop follows
the multifunction circuit of "An Optimized Design of CMOS Analog Multi-Function Circuit in Current
Mode" (P. Vinodhini, C. Anandhan), section II.

## Block diagram

```
 IREF ----> idac_refmirror --VBP,VBPC--> idac_array ==I2A,I5A==> idac_core ==O4,O6==> idac_out --> OUT
 ISCALE --> idac_scalemirror ------------------ISRC-------------> idac_core
 D[5:0] --> idac_seq (31 or 32 while clamped) --> idac_lshv x6 --CODE_A/CODEB_A--> idac_array
 PD, CLK -> idac_seq --BIAS_EN, CLAMP--> idac_lshv x2 --> power-down and release switches
 PD ------> idac_seqswitch --VDD_SEQ, PD_SEQ--> idac_seq, and CLAMP on to its shifter while PD_SEQ is high
```

| block | file | function |
|---|---|---|
| idac_refmirror | netlist/idac_refmirror.spice | cascoded NMOS input mirror for IREF, array gate and cascode bias, VBNC and VBPCO |
| idac_scalemirror | netlist/idac_scalemirror.spice | cascoded NMOS input mirror for ISCALE, 7:11 PMOS source of ISRC |
| idac_array | netlist/idac_array.spice | 99 cascoded PMOS units, binary groups with differential switches, 2 x 18 standing units, on a supply VA that power-down opens (written by scripts/gen_array.py, which tests/test_array_netlist.py reruns against the committed file) |
| idac_core | netlist/idac_core.spice | M1 to M6 in two halves each, drain switches on M1, M4 and M6, feedback device MT (gate on port NFB), start-up injector, I2 and I5 sink mirrors, 2 pF MIM at N1; drawn by scripts/layout_idac_core.py |
| idac_out | netlist/idac_out.spice | cascoded sink and source mirrors meeting at one node, starved release edges, parking followers with extra tail current while clamped, one transmission gate to OUT; drawn by scripts/layout_idac_out.py |
| idac_lshv | netlist/idac_lshv.spice | VDD to VDDA level shifter with a defined state while VDD is absent |
| idac_seq | rtl/idac_seq.sv | wake-up sequencer, synthesised to kit cells by scripts/synth_seq.tcl for the macro netlist |
| idac_seqswitch | netlist/idac_seqswitch.spice | thick-oxide header that cuts the sequencer's VDD in power-down, reset stretch that holds the sequencer cleared until its supply is up, clamp isolation gate |
| idac_converter | netlist/idac_converter.spice | every analog block but the level shifters |
| idac_analog | netlist/idac_analog.spice | idac_converter and the eight level shifters |
| idac_top | netlist/idac_top.spice | idac_analog, idac_seq and idac_seqswitch |

## Results

The datasheet is doc/datasheet.md, with its curves and the layouts. Every figure below comes
from the clean-clone `.ci/run` of commit eb8dde5 on 2026-12-25, which exited 0 in 23 minutes of
wall time on 8 cores. idac_core and idac_out are simulated from their extracted layouts
(capacitance only), the other analog blocks from their schematics. The transient testbenches run
the sequencer's RTL, and the idd testbench its synthesised netlist on the kit's cells. Verdicts:
idac_core SIGNOFF PASS, idac_out SIGNOFF PASS, idac SIGNOFF OPEN (wakeup_glitch, below). Corners:
tt (3.3 V, 27 C, VDD 1.2 V), slow (ss, 2.2 V, -40 C, VDD 1.08 V), fast (ff, 3.6 V, 125 C, VDD
1.32 V).

| row | bench | limit | tt | slow | fast |
|---|---|---|---|---|---|
| function_tt, function | function | 1 LSB | 0.032 LSB | 0.027 LSB | 0.040 LSB |
| inl | transfer | 1 LSB | 0.120 LSB | 0.065 LSB | 0.124 LSB |
| full_scale ((I(63) - I(0))/2 against ISCALE, zero offset excluded) | transfer | 3 % | 0.73 % | 0.76 % | 0.61 % |
| dnl_mismatch (30 samples) | transfer | 0.5 LSB | 0.307 LSB | | |
| zero_sigma (30 samples) | transfer | 0.5 LSB | 0.292 LSB | | |
| inl_low_scale (stretch, 100 nA, 125 C) | transfer | 1 LSB | 0.010 LSB | | |
| wakeup (code 63) | wakeup | 25 us | 15.5 us | 15.1 us | 16.4 us |
| wakeup_codes (8 codes x 3 OUT levels) | wakeup | 25 us | 15.8 us | 15.4 us | 17.1 us |
| wakeup_worst (project row, 0.9 MHz, PD 56 ns before an edge that the reset still holds off, codes 0 and 63) | wakeup | 20 us | 17.7 us | 17.2 us | 19.0 us |
| wakeup_glitch (8 codes x 3 OUT levels, at the pin) | wakeup | 2 fC | 3.54 fC (open) | 0.63 fC | 8.58 fC (open) |
| wakeup_worst_glitch (project row) | wakeup | 2 fC | 0.53 fC | 0.47 fC | 0.52 fC |
| wakeup_fast_clock_glitch (project row, 1.1 MHz, PD 309 ns before an edge) | wakeup | 2 fC | 0.53 fC | 0.46 fC | 0.52 fC |
| startup (both start states) | startup | 25 us | 15.4 us | 15.1 us | 16.4 us |
| loop_stability | stability | 60 deg | 82.5 deg | 83.1 deg | 85.4 deg |
| loop_step_overshoot | stability | 14.5 % | 0.09 % | 0.01 % | 1.55 % |
| loop_step_ringing | stability | 1 % | 0 % | 0.003 % | 0.02 % |
| idd_active (VDDA and VDD, VDD share 0.006 uA) | idd | 15 uA | 12.4 uA | | |
| idd_powerdown, idd_powerdown_target (VDDA and VDD, every well, CLK running, VDD share 3.4 nA) | idd | 50 nA, 40 nA at fast | | | 32.4 nA |
| vdd_absent_idd, vdd_absent_idd_target (project rows) | startup | 50 nA, 40 nA | 7.1 nA | 4.7 nA | 29.8 nA |
| vdd_absent_out (project row) | startup | 1.6 nA | 0.007 nA | 0.004 nA | 0.011 nA |
| shifter_worst_pair (project row) | function | 200 ns | 29.4 ns | 29.2 ns | 32.5 ns |
| model_full_scale | model | 1 % | 0.0007 % | 0.015 % | 0.005 % |
| model_code_error (project row, codes 1, 31, 32, 62) | model | 0.1 LSB | 0.028 LSB | 0.009 LSB | 0.032 LSB |
| model_fs_error (project row) | model | 3 % | 0.47 % | 0.53 % | 0.27 % |
| logic_bench, logic_reset | logic | 0 | 0, 0 | | |
| flow_setup, flow_hold, flow_route | flow | at least 0 ns, at least 0 ns, 0 | 599.3 ns, 0.097 ns, 0 | | |
| core_error (idac_core alone) | core_transfer | 0.25 LSB | 0.015 LSB | 0.017 LSB | 0.117 LSB |
| out_error (idac_out alone) | out_transfer | 0.25 LSB | 0.014 LSB | 0.007 LSB | 0.043 LSB |
| out_release_glitch (idac_out alone) | out_release | 2 fC | 0.89 fC | 0.65 fC | 0.58 fC |

The six planted faults are caught: fault_circuit_block by inl, fault_circuit_output by
full_scale (it moves the model's own full-scale error to 9.6 % at tt too, in a scratch run), fault_model_code by model_code_error, fault_logic by logic_bench, fault_layout by
the LVS of idac_core and fault_layout_order by tests/test_layout_centroid.py.

The mismatch rows run at tt, over all 30 samples. wakeup_glitch misses 2 fC at one case of its
72, code 32 with OUT at 0.5 V, at tt and fast (3.54 and 8.58 fC). The next worst is code 32 with
OUT at VDDA/2 at fast (1.91 fC), and every other case, and every case of the worst-phase and
fast-clock rows, stays within 0.90 fC. It stands with its cause and attempts in
`signoff/pending`, beside a second DC state of the loop at the slow corner and the active current
with CLK running, which the idd testbench does not measure at tt. The same list holds the parts
of the design not built yet, each with its reason. The wakeup_worst row
has 5% of margin at the fast corner (18.99 us, against 18.9 us in the CI run of commit 74223b9
before the supply switch, whose reset stretch adds 65 ns there). In power-down the idd testbench reads 7.1 nA at tt (0.14 nA from VDD),
and awake at fast 13.3 uA (1.10 uA from VDD, the sequencer's cells). The layouts are in doc/layout_idac_core.png
and doc/layout_idac_out.png, the crossings of the ranges in doc/crossings.md, the matching budget
in doc/matching.md and the model's records in doc/model_records.md (run on the circuit of release
0.3 and not rerun for this release).

## CPU

Each run is one ngspice process on one thread. CPU minutes a run are the wall time of the run's
folder in the same CI run, with 8 runs at a time on 8 cores.

| bench | runs | CPU minutes a run | CPU minutes |
|---|---|---|---|
| wakeup | 111 | 0.67 | 74.8 |
| transfer (3 corners, 30 samples, low scale) | 34 | 0.93 | 31.7 |
| startup | 3 | 3.89 | 11.7 |
| function | 3 | 2.28 | 6.8 |
| idd | 2 | 3.22 | 6.4 |
| stability | 3 | 2.12 | 6.3 |
| total of the deck runs | 156 | | 137.8 |

These are the deck runs of signoff/idac.toml in the clean-clone `.ci/run` of commit eb8dde5. The
command benches (model, logic, flow), the runs of idac_core and idac_out, the planted faults'
reruns of their rows, DRC, LVS and extraction of the two drawn blocks, pytest and the builds take
the rest. The same measure gave 0.54 CPU minutes a wake-up run and 109 CPU minutes for all
testbench runs in the CI run of commit 74223b9, before the supply switch. The idd testbench now
simulates two sequencers on the kit's cells and two macros, and takes 3.3 CPU minutes a run
against 0.6. A wake-up run took 1.38 CPU minutes in release 0.3: its clock edges and the 0.2 ns
corner of the clock pin set most of its 150 to 200 time points a microsecond. The clock now stops
after the edge that applies D, the clock pin carries no routing capacitance in the sequencer
testbenches, PD falls at 1 us and the run ends at 26 us.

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

D is not registered. After wake-up it passes straight to the array, so no setup or hold time to
CLK applies, and a stopped clock does not freeze the code. A change of D steps OUT directly,
and bits that change at different times pass through intermediate codes for the skew between them.

## Power-down and wake-up

In power-down every NMOS gate line and the array's gate line VBP are pulled to VSSA, the other
PMOS gate lines to VDDA, the array's supply VA is cut from VDDA and pulled low, the drains of M1, M4
and M6 are opened, IREF and ISCALE are shunted to VSSA, and OUT is disconnected.

The sequencer's cells are the kit's 1.2 V cells, which leak some 28 nA each at ff and 125 C, so
in power-down idac_seqswitch cuts their supply VDD_SEQ from VDD with a thick-oxide PMOS header and
holds it at VSS. The sequencer's outputs then sit at VSS, which the shifters read as bias off and
code 0, and an isolation gate on VDD holds the clamp channel clamped. CLK may run in power-down,
because it only drives gates of the unpowered cells. As PD falls the header lifts VDD_SEQ within
7 to 22 ns, and the sequencer's reset PD_SEQ, which clears it asynchronously, lets go 65 to 277 ns
after PD (tt 106 ns, wakeup testbench in the CI run of commit eb8dde5), once the rail is up,
since flip-flops powering up come up in any state.

BIAS_EN follows PD_SEQ at once, so the bias lines and the loop start as the reset lets go. PD_SEQ
also passes through two flip-flops, and from the second rising edge of CLK the sequencer counts
9 clocks to the clamp release and a tenth to applying D, so the clamp opens at the 11th edge
after the reset lets go and D reaches the array at the 12th. Until then the array holds the midscale code on D's side of
zero (31, or 32 when D is 32 or above). The output stage's two currents meet at one node, which
two small followers park at OUT's level while the clamp is on, with extra tail current that the
release switches off. The release edges are current-starved (about 3 V/us), so the switch charge
leaves as a current inside the glitch band, and OUT carries the half LSB of the held code, which
lies between zero and the final value, for the clock before D arrives.

At 1.1 MHz the bias gets at least 9.1 us before the clamp opens. At 0.9 MHz with the reset
letting go just after an edge, D arrives at most 13.6 us after PD.

With VDD absent the level shifters come up with OUT low, so BIAS_EN reads low and the macro is in
power-down. The clamp channel then reads released, but OUT stays disconnected, because the
output switch closes only when both the clamp is off and the bias is on.

## Simulation

The testbenches are plain ngspice decks in bench/, run by `signoff` at the corners of
signoff/idac.limits.toml. The transient testbenches (function, wakeup, startup) run the
sequencer's RTL inside ngspice through the d_cosim code model with Icarus, while every analog
block stays transistors: ngspice 45 loses the timestep on the kit's flip-flops after a rejected
step. The macro netlist idac_top keeps the sequencer synthesised to the kit's cells, and the idd
testbench simulates those cells, because their VDD current is part of the supply current. It holds
one whole macro in power-down with CLK running, and takes the active current from idac_analog
with its bias and clamp channels driven by the testbench and its code from an awake transistor
sequencer with its supply switch and CLK held low. The macro's operating point converges only
from power-down, and every wake-up of the transistor sequencer that we tried stopped ngspice at
some corner (doc/failures.md).
idac_core and idac_out are simulated from their extracted layouts in every testbench. The
n-well junctions, which neither the device model nor the extraction holds, are added from the
kit's diode model. The drawn blocks' wells, from their GDS by scripts/well_junctions.py
(bench/drawn_wells.spice, generated and committed), are in every testbench of the macro. The
outlines estimated for the other blocks in bench/schematic_wells.spice are in the idd, startup
and model testbenches, which measure the supply and leakage currents. `make crossings` runs the shortest
testbenches at the crossings of the supply, temperature and passive ranges (doc/crossings.md).

The Verilog-A model (model/idac.va, compiled by OpenVAF) follows the circuit's equations. The
model testbench (model/run_model.py) simulates the blocks at each corner, fits the model's
parameters from them and compares its full scale with idac_analog's at codes 0 and 63, its
output at codes 1, 31, 32 and 62 (model_code_error), and its VDDA current with VDD absent. It
fails when any of its own decks took its operating point from ngspice's transient fallback. The
logic testbench (bench/logic/) runs a self-checking Icarus testbench of the sequencer against a
cycle model of the sequence, and a reset test. flow/ places and routes the sequencer with the
kit's stock OpenROAD flow.

## Use

The project needs ngspice, Yosys with read_slang, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts
in $FLOW_HOME, KLayout's Python module with the kit's PCells, Python 3 with pytest and
matplotlib, and `signoff`, the sign-off command installed on the design machines. `.ci/run`
installs what pip and apt can provide and checks that the others are present.

| command | what it does |
|---|---|
| `make` | synthesises the sequencer to build/idac_seq.spice, compiles its RTL for d_cosim and the model to build/idac.osdi, and draws both layouts into build/gds |
| `make test` | runs pytest, our own LU.b and wide-metal check on each layout, prints `signoff/pending`, then `signoff run` on signoff/idac_core.toml, signoff/idac_out.toml and signoff/idac.toml |
| `make datasheet` | draws the datasheet's curves from a signoff run of signoff/idac.toml (SPEC_RUN, build/signoff/idac/spec by default) |
| `make model_records` | every code on the model at three scale currents and temperatures, into doc/model_records.md |
| `make crossings` | the shortest testbenches at the crossings of the ranges, outside CI |
| `make pictures` | the layout pictures in doc/ |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means every failure is on the list of open items in `signoff/pending`, which also lists every row,
cell and fault of the specification not built yet.
