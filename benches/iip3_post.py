#!/usr/bin/env python3
"""Two-tone IIP3 of the LNA from linearized transient output."""

import argparse
import os
import sys
from pathlib import Path

# Run as a plain script from the project root, so the package is not on sys.path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# The arrays are small, and idle BLAS threads would only load the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from trimlna import measure  # noqa: E402


def iip3(path, args):
    t, v = measure.read_wrdata(path, args.vector)
    return measure.iip3_dbm(t, v, args.pin_dbm, periods=args.periods)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--on", required=True, help="wrdata file with the linearizer on")
    parser.add_argument("--off", help="wrdata file with the linearizer off")
    parser.add_argument("--pin-dbm", type=float, required=True,
                        help="available power per tone from the 50 ohm source")
    parser.add_argument("--periods", type=int, default=measure.PERIODS,
                        help="whole 75 MHz periods at the end of the record to analyse")
    parser.add_argument("--vector", help="vector name, needed when the file holds several")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        folder = measure.run_folder(args.dir)
        on = iip3(folder / args.on, args)
        print(f"iip3_dbm = {on:.4f}")
        if args.off:
            off = iip3(folder / args.off, args)
            print(f"iip3_off_dbm = {off:.4f}")
            print(f"improvement_db = {on - off:.4f}")
    except (OSError, ValueError) as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
