import subprocess
import sys
from pathlib import Path

from scripts.gen_array import OUTPUT, netlist

GENERATOR = Path(__file__).resolve().parents[1] / "scripts" / "gen_array.py"


def test_committed_array_matches_its_generator():
    assert OUTPUT.read_text() == netlist()


def test_generator_writes_the_given_path(tmp_path):
    target = tmp_path / "array.spice"
    subprocess.run([sys.executable, str(GENERATOR), str(target)], check=True)
    assert target.read_text() == netlist()
    assert "XSW2_5 I2A CODEB_A5" in target.read_text()
