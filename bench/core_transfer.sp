meanzero_idac core_transfer, idac_core alone fed by ideal currents at codes 0, 31.5 and 63
.include ../netlist/idac_core.spice
.param unit=15.9n isrc=1.571u

* SUPPLY AND CONTROLS
Vdda vdda 0 {vdd}
Vpd pd_a 0 0
Vpdb pdb_a 0 {vdd}

* INPUT CURRENTS
* The array sources I2 and I5 into the sink mirrors' inputs. Vcode moves units from I5 to I2,
* 1 V a unit, so I2 = (49.5 + V(code)) units and I5 = (49.5 - V(code)) units.
Vcode code 0 0
Ii2 vdda i2a {49.5*unit}
Ii5 vdda i5a {49.5*unit}
Gi2 vdda i2a code 0 {unit}
Gi5 i5a vdda code 0 {unit}
Iisrc vdda isrc {isrc}

* OUTPUTS
* The output stage's diodes hold O4 and O6 near 1 V
Vo4 o4 0 1.0
Vo6 o6 0 1.0

* BIAS
Ibnc vdda vbnc 1.2u
XMBNC vbnc vbnc 0 0 sg13_hv_nmos w=2u l=35u
Ibp vbp 0 {unit}
XMBP vbp vbp vdda vdda sg13_hv_pmos w=1u l=20u

XDUT vdda 0 i2a i5a isrc o4 o6 vbp vbnc pd_a pdb_a n1 n1 idac_core

* STARTING POINT
* Without these the slow corner's operating point fails gmin and source stepping, and the
* transient fallback stops short of the settled loop. The guesses assume a VSG near 0.65 V.
.nodeset v(xdut.t)={vdd-0.2} v(n1)={vdd-0.85} v(isrc)={vdd-0.85}
.nodeset v(xdut.p)={vdd-1.5} v(xdut.q)={vdd-1.5} v(i2a)=0.9 v(i5a)=0.9 v(vbnc)=1.3

.control
set num_threads=1
save i(vo4) i(vo6)

* Both sweeps start at the midscale pair and reach the end codes by continuation
dc vcode 0 31.5 0.5
dc vcode 0 -31.5 -0.5
setplot const
let high = dc1.vo4#branch - dc1.vo6#branch
let low = dc2.vo4#branch - dc2.vo6#branch
let last = length(high) - 1
let diff_mid = high[0]
let diff_63 = high[last]
let diff_0 = low[last]
let sum_63 = dc1.vo4#branch[last] + dc1.vo6#branch[last]
let sum_0 = dc2.vo4#branch[last] + dc2.vo6#branch[last]

* ERROR AGAINST THE IDEAL LOOP
* I4 - I6 = ISRC (I2 - I5) / (I2 + I5), and one LSB is 2 Iscale / 63 with ISRC = (11/7) Iscale
let isrc = 1.571e-6
let lsb = 2*(7/11)*isrc/63
let error_0 = abs(diff_0 + isrc*63/99)/lsb
let error_mid = abs(diff_mid)/lsb
let error_63 = abs(diff_63 - isrc*63/99)/lsb
let sum_0_ua = 1e6*sum_0
let sum_63_ua = 1e6*sum_63
print error_0 error_mid error_63 sum_0_ua sum_63_ua

* Signed zero of the core alone, for its share of the zero's sigma over mismatch samples
let core_zero_lsb = diff_mid/lsb
print core_zero_lsb
let errors = vector(3)
let errors[0] = error_0
let errors[1] = error_mid
let errors[2] = error_63
let core_error_lsb = vecmax(errors)
print core_error_lsb
.endc
.end
