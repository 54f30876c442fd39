meanzero_idac transfer, DC over every code at three OUT voltages
.include ../netlist/idac_converter.spice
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

* CODE
* The swept source sets the six code lines at VDDA level. Each line moves over half a code
* between integers, so DC continuation follows the steering without gmin stepping, and only
* integer codes are kept. The level shifters are left out here because a latch flipping
* inside a DC sweep costs several seconds of gmin stepping for each code; every transient
* testbench runs through them.
Vsweep sweep 0 0
Bb5 cb5 0 V = {vdd}*min(max(((v(sweep) + 16.5 - 64*floor((v(sweep) + 16.5)/64)) - 16)/0.5 + 0.5, 0), 1)*min(max((48 - (v(sweep) + 16.5 - 64*floor((v(sweep) + 16.5)/64)))/0.5 + 0.5, 0), 1)
Bc5 c5 0 V = {vdd} - v(cb5)
Bb4 cb4 0 V = {vdd}*min(max(((v(sweep) + 8.5 - 32*floor((v(sweep) + 8.5)/32)) - 8)/0.5 + 0.5, 0), 1)*min(max((24 - (v(sweep) + 8.5 - 32*floor((v(sweep) + 8.5)/32)))/0.5 + 0.5, 0), 1)
Bc4 c4 0 V = {vdd} - v(cb4)
Bb3 cb3 0 V = {vdd}*min(max(((v(sweep) + 4.5 - 16*floor((v(sweep) + 4.5)/16)) - 4)/0.5 + 0.5, 0), 1)*min(max((12 - (v(sweep) + 4.5 - 16*floor((v(sweep) + 4.5)/16)))/0.5 + 0.5, 0), 1)
Bc3 c3 0 V = {vdd} - v(cb3)
Bb2 cb2 0 V = {vdd}*min(max(((v(sweep) + 2.5 - 8*floor((v(sweep) + 2.5)/8)) - 2)/0.5 + 0.5, 0), 1)*min(max((6 - (v(sweep) + 2.5 - 8*floor((v(sweep) + 2.5)/8)))/0.5 + 0.5, 0), 1)
Bc2 c2 0 V = {vdd} - v(cb2)
Bb1 cb1 0 V = {vdd}*min(max(((v(sweep) + 1.5 - 4*floor((v(sweep) + 1.5)/4)) - 1)/0.5 + 0.5, 0), 1)*min(max((3 - (v(sweep) + 1.5 - 4*floor((v(sweep) + 1.5)/4)))/0.5 + 0.5, 0), 1)
Bc1 c1 0 V = {vdd} - v(cb1)
Bb0 cb0 0 V = {vdd}*min(max(((v(sweep) + 1 - 2*floor((v(sweep) + 1)/2)) - 0.5)/0.5 + 0.5, 0), 1)*min(max((1.5 - (v(sweep) + 1 - 2*floor((v(sweep) + 1)/2)))/0.5 + 0.5, 0), 1)
Bc0 c0 0 V = {vdd} - v(cb0)
Vpd pd_a 0 0
Vpdb pdb_a 0 {vdd}
Vrel clampb_a 0 {vdd}

* OUTPUT
* The three levels sit on spare nodes, so the control block can read them.
Vlevel_mid level_mid 0 {vdd/2}
Vlevel_high level_high 0 {vdd - 0.6}
Vout outsrc 0 0.5
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 iref iscale c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 pd_a pdb_a clampb_a out idac_converter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* OUT positive when sourced, which is current into Vout
dc vsweep 0 63 0.25
let low = i(vout)
let vmid = v(level_mid)[0]
alter vout dc = $&vmid
dc vsweep 0 63 0.25
let mid = i(vout)
let vhigh = v(level_high)[0]
alter vout dc = $&vhigh
dc vsweep 0 63 0.25
let high = i(vout)
let scale = i(vmscale)

* INTEGER CODES
* Every fourth point of a sweep is an integer code.
setplot new
let code = vector(64)
let iout_low = vector(64)
let iout_mid = vector(64)
let iout_high = vector(64)
let iscale = vector(64)
let k = 0
while k < 64
  let iout_low[k] = dc1.low[4*k]
  let iout_mid[k] = dc2.mid[4*k]
  let iout_high[k] = dc3.high[4*k]
  let iscale[k] = dc3.scale[4*k]
  let k = k + 1
end
wrdata transfer.dat code iout_low iout_mid iout_high iscale
.endc
.end
