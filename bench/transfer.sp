meanzero_idac transfer, DC over every code at three OUT voltages, one sweep from the clamped state
.include ../netlist/idac_converter.spice
.include drawn_wells.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u

* SUPPLIES
Vdda vdda 0 {vdd}

* The operating point failed at the slow corner until every node got 1 TOhm to ground (rshunt),
* under 4 pA at OUT, far below 0.01 LSB.
.option rshunt=1e12

* REFERENCE AND SCALE CURRENTS
Iref 0 refsrc 1u
Cref refsrc 0 1p
Rref refsrc refpin 1meg
Vmref refpin iref 0
Iscale 0 scalesrc {iscale}
Cscale scalesrc 0 1p
Rscale scalesrc scalepin 1meg
Vmscale scalepin iscale 0
* Where the input mirrors' cascodes do not conduct (VBNC low), neither pin takes its current and
* an ideal source would drive its node to kilovolts in DC. The diodes hold it near VDDA there and
* are reverse biased in operation (the source side sits near 1.8 V).
Dref refsrc vdda compliance
Dscale scalesrc vdda compliance
.model compliance d is=1e-15 rs=1e6

* SWEEP PATH
* One DC sweep starts awake at code 0 with the clamp on, as the sequencer holds it once the bias is
* up, and carries the circuit through the codes at the three OUT levels, so the only operating
* point solved from scratch is the clamped one, which ngspice reaches by gmin stepping at every
* corner and mismatch sample. An earlier sweep opened the power-down switches first, and in one
* mismatch sample the steep rise of IREF where its shunt lets go lost Newton (doc/failures.md).
* -1 to -0.25  clamp released, as the sequencer does once the bias has settled, code 0, OUT low
* -1 to 63     code up at OUT low (code k at s = k)
* 63 to 64     OUT from low to mid at code 63
* 64 to 127    code down at OUT mid (code k at s = 127 - k)
* 127 to 128   OUT from mid to high at code 0
* 128 to 191   code up at OUT high (code k at s = 128 + k)
* Sixteenth-code steps move a code line VDDA/8 a point. At quarter-code steps a line jumped
* VDDA/2, Newton lost the loop and ngspice solved that point again from a cold start.
Vsweep sweep 0 0
Bcode code 0 V = max(min(v(sweep), 63), -0.25)*(v(sweep) < 64) + (127 - v(sweep))*(v(sweep) >= 64)*(v(sweep) < 127) + max(v(sweep) - 128, 0)*(v(sweep) >= 127)
Vpd pd_a 0 0
Vpdb pdb_a 0 {vdd}
Blevel level 0 V = 0.5 + ({vdd/2} - 0.5)*min(max(v(sweep) - 63, 0), 1) + ({vdd - 0.6} - {vdd/2})*min(max(v(sweep) - 127, 0), 1)

* CODE LINES
* Each line moves over half a code between integers, so DC continuation follows the steering.
* The level shifters are left out here because a latch flipping inside a DC step costs several
* seconds of gmin stepping; every transient testbench runs through them.
Bb5 cb5 0 V = {vdd}*min(max(((v(code) + 16.5 - 64*floor((v(code) + 16.5)/64)) - 16)/0.5 + 0.5, 0), 1)*min(max((48 - (v(code) + 16.5 - 64*floor((v(code) + 16.5)/64)))/0.5 + 0.5, 0), 1)
Bc5 c5 0 V = {vdd} - v(cb5)
Bb4 cb4 0 V = {vdd}*min(max(((v(code) + 8.5 - 32*floor((v(code) + 8.5)/32)) - 8)/0.5 + 0.5, 0), 1)*min(max((24 - (v(code) + 8.5 - 32*floor((v(code) + 8.5)/32)))/0.5 + 0.5, 0), 1)
Bc4 c4 0 V = {vdd} - v(cb4)
Bb3 cb3 0 V = {vdd}*min(max(((v(code) + 4.5 - 16*floor((v(code) + 4.5)/16)) - 4)/0.5 + 0.5, 0), 1)*min(max((12 - (v(code) + 4.5 - 16*floor((v(code) + 4.5)/16)))/0.5 + 0.5, 0), 1)
Bc3 c3 0 V = {vdd} - v(cb3)
Bb2 cb2 0 V = {vdd}*min(max(((v(code) + 2.5 - 8*floor((v(code) + 2.5)/8)) - 2)/0.5 + 0.5, 0), 1)*min(max((6 - (v(code) + 2.5 - 8*floor((v(code) + 2.5)/8)))/0.5 + 0.5, 0), 1)
Bc2 c2 0 V = {vdd} - v(cb2)
Bb1 cb1 0 V = {vdd}*min(max(((v(code) + 1.5 - 4*floor((v(code) + 1.5)/4)) - 1)/0.5 + 0.5, 0), 1)*min(max((3 - (v(code) + 1.5 - 4*floor((v(code) + 1.5)/4)))/0.5 + 0.5, 0), 1)
Bc1 c1 0 V = {vdd} - v(cb1)
Bb0 cb0 0 V = {vdd}*min(max(((v(code) + 1 - 2*floor((v(code) + 1)/2)) - 0.5)/0.5 + 0.5, 0), 1)*min(max((1.5 - (v(code) + 1 - 2*floor((v(code) + 1)/2)))/0.5 + 0.5, 0), 1)
Bc0 c0 0 V = {vdd} - v(cb0)
Bclampb clampb_a 0 V = {vdd}*min(max((v(sweep) + 1)/0.75, 0), 1)

* OUTPUT
Vout outsrc level 0
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 iref iscale c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 pd_a pdb_a clampb_a out idac_converter

* STARTING POINT
* At the slow corner SX, between the start-up devices XSV and XSU, rests on XSU's well junction of
* far below 1e-20 S, and from the default guess gmin and source stepping failed and the transient
* fallback stopped. SX at VDDA and the loop's levels by a VSG near 0.8 V get there.
.nodeset v(xdut.n1)={vdd - 0.8} v(xdut.xcore.t)={vdd - 0.25} v(xdut.isrc)={vdd - 0.8}
.nodeset v(xdut.xcore.sx)={vdd}

* N-WELL JUNCTIONS OF THE DRAWN BLOCKS
* Their leakage at 125 C is a few percent of a 100 nA scale current.
XCORE_WELLS xdut.xcore.t xdut.n1 xdut.isrc vdda xdut.xcore.sx 0 idac_core_wells
XOUT_WELLS vdda 0 idac_out_wells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* OUT positive when sourced, which is current into Vout
dc vsweep -1 191 0.0625
let iout = i(vout)
let scale = i(vmscale)

* INTEGER CODES
* Point n sits at s = -1 + n/16.
setplot new
let code = vector(64)
let iout_low = vector(64)
let iout_mid = vector(64)
let iout_high = vector(64)
let iscale = vector(64)
let k = 0
while k < 64
  let iout_low[k] = dc1.iout[16*(k + 1)]
  let iout_mid[k] = dc1.iout[16*(128 - k)]
  let iout_high[k] = dc1.iout[16*(129 + k)]
  let iscale[k] = dc1.scale[16*(129 + k)]
  let k = k + 1
end
wrdata transfer.dat code iout_low iout_mid iout_high iscale
.endc
.end
