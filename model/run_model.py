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

# ngspice 45 prints this when gmin and source stepping have failed and it takes the operating point
# from a transient instead. That state need not be settled, so a run that prints it is void.
FALLBACK = re.compile(r"(?i)transient op started")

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

# N-well junctions of idac_analog as XDUT, as in the macro testbenches
MACRO_WELLS = """\
XANALOG_WELLS vdda vdd xdut.xconv.xarray.va xdut.xconv.xcore.t xdut.xconv.n1 xdut.xconv.isrc xdut.xconv.xcore.sx 0
+ idac_analog_wells
"""


class SimulationFailed(Exception):
    pass


def read_log(text):
    """Figures and failures of one ngspice log."""
    figures, failures, fallbacks = {}, [], 0
    for line in text.splitlines():
        if FAILURE.match(line):
            failures.append(line.strip())
        if FALLBACK.search(line):
            fallbacks += 1
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    if fallbacks:
        failures.insert(0, f"{fallbacks} operating point(s) from the transient fallback")
    return figures, failures


def run_deck(name, text, folder):
    """Run one deck in folder and return its figures."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    figures, failures = read_log(log.read_text(errors="replace"))
    if done.returncode or failures:
        raise SimulationFailed(f"{log}: exit {done.returncode}, {'; '.join(failures[:3])}")
    return figures


def need(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationFailed(f"deck {deck} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def subckt_ports(netlist, cell):
    """Port names of cell in a netlist file, continuation lines included."""
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SimulationFailed(f"{netlist} holds no subcircuit {cell}")


# Deck nodes of the block ports, by port name. Ports are joined by name, so a block that gains a
# port fails here until the testbench drives it.
NODES = {"VDDA": "vdda", "VSSA": "0", "IREF": "iref", "ISCALE": "iscale", "ISRC": "isrc", "VBP": "vbp", "VBPC": "vbpc",
         "VBPCO": "vbpco", "VBNC": "vbnc", "PD_A": "pd_a", "PDB_A": "pdb_a", "CLAMPB_A": "clampb_a", "I2A": "i2a",
         "I5A": "i5a", "O4": "o4", "O6": "o6", "OUT": "out"} \
    | {f"CODE_A{bit}": f"c{bit}" for bit in range(6)} | {f"CODEB_A{bit}": f"cb{bit}" for bit in range(6)}


def instance(name, cell, netlist, **nodes):
    """Instance line of cell from a netlist, each port on the node of the same name in NODES or nodes."""
    joined = NODES | {port.upper(): node for port, node in nodes.items()}
    ports = subckt_ports(netlist, cell)
    unknown = [port for port in ports if port.upper() not in joined]
    if unknown:
        raise SimulationFailed(f"{cell} has ports {', '.join(unknown)} that the model testbench does not drive")
    return f"{name} {' '.join(joined[port.upper()] for port in ports)} {cell}\n"


def preamble(title, header, netlist, iscale, vdda="{vdd}", vdd="{vdd_logic}"):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/netlist/idac_converter.spice
.include {ROOT}/netlist/idac_analog.spice
.include {ROOT}/bench/drawn_wells.spice
.include {ROOT}/bench/schematic_wells.spice
.param iscale={iscale}
.option rshunt=1e12
Vdda vdda 0 {vdda}
Vdd vdd 0 {vdd}
"""


# TRANSISTORS
# Codes compared with the model, in the order of their sweeps: the end codes set the full scale,
# the inner codes the bit weights
CODES = (0, 63, 1, 31, 32, 62)
INNER_CODES = (1, 31, 32, 62)
LEVELS = {"isrc": "xdut.xconv.isrc", "n1": "xdut.xconv.n1", "i2a": "xdut.xconv.i2a", "i5a": "xdut.xconv.i5a",
          "o4": "xdut.xconv.o4", "o6": "xdut.xconv.o6"}


