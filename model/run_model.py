#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(?i)^\s*(error|.*simulation\(s\) aborted|.*no such vector|.*timestep too small)")

SOURCES = """\
* REFERENCE AND SCALE CURRENTS
Iref 0 refsrc 1u
Cref refsrc 0 1p
Rref refsrc refpin 1meg
Vmref refpin iref 0
Iscale 0 scalesrc {iscale}
Cscale scalesrc 0 1p
Rscale scalesrc scalepin 1meg
Vmscale scalepin iscale 0
"""

# The transfer testbench's compliance diodes, for the sweep out of power-down
COMPLIANCE = """\
Dref refsrc vdda compliance
Dscale scalesrc vdda compliance
.model compliance d is=1e-15 rs=1e6
"""


class SimulationFailed(Exception):
    pass


def run_deck(name, text, folder):
    """Run one deck in folder and return its figures."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    figures, failures = {}, []
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.match(line):
            failures.append(line.strip())
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    if done.returncode or failures:
        raise SimulationFailed(f"{log}: exit {done.returncode}, {'; '.join(failures[:3])}")
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationFailed(f"deck {deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def preamble(title, header, netlist, iscale):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/netlist/idac_converter.spice
.include {ROOT}/netlist/idac_analog.spice
.include {ROOT}/bench/loop_wells.spice
.param iscale={iscale}
.option rshunt=1e12
Vdda vdda 0 {{vdd}}
Vdd vdd 0 {{vdd_logic}}
"""


# TRANSISTORS
def transistors(header, netlist, iscale):
    """idac_analog with its level shifters, one DC sweep out of power-down to codes 0 and 63."""
    return preamble("meanzero_idac model testbench, idac_analog at codes 0 and 63", header, netlist, iscale) + SOURCES + COMPLIANCE + """
* SWEEP PATH
* The clamp's shifter flips while the bias is still off. Flipped after the bias, at tt and -40 C
* it left the operating point to ngspice's transient fallback, which failed.
* -18 to -17  power-down, clamped
* -17 to -16  clamp released
* -16 to 0    BIAS_EN rises, code 0
* 0 to 1      every code input rises, code 63
Vsweep sweep 0 0
Bclamp clamp 0 V = {vdd_logic}*min(max(-16 - v(sweep), 0), 1)
Bbias bias_en 0 V = {vdd_logic}*min(max((v(sweep) + 16)/16, 0), 1)
Bcode code 0 V = {vdd_logic}*min(max(v(sweep), 0), 1)

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k

XDUT vdda 0 vdd 0 iref iscale code code code code code code bias_en clamp out idac_analog
XWELLS xdut.xconv.xcore.t xdut.xconv.n1 xdut.xconv.isrc 0 loop_wells

.control
set num_threads=1
option numdgt=7
dc vsweep -18 1 0.0625
let last = length(v(sweep)) - 1
let zero = last - 16
if abs(v(sweep)[zero]) > 1e-6
  echo "Error: code 0 is not at point $&zero"
end
let iout_0 = i(vout)[zero]
let iout_63 = i(vout)[last]
let iscale_0 = i(vmscale)[zero]
let iscale_63 = i(vmscale)[last]
let idd_0 = -i(vdda)[zero]
let idd_63 = -i(vdda)[last]
let idd_pd = -i(vdda)[0]
let v_isrc = (v(xdut.xconv.isrc)[zero] + v(xdut.xconv.isrc)[last])/2
let v_i2a_0 = v(xdut.xconv.i2a)[zero]
let v_i2a_63 = v(xdut.xconv.i2a)[last]
let v_i5a_0 = v(xdut.xconv.i5a)[zero]
let v_i5a_63 = v(xdut.xconv.i5a)[last]
let v_o4_0 = v(xdut.xconv.o4)[zero]
let v_o4_63 = v(xdut.xconv.o4)[last]
let v_o6_0 = v(xdut.xconv.o6)[zero]
let v_o6_63 = v(xdut.xconv.o6)[last]
print iout_0 iout_63 iscale_0 iscale_63 idd_0 idd_63 idd_pd
print v_isrc v_i2a_0 v_i2a_63 v_i5a_0 v_i5a_63 v_o4_0 v_o4_63 v_o6_0 v_o6_63
.endc
.end
"""


