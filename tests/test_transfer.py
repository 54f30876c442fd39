import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.transfer import TransferError, measure, read_transfer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "transfer.py"

# Expected figures, typed from the curves that make_cases.py builds.
EXPECTED = {
    "ideal": {
        "inl_lsb": 0.0, "dnl_lsb": 0.0, "fs_error_pct": 0.0, "zero_lsb": 0.0,
        "zero_low_lsb": 0.0, "zero_high_lsb": 0.0, "lsb_na": 20.0, "iscale_na": 630.0,
    },
    "low_worst": {
        "inl_lsb": 0.3, "dnl_lsb": 0.3, "fs_error_pct": 3.0, "zero_lsb": -0.25,
        "zero_low_lsb": 0.5, "zero_high_lsb": 0.75, "lsb_na": 20.0, "iscale_na": 630.0,
    },
    "high_worst": {
        "inl_lsb": 0.25, "dnl_lsb": 0.5, "fs_error_pct": 4.0, "zero_lsb": 0.125,
        "zero_low_lsb": -0.5, "zero_high_lsb": -1.5, "lsb_na": 20.2, "iscale_na": 630.0,
    },
    "mid_worst": {
        "inl_lsb": 0.4, "dnl_lsb": 0.4, "fs_error_pct": 1.5, "zero_lsb": 0.2,
        "zero_low_lsb": 0.0, "zero_high_lsb": -0.1, "lsb_na": 19.7, "iscale_na": 630.0,
    },
}

BROKEN = {
    "empty": "empty",
    "missing_column": "no column iout_high",
    "garbled_text": "'-3.9e-07q' is not a number",
    "garbled_count": "has 4 fields, expected 5",
    "not_finite": "'nan' is not a finite number",
    "codes_short": "found 40 codes",
    "codes_order": "holds code 21, expected code 20",
    "flat_mid": "iout_mid curve has no usable LSB",
    "iscale_zero": "ISCALE current is not positive",
}


def run_script(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return figures


# FUNCTIONS

@pytest.mark.parametrize("case", EXPECTED)
def test_figures(case):
    figures = measure(read_transfer(CASES / f"{case}.dat"))
    assert list(figures) == list(EXPECTED[case])
    for name, value in EXPECTED[case].items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input(case):
    with pytest.raises(TransferError) as error:
        measure(read_transfer(CASES / f"{case}.dat"))
    assert f"{case}.dat" in str(error.value)
    assert BROKEN[case] in str(error.value)


def test_missing_file(tmp_path):
    with pytest.raises(TransferError, match="cannot read"):
        read_transfer(tmp_path / "transfer.dat")


def test_zero_byte_file(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_bytes(b"")
    with pytest.raises(TransferError, match="empty"):
        read_transfer(path)


# COMMAND LINE

def test_cli_reads_signoff_dir(tmp_path):
    shutil.copy(CASES / "high_worst.dat", tmp_path / "transfer.dat")
    result = run_script(signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == list(EXPECTED["high_worst"])
    for name, value in EXPECTED["high_worst"].items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


def test_cli_explicit_path():
    result = run_script(str(CASES / "low_worst.dat"))
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["zero_lsb"] == pytest.approx(-0.25, abs=1e-4)


@pytest.mark.parametrize("case", ["missing", "garbled_text", "flat_mid"])
def test_cli_failure_prints_no_figures(tmp_path, case):
    if case != "missing":
        shutil.copy(CASES / f"{case}.dat", tmp_path / "transfer.dat")
    result = run_script(signoff_dir=tmp_path)
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    message = result.stderr.strip().splitlines()
    assert len(message) == 1
    assert str(tmp_path / "transfer.dat") in message[0]


def test_cli_without_signoff_dir():
    result = run_script()
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    assert "SIGNOFF_DIR" in result.stderr


# GENERATED CASES

def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                   check=True, timeout=60)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.dat"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