def transistors(header, netlist, iscale):
    """idac_analog with its level shifters, one DC sweep out of power-down for each code of CODES."""
    text = preamble("meanzero_idac model testbench, idac_analog at codes 0, 1, 31, 32, 62 and 63", header, netlist,
                    iscale) + SOURCES + COMPLIANCE + """
* SWEEP PATH
* The clamp's shifter flips while the bias is still off. Flipped after the bias, at tt and -40 C
* it left the operating point to ngspice's transient fallback, which failed.
* -6 to -5  power-down, clamped
* -5 to -4  clamp released
* -4 to 0   BIAS_EN rises
* The code lines are set before each sweep, so no code shifter flips within one. Code lines that
* moved within a sweep lost it at tt where bits 1 to 4 fell together, and left operating points to
* the transient fallback where bit 0 rose at ss -40 C and bits 1 to 4 rose together at 100 nA and -40 C.
.csparam vlogic={vdd_logic}
Vsweep sweep 0 0
Bclamp clamp 0 V = {vdd_logic}*min(max(-4 - v(sweep), 0), 1)
Bbias bias_en 0 V = {vdd_logic}*min(max((v(sweep) + 4)/4, 0), 1)
""" + "".join(f"Vc{bit} c{bit} 0 0\n" for bit in range(6)) + """
* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k

XDUT vdda 0 vdd 0 iref iscale c5 c4 c3 c2 c1 c0 bias_en clamp out idac_analog
""" + MACRO_WELLS + """
.control
set num_threads=1
option numdgt=7
"""
    for code in CODES:
        text += "".join(f"alter vc{bit} = {'vlogic' if code >> bit & 1 else '0'}\n" for bit in range(6))
        text += f"""dc vsweep -6 0 0.0625
let last = length(v(sweep)) - 1
if abs(v(sweep)[last]) > 1e-6
  echo "Error: the sweep of code {code} stopped short of its end"
end
let iout_{code} = i(vout)[last]
print iout_{code}
"""
        if code in (0, 63):
            text += f"let iscale_{code} = i(vmscale)[last]\nlet idd_{code} = -i(vdda)[last]\n"
            text += "".join(f"let v_{level}_{code} = v({node})[last]\n" for level, node in LEVELS.items())
            text += f"print iscale_{code} idd_{code} " + " ".join(f"v_{level}_{code}" for level in LEVELS) + "\n"
        if code == 0:
            text += """let idd_pd = -i(vdda)[0]
let iout_pd = i(vout)[0]
let v_out_pd = v(out)[0]
let v_vdda_pd = v(vdda)[0]
print idd_pd iout_pd v_out_pd v_vdda_pd
"""
    return text + ".endc\n.end\n"


