# Design failures

Each entry is a failure met while building the macro, with its cause and the fix now in the design.

## Translinear loop stuck with N1 low
With N1 forced to VSSA as power-down released, OUT stayed near 0 at code 63 at tt and ss
(scratch core testbench, ideal array currents). MT was fully on, M1 took its current and held T
about 1 V, and N3 sat near 0.9 V on the output diodes, so M3 had no VSG and only leakage could
lift N1. The first fix was XMS, a PMOS of 16 array units from VDDA into N1, which recovered the
scratch testbench in about 5 us at ss, -40 C.

## Start-up current too weak in the whole macro
In the `startup` testbench at the slow corner (ss, 2.2 V, -40 C) with N1 held at VSSA until
power-down opened, XMS did not start the loop: OUT read 0 at code 63, 31.5 LSB off, and N1 had
reached only 0.39 V 30 us after PD fell. With the real sinks in place they pull P and Q to VSSA,
and the XMS current leaves N1 through M2 and M5 as soon as N1 rises. XMS is gone. A sensor (XSN,
loaded by one array unit) now turns on an NMOS injector (XSI) from VDDA into N1 while N1 is below
about 0.6 V; in normal operation N1 rests at 1.32 V at that corner and the injector is off. A
scratch run of that testbench at the slow corner then settled 12.2 us after PD fell, 0.03 LSB
from the ideal code 63.

## Feedback device without headroom at the slow corner
With MT at 8/4 its VSD was 0.33 V at ss, 2.2 V, -40 C, which left P at 0.48 V above a cascoded
sink that needs about 0.45 V. MT at 16/2 drops 0.17 V there and P sits at 0.63 V.

## Loop opened at the wrong place
The first stability run opened the gates of both MT and M1 and found a loop gain of -29 dB. M1's
gate is cancelled by N3 following N1 through M2 and M4, so it is not part of the feedback loop.
Opening MT's gate alone gives the 45 dB loop with its dominant pole at N1.

## DC transfer too slow through the level shifters
A DC sweep over the codes of the whole of idac_analog needed gmin stepping at every point,
about 10 s each, because a latch that flips inside a DC step leaves Newton far from the new
state, and so does an array switch whose gate jumps by VDDA. The `transfer` testbench now drives
the VDDA-level code lines of idac_converter with ramps half a code wide, and keeps the integer
points. A run takes about 2.5 min at tt.

## Timestep too small in the sequencer transients
The `function` testbench stopped at the first clock edge after power-down release with
'timestep too small' under method=gear. The default trapezoidal method with reltol=1e-4 ran
through at tt, and KLU halves the time of a transient with the sequencer. At the fast corner the
`function` testbench still stopped at a clock edge, and `startup` at the slow corner, with the
default current and voltage tolerances, so every transient with the sequencer set abstol=0.1 nA
and vntol=10 uV. With the new start-up circuit in idac_core the trapezoidal runs stopped again:
`function` at tt and `startup` and `wakeup` at ss on the IREF pin node, `wakeup` at tt and ss
on the CLK pin node at 6.5 us, and the `wakeup` and `stability` operating points at tt and ss
failed. Raising itl4 to 100 did not help. Every transient with the sequencer now runs gear
integration with those tolerances and rshunt=1e12 (1 TOhm from each node to ground, under 4 pA
a node), and `stability` takes the same rshunt for its operating point.

## Sequencer netlist from Yosys
write_spice joined alias nets with zero-volt sources and wrote no .subckt line for the top,
and the kit flip-flops captured wrongly at ngspice's default reltol of 1e-3. The synthesis
script splits and hides internal nets and writes the .subckt line itself, and every testbench
runs at reltol=1e-4.

## Level shifter with no default state
A symmetric latch powered up half-way with VDD absent and went either way. The latch now has
a pull-down on one side that its own inverted node turns on, and a 38 fF MIM capacitor from
that node to VSS. Each alone sets OUT low while VDDA ramps at tt, ss and ff.

