"""The logic bench: demod_ctrl in d_cosim around the receiver model, in test mode."""

import sys
from dataclasses import dataclass

from achtag import model
from achtag.chain import CONTROL, ROOT, STDCELL, BenchError, bench_setting, run_deck
from achtag.decode import edge_time
from achtag.trace import TraceError, column, read_trace

LOGIC_DECK = ROOT / "benches" / "logic.sp"

CLOCK_US = 10.0
CLOCK_DELAY_US = 10.0
SETTLE_CYCLES = 5
WINDOW_CYCLES = 100

# production tester's stimulus on tin, through its 1 kohm
TIN_DC = 0.21
TIN_STEP = 15e-3
TIN_RATE_HZ = 5e3
TIN_EDGE_US = 1.0

# the amplifier must have recentred this soon after release
RECENTRED_US = 10.0
RECENTRED_MV = 50.0


@dataclass(frozen=True)
class Case:
    rate_hz: float
    passes: bool
    test_at_us: float = 2.0


# rx_req and test_req are synchronous to clk and never change at its edge; 1 us after
# an edge lies inside the input delay of the flow's constraints
CASES = {
    "tester stimulus": Case(TIN_RATE_HZ, True),
    "no stimulus": Case(0.0, False),
    "too few edges": Case(TIN_RATE_HZ / 2, False),
    "too many edges": Case(TIN_RATE_HZ * 2, False),
    "test mode entered while receiving": Case(TIN_RATE_HZ, True, test_at_us=301.0),
}


def square_wave(rate_hz, dc, step, stop_us, edge_us=TIN_EDGE_US):
    """PWL points of a square wave of step peak to peak about dc, starting high; flat at dc for rate 0."""
    if rate_hz <= 0:
        return f"0 {dc:.6f} {stop_us:.4f}u {dc:.6f}"
    half_us = 0.5e6 / rate_hz
    if edge_us >= half_us:
        raise BenchError(f"a {rate_hz:g} Hz square wave has no room for {edge_us:g} us edges")
    high, low = dc + step / 2, dc - step / 2
    points = [(0.0, high)]
    level, start = high, half_us
    while start < stop_us:
        other = low if level == high else high
        points += [(start, level), (start + edge_us, other)]
        level, start = other, start + half_us
    points.append((stop_us + edge_us, level))
    return " ".join(f"{time:.4f}u {value:.6f}" for time, value in points)


def level(time, signal, at, vdd):
    """True for high and False for low at a time; a level between 20 and 80% of vdd is an error."""
    if not time[0] <= at <= time[-1]:
        raise TraceError(f"{at * 1e6:.1f} us lies outside the trace")
    value = float(signal[abs(time - at).argmin()])
    if 0.2 * vdd < value < 0.8 * vdd:
        raise TraceError(f"level {value:.3f} V at {at * 1e6:.1f} us is neither high nor low")
    return value >= 0.8 * vdd


def count_edges(time, signal, start, end, vdd):
    """Crossings of half supply, both ways, in (start, end]."""
    above = signal > vdd / 2
    crossing = above[1:] != above[:-1]
    inside = (time[1:] > start) & (time[1:] <= end)
    return int((crossing & inside).sum())


def judge(time, trace, case, vdd, vmid):
    """The checks of one case, as (description, passed), and the edges counted in the window."""
    test_edge = edge_time(time, column(trace, "test_en"), vdd / 2, after=case.test_at_us * 1e-6, what="test_en")
    settle = column(trace, "settle")
    done, passed = column(trace, "done"), column(trace, "pass")
    checks = []

    # entered from receive, settle must rise again with test_en; without that pulse
    # the window opens at test_en
    release = test_edge
    if case.test_at_us > CLOCK_DELAY_US:
        try:
            rise = edge_time(time, settle, vdd / 2, after=case.test_at_us * 1e-6, what="settle")
        except TraceError:
            rise = None
        raised = rise is not None and abs(rise - test_edge) < CLOCK_US * 1e-6 / 2
        checks.append(("settle raised with test_en", raised))
        checks.append(("done low before test mode", not level(time, done, test_edge - 1e-6, vdd)))
        if raised:
            release = edge_time(time, settle, vdd / 2, rising=False, after=rise, what="settle")
    else:
        release = edge_time(time, settle, vdd / 2, rising=False, after=test_edge, what="settle")
    window_end = release + WINDOW_CYCLES * CLOCK_US * 1e-6

    settle_us = (release - test_edge) * 1e6
    checks.append((f"settle released {settle_us:.1f} us after test_en",
                   abs(settle_us - SETTLE_CYCLES * CLOCK_US) < CLOCK_US / 2))
    drift = abs(float(column(trace, "vamp")[abs(time - (release + RECENTRED_US * 1e-6)).argmin()]) - vmid)
    checks.append((f"vamp {1e3 * drift:.1f} mV from vmid {RECENTRED_US:g} us after release",
                   drift < RECENTRED_MV * 1e-3))
    checks.append(("done low inside the window", not level(time, done, window_end - 2 * CLOCK_US * 1e-6, vdd)))
    checks.append(("done high after the window", level(time, done, window_end + 2 * CLOCK_US * 1e-6, vdd)))
    checks.append((f"pass {'high' if case.passes else 'low'} after the window",
                   level(time, passed, window_end + 2 * CLOCK_US * 1e-6, vdd) == case.passes))
    edges = count_edges(time, column(trace, "dout"), release, window_end, vdd)
    return checks, edges


def logic_case(folder, case, parameters, vdd, header, netlist):
    stop_us = case.test_at_us + CLOCK_DELAY_US + (SETTLE_CYCLES + WINDOW_CYCLES + 6) * CLOCK_US
    trace = folder / "trace.txt"
    trace.unlink(missing_ok=True)
    preload, instance = model.spice_lines(parameters)
    body = LOGIC_DECK.read_text().format(
        control=CONTROL, stdcell=STDCELL, half=vdd / 2, vdd=vdd, clock_delay=CLOCK_DELAY_US,
        test_at=case.test_at_us, test_edge=case.test_at_us + 0.01,
        tin=square_wave(case.rate_hz, TIN_DC, TIN_STEP, stop_us), model=instance, preload=preload,
        stop=f"{stop_us}u", trace=trace.name)
    run_deck(folder, "logic", body, header, netlist)
    data = read_trace(trace)
    return judge(data["time"], data, case, vdd, parameters["vmid_level"])


def main():
    header, netlist, folder, vdd = bench_setting("logic")
    parameters = model.block_parameters(folder / "blocks", header, netlist, vdd, ("inject", "loop", "comparator"))

    failures = 0
    for index, (name, case) in enumerate(CASES.items()):
        checks, edges = logic_case(folder / f"case_{index}", case, parameters, vdd, header, netlist)
        missed = [text for text, passed in checks if not passed]
        failures += len(missed)
        print(f"# {name}: {edges} dout edges in the window, "
              f"{len(checks) - len(missed)} of {len(checks)} checks held")
        for text in missed:
            print(f"#   failed: {text}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TraceError) as error:
        sys.exit(f"logic: {error}")