# VDD ABSENT
def absent(header, netlist, iscale):
    """idac_analog with VDD and every logic pin at 0 V while VDDA ramps, as in the startup testbench."""
    return preamble("meanzero_idac model testbench, idac_analog with VDD absent", header, netlist, iscale,
                    vdda="pwl(0 0.1 0.1u 0.1 10.1u {vdd})", vdd="0") + SOURCES + """
* VDDA ramps from 0.1 V, where every device is still off, so the shifters settle into their
* VDD-absent state as in the startup testbench, and the current is taken from the transient.
* The startup testbench's tolerances, integration and step limit and no compliance diodes, because
* at -40 C the step control lost the timestep on the n-well junctions and on the diode of IREF
* while VDDA was still low.
.option abstol=1e-10 vntol=1e-5 method=gear

* OUTPUT
Vout outsrc 0 {vdd/2}
Rout outsrc out 10k
Cout out 0 10p

XDUT vdda 0 vdd 0 iref iscale vdd vdd vdd vdd vdd vdd vdd vdd out idac_analog
""" + MACRO_WELLS + """
.control
set num_threads=1
option numdgt=7
save i(vdda) i(vout)
tran 0.2u 40u 0 50n
meas tran absent_idd avg i(vdda) from=38u to=40u
meas tran absent_out avg i(vout) from=38u to=40u
let absent_idd = -absent_idd
print absent_idd absent_out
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
    text += "\n" + instance("XREF", "idac_refmirror", netlist) + instance("XSCALE", "idac_scalemirror", netlist) \
        + instance("XARRAY", "idac_array", netlist) + """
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
def core(header, netlist, iscale, levels, blocks):
    """idac_core fed the array's and the scale mirror's currents through 1 MOhm, O4 and O6 held at their levels in idac_analog."""
    i2_mid, i2_step = (blocks["i2_0"] + blocks["i2_63"])/2, (blocks["i2_63"] - blocks["i2_0"])/63
    i5_mid, i5_step = (blocks["i5_0"] + blocks["i5_63"])/2, (blocks["i5_0"] - blocks["i5_63"])/63
    readout = "".join(f"if abs(v(code)[{CORE_POINTS[name]}] - ({code})) > 1e-6\n"
                      f"  echo \"Error: V(code) is not {code} at point {CORE_POINTS[name]}\"\nend\n"
                      for name, code in CORE_CODES.items())
    readout += "".join(f"let {kind}_{name} = {meter}#branch[{index}]\n"
                       for name, index in CORE_POINTS.items() for kind, meter in METERS)
    readout += "print " + " ".join(f"{kind}_{name}" for name in CORE_POINTS for kind, _ in METERS) + "\n"
    readout += "".join(f"let isrc_{code} = vms#branch[{CORE_POINTS[code]}]\n" for code in ("0", "63"))
    return preamble("meanzero_idac model testbench, core fed by ideal currents", header, netlist, iscale) + f"""
Vpd pd_a 0 0
Vpdb pdb_a 0 {{vdd}}

* INPUT CURRENTS
* V(code) moves I2 and I5 by one code a volt from their midscale values, so V(code) at 31.5 and
* -31.5 gives the array's currents at codes 63 and 0.
Vsweep sweep 0 0
Bcode code 0 V = 8*(min(max(v(sweep), 0), 3.9375) - min(max(v(sweep) - 3.9375, 0), 7.875))
Ii2 vdda src2 {i2_mid}
Ii5 vdda src5 {i5_mid}
Gi2 vdda src2 code 0 {i2_step}
Gi5 src5 vdda code 0 {i5_step}
Ri2 src2 pin2 1meg
Ri5 src5 pin5 1meg
Vm2 pin2 i2a 0
Vm5 pin5 i5a 0
Iisrc vdda srcs {blocks["isrc_out"]}
Risrc srcs pins 1meg
Vms pins isrc 0

* STARTING POINT
* Started cold, the core alone settled at ss -40 C in the loop's off state (N1 and T low, P and Q
* at VSSA), even from nodesets at the macro's own levels. N1 is therefore held at idac_analog's
* level through a conductance that falls from 1 mS to 1 fS over the first 64 points and is then
* removed, so the sweep follows the operating state of the macro.
Bhold n1 0 I = 1e-3*pow(10, -3*(v(sweep) + 4))*(v(sweep) < 0)*(v(n1) - {levels['v_n1']})

* OUTPUTS
* The levels of idac_analog at codes 0 and 63, in a line between them
Vo4 o4 0 {{({levels['v_o4_0']} + {levels['v_o4_63']})/2}}
Vo6 o6 0 {{({levels['v_o6_0']} + {levels['v_o6_63']})/2}}
Bo4 o4h o4 V = v(code)*{(levels['v_o4_63'] - levels['v_o4_0'])/63}
Bo6 o6h o6 V = v(code)*{(levels['v_o6_63'] - levels['v_o6_0'])/63}
Vm4 o4c o4h 0
Vm6 o6c o6h 0

* BIAS
{instance('XREF', 'idac_refmirror', netlist)}""" + SOURCES + f"""
{instance('XDUT', 'idac_core', netlist, o4='o4c', o6='o6c', n1='n1', nfb='n1')}
XCORE_WELLS xdut.t n1 isrc vdda xdut.sx 0 idac_core_wells

.control
set num_threads=1
option numdgt=7

* Midscale while the hold fades, up to code 63, then down to code 0
dc vsweep -4 11.8125 0.0625
let n1_mid = v(n1)[{CORE_POINTS['mid']}]
print n1_mid
{readout}print isrc_0 isrc_63
.endc
.end
"""


# Points of the core sweep: the end codes, the midscale pair, and a quarter, a half and three
# quarters of the way to each end code. Midscale is point 64, code 63 point 127 and code 0 point 253.
def core_point(code):
    """Index of the sweep point at V(code) = code, on the way up for code >= 0 and on the way down below."""
    return int(64 + 2*code) if code >= 0 else int(190 - 2*code)


CORE_CODES = {"0": -31.5, "63": 31.5, "mid": 0, "p8": 8, "p16": 16, "p24": 24, "m8": -8, "m16": -16, "m24": -24}
CORE_POINTS = {name: core_point(code) for name, code in CORE_CODES.items()}
METERS = (("i4", "vm4"), ("i6", "vm6"), ("i2", "vm2"), ("i5", "vm5"))
LOOP_POINTS = list(CORE_POINTS)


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
{instance('XREF', 'idac_refmirror', netlist)}
* OUTPUT
Vout out 0 {{vdd/2}}

{instance('XDUT', 'idac_out', netlist)}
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
def model(header, iscale, parameters, codes=CODES, absent=False):
    """The Verilog-A model with the testbench's sources, at each code given, then with VDD absent if asked."""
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
    if absent:
        text += "alter vdd = 0\nalter vbias = 0\n" + "".join(f"alter vc{bit} = 0\n" for bit in range(6))
        text += "op\nlet model_absent_idd = -i(vdda)\nlet model_absent_out = i(vout)\nprint model_absent_idd model_absent_out\n"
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
def off_conductances(sourced, v_out, v_vdda):
    """OUT leakage in power-down as conductances to VSSA and to VDDA, from the current OUT sources at v_out.

    A sunk current goes to the first and a sourced one (ff at 125 C) to the second, so neither is negative."""
    return max(-sourced, 0)/v_out, max(sourced, 0)/(v_vdda - v_out)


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

    # I4/(I4 + I6) = c + (1 - 2c) r/(1 + r) with r = k (I2/I5)^a, over the nine points of the core sweep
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

    parameters["g_off"], parameters["g_off_vdda"] = off_conductances(full["iout_pd"], full["v_out_pd"], full["v_vdda_pd"])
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
    shown["off_conductance_ps"] = 1e12*parameters["g_off"]
    shown["off_conductance_vdda_ps"] = 1e12*parameters["g_off_vdda"]
    return shown


