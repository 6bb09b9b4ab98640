#!/usr/bin/env python3
"""DC gain, crossover and phase margin of the level loop from its broken-loop AC record."""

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
    parser.add_argument("--file", default="loop_gain.txt", help="wrdata file of loop_real and loop_imag")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        f, loop = measure.read_loop_gain(measure.run_folder(args.dir) / args.file)
        dc_gain_db, crossover_hz, phase_margin_deg = measure.loop_margins(f, loop)
    except (OSError, ValueError) as error:
        print(f"loop_gain_post: {error}", file=sys.stderr)
        return 1

    print(f"dc_gain_db = {dc_gain_db:.4f}")
    print(f"crossover_mhz = {crossover_hz / 1e6:.4f}")
    print(f"phase_margin_deg = {phase_margin_deg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
