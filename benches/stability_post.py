#!/usr/bin/env python3
"""Least Rollett stability factor of the LNA from a Touchstone file."""

import argparse
import os
import sys
from pathlib import Path

# Run as a plain script from the project root, so the package is not on sys.path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# The arrays are small, and idle BLAS threads would only load the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from trimlna import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="stability.s2p", help="Touchstone file written by wrs2p")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        network = measure.read_touchstone(measure.run_folder(args.dir) / args.file)
        print(f"k_min = {measure.k_min(network, 10e6, 20e9):.4f}")
    except (OSError, ValueError) as error:
        print(f"stability_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
