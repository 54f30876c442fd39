meanzero_idac idd, VDDA current active at codes 0 and 63 and in power-down
.include drawn_wells.spice
.include schematic_wells.spice
.include ../netlist/idac_analog.spice
.include ../netlist/idac_converter.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u

* Tolerances as in the testbenches with the sequencer
.option abstol=1e-10 vntol=1e-5 rshunt=1e12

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

* CONTROLS
* Bias on from 2 us, code 0 until 30 us, code 63 until 60 us, then power-down at code 31.
Vbias biass 0 pwl(0 0 2u 0 2.002u {vdd_logic} 60u {vdd_logic} 60.002u 0)
Rbias biass bias_en 1k
Vclamp clamps 0 pwl(0 {vdd_logic} 12u {vdd_logic} 12.002u 0 60u 0 60.002u {vdd_logic})
Rclamp clamps clamp 1k
* In power-down the sequencer presents code 31, so the top bit falls and the others rise.
Vcode5 codes5 0 pwl(0 0 30u 0 30.002u {vdd_logic} 60u {vdd_logic} 60.002u 0)
Rcode5 codes5 code5 1k
Vcode codes 0 pwl(0 0 30u 0 30.002u {vdd_logic})
Rcode codes code 1k

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 vdd 0 iref iscale code5 code code code code code bias_en clamp out idac_analog

* N-WELL JUNCTIONS
* Every well that sits on VDDA or is pulled there in power-down, drawn or estimated
XCORE_WELLS xdut.xconv.xcore.t xdut.xconv.n1 xdut.xconv.isrc vdda xdut.xconv.xcore.sx 0 idac_core_wells
XOUT_WELLS vdda 0 idac_out_wells
XARRAY_WELLS vdda xdut.xconv.xarray.va 0 idac_array_wells
XSCALE_WELLS vdda 0 idac_scalemirror_wells
XREF_WELLS vdda 0 idac_refmirror_wells
XSHIFTER_WELLS vdda 0 idac_lshv_wells

.control
set num_threads=1
save i(vdda) i(vout)
tran 0.2u 100u 0 50n

* VDDA current is the current out of the source, so its sign is turned.
meas tran idd_code0 avg i(vdda) from=25u to=30u
meas tran idd_code63 avg i(vdda) from=55u to=60u
meas tran idd_pd avg i(vdda) from=90u to=100u
let active_ua = -idd_code0*1e6
if -idd_code63*1e6 > active_ua
  let active_ua = -idd_code63*1e6
end
let pd_na = -idd_pd*1e9
print active_ua pd_na
.endc
.end
