"""Bit error rate of the receiver from its model at typical: the SNR equation, and seeded-noise transients."""

import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from achtag.model import (MODULATION, OSDI, BAND_HZ, ModelError, Parameters, ber, ber_log10, centre_at,
                          comparator_noise, db, mid_amplitude, printed_figures, signal_distance, snr, swing)

POWER_DBM = -28.0
INDICES = np.round(np.arange(0.003, 0.02001, 0.001), 4)
POWERS_DBM = np.arange(-40.0, -25.5, 1.0)

# transient checks: SNR targets of the equation, where 2e4 bits resolve the error rate
TARGETS_DB = (6.0, 8.0, 10.0, 12.0)
BITS = 20000
SEED = 1
SAMPLE_HZ = 500e3
BIT_S = 100e-6
EN_S = 10e-6
RELEASE_S = 60e-6
STREAM_S = 100e-6
EDGE_S = 0.3e-6

# bits before this are left out while the high-pass settles from release
COUNT_FROM_S = 1e-3

NAMES = [item.name for item in fields(Parameters)] + ["carrier_rf_peak_mv"]


@dataclass
class Point:
    sweep: str
    modulation: float
    power_dbm: float
    noise_v: float
    swing_v: float
    snr: float
    bits: int = 0
    errors: int = 0


def model_parameters(text, where):
    """Parameters and the mid carrier amplitude at -28 dBm, from the model bench's printout."""
    figures = printed_figures(text, NAMES, where)
    amplitude = mid_amplitude(figures.pop("carrier_rf_peak_mv"))
    return Parameters(**figures), amplitude


def amplitude_at(amplitude, power_dbm):
    """Carrier amplitude at rf for another available power, through the same linear match."""
    return amplitude * 10 ** ((power_dbm - POWER_DBM) / 20)


def equation_point(sweep, parameters, amplitude, modulation, power_dbm, noise_v=None, centre=(0.0, 1.0)):
    p = parameters
    noise = comparator_noise(p.gain, p.vn_det, p.vn_amp) if noise_v is None else noise_v
    level = swing(p.law_k, p.law_n, p.gain, amplitude_at(amplitude, power_dbm), modulation)
    distance = signal_distance(level, p.offset, centre_at(centre, level))
    return Point(sweep, modulation, power_dbm, noise, level, snr(distance, noise))


def index_for_snr(parameters, amplitude, target, low=1e-5, high=0.5, centre=(0.0, 1.0)):
    """ASK index at -28 dBm whose equation SNR is target (a power ratio), by bisection."""
    def ratio(modulation):
        return equation_point("", parameters, amplitude, modulation, POWER_DBM, centre=centre).snr

    if not ratio(low) < target < ratio(high):
        raise ModelError(f"no ASK index between {low} and {high} gives an SNR of {db(target):.1f} dB")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if ratio(middle) < target else (low, middle)
    return math.sqrt(low * high)


def manchester_levels(bits, low, high):
    """(time, amplitude) corners of the carrier for a bit stream, a 1 rising at mid-bit."""
    points = [(0.0, high if not bits[0] else low)]
    level = points[0][1]
    for index, bit in enumerate(bits):
        start = STREAM_S + index * BIT_S
        for offset, value in ((0.0, low if bit else high), (BIT_S / 2, high if bit else low)):
            if value != level:
                points += [(start + offset, level), (start + offset + EDGE_S, value)]
                level = value
    points.append((STREAM_S + len(bits) * BIT_S, level))
    return np.array(points)


def band_noise(rms, count, generator):
    """Gaussian noise sampled at SAMPLE_HZ, limited to the band and scaled to rms."""
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / SAMPLE_HZ)
    spectrum[(frequency < BAND_HZ[0]) | (frequency > BAND_HZ[1])] = 0
    noise = np.fft.irfft(spectrum, count)
    return noise * rms / noise.std()