# SCALE MIRROR AND ARRAY
def bias_blocks(header, netlist, iscale, levels):
    """Reference mirror, scale mirror and array with ISRC, I2A and I5A held at their levels in idac_analog."""
    text = preamble("meanzero_idac model testbench, scale mirror and array", header, netlist, iscale) + SOURCES + f"""
.csparam vddv={{vdd}}
Vpd pd_a 0 0
Vpdb pdb_a 0 {{vdd}}

* HELD NODES
Vsrc isrc 0 {levels['v_isrc']}
Vi2 i2a 0 {(levels['v_i2a_0'] + levels['v_i2a_63'])/2}
Vi5 i5a 0 {(levels['v_i5a_0'] + levels['v_i5a_63'])/2}

* CODE LINES
"""
    for bit in range(6):
        text += f"Vc{bit} c{bit} 0 0\nVcb{bit} cb{bit} 0 {{vdd}}\n"
    text += """
XREF vdda 0 iref vbp vbpc vbpco vbnc pd_a pdb_a idac_refmirror
XSCALE vdda 0 iscale isrc vbnc pd_a pdb_a idac_scalemirror
XARRAY vdda vbp vbpc c5 c4 c3 c2 c1 c0 cb5 cb4 cb3 cb2 cb1 cb0 i2a i5a idac_array

.control
set num_threads=1
option numdgt=7
"""
    # Code 0, each bit alone, then code 63
    for state, code in [("0", 0)] + [(f"b{bit}", 1 << bit) for bit in range(6)] + [("63", 63)]:
        for bit in range(6):
            high = "vddv" if code >> bit & 1 else "0"
            low = "0" if code >> bit & 1 else "vddv"
            text += f"alter vc{bit} = {high}\nalter vcb{bit} = {low}\n"
        text += f"op\nlet i2_{state} = i(vi2)\nlet i5_{state} = i(vi5)\nlet iref_{state} = i(vmref)\nprint i2_{state} i5_{state} iref_{state}\n"
        if code == 0:
            text += "let isrc_out = i(vsrc)\nlet iscale_in = i(vmscale)\nprint isrc_out iscale_in\n"
    return text + ".endc\n.end\n"


# TRANSLINEAR CORE
def core(header, netlist, iscale, levels):
    """idac_core fed by ideal currents through 1 MOhm, O4 and O6 held at their levels in idac_analog."""
    unit = 1e-6/63
    isrc = 8/7*iscale
    return preamble("meanzero_idac model testbench, core fed by ideal currents", header, netlist, iscale) + f"""
Vpd pd_a 0 0
Vpdb pdb_a 0 {{vdd}}

* INPUT CURRENTS
* Vcode moves units from I5 to I2, 1 V a unit, so I2 = (36 + V(code)) units and I5 = (36 - V(code)) units.
Vcode code 0 0
Ii2 vdda src2 {36*unit}
Ii5 vdda src5 {36*unit}
Gi2 vdda src2 code 0 {unit}
Gi5 src5 vdda code 0 {unit}
Ri2 src2 pin2 1meg
Ri5 src5 pin5 1meg
Vm2 pin2 i2a 0
Vm5 pin5 i5a 0
Iisrc vdda srcs {isrc}
Risrc srcs pins 1meg
Vms pins isrc 0

* OUTPUTS
* The levels of idac_analog at codes 0 and 63, in a line between them
Vo4 o4 0 {{({levels['v_o4_0']} + {levels['v_o4_63']})/2}}
Vo6 o6 0 {{({levels['v_o6_0']} + {levels['v_o6_63']})/2}}
Bo4 o4h o4 V = v(code)*{(levels['v_o4_63'] - levels['v_o4_0'])/63}
Bo6 o6h o6 V = v(code)*{(levels['v_o6_63'] - levels['v_o6_0'])/63}
Vm4 o4c o4h 0
Vm6 o6c o6h 0

* BIAS
XREF vdda 0 iref vbp vbpc vbpco vbnc pd_a pdb_a idac_refmirror
""" + SOURCES + f"""
XDUT vdda 0 i2a i5a isrc o4c o6c vbp vbnc pd_a pdb_a n1 n1 idac_core
XWELLS xdut.t n1 isrc 0 loop_wells

* STARTING POINT
* As in the core testbench: the slow corner needs it.
.nodeset v(xdut.t)={{vdd-0.2}} v(n1)={{vdd-0.85}} v(isrc)={{vdd-0.85}}
.nodeset v(xdut.p)={{vdd-1.5}} v(xdut.q)={{vdd-1.5}} v(i2a)=0.9 v(i5a)=0.9

.control
set num_threads=1
option numdgt=7

* Both sweeps start at the midscale pair and reach the end codes by continuation
dc vcode 0 31.5 0.5
dc vcode 0 -31.5 -0.5
setplot const
let last = length(dc1.vm4#branch) - 1
let i4_63 = dc1.vm4#branch[last]
let i6_63 = dc1.vm6#branch[last]
let i2_63 = dc1.vm2#branch[last]
let i5_63 = dc1.vm5#branch[last]
let isrc_63 = dc1.vms#branch[last]
let i4_0 = dc2.vm4#branch[last]
let i6_0 = dc2.vm6#branch[last]
let i2_0 = dc2.vm2#branch[last]
let i5_0 = dc2.vm5#branch[last]
let isrc_0 = dc2.vms#branch[last]
print i4_63 i6_63 i2_63 i5_63 isrc_63 i4_0 i6_0 i2_0 i5_0 isrc_0
""" + INNER_POINTS + """.endc
.end
"""


