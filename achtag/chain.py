"""The chain bench: carrier stage, then the injection-driven chain with demod_ctrl in d_cosim."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from achtag.decode import BIT_US, PATTERNS, decode, edge_time, worst
from achtag.measure import chain_figures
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

# off-chip match and pad at zero carrier, as in the carrier stage
MATCH = {"cmatch": "8.7p", "lmatch": "30.4n", "rmatch": "5.83", "cpad": "1p"}

# stream phases against the en edge: aligned, and a mid-bit edge 3 us before release
PHASES_US = (0.0, 97.0)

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
    if code != 0 or re.search(r"error|simulation interrupted|aborted|timestep too small", text, re.I):
        raise BenchError(f"ngspice failed on {deck}, see {log}")
    return text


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


def stream_pwl(pattern, phase_us, low, high, stop_us):
    """tin as a PWL source: the Manchester envelope scaled by the injection ratio."""
    bits = [pattern[0]] + list(pattern)
    events = []
    for position, sent in enumerate(bits):
        start = EN_EDGE_US + phase_us + (position - 1) * BIT_US
        events.append((start, high if not sent else low))
        events.append((start + BIT_US / 2, high if sent else low))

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
    pattern = PATTERNS[pattern_name]
    stop_us = EN_EDGE_US + phase_us + len(pattern) * BIT_US + TAIL_US
    low = carrier["venv_dc_mv"] * 1e-3
    high = low + carrier["venv_step_mv"] * 1e-3
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    body = CHAIN_DECK.read_text().format(
        control=CONTROL, stdcell=STDCELL, tin=stream_pwl(pattern, phase_us, low, high, stop_us),
        stop=f"{stop_us}u", trace=trace.name, half=vdd / 2, vdd=vdd, clock_delay=EN_EDGE_US, **MATCH)
    run_deck(folder, "chain", body, header, netlist)

    data = read_trace(trace)
    time = data["time"]
    en = column(data, "en")
    result = decode(time, column(data, "dout"), en, pattern, phase_us, vdd)
    en_edge = edge_time(time, en, vdd / 2)
    release = edge_time(time, column(data, "settle"), vdd / 2, rising=False)
    analog = chain_figures(time, column(data, "xdut.vamp"), column(data, "xdut.vmid"),
                           en_edge, release, pattern, phase_us)
    return result, analog, (release - en_edge) * 1e6


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"chain: {missing} is not set; run it through signoff")
    if not CONTROL.exists():
        sys.exit(f"chain: {CONTROL} is missing; run make rtl first")

    carrier_log = run_deck(folder / "carrier", "carrier", CARRIER_DECK.read_text(), header, netlist)
    carrier = figures_of(carrier_log, ("rf_peak_mv", "venv_dc_mv", "venv_step_mv", "venv_off_mv", "env_tau_us"))
    for name, value in carrier.items():
        print(f"{name} = {value:.4g}")

    cases = [(name, phase) for name in PATTERNS for phase in PHASES_US]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        jobs = {case: pool.submit(chain_case, folder / f"{case[0]}_{case[1]:g}", *case, carrier, vdd,
                                  header, netlist) for case in cases}
        outcomes = {case: job.result() for case, job in jobs.items()}

    wakes = []
    for (name, phase), (result, analog, release_us) in outcomes.items():
        decided = " ".join(f"{bit.index}:{'ok' if bit.correct else 'x'}" for bit in result.bits)
        print(f"# {name} phase {phase:g} us: bits {decided}, wake {result.wake_us:.1f} us, "
              f"release {release_us:.1f} us")
        print(f"bit_errors = {result.bit_errors}")
        for figure, value in analog.items():
            print(f"{figure} = {value:.4g}")
        wakes.append(result.wake_us)

    worst_wake = worst(wakes)
    if worst_wake == float("inf"):
        print("# no case woke: wake_us is printed as the longest run from en")
        worst_wake = max(len(p) * BIT_US + max(PHASES_US) for p in PATTERNS.values())
    print(f"wake_us = {worst_wake:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TraceError) as error:
        sys.exit(f"chain: {error}")
