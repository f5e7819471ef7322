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

from achtag.model import (MODULATION, OSDI, ModelError, Parameters, ber, ber_text, centre_at, db, mid_amplitude,
                          printed_figures, signal_distance, snr, swing)

POWER_DBM = -28.0
INDICES = np.round(np.arange(0.001, 0.02001, 0.001), 4)
POWERS_DBM = np.arange(-46.0, -25.5, 1.0)

# 0.5 exp(-SNR/2) is 9.2e-4 at 11 dB
SNR_LINE_DB = 11.0
LINE_BER = 1e-3

# transient checks: SNR targets of the equation, where 2e4 bits resolve the error rate
TARGETS_DB = (6.0, 8.0, 10.0, 12.0)
BITS = 20000
SEED = 1
SAMPLE_HZ = 1e6
BIT_S = 100e-6
EN_S = 10e-6
RELEASE_S = 60e-6
STREAM_S = 100e-6
EDGE_S = 0.3e-6

# bits before this are left out while the high-pass settles from release
COUNT_FROM_S = 1e-3

NAMES = [item.name for item in fields(Parameters)] + ["carrier_rf_peak_mv"]
DECISION = ["centre_law_c0_mv", "centre_law_a", "vn_comparator_decision_uvrms", "decision_band_low_hz",
            "decision_band_high_khz"]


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
    estimate: float = None


@dataclass(frozen=True)
class Decision:
    centre: tuple
    noise_v: float
    band_hz: tuple


def model_parameters(text, where):
    """Parameters and the mid carrier amplitude at -28 dBm, from the model bench's printout."""
    figures = printed_figures(text, NAMES, where)
    amplitude = mid_amplitude(figures.pop("carrier_rf_peak_mv"))
    return Parameters(**figures), amplitude


def decision_figures(text, where):
    """Centre law (c0 in V, a in V^-0.5), noise at the comparator and decision band in Hz, from the printout."""
    figures = printed_figures(text, DECISION, where)
    band = (figures["decision_band_low_hz"], 1e3 * figures["decision_band_high_khz"])
    if not 0 < band[0] < band[1]:
        raise ModelError(f"{where}: decision band {band[0]:g} to {band[1]:g} Hz is empty")
    if figures["vn_comparator_decision_uvrms"] <= 0:
        raise ModelError(f"{where}: noise at the comparator must be positive")
    centre = (1e-3 * figures["centre_law_c0_mv"], figures["centre_law_a"])
    return Decision(centre, 1e-6 * figures["vn_comparator_decision_uvrms"], band)


def amplitude_at(amplitude, power_dbm):
    """Carrier amplitude at rf for another available power, through the same linear match."""
    return amplitude * 10 ** ((power_dbm - POWER_DBM) / 20)


def equation_point(sweep, parameters, amplitude, modulation, power_dbm, noise_v, centre=(0.0, 0.0)):
    p = parameters
    level = swing(p.law_k, p.law_n, p.gain, amplitude_at(amplitude, power_dbm), modulation)
    distance = signal_distance(level, p.offset, centre_at(centre, level))
    return Point(sweep, modulation, power_dbm, noise_v, level, snr(distance, noise_v))


def bisect(ratio, target, low, high, geometric):
    """Where ratio(x) meets target between low and high, with ratio below target at low and above at high."""
    if not ratio(low) < target < ratio(high):
        raise ModelError(f"the SNR does not rise through {db(target):.2f} dB between {low:g} and {high:g}")
    for _ in range(100):
        middle = math.sqrt(low * high) if geometric else (low + high) / 2
        low, high = (middle, high) if ratio(middle) < target else (low, middle)
    return math.sqrt(low * high) if geometric else (low + high) / 2


def index_for_snr(parameters, amplitude, target, noise_v, low=1e-5, high=0.5, centre=(0.0, 0.0)):
    """ASK index at -28 dBm whose equation SNR is target (a power ratio)."""
    def ratio(modulation):
        return equation_point("", parameters, amplitude, modulation, POWER_DBM, noise_v, centre).snr

    return bisect(ratio, target, low, high, geometric=True)


