meanzero_idac stability, translinear loop opened at MT's gate at codes 0, 31 and 63, and a step into N1
.include drawn_wells.spice
.param vdd=3.3 vdd_logic=1.2 iscale=1u code=0

.option rshunt=1e12

* STARTING POINT
* At the slow corner SX, between the start-up devices XSV and XSU, rests on XSU's well junction of
* far below 1e-20 S, and from the default guess gmin and source stepping failed and the transient
* fallback stopped. SX at VDDA and the loop's levels by a VSG near 0.8 V get there.
.nodeset v(n1)={vdd - 0.8} v(xcore.t)={vdd - 0.25} v(isrc)={vdd - 0.8}
.nodeset v(xcore.sx)={vdd}

* The n-well diodes of the loop devices carry far below 1e-20 S at -40 C and gmin stepping failed
* on them; 1 TOhm from every node to ground (under 4 pA a node at 3.6 V) gives the operating
* point in its own analysis.

* SUPPLIES
Vdda vdda 0 {vdd}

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

* DUT, THE BLOCKS OF idac_converter WITH THE LOOP OPENED AT NFB
XREF vdda 0 iref vbp vbpc vbpco vbnc pd_a pdb_a idac_refmirror
XSCALE vdda 0 iscale isrc vbnc pd_a pdb_a idac_scalemirror
XARRAY vdda 0 vbp vbpc c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 i2a i5a pd_a idac_array
XCORE vdda 0 i2a i5a isrc o4 o6 vbp vbnc pd_a pdb_a n1 nfb idac_core
XOUT vdda 0 o4 o6 out vbnc vbpco clampb_a pd_a pdb_a idac_out
Cw1 vbp vdda 150f
Cw2 vbpc vdda 100f
Cw3 vbnc 0 100f
Cw4 vbpco vdda 50f
Cw5 i2a 0 80f
Cw6 i5a 0 80f
Cw7 isrc 0 50f

* N-WELL JUNCTIONS OF THE DRAWN BLOCKS
XCORE_WELLS xcore.t n1 isrc vdda xcore.sx 0 idac_core_wells
XOUT_WELLS vdda 0 idac_out_wells

* CURRENT STEP INTO N1
* 20 nA, under 2% of the current through M3, so the loop stays linear.
Istep 0 n1 dc 0 pulse(0 20n 5u 10n 10n 1 2)

* LOOP PROBE
* Series voltage and shunt current injection at the break, combined as in Middlebrook's
* double injection, so neither side's impedance needs to dominate.
Vprobe n1 nfb dc 0 ac 0
Iprobe 0 n1 dc 0 ac 0

.control
set num_threads=1
let pm_deg = 1000
let overshoot_pct = -1000
let second_peak_pct = -1000

foreach code 0 31 63
  alterparam code = $code
  reset
  op
  print v(n1) v(xcore.t) v(isrc) v(xcore.p) v(xcore.q) v(o4) v(o6)

  * VOLTAGE INJECTION
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1 1g
  let tv = -v(n1)/v(nfb)
  set voltage_plot = $curplot

  * CURRENT INJECTION
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1 1g
  let iy = i(vprobe)
  let ti = (1 - iy)/iy

  * LOOP GAIN, MIDDLEBROOK'S COMBINATION
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  wrdata loop_$code loop_db loop_deg
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_deg at=unity
  let pm = 180 + phase
  let dc_gain_db = loop_db[0]
  let unity_khz = unity/1e3
  echo code $code
  print pm dc_gain_db unity_khz
  if pm < const.pm_deg
    let const.pm_deg = pm
  end

  * STEP RESPONSE
  * V(N1) against its final value, in parts of the step. A two-pole loop at 60 degrees
  * overshoots by 14.5% here, because the response has a zero at the second pole.
  if $code ne 31
    alter vprobe ac = 0
    tran 5n 15u 0 5n
    meas tran v_before avg v(n1) from=4u to=5u
    meas tran v_after avg v(n1) from=13u to=15u
    let step = v_after - v_before
    let deviation = (time gt 5u)*(v(n1) - v_after)/step
    let first = vecmax(deviation)
    let overshoot = 100*first
    let second = 0
    if first > 0
      let after_peak = time gt vecmax(time*(deviation ge 0.999*first))
      let second = -100*vecmin(deviation*after_peak)
    end
    echo code $code
    print step overshoot second
    if overshoot > const.overshoot_pct
      let const.overshoot_pct = overshoot
    end
    if second > const.second_peak_pct
      let const.second_peak_pct = second
    end
  end
end

setplot const
print pm_deg overshoot_pct second_peak_pct
.endc
.end
