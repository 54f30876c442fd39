meanzero_idac wakeup, OUT after power-down is released, one code and OUT level a run
.include drawn_wells.spice
.include idac_top_cosim.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u code=63 outlevel=1 clk_mhz=1 pd_phase=0.5
* Logic level for the control block
.csparam vlogic={vdd_logic}
.param vout={(outlevel == 0)*0.5 + (outlevel == 1)*vdd/2 + (outlevel == 2)*(vdd - 0.6)}

.option abstol=1e-10 vntol=1e-5 method=gear rshunt=1e12

* The n-well diodes of the loop devices carry far below 1e-20 S at -40 C and gmin stepping failed
* on them; 1 TOhm from every node to ground (under 4 pA a node at 3.6 V) gives the operating
* point in its own analysis.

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
* PD falls at 1 us, pd_phase of a clock period before a rising edge. The sequencer's reset lets go
* 65 to 277 ns after PD, so 1.05 at 0.9 MHz makes the synchroniser wait a whole period for its
* first edge, and 0.34 at 1.1 MHz gives the bias the least time before release.
* The clock runs from the first edge after PD falls to the one after the edge that applies D (the
* 12th), since CLK is needed only for wake-up. Each edge costs some 55 time steps, and nothing
* analog loads the clock here but its pin.
.param tpd=1u tclk={1u/clk_mhz}
.param phase={pd_phase}
.param tedge={tpd + phase*tclk}
Vclk clks 0 pulse(0 {vdd_logic} {tedge} 2n 2n {tclk/2 - 2n} {tclk} 13)
Rclk clks clk 1k
Vpd pds 0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd + 2n} 0)
Rpd pds pd 1k

* CODE
Vd5 d5s 0 {vdd_logic*(floor(code/32) - 2*floor(code/64))}
Vd4 d4s 0 {vdd_logic*(floor(code/16) - 2*floor(code/32))}
Vd3 d3s 0 {vdd_logic*(floor(code/8) - 2*floor(code/16))}
Vd2 d2s 0 {vdd_logic*(floor(code/4) - 2*floor(code/8))}
Vd1 d1s 0 {vdd_logic*(floor(code/2) - 2*floor(code/4))}
Vd0 d0s 0 {vdd_logic*(code - 2*floor(code/2))}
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

* CODE AS A NODE
* The control block reads the code from this node, since it can't read a parameter.
Vcodeval codeval 0 {code}

* OUTPUT
* Vpin measures the current at the pin, ahead of the hold's 100 ns filter, positive when sourced.
Vout outsrc 0 {vout}
Rout outsrc out 10k
Cout out 0 10p
Vpin pin out 0

XDUT vdda 0 vdd 0 iref iscale d5 d4 d3 d2 d1 d0 pd clk pin idac_top_cosim

* N-WELL JUNCTIONS OF THE DRAWN BLOCKS
XCORE_WELLS xdut.xanalog.xconv.xcore.t xdut.xanalog.xconv.n1 xdut.xanalog.xconv.isrc vdda xdut.xanalog.xconv.xcore.sx 0 idac_core_wells
XOUT_WELLS vdda 0 idac_out_wells

.control
set num_threads=1
save i(vpin) i(vmscale) v(codeval) v(pin) v(xdut.clamp) v(xdut.xanalog.xconv.xout.sum) v(xdut.pd_seq) v(xdut.vdd_seq)
tran 0.2u 26u 0 50n
wrdata wakeup.dat i(vpin)

* The final value is checked against the ideal transfer, so a loop that never started
* can't pass by settling to its own wrong value.
let d = v(codeval)[0]
meas tran final avg i(vpin) from=24u to=26u
meas tran scale avg i(vmscale) from=24u to=26u
let lsb = 2*scale/63
let ideal = scale*(2*d - 63)/63
let off_lsb = abs(final - ideal)/lsb

* SETTLING FROM PD FALLING
let bad = abs(i(vpin) - final) gt 0.5*lsb
let settle = vecmax(time*bad) - 1u
if settle < 0
  let settle = 0
end

* GLITCH
* Charge at the pin outside the band from 0 to the final value, widened by 0.5 LSB on each side
let high = 0.5*lsb
if final > 0
  let high = final + 0.5*lsb
end
let low = -0.5*lsb
if final < 0
  let low = final - 0.5*lsb
end
let above = (i(vpin) - high)*(i(vpin) gt high)
let below = (low - i(vpin))*(i(vpin) lt low)
let outside = above + below
meas tran charge integ outside from=1u to=26u
let glitch_fc = charge*1e15
let glitch_lsb = vecmax(outside)/lsb

* SUM AGAINST OUT AT THE RELEASE
meas tran release when v(xdut.clamp)=0.5 fall=1
meas tran sum_at_release find v(xdut.xanalog.xconv.xout.sum) at=release
meas tran out_at_release find v(pin) at=release
let sum_out_mv = (sum_at_release - out_at_release)*1e3
let release_us = release*1e6
let points_per_us = length(time)/26

* SEQUENCER SUPPLY AND RESET AFTER PD FALLS
let rail_high = (v(xdut.vdd_seq) gt 0.9*vlogic) and (time gt 1u)
let reset_low = (v(xdut.pd_seq) lt 0.5*vlogic) and (time gt 1u)
let rail_up = vecmin(time + 1 - rail_high)
let reset_free = vecmin(time + 1 - reset_low)
let rail_ns = (rail_up - 1u)*1e9
let reset_ns = (reset_free - 1u)*1e9

* A final value more than 1 LSB plus the 3% full-scale allowance from the ideal voids the figures.
let void = off_lsb gt 1.95
let settle_us = settle*1e6 + 1000*void
let glitch_fc = glitch_fc + 1000*void
print settle_us glitch_fc glitch_lsb off_lsb
print release_us sum_out_mv points_per_us rail_ns reset_ns
.endc
.end
