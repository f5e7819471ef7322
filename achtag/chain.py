"""The chain bench: carrier stage, then the injection-driven chain with demod_ctrl in d_cosim."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from achtag.decode import BIT_US, HELD_PATTERNS, PATTERNS, decode, edge_time, worst
from achtag.measure import chain_figures, dout_delays
from achtag.trace import TraceError, column, read_trace

ROOT = Path(__file__).resolve().parents[1]
CONTROL = ROOT / "build" / "rtl" / "demod_ctrl.vvp"
CARRIER_DECK = ROOT / "benches" / "carrier.sp"
CHAIN_DECK = ROOT / "benches" / "chain.sp"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

EN_EDGE_US = 10.0
INJECT_RATIO = 3.0
EDGE_US = 0.5
TAIL_US = 2.0

# demod_ctrl releases settle SETTLE_CYCLES clock periods after en
RELEASE_US = 50.0
RELEASE_TOLERANCE_US = 1.0

# stream phases against the en edge, by where release falls in the stream
PHASES_US = {
    "aligned": 0.0,
    "mid-bit edge 0.5 us after release": 0.5,
    "mid-bit edge 0.5 us before release": 99.5,
    "mid-bit edge 20 us before release": 80.0,
    "release inside a first half": 25.0,
}

# mismatch samples run only the phases that bind, in both polarities: the wake
# is longest 0.5 us before release, and the first return to the level held at
# release is slowest once the envelope has settled before release
SAMPLE_PHASES = ("mid-bit edge 0.5 us before release", "mid-bit edge 20 us before release")

# the envelope holds across release the level that a changed bit set: release 5 us
# after a mid-bit edge with the next bit different, or at a boundary between two
# different bits, whose mid-bit edge before it comes with en
HELD_PHASES_US = {
    "after_edge": -5.0,
    "at_boundary": -50.0,
}

# a deep-modulation case at each corner, whose figures print under their own names,
# since the amplifier clips there and the rows of the 2% stream do not apply
DEEP_MODULATION = 0.2
DEEP_PHASE = "mid-bit edge 20 us before release"
DEEP_SUFFIX = "ask20"

STREAMS = {**PATTERNS, **HELD_PATTERNS}

# a wake figure for a case that never woke
LONGEST_RUN_US = max(len(p) * BIT_US for p in PATTERNS.values()) + max(PHASES_US.values())

CARRIER_FIGURES = ("rf_peak_mv", "venv_dc_mv", "venv_step_mv", "env_tau_us")

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


def spice_includes(text):
    """Make a deck's project-relative .include lines absolute."""
    def absolute(match):
        path = match.group(2)
        return match.group(1) + (path if path.startswith("/") else str(ROOT / path))
    return re.sub(r"^(\.include\s+)(\S+)", absolute, text, flags=re.M)