# Inner points of the core sweeps, for the loop fit: the midscale pair, then a quarter, a half and
# three quarters of the way to each end code (points 16, 32 and 48 of each half-unit sweep)
INNER = [("mid", "dc1", 0), ("p16", "dc1", 16), ("p32", "dc1", 32), ("p48", "dc1", 48),
         ("m16", "dc2", 16), ("m32", "dc2", 32), ("m48", "dc2", 48)]
METERS = (("i4", "vm4"), ("i6", "vm6"), ("i2", "vm2"), ("i5", "vm5"))
INNER_POINTS = "".join(f"let {kind}_{name} = {plot}.{meter}#branch[{index}]\n"
                       for name, plot, index in INNER for kind, meter in METERS) \
    + "print " + " ".join(f"{kind}_{name}" for name, _, _ in INNER for kind, _ in METERS) + "\n"
LOOP_POINTS = ["0", "63"] + [name for name, _, _ in INNER]


# OUTPUT STAGE
def output(header, netlist, iscale, currents):
    """idac_out, released, fed the core's currents of codes 0 and 63, OUT at VDDA/2 and 0.2 V either side."""
    text = preamble("meanzero_idac model testbench, output stage", header, netlist, iscale) + SOURCES + f"""
.csparam vddv={{vdd}}
Vpd pd_a 0 0
Vpdb pdb_a 0 {{vdd}}
Vclampb clampb_a 0 {{vdd}}

* CORE CURRENTS
I4 vdda o4 {currents['i4_63']}
I6 vdda o6 {currents['i6_63']}

* BIAS
XREF vdda 0 iref vbp vbpc vbpco vbnc pd_a pdb_a idac_refmirror

* OUTPUT
Vout out 0 {{vdd/2}}

XDUT vdda 0 o4 o6 out vbnc vbpco clampb_a pd_a pdb_a idac_out

.control
set num_threads=1
option numdgt=7
"""
    # Iout is the current into the plus node of Vout, positive when sourced
    for code in (63, 0):
        text += f"alter i4 = {currents[f'i4_{code}']}\nalter i6 = {currents[f'i6_{code}']}\n"
        for name, offset in (("low", -0.2), ("mid", 0), ("high", 0.2)):
            text += f"alter vout = vddv/2 + {offset}\nop\nlet out_{code}_{name} = i(vout)\nprint out_{code}_{name}\n"
    return text + ".endc\n.end\n"


