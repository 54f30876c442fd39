meanzero_idac wakeup, OUT after power-down is released at seven codes
.include ../netlist/idac_top.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u code=63

* The sequencer's flip-flops lose the timestep at some clock edges with the default current and
* voltage tolerances; 0.1 nA is under 0.01 LSB, and 10 uV is far below any level measured here.
* With trapezoidal integration they still stopped at clock edges at tt and ss, on the IREF and
* CLK pin nodes. Gear integration, and 1 TOhm from every node to ground (rshunt, under 4 pA a
* node, far below the 0.1 nA of abstol) for the operating point, run through at every corner.
.option abstol=1e-10 vntol=1e-5 rshunt=1e12 method=gear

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
* A pin driven through 1 kOhm alone is a 10 ps node, on which ngspice loses its timestep at
* clock edges; 0.2 pF is the chip-level route to the macro.
Cpin_clk clk 0 0.2p
Cpin_pd pd 0 0.2p
Cpin_d5 d5 0 0.2p
Cpin_d4 d4 0 0.2p
Cpin_d3 d3 0 0.2p
Cpin_d2 d2 0 0.2p
Cpin_d1 d1 0 0.2p
Cpin_d0 d0 0 0.2p

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 vdd 0 iref iscale d5 d4 d3 d2 d1 d0 pd clk out idac_top

.control
set num_threads=1
let settle_worst_us = 0
let glitch_lsb = 0
let off_worst_lsb = 0
* settle_63 stays void unless the code 63 run sets it.
let settle_63 = 1000

foreach code 63 1 8 31 32 55 62
  alterparam code = $code
  reset
  save i(vout) i(vmscale)
  tran 0.2u 40u 0 20n

  * The final value is checked against the ideal transfer, so a loop that never started
  * can't pass by settling to its own wrong value.
  let d = $code
  meas tran final avg i(vout) from=38u to=40u
  meas tran scale avg i(vmscale) from=38u to=40u
  let lsb = 2*scale/63
  let ideal = scale*(2*d - 63)/63
  let off_lsb = abs(final - ideal)/lsb
  let bad = abs(i(vout) - final) gt 0.5*lsb
  let settle = vecmax(time*bad) - 3u
  if settle < 0
    let settle = 0
  end
  let top = vecmax(i(vout))
  let bottom = vecmin(i(vout))
  let over = top - final
  if final < 0
    let over = top
  end
  let under = final - bottom
  if final > 0
    let under = -bottom
  end
  let glitch = over/lsb
  if under > over
    let glitch = under/lsb
  end
  if glitch > glitch_lsb
    let glitch_lsb = glitch
  end
  if settle > settle_worst_us*1u
    let settle_worst_us = settle*1e6
  end
  if off_lsb > off_worst_lsb
    let off_worst_lsb = off_lsb
  end
  if d eq 63
    let settle_63 = settle*1e6
  end
  destroy all
end

* A final value more than 1 LSB plus the 3% full-scale allowance from the ideal voids both figures.
let void = off_worst_lsb gt 1.95
let settle_us = settle_63 + 1000*void
let settle_worst_us = settle_worst_us + 1000*void
print settle_us settle_worst_us glitch_lsb off_worst_lsb
.endc
.end