## Array leakage at 125 C
At ff, 125 C, junction and gate-induced leakage of the 15 PMOS drains on each array output moved
code 0 by 0.25% from OUT at 0.5 V to 3.0 V with 2/2 cascodes and 1/0.5 switches. Narrower
cascodes (0.5/8) and switches (0.5/0.5) bring it to 0.09%.

## Bias lines that could rest at zero
With every NMOS cascode biased by a VBNC derived from those same mirrors, the reference mirror had
a state with no current at all. VBPCO, and VBNC from it, are now fed through an uncascoded
device, which cannot turn off.

## Slow bias lines after power-down
With 143 nA bias branches the array took 17 us to reach 1% of its total after power-down,
because of the charge on the VBP and VBPC gate lines. Branches of 571 nA and 286 nA brought it
to 10.6 us, and in the `function` testbench the array still delivered nothing until 10 us after
PD fell. The VBP replica of 36 full-size units doubled the gate load. VBP now comes from a
replica of 72 units drawn at a tenth of the unit's length, fed with 8/7 IREF, and VBPC from
4/7 IREF, so the array currents arrive about 6 us after PD falls at tt.

## Loop nodes lifted above VDDA at wake-up
At tt, code 0 settled 3.5 LSB off (-1.112 uA) for more than 10 us after clamp release in the
`function` testbench. ISRC reached N3 before the array currents reached the sinks, and with M4
and M6 off it charged N3, whose n-wells lifted P, Q and N1 to 4.2 V. P then had to fall by more
than 1 V at 4.5 units. Power-down now holds N3 at VDDA with N1 (XPD4), so every loop node starts
high and only falls. Code 0 then reads -1.0004 uA.

## Output glitch at clamp release at the slow corner
The `wakeup` testbench at the slow corner (ss, 2.2 V, -40 C, code 63) shows OUT sinking up to
22 LSB for about 0.4 us when the clamp is released, although it settles in 12.3 us, inside the
25 us limit. The array currents arrive about 5.5 us after BIAS_EN at that corner, because the
replica charges the array's gate line at 8/7 IREF, so the loop has settled only just before the
end of the 8-clock bias phase. The gate line of the I4 source mirror (G4, about 2 pF) is then still
0.2 V above its level; the source mirror delivers almost nothing, its cascode node has drifted
below VSSA while the mirror was off, and the sink side takes I6 from OUT until both recover. Not
fixed in this release: the bias lines must reach their levels sooner at the slow corner, or the
source mirror must be held near its operating point in power-down. Release 0.2 fixed it with a
longer bias phase and a new release path (see 'Release while the loop still slewed' and 'Output
switch charge and dump nodes at release' below).

## Sequencer transients that stop at a logic edge
With the kit's standard cells, ngspice stops now and then with 'timestep too small' in the middle
of a clock or data edge, the trouble node being the pin node driven through 1 kOhm. A scratch
bench with two flip-flops alone, clocked for 40 us, stopped in 6 of 30 runs (three corners, ten
data phases) under gear integration, and in 5 of 30 with the pin driven through 1 Ohm, but in
none of 30 with 1 pF on the pins. With the whole sequencer and 1 pF pins, 1 of 30 still stopped.
Raising itl4, turning off bypass, or the Sparse solver in place of KLU did not remove it. A given
deck at a given corner always stops at the same point, so a run that stops is listed in the
open items; the cause in the device models is not found yet.

The cause was found later in ngspice itself, which evaluates the PSP devices at the previous
iteration's solution and does not restore it after a rejected time step, so a retry starts from
the rejected state and drifts to NaN. No option cures it. The transient testbenches now run the
sequencer's RTL through ngspice's d_cosim code model with Icarus (bench/idac_top_cosim.spice),
with the analog blocks as transistors, and every wakeup, function and startup run finishes.

## Start-up current that held the loop
The first injector of release 0.2, one PMOS from VDDA into N1 with its gate on T, fades as T
rises, but T also falls when the loop is held off from the other side. In the `transfer`
testbench at the slow corner the operating point of mismatch sample 21 landed in a state where
that injector alone fed N1 (N1 1.73 V, T 1.39 V, M1 and M3 off, OUT still right by accident), and
with OUT at 1.6 V in the loop's stuck state (N1 0.62 V, T 1.49 V, P and Q near VSSA), because at
VSG 0.71 V a 10/1 device could not lift N1 against the sinks. In the `wakeup` testbench the gate
coupling of M1 and M3 dragged T below N1 as N1 came down from VDDA, the injector fought the loop,
and N1 settled about 6 us late. XSV, a 1/4 PMOS with its gate on N1, now sits in series, so
nothing is injected while N1 is high, and XSU is 100/0.5 in its own well, so it lifts N1 out of
the stuck state at the slow corner.

## Release while the loop still slewed
Sizing for the zero's sigma doubled the loop devices (two 200/1.25 halves each) and lengthened
the mirrors to 8/40, so the gate lines took longer to settle after power-down. With the 8-clock
bias phase the clamp opened at 12.5 us at tt while N1 and P were still falling, and OUT sank
9.6 LSB before it rose (wakeup, tt, code 63). The bias phase is now 12 clocks, so the clamp
opens at 16.5 us, after the loop has settled (N1 within 1 mV by about 14.5 us at tt).

## Operating points that stopped on the n-well diodes
With the kit's n-well diodes on T, N1 and N3, the operating points of `startup` (VDDA at 0 V,
-40 C), `wakeup` at the slow corner and `stability` failed gmin and source stepping, the trouble
named in one of those diodes, whose conductance there is far below 1e-20 S. The testbenches that
carry them set rshunt=1e12 (1 TOhm from every node to ground, under 4 pA a node), and the
operating points converge in their own analysis.

