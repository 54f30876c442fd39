meanzero_idac function, wake-up then a code walk through the logic pins
.include idac_top_cosim.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.include drawn_wells.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u

.option abstol=1e-10 vntol=1e-5 method=gear rshunt=1e12

* In power-down the loop nodes and the inner nodes of the extracted output stage float on
* junctions, and gmin and source stepping failed at tt and slow; 1 TOhm from every node to ground
* (under 4 pA a node at 3.6 V) gives the operating point in its own analysis.

* SUPPLIES
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd_logic}

* REFERENCE AND SCALE CURRENTS
Iref 0 refsrc 1u
Cref refsrc 0 1p
Rref refsrc refpin 1meg
Vmref refpin iref 0
Iscale 0 scalesrc {iscale}
Cscale scalesrc 0 1p
Rscale scalesrc scalepin 1meg
Vmscale scalepin iscale 0

* CLOCK AND POWER-DOWN
* The clock stops after 19 cycles, well after the clamp is released, since the code must
* follow D without it.
Vclk clks 0 pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u 19)
Rclk clks clk 1k
Vpd pds 0 pwl(0 {vdd_logic} 3u {vdd_logic} 3.002u 0)
Rpd pds pd 1k

* CODE WALK
* 0, 63, 1, 62, 31, 32, 21, 6: code 0 until 40 us, then 20 us each. Code 6 gives bits 1 to 4 a
* pattern that no other code of the walk has, so crossed code lines show. A full-scale step
* leaves 12 nA (0.4 LSB) 10 us later at the fast corner, and code 0 is still 27 nA short 22 us
* after PD falls (doc/failures.md), so each code dwells twice that and is read over its last
* microsecond.
Vd5 d5s 0 pwl(0 0 40u 0 40.002u {vdd_logic} 60u {vdd_logic} 60.002u 0 80u 0 80.002u {vdd_logic} 100u {vdd_logic} 100.002u 0 120u 0 120.002u {vdd_logic} 140u {vdd_logic} 140.002u 0)
Vd4 d4s 0 pwl(0 0 40u 0 40.002u {vdd_logic} 60u {vdd_logic} 60.002u 0 80u 0 80.002u {vdd_logic} 120u {vdd_logic} 120.002u 0 140u 0 140.002u {vdd_logic} 160u {vdd_logic} 160.002u 0)
Vd3 d3s 0 pwl(0 0 40u 0 40.002u {vdd_logic} 60u {vdd_logic} 60.002u 0 80u 0 80.002u {vdd_logic} 120u {vdd_logic} 120.002u 0)
Vd2 d2s 0 pwl(0 0 40u 0 40.002u {vdd_logic} 60u {vdd_logic} 60.002u 0 80u 0 80.002u {vdd_logic} 120u {vdd_logic} 120.002u 0 140u 0 140.002u {vdd_logic})
Vd1 d1s 0 pwl(0 0 40u 0 40.002u {vdd_logic} 60u {vdd_logic} 60.002u 0 80u 0 80.002u {vdd_logic} 120u {vdd_logic} 120.002u 0 160u 0 160.002u {vdd_logic})
Vd0 d0s 0 pwl(0 0 40u 0 40.002u {vdd_logic} 80u {vdd_logic} 80.002u 0 100u 0 100.002u {vdd_logic} 120u {vdd_logic} 120.002u 0 140u 0 140.002u {vdd_logic} 160u {vdd_logic} 160.002u 0)
Rd5 d5s d5 1k
Rd4 d4s d4 1k
Rd3 d3s d3 1k
Rd2 d2s d2 1k
Rd1 d1s d1 1k
Rd0 d0s d0 1k

