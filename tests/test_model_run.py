import pytest

from model.run_model import (CODES, INNER_CODES, SimulationFailed, code_errors, instance, off_conductances, read_log,
                             run_deck)

# Gmin and source stepping both fail on this deck with so few iterations, and the transient
# fallback then converges, so ngspice prints its fallback note and a figure.
FALLBACK_DECK = """\
deck whose operating point comes from the transient fallback
.option itl1=2 gminsteps=1 srcsteps=1
V1 a 0 50
R1 a b 1
D1 b c diode
D2 c d diode
D3 d 0 diode
Bx e 0 V = 100*exp(5*v(c))
R2 e c 1e3
.model diode d is=1e-16 n=1
.control
op
let level = v(b)
print level
.endc
.end
"""

CLEAN_DECK = """\
deck with a plain operating point
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let level = v(b)
print level
.endc
.end
"""


def line(slope, offset=0.0):
    """Currents at every code of CODES on a straight transfer."""
    return {code: offset + slope*(code - 31.5) for code in CODES}


# LOG READING
def test_log_figures():
    figures, failures = read_log("Note: Dynamic gmin stepping completed\nlevel = 5.0000000e-01\n")
    assert figures == {"level": 0.5}
    assert failures == []


def test_log_fallback_is_a_failure():
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nlevel = 1.0\n"
    _, failures = read_log(text)
    assert failures == ["1 operating point(s) from the transient fallback"]


def test_ngspice_fallback_voids_the_run(tmp_path):
    with pytest.raises(SimulationFailed, match="transient fallback"):
        run_deck("fallback", FALLBACK_DECK, tmp_path)
    assert "level" in read_log((tmp_path / "fallback.log").read_text())[0]


def test_ngspice_clean_run(tmp_path):
    assert run_deck("clean", CLEAN_DECK, tmp_path)["level"] == pytest.approx(0.5)


# CODE ERROR
def test_code_error_of_a_matching_model():
    transistors = {f"iout_{code}": value for code, value in line(31.7e-9).items()}
    model = {f"model_{code}": value for code, value in line(31.7e-9, 0.317e-9).items()}
    errors = code_errors(transistors, model)
    assert all(error == pytest.approx(0.01) for error in errors.values())


def test_code_error_of_swapped_bits():
    # Bits 4 and 5 swapped move code 31 to 47 and code 32 to 16, and leave 0, 1, 62 and 63 alone.
    lsb = 31.7e-9
    moved = {0: 0, 1: 1, 31: 47, 32: 16, 62: 62, 63: 63}
    transistors = {f"iout_{code}": lsb*(code - 31.5) for code in CODES}
    model = {f"model_{code}": lsb*(moved[code] - 31.5) for code in CODES}
    errors = code_errors(transistors, model)
    assert errors[0] == pytest.approx(0) and errors[63] == pytest.approx(0)
    assert max(abs(errors[code]) for code in INNER_CODES) == pytest.approx(16)


# OUT LEAKAGE
def test_off_conductances_sunk():
    to_vssa, to_vdda = off_conductances(-6.6e-12, 1.1, 3.3)
    assert to_vssa == pytest.approx(6e-12) and to_vdda == 0


def test_off_conductances_sourced():
    to_vssa, to_vdda = off_conductances(2.3e-12, 1.3, 3.6)
    assert to_vssa == 0 and to_vdda == pytest.approx(1e-12)


# BLOCK INSTANCES
def test_instance_joins_ports_by_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt idac_core VDDA VSSA I2A I5A ISRC O4\n+ O6 N1 NFB w=1u\n.ends\n")
    line = instance("XDUT", "idac_core", netlist, o4="o4c", o6="o6c", n1="n1", nfb="n1")
    assert line == "XDUT vdda 0 i2a i5a isrc o4c o6c n1 n1 idac_core\n"


def test_instance_with_an_unknown_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt idac_array VDDA VBP VBPC I2A I5A TRIM\n.ends\n")
    with pytest.raises(SimulationFailed, match="TRIM"):
        instance("XARRAY", "idac_array", netlist)


def test_instance_of_a_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt idac_out VDDA VSSA OUT\n.ends\n")
    with pytest.raises(SimulationFailed, match="no subcircuit idac_core"):
        instance("XDUT", "idac_core", netlist)

