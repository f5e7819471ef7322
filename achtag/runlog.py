"""After a plain deck: its ngspice run must not rest on an operating point that fell back to a transient."""

import os
import sys
from pathlib import Path

from achtag.chain import ngspice_failure


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("runlog: SIGNOFF_DIR is not set; run it through signoff")
    try:
        log = (folder / "run.log").read_text()
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        sys.exit(f"runlog: {error}")
    failure = ngspice_failure(0, log, deck)
    if failure:
        sys.exit(f"runlog: {failure}, see {folder / 'run.log'}")
    print("# operating point: no unasked transient fallback")


if __name__ == "__main__":
    main()