## Cold starts in the DC transfer
Each of the three DC sweeps of `transfer` began with an operating point from scratch at a live
code. In 5 of 30 mismatch samples at tt, gmin and source stepping failed there and only the
transient fallback converged, and at the slow corner such a start landed in a wrong state. The
testbench now makes one sweep that starts in power-down, where every loop device is off, opens
the power-down switches, releases the clamp, and walks the codes up at OUT low, down at OUT mid
and up at OUT high, with OUT moved between levels at the end codes. Ideal sources in IREF and
ISCALE drove their nodes to kilovolts in DC while the input cascodes waited for VBNC, so each now
has a diode to VDDA that is reverse biased in operation.

## Output switch charge and dump nodes at release
The glitch of release 0.1 had three causes: the channel charge of the output switches (about
19 fC of one sign near either end of the OUT range), the dump nodes parked a threshold from the
rails, and the two currents reaching OUT through separate switches. In `out_release` (output
stage alone) the glitch charge was 7 to 50 fC. I4 and I6 now meet at one node, SUM, with one
transmission gate to OUT, the release edges are current-starved from the bias lines (about
3 V/us into 38 fF), and two small followers park SUM at OUT's level while the clamp is on. The
first version had a floating operating point once the followers were off, which only the
transient fallback solved (`out_transfer` read 3.5 LSB at tt); leakers that are always off and a
10 nA sink on the PMOS follower's tail fixed it. The worst glitch of `out_release` is now 0.36 fC.

## Glitch of the extracted output stage
The release path above meets 2 fC with idac_out as a schematic, but not extracted. `out_release`
read up to 8.5 fC (fast, code 31, OUT 0.5 V) and the macro's `wakeup` 4.9 fC in a clean-clone CI
run of 2026-12-25 on the tree before the track change below (that run's commit is not in this
history). Capacitance added to REL_A alone reproduced it in the schematic (5 fF gave 2.2 fC), and
placing the release devices together cut REL_A from 54 fF to 13.6 fF, but a smaller XCR mended one
case and not the others.

Zero-volt sources on every device terminal at SUM and OUT in the extracted netlist showed the
cause. The HOLD track ran beside the PLOAD track for the length of the channel (5.7 fF), so the
clamp edge knocked the PMOS parking amplifier's load mirror off for a microsecond while the switch
closed, and that amplifier then sourced 25 nA into OUT. A further 0.9 fC came in at the PD edge
and 0.7 fC at the clamp edge through the OUT stubs, which crossed the PDB_A, HOLD and CLAMPB_A
tracks. HOLD now sits between VDDA and PDB_A, away from every amplifier node, and OUT takes the
top track next to the output switch, so its stubs cross no other track. With the same devices,
`out_release` then gives at most 0.63 fC at code 31 over the three corners and OUT levels, and
the macro's `wakeup` 0 fC in all 21 cases at the fast corner.

