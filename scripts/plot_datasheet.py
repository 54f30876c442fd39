import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from transfer import read_transfer  # noqa: E402

CORNERS = {"tt": "tt, 3.3 V, 27 C", "slow": "ss, 2.2 V, -40 C", "fast": "ff, 3.6 V, 125 C"}
LEVELS = {"low": "OUT 0.5 V", "mid": "OUT VDDA/2", "high": "OUT VDDA - 0.6 V"}
SIZE = (6.4, 3.6)


def need(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing; run signoff on signoff/idac.toml first")
    return path


def columns(path, count):
    """Rows of a wrdata file; every other column is the scale."""
    rows = []
    for line in need(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        rows.append([values[0]] + values[1::2][:count])
    if not rows:
        raise SystemExit(f"{path} holds no data")
    return rows


def save(figure, name):
    figure.tight_layout()
    figure.savefig(f"doc/{name}.png", dpi=80)
    plt.close(figure)
    print(f"doc/{name}.png")


# TRANSFER, INL AND DNL
def linearity(currents):
    lsb = (currents[63] - currents[0]) / 63
    inl = [(current - currents[0] - code * lsb) / lsb for code, current in enumerate(currents)]
    dnl = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 64)]
    return inl, dnl


def plot_transfer(spec):
    transfers = {corner: read_transfer(need(spec / "transfer" / corner / "transfer.dat"))
                 for corner in CORNERS}

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        axis.plot(range(64), [1e6 * current for current in transfers[corner].curves["mid"]],
                  label=label)
    axis.set_xlabel("code D")
    axis.set_ylabel("Iout (uA)")
    axis.set_title("Transfer at Iscale = 1 uA, OUT at VDDA/2")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, "datasheet_transfer")

    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner, label in CORNERS.items():
        for level, style in (("mid", "-"), ("low", "--"), ("high", ":")):
            inl, dnl = linearity(transfers[corner].curves[level])
            color = list(CORNERS).index(corner)
            inl_axis.plot(range(64), inl, style, color=f"C{color}",
                          label=f"{label}" if level == "mid" else None)
            dnl_axis.plot(range(1, 64), dnl, style, color=f"C{color}")
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code D")
    inl_axis.set_title("INL and DNL; solid VDDA/2, dashed 0.5 V, dotted VDDA - 0.6 V")
    for axis in (inl_axis, dnl_axis):
        axis.grid(True, alpha=0.3)
    inl_axis.legend(fontsize=8)
    save(figure, "datasheet_linearity")


# ZERO OVER THE MISMATCH SAMPLES
def plot_zero(spec):
    zeros = []
    for log in sorted(spec.glob("transfer/tt_sample_*/post.log")):
        found = re.search(r"^zero_lsb = (\S+)", log.read_text(), re.MULTILINE)
        if found:
            zeros.append(float(found.group(1)))
    if len(zeros) < 2:
        raise SystemExit("fewer than two mismatch samples with a zero figure")
    sigma = statistics.stdev(zeros)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(zeros, bins=12, color="C0")
    axis.set_xlabel("zero error (LSB), mean of codes 31 and 32, OUT at VDDA/2")
    axis.set_ylabel("samples")
    axis.set_title(f"Zero over {len(zeros)} mismatch samples at tt, sigma {sigma:.3f} LSB")
    axis.grid(True, alpha=0.3)
    save(figure, "datasheet_zero")


# WAKE-UP
def plot_wakeup(spec):
    figure, axis = plt.subplots(figsize=SIZE)
    lsb = 2e-6 / 63
    for corner, label in CORNERS.items():
        rows = columns(spec / "wakeup" / corner / "wakeup.dat", 1)
        axis.plot([1e6 * row[0] for row in rows], [row[1] / lsb for row in rows], label=label)
    axis.set_xlabel("time (us); PD falls at 1 us")
    axis.set_ylabel("Iout (LSB)")
    axis.set_title("Wake-up at code 63, OUT at VDDA/2, 1 MHz clock")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, "datasheet_wakeup")


# LOOP GAIN
def plot_loop(spec):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for index, (corner, label) in enumerate(CORNERS.items()):
        for code, style in (("0", "-"), ("63", "--")):
            rows = columns(spec / "stability" / corner / f"loop_{code}", 2)
            frequency = [row[0] for row in rows]
            gain_axis.semilogx(frequency, [row[1] for row in rows], style, color=f"C{index}",
                               label=label if code == "0" else None)
            phase_axis.semilogx(frequency, [row[2] for row in rows], style, color=f"C{index}")
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Loop gain at NFB; solid code 0, dashed code 63")
    gain_axis.set_ylim(-40, 60)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend(fontsize=8)
    save(figure, "datasheet_loop")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_datasheet.py SPEC, the spec folder of a signoff run of "
                         "signoff/idac.toml")
    spec = Path(sys.argv[1])
    plot_transfer(spec)
    plot_zero(spec)
    plot_wakeup(spec)
    plot_loop(spec)


main()
