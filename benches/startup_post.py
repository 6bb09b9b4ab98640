#!/usr/bin/env python3
"""Bias start-up settling time of the LNA after a fast and a slow supply ramp."""

import argparse
import os
import sys
from pathlib import Path

# Run as a plain script from the project root, so the package is not on sys.path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# The arrays are small, and idle BLAS threads would only load the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from trimlna import measure  # noqa: E402


def supply_voltage(cli_vdd):
    if cli_vdd is not None:
        return cli_vdd
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ValueError("no supply voltage: pass --vdd or set SIGNOFF_VDD")
    try:
        return float(value)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number: {value!r}") from None


def settle_us(path, vdd):
    t, supply, current = measure.read_supply(path)
    return measure.settle_time(t, supply, current, vdd) * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fast", default="startup_fast.txt", help="wrdata file of the fast ramp")
    parser.add_argument("--slow", default="startup_slow.txt", help="wrdata file of the slow ramp")
    parser.add_argument("--vdd", type=float, help="supply in volts, in place of SIGNOFF_VDD")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        folder = measure.run_folder(args.dir)
        vdd = supply_voltage(args.vdd)
        fast = settle_us(folder / args.fast, vdd)
        slow = settle_us(folder / args.slow, vdd)
    except (OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {max(fast, slow):.4f}")
    print(f"settle_fast_us = {fast:.4f}")
    print(f"settle_slow_us = {slow:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