* CHIP ROUTING AT THE LOGIC PINS
* CLK has none here: in this testbench it drives only the sequencer's RTL, and the 0.2 ns corner
* of 1 kOhm and 0.2 pF cost some 40 time steps at each clock edge.
Cpin_pd pd 0 0.2p
Cpin_d5 d5 0 0.2p
Cpin_d4 d4 0 0.2p
Cpin_d3 d3 0 0.2p
Cpin_d2 d2 0 0.2p
Cpin_d1 d1 0 0.2p
Cpin_d0 d0 0 0.2p
Cpin_ls_in ls_in 0 0.2p

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 vdd 0 iref iscale d5 d4 d3 d2 d1 d0 pd clk out idac_top_cosim

* N-WELL JUNCTIONS OF THE DRAWN BLOCKS
XCORE_WELLS xdut.xanalog.xconv.xcore.t xdut.xanalog.xconv.n1 xdut.xanalog.xconv.isrc vdda xdut.xanalog.xconv.xcore.sx 0 idac_core_wells
XOUT_WELLS vdda 0 idac_out_wells

* SHIFTER AT ITS WORST SUPPLY PAIR
* VDDA 3.6 V against VDD 1.08 V, whatever the corner, so the input has the least drive
* against the strongest cross-coupled PMOS.
Vls_a ls_a 0 3.6
Vls_d ls_d 0 1.08
Vls_in ls_ins 0 pulse(0 1.08 20u 2n 2n 20u 40u)
Rls_in ls_ins ls_in 1k
XLS ls_d ls_a 0 ls_in ls_out ls_outb idac_lshv
Cls_out ls_out 0 0.3p
Cls_outb ls_outb 0 0.3p

.control
set num_threads=1
save i(vout) i(vmscale) v(ls_out) v(ls_outb)
tran 0.2u 180u 0 50n

* SETTLED CODES
* OUT positive when sourced, which is current into Vout
meas tran i0 avg i(vout) from=39u to=40u
meas tran i63 avg i(vout) from=59u to=60u
meas tran i1 avg i(vout) from=79u to=80u
meas tran i62 avg i(vout) from=99u to=100u
meas tran i31 avg i(vout) from=119u to=120u
meas tran i32 avg i(vout) from=139u to=140u
meas tran i21 avg i(vout) from=159u to=160u
meas tran i6 avg i(vout) from=179u to=180u

* SHIFTER LEVELS AND EDGES
meas tran ls_rise_t when v(ls_out)=1.8 rise=1
meas tran ls_fall_t when v(ls_out)=1.8 fall=1
meas tran ls_out_high find v(ls_out) at=39u
meas tran ls_out_low find v(ls_out) at=59u
meas tran ls_outb_low find v(ls_outb) at=39u
meas tran ls_outb_high find v(ls_outb) at=59u

* ERROR AGAINST THE ENDPOINT LINE
let lsb = (i63 - i0)/63
let e1 = abs(i1 - i0 - 1*lsb)/lsb
let e62 = abs(i62 - i0 - 62*lsb)/lsb
let e31 = abs(i31 - i0 - 31*lsb)/lsb
let e32 = abs(i32 - i0 - 32*lsb)/lsb
let e21 = abs(i21 - i0 - 21*lsb)/lsb
let e6 = abs(i6 - i0 - 6*lsb)/lsb
let worst = vecmax(e1)
if e62 > worst
  let worst = e62
end
if e31 > worst
  let worst = e31
end
if e32 > worst
  let worst = e32
end
if e21 > worst
  let worst = e21
end
if e6 > worst
  let worst = e6
end

* A shifter that does not swing fully voids the figure.
let ls_delay_ns = ((ls_rise_t - 20u) + (ls_fall_t - 40u))*1e9
let ls_full = (ls_out_high gt 3.24) & (ls_out_low lt 0.36) & (ls_outb_low lt 0.36) & (ls_outb_high gt 3.24)
let error_lsb = worst + 1000*(1 - ls_full) + 0*ls_delay_ns
let lsb_na = lsb*1e9
print error_lsb lsb_na ls_delay_ns
.endc
.end