def power_for_snr(parameters, amplitude, target, noise_v, modulation=MODULATION, low=-70.0, high=POWER_DBM,
                  centre=(0.0, 0.0)):
    """Available power in dBm whose equation SNR at the ASK index is target (a power ratio)."""
    def ratio(power_dbm):
        return equation_point("", parameters, amplitude, modulation, power_dbm, noise_v, centre).snr

    return bisect(ratio, target, low, high, geometric=False)


def half_bit_distances(bits, f_hp, f_lp):
    """Distance from the trip point at the centre of every half-bit, in units of the midband swing, in bit order.

    The Manchester stream passes the model's band-pass, so the midband distance is 0.5 and
    the high-pass droops a level the longer it lasts. The first 20 bits, where the high-pass
    settles, are left out.
    """
    bits = np.asarray(bits)
    if bits.size <= 20 or not np.all((bits == 0) | (bits == 1)) or not 0 < f_hp < f_lp:
        raise ModelError("need more than 20 bits of 0 and 1, and a high-pass below the low-pass")
    w_hp, w_lp = 2 * math.pi * f_hp, 2 * math.pi * f_lp

    def advance(high_pass, low_pass, duration):
        # exact for a constant input: the high-pass output decays, the low-pass follows it
        decay_hp, decay_lp = math.exp(-w_hp * duration), math.exp(-w_lp * duration)
        return high_pass * decay_hp, low_pass * decay_lp + high_pass * w_lp / (w_lp - w_hp) * (decay_hp - decay_lp)

    # the high-pass starts at the stream's mean, which Manchester coding holds at zero
    levels = np.ravel([(-0.5, 0.5) if bit else (0.5, -0.5) for bit in bits])
    half = BIT_S / 2
    high_pass = low_pass = last = levels[0]
    distances = []
    for level in levels:
        high_pass += level - last
        last = level
        high_pass, low_pass = advance(high_pass, low_pass, half / 2)
        distances.append(low_pass if level > 0 else -low_pass)
        high_pass, low_pass = advance(high_pass, low_pass, half / 2)
    return np.array(distances[40:])


def sampled_ber(snr_ratio, distances):
    """Bit error rate of decisions at the centre of both half-bits, a bit right only when both are.

    The noise is Gaussian with the rms that gives snr_ratio at the midband distance, the two
    samples of a bit are taken as independent, and the comparator's hysteresis is left out.
    """
    distances = np.asarray(distances, dtype=float)
    if snr_ratio <= 0 or distances.size == 0 or distances.size % 2:
        raise ModelError("need a positive SNR and pairs of half-bit distances")
    sigma = 0.5 / math.sqrt(snr_ratio)
    wrong = 0.5 * np.frompyfunc(math.erfc, 1, 1)(distances / (sigma * math.sqrt(2))).astype(float)
    first, second = wrong[0::2], wrong[1::2]
    return float(np.mean(1 - (1 - first) * (1 - second)))


def sampled_snr_db(target_ber, distances, low_db=0.0, high_db=40.0):
    """SNR in dB at which the half-bit decisions reach target_ber."""
    def ratio(snr_db):
        return -sampled_ber(10 ** (snr_db / 10), distances)

    return bisect(ratio, -target_ber, low_db, high_db, geometric=False)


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


def band_noise(rms, count, generator, band_hz, f_hp, f_lp):
    """Gaussian noise sampled at SAMPLE_HZ, shaped by the band-pass of f_hp and f_lp, cut to the band, scaled to rms."""
    low, high = band_hz
    if not 0 < low < high <= SAMPLE_HZ / 2 or min(f_hp, f_lp, rms) <= 0:
        raise ModelError(f"band {low:g} to {high:g} Hz must lie below half of {SAMPLE_HZ:g} Hz, poles and rms positive")
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, 1 / SAMPLE_HZ)
    ratio = frequency / f_hp
    shape = ratio / np.sqrt(1 + ratio ** 2) / np.sqrt(1 + (frequency / f_lp) ** 2)
    spectrum *= np.where((frequency >= low) & (frequency <= high), shape, 0.0)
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


