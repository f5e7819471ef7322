"""The receiver's Verilog-A model: parameters from the block benches, its SNR and its match to the transistors."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from achtag.chain import (CARRIER_FIGURES, INJECT_RATIO, ROOT, STDCELL, BenchError, bench_setting,
                          carrier_stage, chain_case, run_deck, stream_pwl)
from achtag.decode import PATTERNS, decode, edge_time
from achtag.measure import chain_figures
from achtag.trace import TraceError, column, read_trace

OSDI = ROOT / "build" / "model" / "demod_model.osdi"
SUBCIRCUIT = ROOT / "model" / "demod_model.spice"
BENCHES = ROOT / "benches"

MODULATION = 0.02
LOW_MODULATION = 0.006

# band of the input-referred noise figures and of the noise row
BAND_HZ = (1e3, 50e3)

# the decision band starts where the noise benches' density sweep starts; below 10 Hz the
# density at the comparator is flat (9.3 uV/sqrt(Hz) at tt), so the part left out adds under
# 0.1% to the rms
DECISION_LOW_HZ = 10.0

CENTRE_POWER = 1.5

# the loop bench takes its corners exactly 3 dB below the peak, not at half power
EDGE_DB = 3.0

# the comparison case: rising preamble, stream aligned with the en edge
PATTERN = "rise"
PHASE_US = 0.0

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    deck: Path
    figures: tuple
    density: str = None


# the carrier stage is the chain's own, in its two runs, without the unbiased doubler
BLOCKS = {
    "carrier": Block(None, CARRIER_FIGURES),
    "loop": Block(BENCHES / "loop.sp", ("gain_db", "hp_khz", "lp_khz")),
    "amp_noise": Block(BENCHES / "amp_noise.sp", ("vn_uvrms", "vout_vmid_10hz_10mhz_uvrms"),
                       density="amp_noise_density.txt"),
    "comparator": Block(BENCHES / "comparator.sp", ("hysteresis_mv", "offset_mv", "delay_rise_us", "delay_fall_us")),
    "inject": Block(BENCHES / "inject.sp", ("transfer_db",)),
    "envdet_noise": Block(BENCHES / "envdet_noise.sp", ("vn_uvrms", "venv_10hz_10mhz_uvrms"),
                          density="envdet_noise_density.txt"),
}


@dataclass(frozen=True)
class Parameters:
    """Parameters of demod_model in SI units. None leaves the subcircuit's default."""

    gain: float = None
    f_hp: float = None
    f_lp: float = None
    vmid_level: float = None
    inject_ratio: float = None
    hysteresis: float = None
    offset: float = None
    delay_rise: float = None
    delay_fall: float = None
    law_k: float = None
    law_n: float = None
    tau_env: float = None
    vn_det: float = None
    vn_amp: float = None

    def given(self):
        return {item.name: getattr(self, item.name) for item in fields(self) if getattr(self, item.name) is not None}

    def __getitem__(self, name):
        """The value that the model runs with: the fitted one, else the subcircuit's default."""
        if name not in {item.name for item in fields(self)}:
            raise KeyError(name)
        value = getattr(self, name)
        return subcircuit_defaults()[name] if value is None else value


SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|k|m|u|n|p)?", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_defaults(text=None):
    """The parameter defaults on the .subckt demod_model line and its continuations."""
    lines = (SUBCIRCUIT.read_text() if text is None else text).splitlines()
    starts = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt demod_model")]
    if len(starts) != 1:
        raise ModelError("demod_model is not defined exactly once")
    header = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        header.append(line[1:])
    defaults = {name: spice_number(value) for name, value in re.findall(r"(\w+)=(\S+)", " ".join(header))}
    missing = [item.name for item in fields(Parameters) if item.name not in defaults]
    if missing:
        raise ModelError(f"demod_model has no default for {', '.join(missing)}")
    return defaults


