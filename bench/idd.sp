meanzero_idac idd, current from VDDA and VDD in power-down and active at codes 0 and 63
.include drawn_wells.spice
.include schematic_wells.spice
.include ../netlist/idac_top.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u

.option abstol=1e-10 vntol=1e-5 method=gear rshunt=1e12

* The n-well diodes of the loop devices carry far below 1e-20 S at -40 C and gmin stepping failed
* on them; 1 TOhm from every node to ground (under 4 pA a node at 3.6 V) gives the operating
* point in its own analysis.

* The sequencer is its synthesised netlist on the kit's cells here, since its VDD current is part
* of the macro's supply current.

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

* CLOCK, POWER-DOWN AND CODE
* The clock runs from 0.5 us to the end, in power-down too, as the pin table allows. PD falls at
* 6.2 us. D is 45 in power-down, 0 from PD falling and 63 from 40 us.
Vclk clks 0 pulse(0 {vdd_logic} 0.5u 2n 2n 498n 1u)
Rclk clks clk 1k
Vpd pds 0 pwl(0 {vdd_logic} 6.2u {vdd_logic} 6.202u 0)
Rpd pds pd 1k
Vd_high dhs 0 pwl(0 {vdd_logic} 6.2u {vdd_logic} 6.202u 0 40u 0 40.002u {vdd_logic})
Vd_low dls 0 pwl(0 0 40u 0 40.002u {vdd_logic})
Rd5 dhs d5 1k
Rd4 dls d4 1k
Rd3 dhs d3 1k
Rd2 dhs d2 1k
Rd1 dls d1 1k
Rd0 dhs d0 1k

* CHIP ROUTING AT THE LOGIC PINS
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

* N-WELL JUNCTIONS
* Every well that sits on VDDA or VDD or is pulled there in power-down, drawn or estimated
XCORE_WELLS xdut.xanalog.xconv.xcore.t xdut.xanalog.xconv.n1 xdut.xanalog.xconv.isrc vdda xdut.xanalog.xconv.xcore.sx 0 idac_core_wells
XOUT_WELLS vdda 0 idac_out_wells
XARRAY_WELLS vdda xdut.xanalog.xconv.xarray.va 0 idac_array_wells
XSCALE_WELLS vdda 0 idac_scalemirror_wells
XREF_WELLS vdda 0 idac_refmirror_wells
XSHIFTER_WELLS vdda vdd 0 idac_lshv_wells
XSEQ_WELLS vdd 0 idac_seq_wells

.control
set num_threads=1

* POWER-DOWN, CLOCK STOPPED
op
let pd_static_vdda = -i(vdda)
let pd_static_vdd = -i(vdd)
let pd_static_na = (pd_static_vdda + pd_static_vdd)*1e9
let pd_static_vdd_na = pd_static_vdd*1e9
print pd_static_na pd_static_vdd_na

* POWER-DOWN WITH THE CLOCK RUNNING, THEN WAKE-UP AND CODES 0 AND 63
* Supply currents are the currents out of the sources, so their sign is turned, and each is
* averaged over whole clock periods.
save i(vdda) i(vdd)
tran 0.2u 60u 0 50n
let isupply = -i(vdda) - i(vdd)
let ilogic = -i(vdd)
meas tran idd_pd avg isupply from=1u to=6u
meas tran idd_pd_logic avg ilogic from=1u to=6u
meas tran idd_code0 avg isupply from=30u to=40u
meas tran idd_code63 avg isupply from=50u to=60u
meas tran idd_code63_logic avg ilogic from=50u to=60u
let active_ua = idd_code0*1e6
if idd_code63*1e6 > active_ua
  let active_ua = idd_code63*1e6
end
let active_vdd_ua = idd_code63_logic*1e6
let pd_na = idd_pd*1e9
let pd_vdd_na = idd_pd_logic*1e9
print active_ua active_vdd_ua pd_na pd_vdd_na
.endc
.end