def decisions(time, dout, bits, vdd):
    """Bit errors of dout sampled at the centre of each half-bit; a bit is right only when both halves are."""
    if time.size < 2 or not np.all(np.isfinite(dout)):
        raise ModelError("dout trace is empty or not finite")
    starts = STREAM_S + np.arange(len(bits)) * BIT_S
    counted = (starts >= COUNT_FROM_S) & (starts + BIT_S <= time[-1])
    if not counted.any():
        raise ModelError("the trace ends before the first counted bit")
    first = np.interp(starts + BIT_S / 4, time, dout) > vdd / 2
    second = np.interp(starts + 3 * BIT_S / 4, time, dout) > vdd / 2
    right = (first == (bits == 0)) & (second == (bits == 1))
    return int(counted.sum()), int((~right & counted).sum())


DECK = """model of the receiver with seeded noise at the comparator input
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {en} 0 {en_rise} {vdd})
vsettle settle 0 pwl(0 {vdd} {release} {vdd} {release_fall} 0)
vtest test_en 0 0
vtin tin 0 0
acarrier %v([carrier]) carrier_file
anoise %v([noise]) noise_file
.model carrier_file filesource(file="carrier.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
.model noise_file filesource(file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

* the model's modules one by one, so that the noise enters between amplifier and comparator
nenv carrier tin en test_en venv vdd 0 achtag_envdet law_k={law_k} law_n={law_n} tau_env={tau_env}
namp venv settle en vamp vmid vdd 0 achtag_bbamp gain={gain} f_hp={f_hp} f_lp={f_lp} vmid_level={vmid_level}
enoise noisy vamp noise 0 1
ncmp vmid noisy en dout vdd 0 achtag_comparator hysteresis={hysteresis} offset={offset}
+ delay_rise={delay_rise} delay_fall={delay_fall}
.model achtag_envdet achtag_envdet
.model achtag_bbamp achtag_bbamp
.model achtag_comparator achtag_comparator

.control
pre_osdi {osdi}
set num_threads=1
save v(dout)
tran {sample} {stop} 0 1u
linearize v(dout)
set wr_singlescale
wrdata dout.txt v(dout)
.endc
.end
"""


def transient(folder, point, parameters, amplitude, seed, vdd=1.2):
    """Count bit errors of the model on a seeded random stream with seeded noise."""
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, BITS)
    stop = STREAM_S + BITS * BIT_S
    carrier = amplitude_at(amplitude, point.power_dbm)
    corners = manchester_levels(bits, carrier * (1 - point.modulation), carrier * (1 + point.modulation))
    np.savetxt(folder / "carrier.txt", corners, fmt="%.9e")
    count = int(round(stop * SAMPLE_HZ)) + 1
    noise = band_noise(point.noise_v, count, generator)
    np.savetxt(folder / "noise.txt", np.column_stack([np.arange(count) / SAMPLE_HZ, noise]), fmt="%.7e")

    p = parameters
    (folder / "ber.sp").write_text(DECK.format(
        vdd=vdd, en=EN_S, en_rise=EN_S + 1e-9, release=RELEASE_S, release_fall=RELEASE_S + 1e-9,
        law_k=p.law_k, law_n=p.law_n, tau_env=p.tau_env, gain=p.gain, f_hp=p.f_hp, f_lp=p.f_lp,
        vmid_level=p.vmid_level, hysteresis=p.hysteresis, offset=p.offset, delay_rise=p.delay_rise,
        delay_fall=p.delay_fall, osdi=OSDI, sample=f"{1 / SAMPLE_HZ * 2.5:.3g}", stop=f"{stop:.6g}"))
    (folder / "dout.txt").unlink(missing_ok=True)
    with open(folder / "ber.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "ber.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "ber.log").read_text()
    if code != 0 or "error" in text.lower() or not (folder / "dout.txt").exists():
        raise ModelError(f"ngspice failed in {folder}, see ber.log")
    data = np.loadtxt(folder / "dout.txt", ndmin=2)
    point.bits, point.errors = decisions(data[:, 0], data[:, 1], bits, vdd)

    # the stimulus and trace come back from the seed, so only the deck and its log are kept
    for name in ("carrier.txt", "noise.txt", "dout.txt"):
        (folder / name).unlink()
    return point