def printed_figures(text, names, where):
    """The figures a run printed as name = number. Every one asked for must be there, and a repeat must agree."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{where}: {name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise ModelError(f"{where}: {name} is {value}")
        if name in found and found[name] != number:
            raise ModelError(f"{where}: {name} printed twice, as {found[name]:g} and {number:g}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{where} printed no {', '.join(missing)}")
    return found


def detector_law(rf_peak_mv, venv_dc_mv, venv_step_mv, modulation=MODULATION):
    """(k, n) of venv = k A^n, A in volts, from the low level A(1-m) and the step to A(1+m)."""
    if min(rf_peak_mv, venv_dc_mv, venv_step_mv) <= 0 or not 0 < modulation < 1:
        raise ModelError("the detector law needs a positive carrier, DC level and step")
    n = math.log(1 + venv_step_mv / venv_dc_mv) / math.log((1 + modulation) / (1 - modulation))
    k = venv_dc_mv * 1e-3 / (rf_peak_mv * 1e-3) ** n
    return k, n


def band_pass(gain_db, hp_khz, lp_khz):
    """(midband gain, high-pass pole, low-pass pole) in V/V and Hz from the peak and its -3 dB points.

    For G (s/wh) / ((1 + s/wh)(1 + s/wl)) the peak is G/(1 + r), r = fh/fl, the edge
    frequencies multiply to fh fl, and their ratio t obeys
    r (t + 1/t) = q (1 + r)^2 - 1 - r^2, with q the power ratio of the edge.
    """
    if not 0 < hp_khz < lp_khz:
        raise ModelError(f"high-pass {hp_khz} kHz must lie below low-pass {lp_khz} kHz")
    q = 10 ** (EDGE_DB / 10)
    ratio = lp_khz / hp_khz
    c = ratio + 1 / ratio
    r = ((c - 2 * q) - math.sqrt((c - 2 * q) ** 2 - 4 * (q - 1) ** 2)) / (2 * (q - 1))
    product = hp_khz * lp_khz * 1e6
    return 10 ** (gain_db / 20) * (1 + r), math.sqrt(product * r), math.sqrt(product / r)


def fit(figures):
    """Model parameters from whichever block benches ran, as {bench: {figure: value}}."""
    values = {}
    if "loop" in figures:
        loop = figures["loop"]
        values["gain"], values["f_hp"], values["f_lp"] = band_pass(loop["gain_db"], loop["hp_khz"], loop["lp_khz"])
    if "inject" in figures:
        values["inject_ratio"] = 10 ** (figures["inject"]["transfer_db"] / 20)
    if "comparator" in figures:
        comparator = figures["comparator"]
        if comparator["hysteresis_mv"] < 0 or min(comparator["delay_rise_us"], comparator["delay_fall_us"]) <= 0:
            raise ModelError("comparator hysteresis and delays must be positive")
        values["hysteresis"] = comparator["hysteresis_mv"] * 1e-3
        values["offset"] = comparator["offset_mv"] * 1e-3
        values["delay_rise"] = comparator["delay_rise_us"] * 1e-6
        values["delay_fall"] = comparator["delay_fall_us"] * 1e-6
    if "carrier" in figures:
        carrier = figures["carrier"]
        values["law_k"], values["law_n"] = detector_law(carrier["rf_peak_mv"], carrier["venv_dc_mv"],
                                                        carrier["venv_step_mv"])
        values["tau_env"] = carrier["env_tau_us"] * 1e-6
    if "amp_noise" in figures:
        values["vn_amp"] = figures["amp_noise"]["vn_uvrms"] * 1e-6
    if "envdet_noise" in figures:
        values["vn_det"] = figures["envdet_noise"]["vn_uvrms"] * 1e-6
    return Parameters(**values)


def mid_amplitude(rf_peak_mv, modulation=MODULATION):
    """Carrier amplitude A at rf in volts, from the peak that the carrier stage reads at A(1-m)."""
    return rf_peak_mv * 1e-3 / (1 - modulation)


def swing(law_k, law_n, gain, amplitude, modulation):
    """vamp swing in volts between the levels A(1-m) and A(1+m), at midband gain."""
    return gain * law_k * amplitude ** law_n * ((1 + modulation) ** law_n - (1 - modulation) ** law_n)


def amplitude_error_db(model_mv, transistor_mv):
    if model_mv <= 0 or transistor_mv <= 0:
        raise ModelError(f"swings must be positive, got model {model_mv:g} mV and transistors {transistor_mv:g} mV")
    return 20 * math.log10(model_mv / transistor_mv)


def signal_distance(swing_v, offset_v, centre_v=0.0):
    """Smaller distance from an ASK level to the trip point, levels at centre +/- swing/2 about vmid.

    Negative when the trip point lies outside the swing, so one level never crosses it.
    """
    if swing_v < 0:
        raise ModelError("swing must not be negative")
    high = centre_v + swing_v / 2
    low = centre_v - swing_v / 2
    return min(high - offset_v, offset_v - low)


def comparator_noise(gain, vn_det, vn_amp):
    """rms noise at the comparator input from the input-referred figures of 1 to 50 kHz, volts."""
    if min(vn_det, vn_amp) < 0 or gain <= 0:
        raise ModelError("noise and gain must be positive")
    return gain * math.hypot(vn_det, vn_amp)


def read_density(path, names):
    """(frequency, {name: density}) from the wrdata file of a .noise sweep, densities in V/sqrt(Hz)."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][:1] != ["frequency"]:
        raise ModelError(f"{path}: first line must name the columns, starting with frequency")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ModelError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: a row is not numbers") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise ModelError(f"{path}: rows do not match the {len(header)} named columns, or fewer than two")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise ModelError(f"{path}: densities must be finite and not negative")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequencies must be positive and rising")
    return frequency, {name: data[:, header.index(name)] for name in names}


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high, in V^2 for a density in V/sqrt(Hz).

    The power density runs as a power law between the points, as in ngspice's own total.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise ModelError("frequency and density must be matching lists of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))) or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must rise and densities be finite")
    span = frequency[-1] - frequency[0]
    if not frequency[0] - 1e-9 * span <= low < high <= frequency[-1] + 1e-9 * span:
        raise ModelError(f"band {low:g} to {high:g} Hz is empty or outside the sweep, "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])

    def segment(f1, p1, f2, p2):
        if p1 <= 0 or p2 <= 0:
            return (f2 - f1) * (p1 + p2) / 2
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            return p1 * f1 * math.log(f2 / f1)
        return p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)

    def at(f):
        index = min(max(int(np.searchsorted(frequency, f)) - 1, 0), frequency.size - 2)
        f1, f2, p1, p2 = frequency[index], frequency[index + 1], power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0:
            return p1 + (p2 - p1) * (f - f1) / (f2 - f1)
        return p1 * (p2 / p1) ** (math.log(f / f1) / math.log(f2 / f1))

    inside = (frequency > low) & (frequency < high)
    points = [(low, at(low))] + list(zip(frequency[inside], power[inside])) + [(high, at(high))]
    return sum(segment(*first, *second) for first, second in zip(points, points[1:]))


