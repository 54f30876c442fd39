#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

CODES = 64
CURVES = {"low": "iout_low", "mid": "iout_mid", "high": "iout_high"}
COLUMNS = ("code", *CURVES.values(), "iscale")


class TransferError(Exception):
    pass


@dataclass
class Transfer:
    path: Path
    curves: dict
    iscale: float


# READING

def parse_field(path, number, field):
    try:
        value = float(field)
    except ValueError:
        raise TransferError(f"{path}: line {number}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise TransferError(f"{path}: line {number}: '{field}' is not a finite number")
    return value


def read_transfer(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TransferError(f"{path}: cannot read the file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TransferError(f"{path}: not a text file") from None

    # Comment lines are skipped so that the generated test cases can say where they come from.
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TransferError(f"{path}: the file is empty")

    # header and column positions
    header_number, header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TransferError(f"{path}: line {header_number}: the header has no column "
                            + ", ".join(missing))
    if len(lines) == 1:
        raise TransferError(f"{path}: the file has a header but no data")

    # An unnamed leading index column shows as one field more than the header has names.
    width = len(lines[1][1])
    if width not in (len(header), len(header) + 1):
        width = len(header)
    offset = width - len(header)
    position = {name: header.index(name) + offset for name in COLUMNS}

    # rows
    numbers = []
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise TransferError(f"{path}: line {number} has {len(fields)} fields, "
                                f"expected {width}")
        rows.append([parse_field(path, number, field) for field in fields])
        numbers.append(number)

    codes = [row[position["code"]] for row in rows]
    if len(codes) != CODES:
        raise TransferError(f"{path}: found {len(codes)} codes, expected 0 to {CODES - 1}")
    for expected, (number, code) in enumerate(zip(numbers, codes)):
        if code != expected:
            raise TransferError(f"{path}: line {number} holds code {code:g}, expected "
                                f"code {expected} (codes must run 0 to {CODES - 1} in order)")

    iscale = sum(row[position["iscale"]] for row in rows) / len(rows)
    if iscale <= 0:
        raise TransferError(f"{path}: the ISCALE current is not positive "
                            f"(mean {iscale:.6g} A)")

    curves = {curve: [row[position[column]] for row in rows]
              for curve, column in CURVES.items()}
    return Transfer(path, curves, iscale)


# FIGURES

def curve_figures(transfer, curve):
    current = transfer.curves[curve]
    lsb = (current[CODES - 1] - current[0]) / (CODES - 1)
    if lsb == 0 or not math.isfinite(lsb):
        raise TransferError(f"{transfer.path}: the {CURVES[curve]} curve has no usable LSB "
                            f"(I(63) - I(0) = {current[CODES - 1] - current[0]:.6g} A)")

    inl = max(abs(current[code] - current[0] - lsb * code) / abs(lsb)
              for code in range(CODES))
    dnl = max(abs((current[code] - current[code - 1] - lsb) / lsb)
              for code in range(1, CODES))
    full_scale = (current[CODES - 1] - current[0]) / 2
    return {
        "lsb": lsb,
        "inl": inl,
        "dnl": dnl,
        "fs_error": (full_scale - transfer.iscale) / transfer.iscale * 100,
        "zero": (current[31] + current[32]) / 2 / lsb,
    }


def measure(transfer):
    figures = {curve: curve_figures(transfer, curve) for curve in CURVES}
    return {
        "inl_lsb": max(figure["inl"] for figure in figures.values()),
        "dnl_lsb": max(figure["dnl"] for figure in figures.values()),
        "fs_error_pct": max(abs(figure["fs_error"]) for figure in figures.values()),
        "zero_lsb": figures["mid"]["zero"],
        "zero_low_lsb": figures["low"]["zero"],
        "zero_high_lsb": figures["high"]["zero"],
        "lsb_na": figures["mid"]["lsb"] * 1e9,
        "iscale_na": transfer.iscale * 1e9,
    }


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the transfer bench figures.")
    parser.add_argument("path", nargs="?", help="transfer.dat (default $SIGNOFF_DIR/transfer.dat)")
    arguments = parser.parse_args(argv)

    if arguments.path:
        path = Path(arguments.path)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "transfer.dat"
    else:
        print("transfer: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
        return 2

    try:
        figures = measure(read_transfer(path))
    except TransferError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