# MODEL
def model(header, iscale, parameters, codes=(0, 63)):
    """The Verilog-A model with the testbench's sources, at each code given."""
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    text = f"""meanzero_idac model testbench, Verilog-A model
.include {header}
.param iscale={iscale}
Vdda vdda 0 {{vdd}}
Vdd vdd 0 {{vdd_logic}}
.csparam vlogic={{vdd_logic}}
""" + SOURCES + f"""
Vbias bias_en 0 {{vdd_logic}}
Vclamp clamp 0 0
"""
    for bit in range(6):
        text += f"Vc{bit} c{bit} 0 0\n"
    text += f"""
* OUTPUT
Vout outsrc 0 {{vdd/2}}
Rout outsrc out 10k

.model idac_fitted idac {card}
NDUT vdda 0 vdd 0 iref iscale c5 c4 c3 c2 c1 c0 bias_en clamp out idac_fitted

.control
set num_threads=1
option numdgt=7
"""
    for code in codes:
        for bit in range(6):
            text += f"alter vc{bit} = {'vlogic' if code >> bit & 1 else '0'}\n"
        text += f"op\nlet model_{code} = i(vout)\nlet model_scale_{code} = i(vmscale)\nprint model_{code} model_scale_{code}\n"
    return text + ".endc\n.end\n"


# LOOP FIT
def loop_line(points, cross):
    """k and a by least squares in log(r) against log(I2/I5) for one crossing fraction, and the largest miss in I4/(I4 + I6)."""
    u = [math.log(i2/i5) for i2, i5, _ in points]
    w = [math.log((y - cross)/(1 - y - cross)) for _, _, y in points]
    mean_u, mean_w = sum(u)/len(u), sum(w)/len(w)
    slope = sum((a - mean_u)*(b - mean_w) for a, b in zip(u, w))/sum((a - mean_u)**2 for a in u)
    gain = math.exp(mean_w - slope*mean_u)
    miss = 0.0
    for (i2, i5, y) in points:
        r = gain*(i2/i5)**slope
        miss = max(miss, abs(cross + (1 - 2*cross)*r/(1 + r) - y))
    return gain, slope, miss


def fit_loop(loop):
    """k_loop, a_loop and k_cross: the crossing fraction c that leaves the smallest miss, by golden section."""
    points = [(loop[f"i2_{name}"], loop[f"i5_{name}"], loop[f"i4_{name}"]/(loop[f"i4_{name}"] + loop[f"i6_{name}"]))
              for name in LOOP_POINTS]
    low, high = 0.0, 0.999*min(min(y, 1 - y) for _, _, y in points)
    ratio = (math.sqrt(5) - 1)/2
    for _ in range(60):
        a, b = high - ratio*(high - low), low + ratio*(high - low)
        if loop_line(points, a)[2] <= loop_line(points, b)[2]:
            high = b
        else:
            low = a
    cross = (low + high)/2
    gain, slope, _ = loop_line(points, cross)
    return {"k_loop": gain, "a_loop": slope, "k_cross": cross}


# FIT
def fit(full, blocks, loop, stage):
    """Model parameters from the block runs."""
    parameters = {"k_scale": blocks["isrc_out"]/blocks["iscale_in"]}

    # Each group from both sides of its switch pair, in fractions of IREF
    iref = blocks["iref_0"]
    for bit in range(6):
        to_i2 = blocks[f"i2_b{bit}"] - blocks["i2_0"]
        from_i5 = blocks["i5_0"] - blocks[f"i5_b{bit}"]
        parameters[f"k_bit{bit}"] = (to_i2 + from_i5)/2/iref
    parameters["k_stand2"] = blocks["i2_0"]/iref
    parameters["k_stand5"] = blocks["i5_63"]/blocks["iref_63"]

    # I4/(I4 + I6) = c + (1 - 2c) r/(1 + r) with r = k (I2/I5)^a, over the nine points of the core sweeps
    parameters.update(fit_loop(loop))
    parameters["k_sum"] = sum((loop[f"i4_{code}"] + loop[f"i6_{code}"])/loop[f"isrc_{code}"] for code in (0, 63))/2

    # Source and sink ratios at VDDA/2, conductance from the slope over 0.4 V
    i4 = [loop["i4_63"], loop["i4_0"]]
    i6 = [loop["i6_63"], loop["i6_0"]]
    out = [stage["out_63_mid"], stage["out_0_mid"]]
    determinant = -i4[0]*i6[1] + i4[1]*i6[0]
    parameters["k_source"] = (-out[0]*i6[1] + out[1]*i6[0])/determinant
    parameters["k_sink"] = (i4[0]*out[1] - i4[1]*out[0])/determinant
    parameters["g_out"] = -sum(stage[f"out_{code}_high"] - stage[f"out_{code}_low"] for code in (0, 63))/2/0.4

    # Supply: what VDDA gives besides the sourced current, as a line in I4
    spent = [full[f"idd_{code}"] - parameters["k_source"]*loop[f"i4_{code}"] for code in (0, 63)]
    parameters["k_idd"] = (spent[1] - spent[0])/(loop["i4_63"] - loop["i4_0"])
    parameters["idd_quiet"] = spent[0] - parameters["k_idd"]*loop["i4_0"]
    parameters["idd_pd"] = full["idd_pd"]
    return parameters