def comparator_band_hz(delay_rise, delay_fall):
    """Upper edge of the decision band, 1/(2 t) for the shorter comparator delay t in seconds.

    The comparator's input pair charges its latch nodes with a current set by the input
    until the latch flips, so it averages its input over about its delay. An average over
    t passes white noise as a band of 1/(2 t) would. The shorter delay gives the wider band.
    """
    if min(delay_rise, delay_fall) <= 0 or not math.isfinite(delay_rise + delay_fall):
        raise ModelError("comparator delays must be positive")
    return 1 / (2 * min(delay_rise, delay_fall))


def decision_noise(frequency, amp_out, amp_in, detector, high_hz, low_hz=DECISION_LOW_HZ):
    """(amplifier, detector) rms noise at the comparator input over the decision band, volts.

    amp_out and amp_in are the amplifier's density at the comparator input and referred to
    its input, on one frequency grid, so their ratio is its gain. detector is the density
    at venv on the same grid.
    """
    amp_out, amp_in, detector = (np.asarray(values, dtype=float) for values in (amp_out, amp_in, detector))
    if not amp_out.shape == amp_in.shape == detector.shape or np.any(amp_in <= 0):
        raise ModelError("densities must share the grid, and the input-referred one be positive")
    amplifier = band_power(frequency, amp_out, low_hz, high_hz)
    carried = band_power(frequency, detector * amp_out / amp_in, low_hz, high_hz)
    return math.sqrt(amplifier), math.sqrt(carried)


