"""Plot a chain case: envelope, amplifier output against vmid, and dout."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from achtag.trace import column, read_trace


def plot_chain(trace_path, output, title):
    trace = read_trace(trace_path)
    time = trace["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2), dpi=90)

    venv = column(trace, "xdut.venv") * 1e3
    axes[0].plot(time, venv, color="tab:blue")
    axes[0].set_ylabel("venv (mV)")

    # the power-up transient would hide the 2% step
    settled = venv[time > 40]
    margin = 0.5 * (settled.max() - settled.min())
    axes[0].set_ylim(settled.min() - margin, settled.max() + margin)

    axes[1].plot(time, column(trace, "xdut.vamp") * 1e3, color="tab:red", label="vamp")
    axes[1].plot(time, column(trace, "xdut.vmid") * 1e3, color="black", linewidth=0.8, label="vmid")
    axes[1].set_ylabel("mV")
    axes[1].legend(loc="lower right", fontsize=8)

    axes[2].plot(time, column(trace, "dout"), color="tab:green", label="dout")
    axes[2].plot(time, column(trace, "settle"), color="gray", linewidth=0.8, label="settle")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower right", fontsize=8)

    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def read_table(path):
    """Columns of a wrdata file by name, the first being the sweep."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    if not names or len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: not a table of {len(names)} named columns")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def plot_amplifier(response_path, noise_path, output, title):
    response = read_table(response_path)
    noise = read_table(noise_path)
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6), dpi=90)

    axes[0].semilogx(response["frequency"], response["gain_db"], color="tab:red")
    axes[0].set_ylabel("vout/vin (dB)")
    axes[0].set_ylim(0, 40)

    axes[1].loglog(noise["frequency"], noise["density_nv"], color="tab:blue")
    axes[1].set_ylabel("input noise (nV/rtHz)")
    axes[1].set_xlabel("frequency (Hz)")
    for edge in (1e3, 50e3):
        axes[1].axvline(edge, color="gray", linewidth=0.8, linestyle="--")

    axes[0].set_title(title, fontsize=10)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.set_xlim(100, 1e6)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "chain":
        plot_chain(Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4])
    elif len(sys.argv) == 6 and sys.argv[1] == "amplifier":
        plot_amplifier(Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4]), sys.argv[5])
    else:
        sys.exit("usage: python3 -m achtag.plot chain TRACE OUTPUT.png TITLE\n"
                 "       python3 -m achtag.plot amplifier RESPONSE NOISE OUTPUT.png TITLE")
