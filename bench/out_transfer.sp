meanzero_idac output stage alone, released, Iout against I4 - I6 at three current pairs
.include ../netlist/idac_out.spice
.param vdd=3.3
.csparam vddv={vdd}

* SUPPLY AND CONTROLS
Vdda vdda 0 {vdd}
Vclampb clampb 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* CORE CURRENTS
* The core's loop devices source I4 and I6 into the gate lines, where the stage's NMOS diodes sink them.
I4 vdda o4 1.07u
I6 vdda o6 0.0714u

* CASCODE BIASES
Ibn vdda vbnc 1.2u
Xbn vbnc vbnc 0 0 sg13_hv_nmos w=2u l=35u
Ibp vbpco 0 0.14u
Xbp vbpco vbpco vdda vdda sg13_hv_pmos w=1u l=22u

* OUTPUT
Vout out 0 {vdd/2}

XDUT vdda 0 o4 o6 out vbnc vbpco clampb pd pdb idac_out

.control
set num_threads=1

* Vectors made before the first op live in the const plot, which every later plot can read.
* Each op opens a plot of its own, so a point's error is carried back to const as a string.
compose i4set values 1.07e-6 0.571e-6 0.0714e-6
compose i6set values 0.0714e-6 0.571e-6 1.07e-6
compose outset values 0 0.5 0
let outset[0] = vddv/2
let outset[2] = vddv - 0.6
let lsb = 31.7e-9
let worst = 0
let runs = 0

* OUT SWEEP AND CURRENT PAIRS
* Iout is the current into the plus node of Vout, so it is positive when sourced out of OUT.
* A point that did not run has no vectors in its plot, so the run stops with an error and no figure.
let point = 0
while point < 3
  let pair = 0
  while pair < 3
    alter vout = outset[point]
    alter i4 = i4set[pair]
    alter i6 = i6set[pair]
    op
    let error = abs(i(vout) - (i4set[pair] - i6set[pair]))/lsb
    let vsd_mirror = v(vdda) - v(xdut.d4)
    let vsd_cascode = v(xdut.d4) - v(xdut.sum)
    let out_now = outset[point]
    let i4_now = i4set[pair]
    let i6_now = i6set[pair]
    echo "out $&out_now V, I4 $&i4_now A, I6 $&i6_now A: error $&error LSB, VSD of XP4O $&vsd_mirror V, of XP4OC $&vsd_cascode V"
    set latest = "$&error"
    setplot const
    let latest = $latest
    if latest > worst
      let worst = latest
    end
    let runs = runs + 1
    let pair = pair + 1
  end
  let point = point + 1
end

if runs = 9
  let out_error_lsb = worst
  print out_error_lsb
else
  echo "only $&runs of 9 operating points ran, so no figure"
end
.endc
.end