def write_table(path, points):
    with open(path, "w", newline="") as output:
        table = csv.writer(output)
        table.writerow(["sweep", "ask_index_pct", "power_dbm", "noise_uvrms", "swing_mv", "snr_db",
                        "log10_ber_equation", "bits", "errors", "ber_transient"])
        for point in points:
            measured = f"{point.errors / point.bits:.3g}" if point.bits else ""
            table.writerow([point.sweep, f"{100 * point.modulation:.4g}", f"{point.power_dbm:g}",
                            f"{1e6 * point.noise_v:.4g}", f"{1e3 * point.swing_v:.4g}", f"{db(point.snr):.2f}",
                            f"{ber_log10(point.snr):.2f}", point.bits or "", point.errors if point.bits else "",
                            measured])


def plot(path, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(13, 4))
    index = [point for point in points if point.sweep == "index"]
    power = [point for point in points if point.sweep == "power"]
    axes[0].plot([100 * point.modulation for point in index], [ber_log10(point.snr) for point in index], "o-")
    axes[0].set_xlabel("ASK index (%), -28 dBm")
    axes[1].plot([point.power_dbm for point in power], [ber_log10(point.snr) for point in power], "o-")
    axes[1].set_xlabel("available power (dBm), 2% ASK")
    for axis in axes[:2]:
        axis.set_ylabel("log10 BER, equation")
        axis.grid(True)

    grid = np.linspace(4, 14, 101)
    axes[2].semilogy(grid, [ber(10 ** (value / 10)) for value in grid], "-", label="0.5 exp(-SNR/2)")
    for sweep, marker, label in (("low index", "s", "transient, noise of the model, small index"),
                                 ("scaled noise", "o", "transient, 2% ASK, noise raised")):
        chosen = [point for point in points if point.sweep == sweep and point.errors]
        axes[2].semilogy([db(point.snr) for point in chosen], [point.errors / point.bits for point in chosen],
                         marker, label=label)
    axes[2].set_xlabel("SNR at the comparator input (dB)")
    axes[2].set_ylabel("bit error rate")
    axes[2].grid(True, which="both")
    axes[2].legend(fontsize=8)
    figure.suptitle("Receiver model at tt, parameters from the block benches")
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m achtag.ber MODEL_BENCH_LOG OUTPUT_FOLDER")
    log, output = Path(argv[1]), Path(argv[2])
    if not log.exists():
        sys.exit(f"ber: {log} is missing; run the model bench at tt first")
    if not OSDI.exists():
        sys.exit(f"ber: {OSDI} is missing; run make model first")
    parameters, amplitude = model_parameters(log.read_text(), str(log))
    shift = printed_figures(log.read_text(), ["centre_scale", "centre_power"], str(log))
    centre = (shift["centre_scale"], shift["centre_power"])
    output.mkdir(parents=True, exist_ok=True)

    # the curves hold vamp's centre shift of the transistor runs; the transients run the
    # model, whose output stays centred, so they check the noise term alone
    points = [equation_point("index", parameters, amplitude, modulation, POWER_DBM, centre=centre)
              for modulation in INDICES]
    points += [equation_point("power", parameters, amplitude, MODULATION, power, centre=centre)
               for power in POWERS_DBM]

    # transients: the model's own noise at a small index, and 2% ASK with the noise raised
    checks = []
    for target in TARGETS_DB:
        ratio = 10 ** (target / 10)
        modulation = index_for_snr(parameters, amplitude, ratio)
        checks.append((target, equation_point("low index", parameters, amplitude, modulation, POWER_DBM)))
        full = equation_point("scaled noise", parameters, amplitude, MODULATION, POWER_DBM)
        noise = full.noise_v * math.sqrt(full.snr / ratio)
        checks.append((target, equation_point("scaled noise", parameters, amplitude, MODULATION, POWER_DBM, noise)))
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MODEL_WORKERS", 3))) as pool:
        jobs = [pool.submit(transient, output / "runs" / f"{point.sweep.replace(' ', '_')}_{target:g}db", point,
                            parameters, amplitude, SEED + number)
                for number, (target, point) in enumerate(checks)]
        points += [job.result() for job in jobs]

    write_table(output / "ber.csv", points)
    plot(output / "ber.png", points)
    for point in points:
        if point.bits:
            print(f"# {point.sweep}: m {100 * point.modulation:.3g}%, SNR {db(point.snr):.1f} dB, equation "
                  f"{ber(point.snr):.3g}, transient {point.errors}/{point.bits} = {point.errors / point.bits:.3g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ModelError as error:
        sys.exit(f"ber: {error}")
