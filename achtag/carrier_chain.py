"""Receive mode from the carrier: the whole receiver fed at -28 dBm through the L-match."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from achtag.chain import (CONTROL, EN_EDGE_US, RELEASE_TOLERANCE_US, RELEASE_US, ROOT, STDCELL, BenchError,
                          bench_setting, half_bit_levels, run_deck)
from achtag.decode import BIT_US, PATTERNS, decode, edge_time
from achtag.measure import window_mean
from achtag.trace import TraceError, column, read_trace

DECK = ROOT / "benches" / "chain_carrier.sp"

# open-circuit amplitude of a 50 ohm source that makes -28 dBm available
AMPLITUDE_V = 25.2e-3
MODULATION = 0.02
EDGE_US = 0.3

CARRIER_LEAD_US = 3.0
PHASE_US = 5.0
SAMPLE = "10n"

# the last bit is decided when its second window closes, 95 us into the bit;
# the run ends 1 us later, since every simulated microsecond of carrier costs minutes
DECIDED_US = 95.0
END_US = 1.0


def envelope_pwl(pattern, phase_us, start_us, stop_us):
    """Carrier amplitude against time, off until start_us, then the Manchester stream at 1 +/- m."""
    halves = half_bit_levels(pattern, phase_us, 1 - MODULATION, 1 + MODULATION)
    level = [value for time, value in halves if time <= start_us][-1]
    points = [(0.0, 0.0), (start_us, 0.0), (start_us + EDGE_US, level)]
    for time, value in halves:
        if start_us + EDGE_US < time < stop_us and value != level:
            points += [(time, level), (time + EDGE_US, value)]
            level = value
    points.append((stop_us, level))
    return " ".join(f"{time:.4f}u {value:.6f}" for time, value in points)


def polarity_case(folder, name, bits, vdd, max_step, header, netlist):
    pattern = PATTERNS[name][:bits]
    stop_us = EN_EDGE_US + PHASE_US + (bits - 1) * BIT_US + DECIDED_US + END_US
    start_us = EN_EDGE_US + RELEASE_US - CARRIER_LEAD_US
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    body = DECK.read_text().format(
        control=CONTROL, stdcell=STDCELL, envelope=envelope_pwl(pattern, PHASE_US, start_us, stop_us),
        amplitude=AMPLITUDE_V, stop=f"{stop_us}u", max_step=max_step, sample=SAMPLE, trace=trace.name,
        half=vdd / 2, vdd=vdd, clock_delay=EN_EDGE_US)
    run_deck(folder, "chain_carrier", body, header, netlist)

    data = read_trace(trace)
    time = data["time"]
    en = column(data, "en")
    en_edge = edge_time(time, en, vdd / 2)
    release = edge_time(time, column(data, "settle"), vdd / 2, rising=False, after=en_edge, what="settle")
    release_us = (release - en_edge) * 1e6
    if abs(release_us - RELEASE_US) > RELEASE_TOLERANCE_US:
        raise BenchError(f"{folder.name}: settle released {release_us:.2f} us after en, "
                         f"so the stream phase does not fall where it was meant to")
    result = decode(time, column(data, "dout"), en, pattern, PHASE_US, vdd, release)

    # venv over the last 5 us of the first half of bit 0 (the carrier starts 3 us before
    # release, so earlier windows hold no carrier) and the 5 us that close its second window
    venv = column(data, "xdut.venv")
    bit0 = en_edge + PHASE_US * 1e-6
    first = window_mean(time, venv, bit0 + 45e-6, bit0 + 50e-6)
    second = window_mean(time, venv, bit0 + 90e-6, bit0 + 95e-6)
    low, high = (first, second) if pattern[0] else (second, first)
    return result, release_us, 1e3 * low, 1e3 * (high - low)


def main():
    header, netlist, folder, vdd = bench_setting("chain_carrier")
    bits = int(os.environ.get("CARRIER_BITS", "1"))
    max_step = os.environ.get("CARRIER_MAX_STEP", "40p")
    if not 1 <= bits <= 6:
        sys.exit("chain_carrier: CARRIER_BITS must lie from 1 to 6")

    with ThreadPoolExecutor(max_workers=len(PATTERNS)) as pool:
        jobs = {name: pool.submit(polarity_case, folder / name, name, bits, vdd, max_step, header, netlist)
                for name in PATTERNS}
        outcomes = {name: job.result() for name, job in jobs.items()}

    for name, (result, release_us, venv_dc, venv_step) in outcomes.items():
        decided = " ".join(f"{bit.index}:{'ok' if bit.counts else 'x'}" for bit in result.bits)
        print(f"# {name}, bit 0 mid-bit {PHASE_US:g} us after release: bits {decided}, "
              f"release {release_us:.1f} us")
        print(f"wake_us = {result.wake_us:.2f}")
        print(f"venv_dc_mv = {venv_dc:.4g}")
        print(f"venv_step_mv = {venv_step:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TraceError) as error:
        sys.exit(f"chain_carrier: {error}")