Two cases of `out_release` still miss at tt, code 63 with OUT at VDDA/2 (8.6 fC) and code 0 with
OUT at VDDA - 0.6 V (3.1 fC). There the testbench moves the core currents to the new code from the
clamp release on, and the parking amplifiers cannot hold SUM against a 1 uA imbalance for the
microsecond before the slow release edge closes the switch, so SUM's charge follows into OUT.

Those two cases were mended in release 0.4 (the fifth attempt) by the sequence, not the stage:
D now reaches the array a clock after the clamp release, so the core currents move only once
the switch has closed, and `out_release` steps them a microsecond after the release to match.
With the bias-phase tails added, all 27 cases meet 2 fC (at most 0.89 fC, at tt, code 63, OUT at
0.5 V, in the clean-clone CI run of commit 74223b9).

## Power-down current over the limit at the fast corner
`idd` read 52.8 nA in power-down at ff, 3.6 V, 125 C against 50 nA (26.4 nA in release 0.1).
An operating point of the power-down state with a 0 V source in each block's supply and in the
drains of the core's devices (scratch copy of the `idd` run at the fast corner, core as a
schematic) put 52.9 of the 61.7 nA in idac_core: M4 and M6 16.6 nA each and M1 11.8 nA, all three
with VGS near 0 and the full supply across them, and 7.5 nA in the n-well junctions of the loop.
One loop half alone at the same corner draws 8.3 nA at VGS = 0 and still 4.4 nA with its gate
0.6 V above its source, so about half of it is the drain junction to the half's own well, which
only a drain held near the well can stop.
- A switch in M1's drain (XPD5, outside the loop's gate-source sum) lets D1 float up to T in
  power-down: `signoff sim idd --corner fast` 45.8 nA, `startup` 46.2 nA VDD absent. Kept.
- The same switch in the drains of M4 and M6 gave 22 nA, but the transfer sweep out of
  power-down then fell into a wrong state where the pull-ups of N1 and N3 let go (N1 at 0.79 V,
  P at 0.43 V) and needed the transient fallback at six points before it stopped at the slow
  corner. Shorting those two switches in the extracted netlist cured it. Dropped then, and kept
  from release 0.4 (XPD6, XPD7), since the sweep now starts awake at code 0 with the clamp on:
  `signoff sim idd --corner fast` 22.9 nA with the loop wells alone.
- N3 held a diode drop below P and Q in power-down, to turn M4 and M6 off, gave 32 nA but left
  N3 0.57 V low at -40 C, so the wells of M4 and M6 lifted N1 above VDDA at wake-up again and the
  glitch at the slow corner rose from 0 to 27 fC. Dropped.

## Transfer sweep that stopped in one mismatch sample (fixed)
The transfer sweep used to start in power-down and open the power-down switches over 16 code
steps. In the CI runs of this tree before the fix, sample 23 at tt needed the transient fallback
at s = -4.375, and that fallback stopped with 'timestep too small'. Nine changes to that ramp
(listed in the pending list of the time) moved the stop from sample to sample. Scratch runs of
sample 23 then showed the cause: where PD_A falls to about 0.7 V, XPDI can no longer sink the
1 uA reference, and IREF rises from 0.15 V to 0.95 V and VBNC from 0 to 0.45 V within a
fiftieth of a code step. At 0.0002 code steps the path is smooth (no fold, as the earlier note
here supposed), but a sixteenth-code step lands Newton far from it, and gmin and source
stepping failed from there. The fix drops the ramp: the sweep starts awake at code 0 with the
clamp on, the state the sequencer holds once the bias is up. ngspice solves that cold start by
dynamic gmin stepping at tt, slow and fast and in all 30 samples, with no transient fallback
(`signoff sim signoff/idac.toml transfer --corner tt --samples 30` and `--corner slow,fast`,
scratch runs on commit 4585465 with the new deck), and the integer codes of the 29 samples that
ran both ways agree with the old sweep's CI figures to better than 0.0001 LSB.