def transient(folder, point, parameters, amplitude, band_hz, seed, vdd=1.2):
    """Count bit errors of the model on a seeded random stream with seeded noise."""
    folder.mkdir(parents=True, exist_ok=True)
    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, BITS)
    stop = STREAM_S + BITS * BIT_S
    carrier = amplitude_at(amplitude, point.power_dbm)
    corners = manchester_levels(bits, carrier * (1 - point.modulation), carrier * (1 + point.modulation))
    np.savetxt(folder / "carrier.txt", corners, fmt="%.9e")
    count = int(round(stop * SAMPLE_HZ)) + 1
    noise = band_noise(point.noise_v, count, generator, band_hz, parameters.f_hp, parameters.f_lp)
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
        table.writerow(["sweep", "ask_index_pct", "power_dbm", "noise_uvrms", "swing_mv", "snr_db", "ber_equation",
                        "ber_sampled_estimate", "bits", "errors", "ber_transient"])
        for point in points:
            measured = f"{point.errors / point.bits:.3g}" if point.bits else ""
            estimate = "" if point.estimate is None else f"{point.estimate:.3g}"
            table.writerow([point.sweep, f"{100 * point.modulation:.4g}", f"{point.power_dbm:g}",
                            f"{1e6 * point.noise_v:.4g}", f"{1e3 * point.swing_v:.4g}", f"{db(point.snr):.2f}",
                            ber_text(point.snr), estimate, point.bits or "", point.errors if point.bits else "",
                            measured])