def code_errors(full, behaviour):
    """Model less transistors at each code of CODES, in LSB of the transistors' (I(63) - I(0))/63."""
    lsb = (full["iout_63"] - full["iout_0"])/63
    return {code: (behaviour[f"model_{code}"] - full[f"iout_{code}"])/lsb for code in CODES}


def characterise(folder, header, netlist, iscale=1e-6):
    """Every run of one corner. Returns the fitted parameters and the figures."""
    full = run_deck("transistors", transistors(header, netlist, iscale), folder)
    need(full, [f"iout_{code}" for code in CODES] + ["idd_pd", "iout_pd", "v_out_pd", "v_vdda_pd"]
         + [f"{kind}_{code}" for kind in ["iscale", "idd"] + [f"v_{level}" for level in LEVELS] for code in (0, 63)],
         "transistors")
    full["v_isrc"] = (full["v_isrc_0"] + full["v_isrc_63"])/2
    full["v_n1"] = (full["v_n1_0"] + full["v_n1_63"])/2

    blocks = run_deck("blocks", bias_blocks(header, netlist, iscale, full), folder)
    states = ["0", "63"] + [f"b{bit}" for bit in range(6)]
    need(blocks, ["isrc_out", "iscale_in"] + [f"{kind}_{state}" for kind in ("i2", "i5", "iref") for state in states], "blocks")

    loop = run_deck("core", core(header, netlist, iscale, full, blocks), folder)
    need(loop, ["isrc_0", "isrc_63", "n1_mid"] + [f"{kind}_{name}" for kind, _ in METERS for name in LOOP_POINTS], "core")
    if abs(loop["n1_mid"] - full["v_n1"]) > 0.02:
        raise SimulationFailed(f"core deck left the macro's operating state: N1 {loop['n1_mid']:.4f} V at midscale"
                               f" against {full['v_n1']:.4f} V in idac_analog")

    stage = run_deck("output", output(header, netlist, iscale, loop), folder)
    need(stage, [f"out_{code}_{name}" for code in (0, 63) for name in ("low", "mid", "high")], "output")

    parameters = fit(full, blocks, loop, stage)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    behaviour = run_deck("model", model(header, iscale, parameters), folder)
    need(behaviour, [f"model_{code}" for code in CODES] + ["model_scale_0", "model_scale_63"], "model")

    full_scale = (full["iout_63"] - full["iout_0"])/2
    errors = code_errors(full, behaviour)
    model_scale = (behaviour["model_63"] - behaviour["model_0"])/2
    model_iscale = (behaviour["model_scale_0"] + behaviour["model_scale_63"])/2
    figures = {
        "fs_agreement_pct": abs(model_scale - full_scale)/abs(full_scale)*100,
        "model_fs_error_pct": abs(model_scale - model_iscale)/model_iscale*100,
        "code_error_lsb": max(abs(errors[code]) for code in INNER_CODES),
        "fs_transistors_ua": 1e6*full_scale,
        "fs_model_ua": 1e6*model_scale,
    }
    for code in CODES:
        figures[f"code{code}_error_lsb"] = errors[code]
    return parameters, figures | figures_of(parameters)


def vdd_absent(folder, header, netlist, parameters, iscale=1e-6):
    """VDDA current of the transistors and of the model with VDD and every logic pin at 0 V."""
    transistor = run_deck("absent", absent(header, netlist, iscale), folder)
    need(transistor, ["absent_idd", "absent_out"], "absent")
    behaviour = run_deck("model_absent", model(header, iscale, parameters, codes=(), absent=True), folder)
    need(behaviour, ["model_absent_idd", "model_absent_out"], "model_absent")
    return {
        "vdd_absent_idd_na": 1e9*transistor["absent_idd"],
        "vdd_absent_idd_model_na": 1e9*behaviour["model_absent_idd"],
        "vdd_absent_out_na": 1e9*transistor["absent_out"],
        "vdd_absent_out_model_na": 1e9*behaviour["model_absent_out"],
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        parameters, figures = characterise(folder, header, netlist)
        figures |= vdd_absent(folder, header, netlist, parameters)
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
