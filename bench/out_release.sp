meanzero_idac output stage alone, glitch charge at clamp release
.include ../netlist/idac_out.spice
.include ../netlist/idac_refmirror.spice
.param vdd=3.3 code=63 outlevel=2

* TIMING
.param tpd=2u trel=12u tcode=13u tstop=32u tsettle=0.8u

* CORE CURRENTS
* The midscale code on D's side of zero (31, or 32 for D of 32 and above) until a clock after the
* clamp release, then the code's I4 = ISRC (D + 18)/99 and I6 = ISRC (81 - D)/99.
.param isrc={11u/7}
.param hold={code > 31.5 ? 32 : 31}
.param i4hold={isrc*(hold + 18)/99} i6hold={isrc*(81 - hold)/99}
.param i4final={isrc*(code + 18)/99} i6final={isrc*(81 - code)/99}

* OUT HOLD LEVEL
* outlevel 0, 1 and 2 hold OUT at 0.5 V, VDDA/2 and VDDA - 0.6 V.
.param vhold={outlevel < 0.5 ? 0.5 : (outlevel < 1.5 ? vdd/2 : vdd - 0.6)}

.csparam code={code} vhold={vhold} tpd={tpd} trel={trel} tstop={tstop} i4final={i4final} i6final={i6final}
* The band edge is 16 nA from the final value and the charge is counted in fC, so currents are
* resolved to 1 pA. In power-down SUM and the mirrors' inner nodes float on off devices, and
* 1 TOhm from every node to ground gives the operating point in its own analysis.
.option abstol=1e-12 vntol=1e-6 method=gear rshunt=1e12

* SUPPLY
Vdda vdda 0 {vdd}

* REFERENCE
Iref 0 refsrc 1u
Cref refsrc 0 1p
Rref refsrc iref 1meg

* CONTROLS
* PD is released first and the clamp 10 us later, both as VDDA logic.
Vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 2n} 0)
Vpdb pdb 0 pwl(0 0 {tpd} 0 {tpd + 2n} {vdd})
Vclampb clampb 0 pwl(0 0 {trel} 0 {trel + 2n} {vdd})

* CORE CURRENTS INTO THE GATE LINES
* The core's M4 and M6 drains feed the stage's NMOS diodes. Each current settles at the hold
* value after PD falls and moves to its final value a clock after the clamp release, as the
* sequencer applies the code.
I4hold vdda o4 exp(0 {i4hold} {tpd} 0.5u 1 1)
I6hold vdda o6 exp(0 {i6hold} {tpd} 0.5u 1 1)
I4step vdda o4 exp(0 {i4final - i4hold} {tcode} {tsettle} 1 1)
I6step vdda o6 exp(0 {i6final - i6hold} {tcode} {tsettle} 1 1)

* OUTPUT
* Vpin measures the pin current, positive when sourced.
Vout outsrc 0 {vhold}
Rout outsrc out 10k
Cout out 0 10p
Vpin pin out 0

XREF vdda 0 iref vbp vbpc vbpco vbnc pd pdb idac_refmirror
XDUT vdda 0 o4 o6 pin vbnc vbpco clampb pd pdb idac_out

.control
set num_threads=1
save i(vpin) i(vout) i(vdda)
tran 5n 32u 0 10n

* GLITCH CHARGE
* The band runs from the lower of 0 and the final value to the higher, widened by 0.5 LSB.
* Charge outside it is counted from PD falling to the end of the run.
let lsb = 2*1u/63
let ideal = (2*code - 63)*1u/63
let final = 1
meas tran final avg i(vpin) from=30u to=32u
let low = 0
if final < 0
  let low = final
end
let high = 0
if final > 0
  let high = final
end
let low = low - 0.5*lsb
let high = high + 0.5*lsb
let after = time ge tpd
let over = (i(vpin) - high)*(i(vpin) gt high)*after
let under = (low - i(vpin))*(i(vpin) lt low)*after
let outside = over + under
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let mid = (outside[1,n-1] + outside[0,n-2])/2
let charge = mean(mid*dt)*(n - 1)

* A run that stopped early, or a final value more than 1 LSB off the ideal, voids every figure.
let finished = time[n-1] ge tstop*0.999
let off_lsb = abs(final - ideal)/lsb
let void = (off_lsb gt 1) + (finished eq 0)
let glitch_fc = charge*1e15 + 1000*void
let pin_lsb = vecmax(outside)/lsb + 1000*void

* LARGEST EXCURSION
* Taken in the current through the hold resistor, as the macro's wakeup testbench does. The pin
* current above also shows sub-nanosecond spikes at the 2 ns control edges, which carry no charge
* worth counting.
let held = i(vout)
let held_over = (held - high)*(held gt high)*after
let held_under = (low - held)*(held lt low)*after
let glitch_lsb = vecmax(held_over + held_under)/lsb + 1000*void

* SETTLING
* Time from the clamp release until the pin current stays within 0.5 LSB of its final value.
let away = abs(i(vpin) - final) gt 0.5*lsb
let settle_us = (vecmax(time*away) - trel)*1e6 + 1000*void

* SUPPLY CURRENT
* VDDA current of the stage and the bias mirror, without the core currents.
meas tran idd_pd avg i(vdda) from=1u to=2u
meas tran idd_on avg i(vdda) from=30u to=32u
let pd_na = -idd_pd*1e9
let active_ua = -idd_on*1e6 - (i4final + i6final)*1e6

echo "code $&code, OUT level $&vhold V: final $&final A ($&off_lsb LSB off the ideal)"
print glitch_fc glitch_lsb pin_lsb settle_us active_ua pd_na
.endc
.end
