#!/usr/bin/env python3
"""Bias start-up settling time of the LNA, and out's settling to its level, after a fast and a slow supply ramp."""

import argparse
import math
import os
import sys
from pathlib import Path

# Run as a plain script from the project root, so the package is not on sys.path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# The arrays are small, and idle BLAS threads would only load the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from trimlna import measure  # noqa: E402

OUTPUT = "v(rf_out)"

# Out's window about its operating point 2 vdd/3, as a fraction of it. The loop leaves out
# at most 9.9 mV under 2 vdd/3 (720 mV at the ss_hot_bcs crossing, 6.2 mV at the ss_hot
# corner). One rhigh unit of the dividers matches to 1.43 % (sigma, from 300 two-unit
# dividers at tt), and the vdd/3 and out/2 dividers move out by sqrt(6/9 + 1/2) of that.
# We allow the loop's error and 3 sigma, 6.0 % or 48 mV at 1.2 V.
LOOP_ERROR = 9.9e-3 / 0.72
UNIT_SIGMA = 0.0143
DIVIDER_SIGMA = UNIT_SIGMA * math.sqrt(6 / 9 + 1 / 2)
LEVEL_WINDOW = LOOP_ERROR + 3 * DIVIDER_SIGMA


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


def out_level(path, vdd):
    """Out's end value against 2 vdd/3 in per cent, and its settling time in us when it ends inside its window."""
    t, supply, _ = measure.read_supply(path)
    _, out = measure.read_wrdata(path, OUTPUT)
    target = 2 * vdd / 3
    band = measure.SETTLE_TOLERANCE * vdd / 3
    try:
        error = (measure.level_end(t, out, band) - target) / target
        if abs(error) > LEVEL_WINDOW:
            return 100 * error, None
        settle = measure.level_settle_time(t, supply, out, vdd, target, LEVEL_WINDOW * target, band)
    except ValueError as error:
        raise ValueError(f"{path.name}: out: {error}") from None
    return 100 * error, settle * 1e6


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
        levels = {name: out_level(folder / path, vdd) for name, path in (("fast", args.fast), ("slow", args.slow))}
    except (OSError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {max(fast, slow):.4f}")
    print(f"settle_fast_us = {fast:.4f}")
    print(f"settle_slow_us = {slow:.4f}")
    # the out_level row judges the level; a time is printed only for a level inside its window
    print(f"out_level_error_pct = {max(abs(error) for error, _ in levels.values()):.4f}")
    for name, (error, settle) in levels.items():
        print(f"out_level_{name}_pct = {error:+.4f}")
    if all(settle is not None for _, settle in levels.values()):
        print(f"out_settle_us = {max(settle for _, settle in levels.values()):.4f}")
        for name, (_, settle) in levels.items():
            print(f"out_settle_{name}_us = {settle:.4f}")
    else:
        outside = [name for name, (_, settle) in levels.items() if settle is None]
        print(f"startup_post: out ends outside its {100 * LEVEL_WINDOW:.2f} % window after the "
              f"{' and '.join(outside)} ramp, so it has no settling time", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
