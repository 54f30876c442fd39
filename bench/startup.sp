meanzero_idac startup, VDDA ramps up with PD high, both loop start states and VDD absent
.include drawn_wells.spice
.include schematic_wells.spice
.include idac_top_cosim.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u

.option abstol=1e-10 vntol=1e-5 method=gear rshunt=1e12

* With VDDA at 0 V at -40 C the loop nodes float on junctions of far below 1e-20 S, and gmin
* stepping fails on the n-well diodes; 1 TOhm from every node to ground (under 4 pA a node at
* 3.6 V) gives the operating point in its own analysis.

* VDDA starts at 0.1 V, and falls back to 0.1 V between the two starts, where every device is
* still off. At exactly 0 V every node floats on junctions far below 1e-20 S, and the operating
* point failed at tt even with rshunt. A fall within 1 us stopped with 'timestep too small' at the
* array's switched supply VA, whose well floats once both of its switches are off.

* The two start states run one after the other in one transient, because the sequencer's
* co-simulation does not survive a reset. VDDA ramps over 10 us and PD is released as it passes
* 90%. At 43 us VDDA falls over 5 us with PD high and ramps again with the loop forced low.

* SUPPLIES
Vdda vdda 0 pwl(0 0.1 0.1u 0.1 10.1u {vdd} 43u {vdd} 48u 0.1 49.1u 0.1 59.1u {vdd})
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

* CLOCK, POWER-DOWN AND CODE 63
* The clock runs from before each release of PD until 5 us after its wake-up, in two bursts of
* one source each, since CLK is needed only for wake-up and each edge costs some 55 time steps.
Vclk clks clkb pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u 27)
Vclk2 clkb 0 pulse(0 {vdd_logic} 57.5u 2n 2n 498n 1u 21)
Rclk clks clk 1k
Vpd pds 0 pwl(0 {vdd_logic} 9.1u {vdd_logic} 9.102u 0 42u 0 42.002u {vdd_logic} 58.1u {vdd_logic} 58.102u 0)
Rpd pds pd 1k
Vcode codes 0 {vdd_logic}
Rcode codes code 1k

* CHIP ROUTING AT THE LOGIC PINS
* CLK has none here: in this testbench it drives only the sequencer's RTL, and the 0.2 ns corner
* of 1 kOhm and 0.2 pF cost some 40 time steps at each clock edge.
Cpin_pd pd 0 0.2p
Cpin_code code 0 0.2p

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 vdd 0 iref iscale code code code code code code pd clk out idac_top_cosim

* LOOP START STATE
* In the second start N1 is held at VSSA until the power-down switches open, so the loop
* starts from its low state and not from the one that power-down leaves.
Vforce force_en 0 pwl(0 0 43u 0 43.01u 1)
Bforce force_on 0 V = v(force_en) * v(xdut.xanalog.pd_a)
Sforce xdut.xanalog.xconv.xcore.n1 0 force_on 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* VDD ABSENT
* A second macro whose VDDA ramps with the logic supply and every logic input at 0 V, so the
* shifters alone must put it in power-down. A sequencer without its supply drives 0 V.
Vdda_absent vdda_absent 0 pwl(0 0.1 0.1u 0.1 10.1u {vdd})
Vdd_absent vdd_absent 0 0
Iref_absent 0 refsrc_absent 1u
Cref_absent refsrc_absent 0 1p
Rref_absent refsrc_absent iref_absent 1meg
Iscale_absent 0 scalesrc_absent {iscale}
Cscale_absent scalesrc_absent 0 1p
Rscale_absent scalesrc_absent iscale_absent 1meg
Vout_absent outsrc_absent 0 {vdd/2}
Rout_absent outsrc_absent out_absent 10k
Cout_absent out_absent 0 10p
XABSENT vdda_absent 0 vdd_absent 0 iref_absent iscale_absent vdd_absent vdd_absent vdd_absent
+ vdd_absent vdd_absent vdd_absent vdd_absent vdd_absent out_absent idac_analog

* N-WELL JUNCTIONS
* Every well that sits on VDDA or is pulled there in power-down, drawn or estimated
XANALOG_WELLS vdda vdd xdut.xanalog.xconv.xarray.va xdut.xanalog.xconv.xcore.t xdut.xanalog.xconv.n1
+ xdut.xanalog.xconv.isrc xdut.xanalog.xconv.xcore.sx 0 idac_analog_wells
XANALOG_WELLS_ABSENT vdda_absent vdd_absent xabsent.xconv.xarray.va xabsent.xconv.xcore.t xabsent.xconv.n1
+ xabsent.xconv.isrc xabsent.xconv.xcore.sx 0 idac_analog_wells

.control
set num_threads=1
save i(vout) i(vmscale) i(vout_absent) i(vdda_absent) v(xabsent.pdb_a) v(xabsent.xconv.xout.rel_a)
tran 0.2u 98u 0 50n

* LOOP START STATES
* Settling is timed from each release of PD, against the value that OUT holds at its end.
let settle_us = 0
let off_worst_lsb = 0
let bad_time = 0
meas tran final_a avg i(vout) from=38u to=40u
meas tran final_b avg i(vout) from=96u to=98u
meas tran scale avg i(vmscale) from=38u to=40u
let lsb = 2*scale/63
let first = (time lt 42u)
let second = (time gt 58.1u)
let bad_a = first*(abs(i(vout) - final_a) gt 0.5*lsb)
let bad_b = second*(abs(i(vout) - final_b) gt 0.5*lsb)
let settle_a = vecmax(time*bad_a) - 9.1u
let settle_b = vecmax(time*bad_b) - 58.1u
if settle_a < 0
  let settle_a = 0
end
if settle_b < 0
  let settle_b = 0
end
let off_a = abs(final_a - scale)/lsb
let off_b = abs(final_b - scale)/lsb
let settle_us = settle_a*1e6
if settle_b > settle_a
  let settle_us = settle_b*1e6
end
let off_worst_lsb = off_a
if off_b > off_a
  let off_worst_lsb = off_b
end
let settle_powerdown_us = settle_a*1e6
let settle_low_us = settle_b*1e6

* VDD ABSENT
meas tran bias_absent find v(xabsent.pdb_a) at=40u
meas tran release_absent find v(xabsent.xconv.xout.rel_a) at=40u
meas tran idd_absent avg i(vdda_absent) from=38u to=40u
meas tran out_absent avg i(vout_absent) from=38u to=40u
let vdd_absent_bias_en_v = abs(bias_absent)
let vdd_absent_release_v = abs(release_absent)
let vdd_absent_idd_na = abs(idd_absent)*1e9
let vdd_absent_out_na = abs(out_absent)*1e9

* A final value more than 1 LSB plus the 3% full-scale allowance from the ideal voids the figure.
let settle_us = settle_us + 1000*(off_worst_lsb gt 1.95)
print settle_us settle_powerdown_us settle_low_us off_worst_lsb vdd_absent_bias_en_v vdd_absent_release_v vdd_absent_idd_na vdd_absent_out_na
.endc
.end