def bench_densities(folder, figures):
    """Densities of the two noise benches run in folder, checked against their printed totals.

    Returns (frequency, amplifier at the comparator, amplifier input-referred, detector at venv).
    """
    amp_frequency, amp = read_density(folder / "amp_noise" / BLOCKS["amp_noise"].density,
                                      ("onoise_spectrum", "inoise_spectrum"))
    det_frequency, det = read_density(folder / "envdet_noise" / BLOCKS["envdet_noise"].density,
                                      ("onoise_spectrum",))
    if amp_frequency.shape != det_frequency.shape or not np.allclose(amp_frequency, det_frequency, rtol=1e-6):
        raise ModelError("the two noise benches swept different frequencies")
    for density, bench, name in ((amp["onoise_spectrum"], "amp_noise", "vout_vmid_10hz_10mhz_uvrms"),
                                 (det["onoise_spectrum"], "envdet_noise", "venv_10hz_10mhz_uvrms")):
        total = 1e6 * math.sqrt(band_power(amp_frequency, density, amp_frequency[0], amp_frequency[-1]))
        printed = figures[bench][name]
        if not math.isclose(total, printed, rel_tol=0.01):
            raise ModelError(f"{bench}: density integrates to {total:.4g} uV, but {name} = {printed:.4g}")
    return amp_frequency, amp["onoise_spectrum"], amp["inoise_spectrum"], det["onoise_spectrum"]


def snr(distance_v, noise_v):
    """(Vs/Vn)^2, zero where the signal does not reach the trip point."""
    if noise_v <= 0:
        raise ModelError("noise must be positive")
    return (max(distance_v, 0.0) / noise_v) ** 2


def db(power_ratio):
    return 10 * math.log10(power_ratio) if power_ratio > 0 else -math.inf


def ber(snr_ratio):
    if snr_ratio < 0:
        raise ModelError("SNR must not be negative")
    return 0.5 * math.exp(-snr_ratio / 2)


def ber_log10(snr_ratio):
    if snr_ratio < 0:
        raise ModelError("SNR must not be negative")
    return math.log10(0.5) - snr_ratio / (2 * math.log(10))


def ber_text(snr_ratio):
    """BER as printed, exact where the double underflows."""
    exponent = ber_log10(snr_ratio)
    if exponent > -300:
        return f"{ber(snr_ratio):.3g}"
    whole = math.floor(exponent)
    return f"{10 ** (exponent - whole):.3g}e{whole}"


def centre_law(first, second):
    """(c0, a) of centre = c0 + a swing^1.5, from two (swing, centre) pairs of vamp in volts.

    The centre of vamp's two levels moves from vmid with the swing, so it is taken from
    transistor runs at two ASK indices. c0 and a may take either sign, and a centre may be zero.
    """
    (swing_a, centre_a), (swing_b, centre_b) = first, second
    if not all(math.isfinite(value) for value in (swing_a, centre_a, swing_b, centre_b)):
        raise ModelError("the centre law needs finite swings and centres")
    if min(swing_a, swing_b) <= 0 or math.isclose(swing_a, swing_b, rel_tol=1e-6):
        raise ModelError(f"the centre law needs two different positive swings, got {swing_a:g} and {swing_b:g} V")
    a = (centre_a - centre_b) / (swing_a ** CENTRE_POWER - swing_b ** CENTRE_POWER)
    return centre_a - a * swing_a ** CENTRE_POWER, a


def centre_at(centre, swing_v):
    if swing_v < 0:
        raise ModelError("swing must not be negative")
    c0, a = centre
    return c0 + a * swing_v ** CENTRE_POWER


def link_snr(parameters, amplitude, modulation, noise_v, centre=(0.0, 0.0)):
    """SNR at the comparator input for a carrier amplitude A and ASK index m, levels about the centre law."""
    p = parameters
    level = swing(p.law_k, p.law_n, p.gain, amplitude, modulation)
    distance = signal_distance(level, p.offset, centre_at(centre, level))
    return snr(distance, noise_v)