def run_deck(folder, name, body, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    title, _, rest = body.partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{spice_includes(rest)}")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failure = ngspice_failure(code, text, rest)
    if failure:
        raise BenchError(f"{failure} in {deck}, see {log}")
    return text


def ngspice_failure(code, log, deck):
    """Why an ngspice run must not be read, or None."""
    if code != 0:
        return f"ngspice exited with {code}"
    match = re.search(r"error|simulation interrupted|aborted|timestep too small", log, re.I)
    if match:
        return f"ngspice reported '{match.group(0)}'"
    # A failed operating point silently becomes a transient one, which can leave the
    # doubler's floating gates or a latch in a false state, so only optran may ask for it.
    if "Transient op started" in log and not re.search(r"^\s*optran\b", deck, re.M):
        return "the operating point fell back to a transient"
    return None


def before_end(body, lines):
    """The deck with lines placed just before its closing .end."""
    head, end, tail = body.rpartition("\n.end")
    if not end or tail.strip():
        raise BenchError("deck does not close with .end")
    return f"{head}{lines}{end}{tail}"


def with_params(body, **params):
    """The deck with .param lines placed last, so they override its own values."""
    return before_end(body, "".join(f"\n.param {name}={value}" for name, value in params.items()))


def figures_of(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"carrier stage printed no {', '.join(missing)}")
    return found


def half_bit_levels(pattern, phase_us, low, high):
    """(start in us, level) of every half-bit of the stream, with its first bit repeated ahead of bit 0."""
    halves = []
    for position, sent in enumerate([pattern[0]] + list(pattern)):
        start = EN_EDGE_US + phase_us + (position - 1) * BIT_US
        halves.append((start, high if not sent else low))
        halves.append((start + BIT_US / 2, high if sent else low))
    return halves


def stream_pwl(pattern, phase_us, low, high, stop_us):
    """tin as a PWL source: the Manchester envelope scaled by the injection ratio."""
    events = half_bit_levels(pattern, phase_us, low, high)

    level = events[0][1]
    for edge, target in events:
        if edge <= 0:
            level = target
    points = [(0.0, level)]
    for edge, target in events:
        if edge > 0 and target != level:
            points += [(edge, level), (edge + EDGE_US, target)]
            level = target
    points.append((stop_us, level))
    return " ".join(f"{time:.4f}u {INJECT_RATIO * value:.6f}" for time, value in points)


def chain_case(folder, pattern_name, phase_us, carrier, vdd, header, netlist):
    pattern = STREAMS[pattern_name]
    stop_us = EN_EDGE_US + phase_us + len(pattern) * BIT_US + TAIL_US
    low = carrier["venv_dc_mv"] * 1e-3
    high = low + carrier["venv_step_mv"] * 1e-3
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    body = CHAIN_DECK.read_text().format(
        control=CONTROL, stdcell=STDCELL, tin=stream_pwl(pattern, phase_us, low, high, stop_us),
        stop=f"{stop_us}u", trace=trace.name, half=vdd / 2, vdd=vdd, clock_delay=EN_EDGE_US)
    run_deck(folder, "chain", body, header, netlist)

    data = read_trace(trace)
    time = data["time"]
    en_edge = edge_time(time, column(data, "en"), vdd / 2)
    release = edge_time(time, column(data, "settle"), vdd / 2, rising=False, after=en_edge, what="settle")
    release_us = (release - en_edge) * 1e6
    if abs(release_us - RELEASE_US) > RELEASE_TOLERANCE_US:
        raise BenchError(f"{folder.name}: settle released {release_us:.2f} us after en, "
                         f"so the stream phase does not fall where it was meant to")

    dout = column(data, "dout")
    result = decode(time, dout, column(data, "en"), pattern, phase_us, vdd, release)
    analog = chain_figures(time, column(data, "xdut.vamp"), column(data, "xdut.vmid"),
                           en_edge, release, pattern, phase_us)
    delays = dout_delays(time, column(data, "tin"), dout, release, vdd)
    delays = [((edge - en_edge * 1e6), delay, rising) for edge, delay, rising in delays]
    return result, analog, release_us, delays


def deep_levels(carrier, modulation=DEEP_MODULATION):
    """venv's level and step at another ASK index, from the detector law of the carrier stage."""
    from achtag.model import low_index_levels
    return low_index_levels(carrier, modulation)


def carrier_stage(folder, header, netlist, unbiased=False, **params):
    """venv's level and step from the carrier, in two ngspice runs.

    The first powers the receiver up without carrier and writes its node voltages.
    The second takes them as .nodeset hints, so that Newton finds the operating point
    that the power-up leads to, and runs the carrier at the small uniform step that it
    needs from its first cycle to its last.
    """
    deck = CARRIER_DECK.read_text()
    state = folder / "state.ic"
    state.unlink(missing_ok=True)
    run_deck(folder, "power_up", with_params(deck, part=1, **params), header, netlist)
    hints = folder / "state.nodeset"
    hints.write_text(nodeset_lines(state))
    resumed = before_end(with_params(deck, part=2, resumed=1, start="1n", **params), f"\n.include {hints}")
    figures = figures_of(run_deck(folder, "carrier", resumed, header, netlist), CARRIER_FIGURES)
    if unbiased:
        # this run steps by the error control, so it drives the carrier itself
        text = run_deck(folder, "unbiased", with_params(deck, part=3, start="10u", en_level=0, drive="{carrier}",
                                                        **params), header, netlist)
        figures.update(figures_of(text, ["venv_off_mv"]))
    return figures


def nodeset_lines(state):
    """The .ic lines that ngspice's wrnodev wrote, as .nodeset lines."""
    try:
        text = state.read_text()
    except OSError:
        raise BenchError(f"the power-up run wrote no {state}") from None
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+(v\([^()\s]+\))\s*=\s*([-+0-9.eE]+)\s*", line)
        if not match:
            raise BenchError(f"{state}: cannot read '{line}'")
        lines.append(f".nodeset {match.group(1)}={match.group(2)}")
    if not lines:
        raise BenchError(f"{state} holds no node voltage")
    return "\n".join(lines) + "\n"


def bench_setting(bench):
    """Header, netlist, run folder and supply that signoff hands to a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run it through signoff")
    if not CONTROL.exists():
        sys.exit(f"{bench}: {CONTROL} is missing; run make rtl first")
    return header, netlist, folder, vdd


def decided_bits(result):
    """Each decided bit's index, and whether it counts, for the bench's comment lines."""
    return " ".join(f"{bit.index}:{'ok' if bit.counts else 'x'}" for bit in result.bits)


def print_wake(figure, wakes):
    """The worst of the wakes under the figure's name, or the longest run from en when none woke."""
    wake = worst(wakes)
    if wake == float("inf"):
        print(f"# no case woke: {figure} is printed as the longest run from en")
        wake = LONGEST_RUN_US
    print(f"{figure} = {wake:.2f}")


def main():
    header, netlist, folder, vdd = bench_setting("chain")

    # the unbiased doubler run is left to make carrier, since no row reads it
    carrier = carrier_stage(folder / "carrier", header, netlist)
    for name, value in carrier.items():
        print(f"{name} = {value:.4g}")

    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    phases = SAMPLE_PHASES if sampled else tuple(PHASES_US)
    cases = [(name, phase, "") for phase in phases for name in PATTERNS]
    if not sampled:
        cases += [(name, DEEP_PHASE, DEEP_SUFFIX) for name in PATTERNS]
    levels = {"": carrier, DEEP_SUFFIX: deep_levels(carrier)}
    print(f"# {100 * DEEP_MODULATION:g}% ASK levels from the detector law: "
          f"venv {levels[DEEP_SUFFIX]['venv_dc_mv']:.2f} mV, step {levels[DEEP_SUFFIX]['venv_step_mv']:.2f} mV")
    held = [] if sampled else [(name, phase) for phase in HELD_PHASES_US for name in HELD_PATTERNS]
    workers = int(os.environ.get("CHAIN_WORKERS", len(cases) + len(held)))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {case: pool.submit(chain_case, folder / "_".join(filter(None, (case[0], f"{PHASES_US[case[1]]:g}", case[2]))),
                                  case[0], PHASES_US[case[1]], levels[case[2]], vdd, header, netlist)
                for case in cases}
        held_jobs = {case: pool.submit(chain_case, folder / f"{case[0]}_{case[1]}", case[0],
                                       HELD_PHASES_US[case[1]], carrier, vdd, header, netlist)
                     for case in held}
        outcomes = {case: job.result() for case, job in jobs.items()}
        held_outcomes = {case: job.result() for case, job in held_jobs.items()}

    held_wakes = {phase: [] for _, phase in held}
    for (name, phase), (result, _, release_us, delays) in held_outcomes.items():
        slowest = max(delays, key=lambda item: item[1])
        print(f"# {name}, {phase} (phase {HELD_PHASES_US[phase]:g} us): release {release_us:.2f} us, "
              f"bits {decided_bits(result)}, wake {result.wake_us:.1f} us, slowest dout edge {slowest[1]:.2f} us")
        held_wakes[phase].append(result.wake_us)
    for phase, values in held_wakes.items():
        print_wake(f"wake_{phase}_us", values)

    wakes = []
    for (name, phase, suffix), (result, analog, release_us, delays) in outcomes.items():
        if suffix:
            slowest = max(delays, key=lambda item: item[1])
            print(f"# {name}, {phase}, {100 * DEEP_MODULATION:g}% ASK: wake {result.wake_us:.1f} us, "
                  f"slowest dout edge {slowest[1]:.2f} us after the envelope edge at {slowest[0]:.1f} us")
            print(f"bit_errors_{suffix} = {result.bit_errors}")
            for figure, value in analog.items():
                print(f"{figure.removesuffix('_mv')}_{suffix}_mv = {value:.4g}")
            print(f"delay_{suffix}_us = {slowest[1]:.3f}")
            continue
        slowest = max(delays, key=lambda item: item[1])
        print(f"# {name}, {phase} (phase {PHASES_US[phase]:g} us): release {release_us:.2f} us, "
              f"bits {decided_bits(result)}, wake {result.wake_us:.1f} us")
        print(f"# {name}, {phase}: slowest dout edge {slowest[1]:.2f} us after the "
              f"{'rising' if slowest[2] else 'falling'} envelope edge at {slowest[0]:.1f} us")
        print(f"bit_errors = {result.bit_errors}")
        for figure, value in analog.items():
            print(f"{figure} = {value:.4g}")
        print(f"delay_us = {slowest[1]:.3f}")
        wakes.append(result.wake_us)

    print_wake("wake_us", wakes)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TraceError) as error:
        sys.exit(f"chain: {error}")
