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


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m achtag.plot TRACE OUTPUT.png TITLE")
    plot_chain(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