def spice_lines(parameters, instance="xmodel carrier tin en settle test_en dout vamp vdd 0"):
    """(osdi load for the .control block, include and instance for the netlist).

    instance is the instance name and its nine nodes in the order of demod_model's pins.
    """
    if len(instance.split()) != 10:
        raise ModelError(f"instance needs a name and nine nodes: {instance}")
    settings = " ".join(f"{key}={value:.6g}" for key, value in parameters.given().items())
    return f"pre_osdi {OSDI}", f".include {SUBCIRCUIT}\n{instance} demod_model {settings}".rstrip()


def block_figures(folder, header, netlist, benches=tuple(BLOCKS), workers=None):
    """Run the named block benches side by side, one ngspice thread each; {bench: {figure: value}}."""
    unknown = [bench for bench in benches if bench not in BLOCKS]
    if unknown:
        raise ModelError(f"no block bench {', '.join(unknown)}")

    def one(bench):
        block = BLOCKS[bench]
        if block.deck is None:
            return carrier_stage(folder / bench, header, netlist)
        title, _, rest = block.deck.read_text().partition("\n")
        body = f"{title}\n.include {STDCELL}\n{rest}"
        text = run_deck(folder / bench, bench, body, header, netlist)
        return printed_figures(text, block.figures, bench)

    with ThreadPoolExecutor(max_workers=max(1, workers or len(benches))) as pool:
        jobs = {bench: pool.submit(one, bench) for bench in benches}
        return {bench: job.result() for bench, job in jobs.items()}


def block_parameters(folder, header, netlist, vdd, benches=tuple(BLOCKS), workers=None):
    """Fitted parameters from the named block benches, which take their supply from the header.

    vdd is the supply of the caller's own model deck, and must be the header's.
    """
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text(), re.M)
    if not match or abs(float(match.group(1)) - vdd) > 1e-9:
        raise ModelError(f"{header} does not set vdd to {vdd:g}")
    return fit(block_figures(folder, header, netlist, benches, workers))


MODEL_DECK = """model of the receiver, {mode}
.include {stdcell}
{netlist}

vdd vdd 0 {vdd}

* controls as the transistor run saw them, through kit buffers
ven en_source 0 pwl(0 0 {en_edge} 0 {en_rise} {vdd})
vsettle settle_source 0 pwl(0 {vdd} {release} {vdd} {release_fall} 0)
vtest test_source 0 {test_level}
xbuf_en en en_source vdd 0 sg13g2_buf_1
xbuf_settle settle settle_source vdd 0 sg13g2_buf_1
xbuf_test test_en test_source vdd 0 sg13g2_buf_1

vtin tin_source 0 pwl({tin})
rtin tin_source tin 1k
vcarrier carrier 0 pwl({carrier})
cdout dout 0 5f

.control
{load}
set num_threads=1
save v(tin) v(dout) v(en) v(settle) v(vamp) v(xmodel.vmid)
tran 0.1u {stop} 0 0.25u
set wr_singlescale
set wr_vecnames
wrdata {trace} v(tin) v(dout) v(en) v(settle) v(vamp) v(xmodel.vmid)
.endc
.end
"""


def model_case(folder, mode, parameters, timing, tin, carrier, vdd, header, netlist):
    """Run the model on a stimulus; returns its chain figures and decoded stream."""
    en_edge, release, stop_us = timing
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    load, lines = spice_lines(parameters)
    body = MODEL_DECK.format(
        mode=mode, stdcell=STDCELL, netlist=lines, load=load, vdd=vdd,
        en_edge=f"{en_edge:.6e}", en_rise=f"{en_edge + 1e-9:.6e}", release=f"{release:.6e}",
        release_fall=f"{release + 1e-9:.6e}", test_level=vdd if mode == "test" else 0, tin=tin, carrier=carrier,
        stop=f"{stop_us}u", trace=trace.name)
    run_deck(folder, "model", body, header, netlist)

    data = read_trace(trace)
    time = data["time"]
    model_en = edge_time(time, column(data, "en"), vdd / 2)
    model_release = edge_time(time, column(data, "settle"), vdd / 2, rising=False, after=model_en, what="settle")
    figures = chain_figures(time, column(data, "vamp"), column(data, "xmodel.vmid"), model_en, model_release,
                            PATTERNS[PATTERN], PHASE_US)
    decoded = decode(time, column(data, "dout"), column(data, "en"), PATTERNS[PATTERN], PHASE_US, vdd,
                     model_release)
    return figures, decoded