def plot(path, points, crossings, distances, band_hz):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(16, 4.3), gridspec_kw={"width_ratios": (1, 1, 1.1)})
    index = [point for point in points if point.sweep == "index"]
    power = [point for point in points if point.sweep == "power"]
    index_crossing, power_crossing, sampled_db = crossings

    # snr against index and power
    axes[0].plot([100 * point.modulation for point in index], [db(point.snr) for point in index], "o-", markersize=3)
    axes[0].plot([100 * index_crossing], [SNR_LINE_DB], "kx")
    axes[0].annotate(f"{SNR_LINE_DB:g} dB at {100 * index_crossing:.3g}%", (100 * index_crossing, SNR_LINE_DB),
                     textcoords="offset points", xytext=(8, -14), fontsize=8)
    axes[0].set_xlabel("ASK index (%), -28 dBm")
    axes[1].plot([point.power_dbm for point in power], [db(point.snr) for point in power], "o-", markersize=3)
    axes[1].plot([power_crossing], [SNR_LINE_DB], "kx")
    axes[1].annotate(f"{SNR_LINE_DB:g} dB at {power_crossing:.1f} dBm", (power_crossing, SNR_LINE_DB),
                     textcoords="offset points", xytext=(8, -14), fontsize=8)
    axes[1].set_xlabel("available power (dBm), 2% ASK")
    for axis in axes[:2]:
        axis.axhline(SNR_LINE_DB, color="tab:red", linestyle="--", linewidth=1, label="11 dB, BER 1e-3 by the equation")
        axis.set_ylabel("SNR at the comparator input (dB)")
        axis.grid(True)
        axis.legend(fontsize=8, loc="upper left")

    # bit error rate against snr: equation, half-bit estimate, transients
    grid = np.linspace(4, 16, 61)
    axes[2].semilogy(grid, [ber(10 ** (value / 10)) for value in grid], "-", label="0.5 exp(-SNR/2)")
    axes[2].semilogy(grid, [sampled_ber(10 ** (value / 10), distances) for value in grid], "--",
                     label="half-bit samples with high-pass droop, all noise")
    for sweep, marker, colour, label in (("low index", "s", "tab:green", "transient, noise of the model, small index"),
                                         ("scaled noise", "o", "tab:red", "transient, 2% ASK, noise raised")):
        counted = [point for point in points if point.sweep == sweep and point.errors]
        axes[2].semilogy([db(point.snr) for point in counted], [point.errors / point.bits for point in counted],
                         marker, color=colour, label=label)
        # a run without errors is marked at one error in its bits, as an upper bound
        clean = [point for point in points if point.sweep == sweep and point.bits and not point.errors]
        axes[2].semilogy([db(point.snr) for point in clean], [1 / point.bits for point in clean], "v",
                         color=colour, fillstyle="none", label=f"{label}, no error (at 1/bits)" if clean else None)
    axes[2].axhline(LINE_BER, color="tab:red", linestyle=":", linewidth=1)
    axes[2].set_ylim(1e-5, 1)
    axes[2].set_xlabel("SNR at the comparator input (dB)")
    axes[2].set_ylabel("bit error rate")
    axes[2].grid(True, which="both")
    axes[2].legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.suptitle(f"Receiver model at tt: noise at the comparator over the decision band, {band_hz[0]:g} Hz to "
                    f"{band_hz[1] / 1e3:.0f} kHz. Half-bit samples with all of it would need {sampled_db:.1f} dB "
                    f"for 1e-3", fontsize=10)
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
    text = log.read_text()
    parameters, amplitude = model_parameters(text, str(log))
    decision = decision_figures(text, str(log))
    noise, centre = decision.noise_v, decision.centre
    output.mkdir(parents=True, exist_ok=True)

    # the curves hold vamp's centre shift of the transistor runs; the transients run the
    # model, whose output stays centred, so they check the noise term alone
    points = [equation_point("index", parameters, amplitude, modulation, POWER_DBM, noise, centre)
              for modulation in INDICES]
    points += [equation_point("power", parameters, amplitude, MODULATION, power, noise, centre)
               for power in POWERS_DBM]
    line = 10 ** (SNR_LINE_DB / 10)
    index_crossing = index_for_snr(parameters, amplitude, line, noise, 1e-4, INDICES[-1], centre)
    power_crossing = power_for_snr(parameters, amplitude, line, noise, MODULATION, -70.0, POWERS_DBM[-1], centre)
    distances = half_bit_distances(np.random.default_rng(SEED).integers(0, 2, BITS), parameters.f_hp,
                                   parameters.f_lp)
    sampled_db = sampled_snr_db(LINE_BER, distances)

    # transients: the model's own noise at a small index, and 2% ASK with the noise raised
    checks = []
    for target in TARGETS_DB:
        ratio = 10 ** (target / 10)
        modulation = index_for_snr(parameters, amplitude, ratio, noise)
        checks.append((target, equation_point("low index", parameters, amplitude, modulation, POWER_DBM, noise)))
        full = equation_point("scaled noise", parameters, amplitude, MODULATION, POWER_DBM, noise)
        raised = full.noise_v * math.sqrt(full.snr / ratio)
        checks.append((target, equation_point("scaled noise", parameters, amplitude, MODULATION, POWER_DBM, raised)))
    with ThreadPoolExecutor(max_workers=int(os.environ.get("MODEL_WORKERS", 3))) as pool:
        jobs = [pool.submit(transient, output / "runs" / f"{point.sweep.replace(' ', '_')}_{target:g}db", point,
                            parameters, amplitude, decision.band_hz, SEED + number)
                for number, (target, point) in enumerate(checks)]
        checked = [job.result() for job in jobs]
    for point in checked:
        point.estimate = sampled_ber(point.snr, distances)
    points += checked

    write_table(output / "ber.csv", points)
    plot(output / "ber.png", points, (index_crossing, power_crossing, sampled_db), distances, decision.band_hz)
    print(f"# SNR at the comparator input, noise over the decision band {decision.band_hz[0]:g} Hz to "
          f"{decision.band_hz[1] / 1e3:.4g} kHz ({1e6 * noise:.4g} uV), levels about the centre law")
    print(f"# the equation 0.5 exp(-SNR/2) gives 1e-3 at {SNR_LINE_DB:g} dB; where each curve crosses it")
    print(f"snr_11db_index_pct = {100 * index_crossing:.4g}")
    print(f"snr_11db_power_dbm = {power_crossing:.4g}")
    print("# samples at the centre of each half-bit, with the model's high-pass droop and all of the noise, "
          "reach 1e-3 at")
    print(f"sampled_snr_1e3_db = {sampled_db:.4g}")
    print("# transients: equation, half-bit estimate, count")
    for point in checked:
        print(f"# {point.sweep}: m {100 * point.modulation:.3g}%, noise {1e6 * point.noise_v:.4g} uV, "
              f"SNR {db(point.snr):.1f} dB, equation {ber(point.snr):.3g}, estimate {point.estimate:.3g}, "
              f"transient {point.errors}/{point.bits} = {point.errors / point.bits:.3g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ModelError as error:
        sys.exit(f"ber: {error}")