## Function testbench that read unsettled codes (fixed)
The function testbench held code 0 until 25 us and each later code 10 us, and read each over
the last microsecond. The CI run of commit 4585465 gave 0.43, 0.25 and 0.85 LSB at tt, slow and
fast, against 0.09 LSB of INL in the DC transfer at fast, and the crossings gave 0.87 LSB at ff,
2.2 V, 125 C. A scratch run of the fast corner with OUT written out showed why: code 0 was still
27 nA short at 24.9 us, 22 us after PD fell, and a full-scale step still 12 nA (0.4 LSB) off
10 us later, with a tail of about 2.4 us time constant, so every code sat off the line through
two unsettled end points. The row asks for settled codes. Code 0 now holds until 40 us and each
later code 20 us: the function error reads 0.024, 0.033 and 0.021 LSB at tt, slow and fast
(`signoff sim signoff/idac.toml function --corner tt,slow,fast`, scratch run on the files of
commit 84e7da8).

## Model testbench sweep with the clamp released after the bias
The model testbench first swept idac_analog out of power-down with the clamp released after the
bias, as the transfer testbench does. At tt and -40 C that sweep needed the transient fallback,
which failed. Releasing the clamp while still in power-down converged at tt, slow and fast and
in every case of the model records.

## Model INL at a low scale current, hot (fixed)
The model took k_loop and a_loop through the two end codes of the core testbench. At 100 nA and
125 C the n-well leakage hands each loop output about 2% of the loop's sum whatever the code, and
the two-point fit read that as a_loop = 0.893, so the model's records gave 0.886 LSB of INL
where the core itself, fed the same currents, stays within 0.114 LSB of the line through its end
codes. The model now has a crossing fraction k_cross, and k_loop, a_loop and k_cross are fitted
over nine points of the core sweeps (the end codes, midscale and a quarter, a half and three
quarters of the way to each end). The records give 0.123 LSB there (`make model_records` on
commit 0a353cb). Its
full-scale error there, -7.08%, agrees with the transistors' -7.07% in the transfer testbench at tt,
now that it carries the wells too.

## Flow power grid on a small die
At 25% core utilisation the sequencer's core was 45.6 um wide and the stock power grid stopped
with PDN-0185. At 10% the die is 107.8 um wide and the grid builds.

## Wake-up glitch hidden behind the output hold (fixed)
The `wakeup` testbench integrated the current in the hold source, behind 10 kOhm and 10 pF.
Taken at the pin, the circuit of release 0.3 gave 1.99 fC at tt, code 63, VDDA/2 and 5.15 fC at
code 8, VDDA - 0.6 V (scratch runs of the testbench with the pin source added, on commit
f46418b), where it had printed 0 fC. The testbench now integrates the pin current.

## Slow tail after the clamp release (fixed)
At the fast corner, code 0, VDDA/2, a 0.9 MHz clock and PD falling just after an edge, OUT
settled 25.5 us after PD (scratch run of `wakeup` on commit f46418b). Waveforms of P, Q, I2A, O4
and G4 showed a tail of about 2.8 us time constant after the release, set by the 4.5 standing
units (71 nA in P and O4 at code 0) against some picofarads of gate. 9 standing units gave
1.6 us and 13.5 gave 1.2 us (scratch runs at the same case), 18 gave about 1 us. The design has
18 units a side and a 7:11 scale mirror.

## Bias phase too short at the slow corner (fixed)
With the release moved to 8 or 9 clocks, the loop at ss, 2.2 V, -40 C had not settled when the
clamp opened with a 1.1 MHz clock: 660 fC at code 63. The chain after BIAS_EN took about 8 us
there: IREF charging 21 gates of 40 um2 and VBPCO, then VBP slewing 1980 um2 of array gates from
VDDA, then I2A, then P and Q slewing a volt. We made the IREF gates 1/10, the array units 0.7/14,
let BIAS_EN follow PD so the synchroniser's wait counts as bias time, and hold VBP low in
power-down so the replica diode lifts it after power-down.

