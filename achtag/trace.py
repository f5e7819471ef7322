"""Read the traces that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


class TraceError(ValueError):
    pass


def read_trace(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise TraceError(f"{path}: empty trace")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise TraceError(f"{path}: first line must name the columns, starting with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise TraceError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TraceError(f"{path}:{number}: not a number: {line.strip()}") from None

    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(trace, name):
    for key in (name, f"v({name})"):
        if key in trace:
            return trace[key]
    raise TraceError(f"trace has no column {name}")
