meanzero_idac wakeup, OUT after power-down is released, one code and OUT level a run
.include loop_wells.spice
.include idac_top_cosim.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u code=63 outlevel=1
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
Vclk clks 0 pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Vpd pds 0 pwl(0 {vdd_logic} 3u {vdd_logic} 3.002u 0)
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
Cpin_clk clk 0 0.2p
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
Vout outsrc 0 {vout}
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 vdd 0 iref iscale d5 d4 d3 d2 d1 d0 pd clk out idac_top_cosim

* N-WELL JUNCTIONS OF THE LOOP DEVICES
XWELLS xdut.xanalog.xconv.xcore.t xdut.xanalog.xconv.n1 xdut.xanalog.xconv.isrc 0 loop_wells

.control
set num_threads=1
save i(vout) i(vmscale) v(codeval)
tran 0.2u 40u 0 20n
wrdata wakeup.dat i(vout)

* The final value is checked against the ideal transfer, so a loop that never started
* can't pass by settling to its own wrong value.
let d = v(codeval)[0]
meas tran final avg i(vout) from=38u to=40u
meas tran scale avg i(vmscale) from=38u to=40u
let lsb = 2*scale/63
let ideal = scale*(2*d - 63)/63
let off_lsb = abs(final - ideal)/lsb

* SETTLING FROM THE RELEASE OF PD
let bad = abs(i(vout) - final) gt 0.5*lsb
let settle = vecmax(time*bad) - 3u
if settle < 0
  let settle = 0
end

* GLITCH
* Charge outside the band from 0 to the final value, widened by 0.5 LSB on each side
let high = 0.5*lsb
if final > 0
  let high = final + 0.5*lsb
end
let low = -0.5*lsb
if final < 0
  let low = final - 0.5*lsb
end
let above = (i(vout) - high)*(i(vout) gt high)
let below = (low - i(vout))*(i(vout) lt low)
let outside = above + below
meas tran charge integ outside from=3u to=40u
let glitch_fc = charge*1e15
let glitch_lsb = vecmax(outside)/lsb

* A final value more than 1 LSB plus the 3% full-scale allowance from the ideal voids the figures.
let void = off_lsb gt 1.95
let settle_us = settle*1e6 + 1000*void
let glitch_fc = glitch_fc + 1000*void
print settle_us glitch_fc glitch_lsb off_lsb
.endc
.end