def figures_of(parameters):
    """The fitted parameters in the units of the datasheet."""
    shown = {"scale_ratio": parameters["k_scale"]}
    for bit in range(6):
        shown[f"bit{bit}_units"] = 63*parameters[f"k_bit{bit}"]
    shown["standing2_units"] = 63*parameters["k_stand2"]
    shown["standing5_units"] = 63*parameters["k_stand5"]
    shown["loop_gain"] = parameters["k_loop"]
    shown["loop_exponent"] = parameters["a_loop"]
    shown["loop_cross"] = parameters["k_cross"]
    shown["loop_sum"] = parameters["k_sum"]
    shown["source_ratio"] = parameters["k_source"]
    shown["sink_ratio"] = parameters["k_sink"]
    shown["out_conductance_ns"] = 1e9*parameters["g_out"]
    shown["idd_quiet_ua"] = 1e6*parameters["idd_quiet"]
    shown["idd_slope"] = parameters["k_idd"]
    shown["idd_pd_na"] = 1e9*parameters["idd_pd"]
    return shown


def characterise(folder, header, netlist, iscale=1e-6):
    """Every run of one corner. Returns the fitted parameters and the figures."""
    full = run_deck("transistors", transistors(header, netlist, iscale), folder)
    need(full, ["iout_0", "iout_63", "iscale_0", "iscale_63", "idd_0", "idd_63", "idd_pd", "v_isrc", "v_i2a_0",
                "v_i2a_63", "v_i5a_0", "v_i5a_63", "v_o4_0", "v_o4_63", "v_o6_0", "v_o6_63"], "transistors")

    blocks = run_deck("blocks", bias_blocks(header, netlist, iscale, full), folder)
    states = ["0", "63"] + [f"b{bit}" for bit in range(6)]
    need(blocks, ["isrc_out", "iscale_in"] + [f"{kind}_{state}" for kind in ("i2", "i5", "iref") for state in states], "blocks")

    loop = run_deck("core", core(header, netlist, iscale, full), folder)
    need(loop, ["isrc_0", "isrc_63"] + [f"{kind}_{name}" for kind, _ in METERS for name in LOOP_POINTS], "core")

    stage = run_deck("output", output(header, netlist, iscale, loop), folder)
    need(stage, [f"out_{code}_{name}" for code in (0, 63) for name in ("low", "mid", "high")], "output")

    parameters = fit(full, blocks, loop, stage)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    behaviour = run_deck("model", model(header, iscale, parameters), folder)
    need(behaviour, ["model_0", "model_63", "model_scale_0", "model_scale_63"], "model")

    full_scale = (full["iout_63"] - full["iout_0"])/2
    model_scale = (behaviour["model_63"] - behaviour["model_0"])/2
    model_iscale = (behaviour["model_scale_0"] + behaviour["model_scale_63"])/2
    figures = {
        "fs_agreement_pct": abs(model_scale - full_scale)/abs(full_scale)*100,
        "model_fs_error_pct": abs(model_scale - model_iscale)/model_iscale*100,
        "fs_transistors_ua": 1e6*full_scale,
        "fs_model_ua": 1e6*model_scale,
    }
    return parameters, figures | figures_of(parameters)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        _, figures = characterise(folder, header, netlist)
    except (SimulationFailed, ZeroDivisionError, ValueError) as error:
        print(f"model testbench failed: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
