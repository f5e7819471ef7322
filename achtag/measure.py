"""Analog figures of a chain run: window means of vamp and the delay from envelope to dout."""

import numpy as np

from achtag.decode import BIT_US, PAYLOAD, WINDOW_END_US, WINDOW_START_US, stream_bits
from achtag.trace import TraceError

RELEASE_WINDOW_US = (1.0, 5.0)


def window_mean(time, signal, start, end):
    if end <= start:
        raise TraceError("empty window")
    if start < time[0] or end > time[-1]:
        raise TraceError(f"window {start * 1e6:.1f} to {end * 1e6:.1f} us lies outside the trace")
    grid = np.linspace(start, end, 200)
    return float(np.mean(np.interp(grid, time, signal)))


def half_windows(en_edge, pattern, phase_us, indices):
    """(start, end, envelope_high) of both checked halves of each bit in indices."""
    windows = []
    for index, sent in stream_bits(pattern, phase_us):
        if index not in indices:
            continue
        start = en_edge + (phase_us + index * BIT_US) * 1e-6
        middle = start + BIT_US / 2 * 1e-6
        windows.append((start + WINDOW_START_US * 1e-6, middle - WINDOW_END_US * 1e-6, not sent))
        windows.append((middle + WINDOW_START_US * 1e-6, start + (BIT_US - WINDOW_END_US) * 1e-6, bool(sent)))
    return windows


def chain_figures(time, vamp, vmid, en_edge, release, pattern, phase_us):
    """vamp - vmid after release and over bit 1, the vamp swing and its offset, all in mV.

    The amplifier inverts, so a high envelope gives a low vamp and the swing is
    the low-envelope mean less the high-envelope mean.
    """
    difference = vamp - vmid
    at_release = window_mean(time, difference, release + RELEASE_WINDOW_US[0] * 1e-6,
                             release + RELEASE_WINDOW_US[1] * 1e-6)
    bit1 = [window_mean(time, difference, start, end)
            for start, end, _ in half_windows(en_edge, pattern, phase_us, {1})]

    payload = half_windows(en_edge, pattern, phase_us, set(PAYLOAD))
    high = [window_mean(time, vamp, start, end) for start, end, envelope_high in payload if envelope_high]
    low = [window_mean(time, vamp, start, end) for start, end, envelope_high in payload if not envelope_high]
    if not high or not low:
        raise TraceError("payload lacks one of the two levels")
    middle = np.mean([window_mean(time, vmid, start, end) for start, end, _ in payload])

    return {
        "release_offset_mv": 1e3 * at_release,
        "bit1_offset_mv": 1e3 * float(np.mean(bit1)),
        "swing_mv": 1e3 * (np.mean(low) - np.mean(high)),
        "dc_offset_mv": 1e3 * ((np.mean(low) + np.mean(high)) / 2 - middle),
    }


def envelope_edges(time, tin, after):
    """Crossings of tin's mid-level after a given time, as (time, rising)."""
    late = time > after
    if np.count_nonzero(late) < 2:
        raise TraceError("no envelope after release")
    if not np.all(np.isfinite(tin[late])):
        raise TraceError("tin is not finite after release")
    level = (tin[late].max() + tin[late].min()) / 2
    above = tin > level
    hits = np.flatnonzero((above[1:] != above[:-1]) & late[1:])
    edges = []
    for i in hits:
        t0, t1, v0, v1 = time[i], time[i + 1], tin[i], tin[i + 1]
        edges.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), bool(above[i + 1])))
    if not edges:
        raise TraceError("tin has no edge after release")
    return edges


def dout_delays(time, tin, dout, release, vdd):
    """Time from each envelope edge after release until dout settles at its new level, in us.

    dout is high for a high carrier, and tin carries the envelope, so a rising tin
    edge wants dout high. The delay runs to dout's last crossing of vdd/2 before the
    next envelope edge, zero if dout was already there and stayed (it is undecided
    at release). An edge that leaves dout at its old level gets the whole span to
    the next edge (or the end of the trace).
    """
    level = vdd / 2
    if not np.all(np.isfinite(dout)):
        raise TraceError("dout is not finite")
    edges = envelope_edges(time, tin, release)
    high = dout > level
    crossings = np.flatnonzero(high[1:] != high[:-1])
    delays = []
    for number, (edge, rising) in enumerate(edges):
        limit = edges[number + 1][0] if number + 1 < len(edges) else time[-1]
        if (np.interp(limit, time, dout) > level) != rising:
            delays.append((edge * 1e6, (limit - edge) * 1e6, rising))
            continue
        inside = [i for i in crossings if edge < time[i + 1] and time[i] < limit]
        settled = edge
        if inside:
            i = inside[-1]
            t0, t1, v0, v1 = time[i], time[i + 1], dout[i], dout[i + 1]
            settled = max(edge, t0 + (level - v0) * (t1 - t0) / (v1 - v0))
        delays.append((edge * 1e6, (settled - edge) * 1e6, rising))
    return delays
