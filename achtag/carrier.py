"""The carrier stage as a bench of its own, with the unbiased doubler run: make carrier and the crossings."""

import os
import sys

from achtag.chain import BenchError, bench_setting, carrier_stage

# stage settings that a run may change with --at
SETTINGS = ("hold", "after", "max_step")


def main():
    header, netlist, folder, _ = bench_setting("carrier")
    params = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in SETTINGS if f"SIGNOFF_{name.upper()}" in os.environ}
    for name, value in carrier_stage(folder, header, netlist, unbiased=True, **params).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"carrier: {error}")
