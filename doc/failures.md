# Design failures

Each entry is a failure met while building release 0.1, with its cause and the fix now in the design.

## Translinear loop stuck with N1 low
With N1 forced to VSSA as power-down released, OUT stayed near 0 at code 63 at tt and ss
(scratch core testbench, ideal array currents). MT was fully on, M1 took its current and held T
about 1 V, and N3 sat near 0.9 V on the output diodes, so M3 had no VSG and only leakage could
lift N1. We added XMS, a PMOS of 16 array units from VDDA into N1. Since
I4 - I6 = ISRC (I2 - I5)/(I2 + I5) holds for any I3, the standing current moves no code. The loop
now recovers in about 5 us at ss, -40 C. The `startup` testbench runs both start states.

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
'timestep too small' under method=gear. The default trapezoidal method with reltol=1e-4 runs
through, and KLU halves the time of a transient with the sequencer. At the fast corner the
`function` testbench still stopped at a clock edge, and `startup` at the slow corner, with the
default current and voltage tolerances. Every transient with the sequencer now sets
abstol=0.1 nA and vntol=10 uV; the fast `function` run then goes through with an error of
0.016 LSB.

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
