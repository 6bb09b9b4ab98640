#!/usr/bin/env python3
"""Worst input match or least Rollett stability factor of the LNA from a Touchstone file."""

import argparse
import os
import sys
from pathlib import Path

# Run as a plain script from the project root, so the package is not on sys.path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# The arrays are small, and idle BLAS threads would only load the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from trimlna import measure  # noqa: E402

FIGURES = {
    "s11_max_db": lambda network: measure.s11_max_db(network, 0.4e9, 3e9),
    "k_min": lambda network: measure.k_min(network, 10e6, 20e9),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figure", required=True, choices=sorted(FIGURES))
    parser.add_argument("--file", required=True, help="Touchstone file written by wrs2p")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        network = measure.read_touchstone(measure.run_folder(args.dir) / args.file)
        print(f"{args.figure} = {FIGURES[args.figure](network):.4f}")
    except (OSError, ValueError) as error:
        print(f"touchstone_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
