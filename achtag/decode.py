"""Manchester decoding and wake time of the chain's dout.

Bit k of a stream starts at en_edge + phase + k * BIT_US. A 1 is low in its
first half and high in its second. Each half-bit is checked from 10 us after
its start to 5 us before its end, and dout must hold the expected level over
the whole window. A bit is decided when its second window closes, 95 us into
the bit.

Only a receiver that saw a bit's mid-bit transition can decide it, so a bit
counts only when that transition follows the release of settle. Its first
window must hold too, unless release falls inside or after that window. dout
during settle decides nothing. The wake time is the decision time of the first
bit that counts and after which every bit holds in both halves, less the en
edge.
"""

from dataclasses import dataclass

import numpy as np

from achtag.trace import TraceError

BIT_US = 100.0
WINDOW_START_US = 10.0
WINDOW_END_US = 5.0
PAYLOAD = range(2, 6)
GRID_US = 0.25

# settle and the stream grid come from the same clock edge at the aligned phase,
# so a mid-bit edge this close ahead of release is taken as following it
TIE_US = 0.05

PATTERNS = {
    "rise": (1, 1, 1, 1, 0, 1),
    "fall": (0, 0, 0, 0, 1, 0),
}

# run at a negative phase, so that bit 0's mid-bit edge comes before release
# and bit 1 differs from it; bit 2 confirms the wake
HELD_PATTERNS = {
    "rise_held": (0, 1, 1),
    "fall_held": (1, 0, 0),
}


@dataclass
class Bit:
    index: int
    sent: int
    decided_us: float
    first_ok: bool
    second_ok: bool
    first_checked: bool = True

    @property
    def correct(self):
        return self.first_ok and self.second_ok

    @property
    def counts(self):
        return self.second_ok and (self.first_ok or not self.first_checked)


@dataclass
class Decoded:
    bits: list
    bit_errors: int
    wake_us: float


def edge_time(time, signal, level, rising=True, after=None, what="enable"):
    """Time of the first crossing of level (after a given time), linearly interpolated."""
    above = signal > level if rising else signal < level
    crossing = above[1:] & ~above[:-1]
    if after is not None:
        crossing &= time[1:] > after
    hits = np.flatnonzero(crossing)
    if not hits.size:
        raise TraceError(f"no edge on the {what} trace")
    i = hits[0]
    t0, t1, v0, v1 = time[i], time[i + 1], signal[i], signal[i + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def holds(time, signal, start, end, high, level):
    """True when signal stays on the expected side of level over [start, end]."""
    if start < time[0] or end > time[-1]:
        raise TraceError(f"window {start * 1e6:.1f} to {end * 1e6:.1f} us lies outside the trace")
    grid = np.arange(start, end, GRID_US * 1e-6)
    inside = time[(time >= start) & (time <= end)]
    points = np.concatenate([grid, inside, [end]])
    values = np.interp(points, time, signal)
    return bool(np.all(values > level)) if high else bool(np.all(values < level))


def stream_bits(pattern, phase_us):
    """The bits that the stream carries, with the preamble bit repeated ahead of en when phase > 0."""
    bits = [(k, sent) for k, sent in enumerate(pattern)]
    if phase_us > 0:
        bits.insert(0, (-1, pattern[0]))
    return bits


def decode(time, dout, en, pattern, phase_us, vdd, release):
    """Decode dout against the stream, with release the falling edge of settle in seconds."""
    level = vdd / 2
    en_edge = edge_time(time, en, level)
    if not en_edge <= release <= time[-1]:
        raise TraceError(f"release at {release * 1e6:.2f} us lies outside {en_edge * 1e6:.2f} us "
                         f"(en) to the end of the trace")

    bits = []
    for index, sent in stream_bits(pattern, phase_us):
        start = en_edge + (phase_us + index * BIT_US) * 1e-6
        middle = start + BIT_US / 2 * 1e-6
        end = start + BIT_US * 1e-6
        decided = end - WINDOW_END_US * 1e-6

        # a transition during settle reaches no decision
        if middle < release - TIE_US * 1e-6:
            continue

        first_window = (start + WINDOW_START_US * 1e-6, middle - WINDOW_END_US * 1e-6)
        second_window = (middle + WINDOW_START_US * 1e-6, decided)
        first_checked = release <= first_window[0]
        first_ok = first_checked and holds(time, dout, *first_window, high=not sent, level=level)
        second_ok = holds(time, dout, *second_window, high=bool(sent), level=level)
        bits.append(Bit(index, sent, (decided - en_edge) * 1e6, first_ok, second_ok, first_checked))

    errors = sum(not bit.correct for bit in bits if bit.index in PAYLOAD)
    errors += sum(1 for index in PAYLOAD if index not in {bit.index for bit in bits})
    return Decoded(bits, errors, wake_time(bits))


def wake_time(bits):
    """Decision time of the first bit that counts and is followed only by correct bits, else inf."""
    for position, bit in enumerate(bits):
        if bit.counts and all(later.correct for later in bits[position + 1:]):
            return bit.decided_us
    return float("inf")


def worst(values):
    """The largest of the given figures, so the worse of two release polarities."""
    values = list(values)
    if not values:
        raise ValueError("no figures to compare")
    return max(values)
