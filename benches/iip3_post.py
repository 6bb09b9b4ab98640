#!/usr/bin/env python3
"""Two-tone IIP3 of the LNA from linearized transient output."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Run as a plain script from the project root, so the package is not on sys.path yet
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# The arrays are small, and idle BLAS threads would only load the shared cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from trimlna import measure  # noqa: E402

LEVEL = re.compile(r"^(pin_dbm|pin_low_dbm|off_record|tone_stop) = (\S+)\s*$", re.M)


def logged_levels(path):
    """Tone levels, stop time and record flags that the deck printed; each may appear at most once."""
    text = measure.read_text(path)
    levels = {}
    for name, value in LEVEL.findall(text):
        if name in levels:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            levels[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} = {value!r} is not a number") from None
        if not math.isfinite(levels[name]):
            raise ValueError(f"{path}: {name} = {value!r} is not finite")
    if "tone_stop" not in levels:
        raise ValueError(f"{path}: the deck printed no tone_stop, the stop time of its transients")
    return levels


def record(folder, name, args):
    return measure.read_wrdata(folder / name, args.vector)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--on", required=True, help="wrdata file with the linearizer on")
    parser.add_argument("--off", help="wrdata file with the linearizer off, read when the deck printed off_record")
    parser.add_argument("--low", help="wrdata file with the linearizer on, tones at pin_low_dbm")
    parser.add_argument("--pin-dbm", type=float,
                        help="available power per tone; read from the deck's log when absent")
    parser.add_argument("--log", default="run.log", help="the deck's log, for its printed tone levels")
    parser.add_argument("--periods", type=int, default=measure.PERIODS,
                        help="whole 75 MHz periods at the end of the record to analyse")
    parser.add_argument("--vector", default=measure.OUTPUT, help="vector to read from every record")
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        folder = measure.run_folder(args.dir)

        # with --pin-dbm the records are named on the command line; otherwise the
        # deck's log says which records it made
        explicit = args.pin_dbm is not None
        levels = logged_levels(folder / args.log)
        pin = args.pin_dbm if explicit else levels.get("pin_dbm")
        if pin is None:
            raise ValueError(f"no --pin-dbm and no pin_dbm line in {folder / args.log}")
        window = {"periods": args.periods, "stop": levels["tone_stop"]}

        on = record(folder, args.on, args)
        on_dbm = measure.iip3_dbm(*on, pin, **window)
        print(f"iip3_dbm = {on_dbm:.4f}")
        if args.off and (explicit or "off_record" in levels):
            off_dbm = measure.iip3_dbm(*record(folder, args.off, args), pin, **window)
            print(f"iip3_off_dbm = {off_dbm:.4f}")
            print(f"improvement_db = {on_dbm - off_dbm:.4f}")
        if args.low and "pin_low_dbm" in levels:
            low = record(folder, args.low, args)
            slope = measure.im3_slope(on, low, pin, levels["pin_low_dbm"], **window)
            print(f"im3_slope = {slope:.4f}")
    except (OSError, ValueError) as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