## Code step while the output switch closes (fixed)
With the faster tail, `wakeup` at the pin gave 10.9 fC at tt, code 63, VDDA/2. The code moved to
D at the clamp release, the core's currents moved within the microsecond that REL_A takes to
close the switch, the parking followers could not hold SUM (it rose 0.77 V above OUT), and that
charge went into OUT when the switch conducted. D is now applied a clock after the release.

## Held code at the edge of the band (fixed)
With D applied a clock after the release, OUT carries the held code 31 for that clock, which is
-0.5 LSB: exactly the lower edge of the band of every positive final value. At the slow corner
its offset put it 14 to 30 nA below zero, 4.25 fC at code 63 with OUT at 0.5 V. The held code is
now the midscale code on D's side of zero, 31 or 32, so it lies between zero and the final value.

## SUM pulled to VSSA before the release (fixed)
The I6 sink reaches SUM about a microsecond before the I4 source's gate line G4 and pulls SUM to
VSSA, and the 50 nA followers bring it back at about 1 V/us. With the shorter bias phase the
clamp opened with SUM up to 2.3 V from OUT at the fast corner (11.4 fC at code 63, OUT 0.5 V,
1.1 MHz) and at the slow corner. Four things cure it: BIAS_EN follows PD at once, 200 nA more
follower tail while clamped (switched off by the release), G4 held low in power-down so the
source arrives half a microsecond sooner, and the lighter VBP load above. SUM is then within
12 mV of OUT at the release in the cases run at 1.1 MHz.

## Array supply left floating in power-down (fixed)
The array's units and their well moved to VA behind a header, to stop the well's junction
(about 9 nA at 125 C) in power-down. Left floating, VA was kicked to 4.1 V by the gate lines
rising at power-down and came down at 3 mV/us, so `idd` still read 42.9 nA. A pull-down on VA
in the array subcircuit first did nothing, because VSSA was not a port of idac_array and named a
floating local node. With VSSA a port, `idd` read 28.9 nA. In `startup`, the supply's fall
between the two start states then dragged VA below VSSA through the units' gates once both of
its switches were off, and the run stopped with 'timestep too small' at VA. VBP is now pulled low
in power-down, and the testbench's VDDA falls to 0.1 V over 5 us in place of 0 V within 1 us;
with VBP low alone, or the fall to 0.1 V within 1 us, it still stopped.

## Loop with a second DC state at the slow corner (open)
With 99 units the sinks draw up to 1.57 uA from N1. The stability testbench's operating point at
the slow corner settled in a second DC state (N1 0.7 V, T 1.55 V, P and Q near VSSA), where MT is
fully on and M1 carries its current with T a VSG above N1, too high for the injector XSU to
conduct. In scratch runs, XSU at twice the width left codes 0 and 31 in that state, five times the
width cured it in the schematic, and M1's drain switch XPD5 made long (1/20), as a limit on M1's
current, cured it in the schematic and the extracted core. None of them is kept: their effect on
the other testbenches was not run at every corner. The startup testbench leaves power-down from both
of its start states, but it starts neither in that state nor after a slow VDDA ramp with PD low,
and in the design review's runs a transient started in the state stayed there and a 1 ms ramp
with PD low ended in it. The stability and transfer testbenches start from a nodeset. It stands
in signoff/pending.

## Release charge at the pin at codes 31 and 32 (open)
Code 32 with OUT at 0.5 V gives 3.54 fC at tt and 8.58 fC at fast in `wakeup_glitch`. We had put
it down to the NMOS parking follower's load mirror, which sits below its input range at OUT 0.5 V,
sourcing about 30 nA into OUT. The design review's probe runs show 2 to 6 nA from that mirror at
tt. At every code the pin carries about 25 nA above the held current while REL_A ramps, and at tt
it splits into 7.0 fC through the 2.6 fF from the REL_A track to OUT, 8.5 fC of XSN's gate charge
as it turns on, and a few fC either way from the followers. Only codes 31 and 32, whose band edge
lies 0.5 LSB from the held current, show it. The cure at that cause (REL_A screened from OUT,
each switch half sized by its injection rate, the NMOS follower kept from drawing on SUM) is not
built yet. It stands in signoff/pending.

