meanzero_idac startup, VDDA ramp with PD high and both loop start states
.include ../netlist/idac_top.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u force=0 logic_on=1

* The sequencer's flip-flops lose the timestep at some clock edges with the default current and
* voltage tolerances; 0.1 nA is under 0.01 LSB, and 10 uV is far below any level measured here.
* With trapezoidal integration they still stopped at clock edges at tt and ss, on the IREF and
* CLK pin nodes. Gear integration, and 1 TOhm from every node to ground (rshunt, under 4 pA a
* node, far below the 0.1 nA of abstol) for the operating point, run through at every corner.
.option abstol=1e-10 vntol=1e-5 rshunt=1e12 method=gear

* SUPPLIES
* VDDA ramps over 10 us and PD is released as it passes 90%.
Vdda vdda 0 pwl(0 0 0.1u 0 10.1u {vdd})
Vdd vdd 0 {vdd_logic*logic_on}

* REFERENCE AND SCALE CURRENTS
Iref 0 refsrc 1u
Cref refsrc 0 1p
Rref refsrc refpin 1meg
Vmref refpin iref 0
Iscale 0 scalesrc {iscale}
Cscale scalesrc 0 1p
Rscale scalesrc scalepin 1meg
Vmscale scalepin iscale 0

* CLOCK, POWER-DOWN AND CODE 63
Vclk clks 0 pulse(0 {vdd_logic*logic_on} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Vpd pds 0 pwl(0 {vdd_logic*logic_on} 9.1u {vdd_logic*logic_on} 9.102u 0)
Rpd pds pd 1k
Vcode codes 0 {vdd_logic*logic_on}
Rcode codes code 1k

* CHIP ROUTING AT THE LOGIC PINS
* A pin driven through 1 kOhm alone is a 10 ps node, on which ngspice loses its timestep at
* clock edges; 0.2 pF is the chip-level route to the macro.
Cpin_clk clk 0 0.2p
Cpin_pd pd 0 0.2p
Cpin_code code 0 0.2p

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 vdd 0 iref iscale code code code code code code pd clk out idac_top

* LOOP START STATE
* With force=1 N1 is held at VSSA until the power-down switches open, so the loop
* starts from its low state and not from the one that power-down leaves.
Bforce force_on 0 V = {force} * v(xdut.xanalog.pd_a)
Sforce xdut.xanalog.xconv.xcore.n1 0 force_on 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set num_threads=1
let settle_us = 0
let off_worst_lsb = 0

* LOOP START STATES
foreach start 0 1
  alterparam force = $start
  reset
  save i(vout) i(vmscale)
  tran 0.2u 40u 0 20n

  meas tran final avg i(vout) from=38u to=40u
  meas tran scale avg i(vmscale) from=38u to=40u
  let lsb = 2*scale/63
  let off_lsb = abs(final - scale)/lsb
  let bad = abs(i(vout) - final) gt 0.5*lsb
  let settle = vecmax(time*bad) - 9.1u
  if settle < 0
    let settle = 0
  end
  if settle*1e6 > settle_us
    let settle_us = settle*1e6
  end
  if off_lsb > off_worst_lsb
    let off_worst_lsb = off_lsb
  end
  destroy all
end

* VDD ABSENT
* VDDA ramps with the logic supply and every logic pin at 0 V, so the shifters
* alone must put the macro in power-down.
alterparam force = 0
alterparam logic_on = 0
reset
save i(vout) i(vdda) v(xdut.xanalog.pdb_a) v(xdut.xanalog.xconv.xout.rel_a)
tran 0.2u 40u 0 20n
meas tran bias_absent find v(xdut.xanalog.pdb_a) at=40u
meas tran release_absent find v(xdut.xanalog.xconv.xout.rel_a) at=40u
meas tran idd_absent avg i(vdda) from=38u to=40u
meas tran out_absent avg i(vout) from=38u to=40u
let vdd_absent_bias_en_v = abs(bias_absent)
let vdd_absent_release_v = abs(release_absent)
let vdd_absent_idd_na = abs(idd_absent)*1e9
let vdd_absent_out_na = abs(out_absent)*1e9

* A final value more than 1 LSB plus the 3% full-scale allowance from the ideal voids the figure.
let settle_us = settle_us + 1000*(off_worst_lsb gt 1.95)
print settle_us off_worst_lsb vdd_absent_bias_en_v vdd_absent_release_v vdd_absent_idd_na vdd_absent_out_na
.endc
.end