def low_index_levels(carrier, modulation=LOW_MODULATION):
    """venv levels for the tin stream at another ASK index, from the detector law at the same mean carrier."""
    k, n = detector_law(carrier["rf_peak_mv"], carrier["venv_dc_mv"], carrier["venv_step_mv"])
    amplitude = mid_amplitude(carrier["rf_peak_mv"])
    low = k * (amplitude * (1 - modulation)) ** n
    high = k * (amplitude * (1 + modulation)) ** n
    return {"venv_dc_mv": 1e3 * low, "venv_step_mv": 1e3 * (high - low)}


def amplitude_pwl(pattern, phase_us, low, high, stop_us):
    """Carrier amplitude as a PWL source, on the half-bit grid of the tin stream."""
    return stream_pwl(pattern, phase_us, low / INJECT_RATIO, high / INJECT_RATIO, stop_us)


def main():
    header, netlist, folder, vdd = bench_setting("model")
    if not OSDI.exists():
        sys.exit(f"model: {OSDI} is missing; run make model first")
    workers = int(os.environ.get("MODEL_WORKERS", len(BLOCKS)))

    # the carrier stage is the long one, so it goes first
    benches = ["carrier"] + [bench for bench in BLOCKS if bench != "carrier"]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {bench: pool.submit(block_figures, folder, header, netlist, (bench,), 1) for bench in benches}
        carrier = jobs["carrier"].result()["carrier"]
        chain = pool.submit(chain_case, folder / "chain", PATTERN, PHASE_US, carrier, vdd, header, netlist)
        low_index = pool.submit(chain_case, folder / "chain_0p6", PATTERN, PHASE_US,
                                low_index_levels(carrier), vdd, header, netlist)
        figures = {bench: job.result()[bench] for bench, job in jobs.items()}
        _, transistor, _, _ = chain.result()
        low_decoded, low_transistor, _, _ = low_index.result()

    print("# block figures: transistor benches at this corner, on the configured netlists")
    for bench, values in figures.items():
        for name, value in values.items():
            print(f"{bench}_{name} = {value:.6g}")

    # vmid and the stream timing of the transistor run
    data = read_trace(folder / "chain" / "trace.txt")
    time = data["time"]
    en_edge = edge_time(time, column(data, "en"), vdd / 2)
    release = edge_time(time, column(data, "settle"), vdd / 2, rising=False, after=en_edge, what="settle")
    vmid = column(data, "xdut.vmid")
    parameters = replace(fit(figures), vmid_level=float(vmid[time > release].mean()))
    for name, value in parameters.given().items():
        print(f"{name} = {value:.6g}")

    # the same stream into the model
    # The transistor chain runs in test mode, so amp_error_db drives the model through tin
    # as well, with the same levels and controls. The run from the carrier at A(1 -/+ m)
    # goes through the fitted detector law instead and is printed beside it.
    stop_us = time[-1] * 1e6
    pattern = PATTERNS[PATTERN]
    low = carrier["venv_dc_mv"] * 1e-3
    high = low + carrier["venv_step_mv"] * 1e-3
    amplitude = mid_amplitude(carrier["rf_peak_mv"])
    tin = stream_pwl(pattern, PHASE_US, low, high, stop_us)
    carrier_levels = amplitude_pwl(pattern, PHASE_US, amplitude * (1 - MODULATION), amplitude * (1 + MODULATION),
                                   stop_us)
    timing = (en_edge, release, stop_us)
    test, test_decoded = model_case(folder / "model_test", "test", parameters, timing, tin, "0 0", vdd,
                                    header, netlist)
    receive, receive_decoded = model_case(folder / "model_receive", "receive", parameters, timing, "0 0",
                                          carrier_levels, vdd, header, netlist)

    print(f"# model in test mode: {test_decoded.bit_errors} bit errors; from the carrier: "
          f"{receive_decoded.bit_errors} bit errors")
    print("# swings: transistor chain (test mode) and model; SNR and BER from the model at -28 dBm")
    print(f"transistor_swing_mv = {transistor['swing_mv']:.4g}")
    print(f"model_swing_mv = {test['swing_mv']:.4g}")
    print(f"model_carrier_swing_mv = {receive['swing_mv']:.4g}")
    print(f"amp_error_db = {amplitude_error_db(test['swing_mv'], transistor['swing_mv']):.3f}")
    print(f"amp_error_carrier_db = {amplitude_error_db(receive['swing_mv'], transistor['swing_mv']):.3f}")

    # centre of vamp's levels from the transistor chain at both indices
    print(f"# transistor chain at {100 * LOW_MODULATION:g}% ASK, levels from the detector law: "
          f"{low_decoded.bit_errors} bit errors")
    print(f"transistor_swing_0p6_mv = {low_transistor['swing_mv']:.4g}")
    print(f"transistor_centre_2p_mv = {transistor['dc_offset_mv']:.4g}")
    print(f"transistor_centre_0p6_mv = {low_transistor['dc_offset_mv']:.4g}")
    centre = centre_law((transistor["swing_mv"] * 1e-3, transistor["dc_offset_mv"] * 1e-3),
                        (low_transistor["swing_mv"] * 1e-3, low_transistor["dc_offset_mv"] * 1e-3))
    print("# centre law: centre = c0 + a swing^1.5 against vmid, centre and swing in volts, a in V^-0.5")
    print(f"centre_law_c0_mv = {1e3 * centre[0]:.6g}")
    print(f"centre_law_a = {centre[1]:.6g}")

    # noise at the comparator input in both bands
    band_high = comparator_band_hz(parameters.delay_rise, parameters.delay_fall)
    frequency, amp_out, amp_in, detector = bench_densities(folder, figures)
    amp_decision, det_decision = decision_noise(frequency, amp_out, amp_in, detector, band_high)
    row_band = comparator_noise(parameters.gain, parameters.vn_det, parameters.vn_amp)
    decision = math.hypot(amp_decision, det_decision)
    delay_us = 1e6 * min(parameters.delay_rise, parameters.delay_fall)
    print("# noise at the comparator input, vamp against vmid, in two bands")
    print(f"# 1k_50k: the gain times vn_amp and vn_det, input-referred over {BAND_HZ[0] / 1e3:g} to "
          f"{BAND_HZ[1] / 1e3:g} kHz as in the noise row")
    print(f"# decision: amp_noise's density at the comparator and envdet_noise's through the amplifier's gain, "
          f"from {DECISION_LOW_HZ:g} Hz to 1/(2 x {delay_us:.3g} us) = {band_high / 1e3:.4g} kHz, the comparator's "
          f"bandwidth from its shorter delay")
    print(f"decision_band_low_hz = {DECISION_LOW_HZ:g}")
    print(f"decision_band_high_khz = {band_high / 1e3:.6g}")
    print(f"vn_comparator_1k_50k_uvrms = {row_band * 1e6:.4g}")
    print(f"vn_amp_comparator_decision_uvrms = {amp_decision * 1e6:.4g}")
    print(f"vn_det_comparator_decision_uvrms = {det_decision * 1e6:.4g}")
    print(f"vn_comparator_decision_uvrms = {decision * 1e6:.6g}")

    # snr and ber at -28 dBm
    print("# snr and ber with the decision band; snr_*_1k_50k_db with the 1 to 50 kHz figures for comparison")
    for label, modulation in (("2p", MODULATION), ("0p6", LOW_MODULATION)):
        ratio = link_snr(parameters, amplitude, modulation, decision, centre)
        level = swing(parameters.law_k, parameters.law_n, parameters.gain, amplitude, modulation)
        print(f"swing_{label}_mv = {1e3 * level:.4g}")
        print(f"snr_{label}_1k_50k_db = {db(link_snr(parameters, amplitude, modulation, row_band, centre)):.3f}")
        print(f"snr_{label}_db = {db(ratio):.3f}")
        print(f"ber_{label} = {ber_text(ratio)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, TraceError) as error:
        sys.exit(f"model: {error}")