## Operating points lost on the start-up node SX
From the default guess, gmin and source stepping failed at the slow corner in `transfer` and
`stability`, and the transient fallback stopped. SX, between XSV and XSU, rests there on XSU's well
junction of far below 1e-20 S once the testbenches hang the wells of the GDS. Replacing SX by VDDA
in the well instance let gmin stepping complete (scratch run), and both testbenches now start
from a nodeset with SX at VDDA.

## Model testbench lost at the slow corner (fixed)
The model testbench's deck with VDD absent lost the timestep at ss, -40 C, first on the n-well
junctions and then on the compliance diode of IREF while VDDA was still low (`signoff sim
signoff/idac.toml model --corner slow`, scratch runs). It now has the startup testbench's
tolerances, gear integration, a 50 ns step limit and no compliance diodes, and converges.

## Planted fault that stopped the model testbench (fixed)
fault_circuit_output first changed the scale mirror's ratio and was caught by model_fs_error. On
that faulted circuit, whether 8:11 or 7:12, the model testbench's transistor sweep at the slow
corner ran for more than 20 CPU minutes without converging, and the fault could catch nothing
there (clean-clone CI runs of commits 270259d and 55e21bf). The 7:12 fault is now held to the
full_scale row, which its transfer sweep fails at every corner (8.5 to 9.9 %); the model's own
full-scale error still moves with it (9.6 % at tt, scratch run).

## Sequencer leakage in power-down (fixed)
The idd testbench measured VDDA alone with the sequencer as its RTL, and read 29.5 nA in
power-down at the fast corner. With idac_seq as its synthesised netlist on the kit's cells and
VDD counted, a scratch run of the new testbench (`signoff sim signoff/idac.toml idd --corner
fast`) gave 1355 nA there with CLK running, 1326 nA of it from VDD, because six flip-flops and 27
gates of 1.2 V cells leak some 28 nA each at ff and 125 C. The sequencer now sits on VDD_SEQ,
which idac_seqswitch cuts from VDD in power-down with a thick-oxide header and holds at VSS. Its
outputs then sit at VSS, so a stretched reset holds it cleared until the rail is up, and an
isolation gate keeps the clamp channel clamped. The CI run of commit eb8dde5 reads 32.4 nA there,
3.4 nA of it from VDD.

## Wake-up of the transistor sequencer lost in ngspice
The idd testbench first woke the synthesised sequencer in a transient. Each variant stopped with
'timestep too small' at some corner (scratch runs): at tt at 11.6 us while the flip-flops counted
(before the supply switch), at slow as VDD_SEQ rose, at every corner when the testbench loaded the
count into the slave latches through B sources, and at tt at 31.5 us with the clock running
after a load at the operating point. An operating point of the whole macro awake, with the count
at 10 or at 8 held by .ic, failed gmin and source stepping at every corner. The testbench now
takes power-down from the whole macro, which stays in power-down with CLK running, and the
active current from idac_analog with its bias and clamp channels driven by the testbench and its
code from an awake transistor sequencer with its switch and CLK stopped. With CLK running there
the fast run gave 13.67 uA against 13.31 uA with CLK stopped, and the tt run stopped.

## Sequencer rail sagging when the code changes (fixed)
With a 10/0.45 header and 0.6 pF on VDD_SEQ, a scratch run of the idd testbench at the fast
corner showed BIAS_EN dipping to 1.11 V from 1.32 V when D stepped from 0 to 63, because the six
code buffers charge about 0.12 pF of shifter gates from the sequencer's rail at once. The header
is now 16/0.45 and the rail carries 1.4 pF. The reset stretch grew with it (7 um long delay
device), so the reset still lets go about ten rail rise times after PD.
