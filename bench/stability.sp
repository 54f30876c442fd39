meanzero_idac stability, translinear loop opened at N1 at codes 0, 31 and 63
.include ../build/idac_core_loopbreak.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u code=0

* SUPPLIES
Vdda vdda 0 {vdd}

* The operating point failed at the slow corner until every node got 1 TOhm to ground (rshunt),
* a conductance far below that of any node in the loop.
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

* CODE AND CONTROLS AT VDDA LEVEL
Vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc0 c0 0 {vdd*(code - 2*floor(code/2))}
Vb5 cb5 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
Vb4 cb4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
Vb3 cb3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
Vb2 cb2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
Vb1 cb1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
Vb0 cb0 0 {vdd*(1 - code + 2*floor(code/2))}
Vpd pd_a 0 0
Vpdb pdb_a 0 {vdd}
Vrel clampb_a 0 {vdd}

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p

* DUT, THE BLOCKS OF idac_analog WITH THE OPENED CORE
XREF vdda 0 iref vbp vbpc vbpco vbnc pd_a pdb_a idac_refmirror
XSCALE vdda 0 iscale isrc vbnc pd_a pdb_a idac_scalemirror
XARRAY vdda vbp vbpc c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 i2a i5a idac_array
XCORE vdda 0 i2a i5a isrc o4 o6 vbp vbnc pd_a pdb_a n1 n1g idac_core_loopbreak
XOUT vdda 0 o4 o6 out vbnc vbpco clampb_a pd_a pdb_a idac_out
Cw1 vbp vdda 150f
Cw2 vbpc vdda 100f
Cw3 vbnc 0 100f
Cw4 vbpco vdda 50f
Cw5 i2a 0 80f
Cw6 i5a 0 80f
Cw7 isrc 0 50f

* LOOP PROBE
* Series voltage and shunt current injection at the break, combined as in Middlebrook's
* double injection, so neither side's impedance needs to dominate.
Vprobe n1 n1g dc 0 ac 0
Iprobe 0 n1 dc 0 ac 0

.control
set num_threads=1

* The plots come in pairs, voltage injection first, so each code's pair is named here.
* CODE 0
alterparam code = 0
reset
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1 1g
let tv = -v(n1)/v(n1g)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let iy = i(vprobe)
let ti = (1 - iy)/iy
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_0 when loop_db=0 fall=1
meas ac phase_0 find loop_deg at=unity_0
let pm_code0 = 180 + phase_0
let dc_gain_db_code0 = loop_db[0]
print pm_code0 dc_gain_db_code0

* CODE 31
alterparam code = 31
reset
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1 1g
let tv = -v(n1)/v(n1g)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let iy = i(vprobe)
let ti = (1 - iy)/iy
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_31 when loop_db=0 fall=1
meas ac phase_31 find loop_deg at=unity_31
let pm_code31 = 180 + phase_31
let dc_gain_db_code31 = loop_db[0]
print pm_code31 dc_gain_db_code31

* CODE 63
alterparam code = 63
reset
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1 1g
let tv = -v(n1)/v(n1g)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
let iy = i(vprobe)
let ti = (1 - iy)/iy
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_63 when loop_db=0 fall=1
meas ac phase_63 find loop_deg at=unity_63
let pm_code63 = 180 + phase_63
let dc_gain_db_code63 = loop_db[0]
print pm_code63 dc_gain_db_code63

let pm_deg = ac2.pm_code0
if ac4.pm_code31 < pm_deg
  let pm_deg = ac4.pm_code31
end
if pm_code63 < pm_deg
  let pm_deg = pm_code63
end
print pm_deg
.endc
.end
