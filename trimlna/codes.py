"""IIP3 and its improvement against the I_D4 code, from a signoff sim run of sweeps/codes.toml."""

import argparse
import csv
import math
import sys
from pathlib import Path

from trimlna import runs
from trimlna.plots import AGREEMENT, CODE_COLUMNS, CODE_TABLE_TITLE, limit, run_view

CONFIG = "sweeps/codes.toml"
CODES = range(32)

# row of sweeps/codes.toml behind each column
ROWS = {"iip3_dbm": "code_iip3", "iip3_off_dbm": "code_iip3_off", "improvement_db": "code_improvement"}


def read_run(out, corners, codes=CODES):
    """Figures at every corner and code of a run, as {corner: {code: {column: value}}}."""
    values = Path(out) / "spec" / "values.csv"
    found = runs.read_all(values)

    table = {}
    for column, row in ROWS.items():
        entries = found.get(row, [])
        if not entries:
            raise ValueError(f"{values}: no values for row {row}, so the run did not measure {column}")
        for corner, params, value, _ in entries:
            code = params.get("code")
            if set(params) != {"code"} or not math.isfinite(code) or code != int(code):
                raise ValueError(f"{values}: row {row} at {corner} {params} is not at one whole code")
            figures = table.setdefault(corner, {}).setdefault(int(code), {})
            if column in figures:
                raise ValueError(f"{values}: row {row} has two values at {corner} code {int(code)}")
            figures[column] = value

    # every corner, every code, every figure
    extra = [corner for corner in table if corner not in corners]
    if extra:
        raise ValueError(f"{values}: values at {', '.join(extra)}, which is not among {', '.join(corners)}")
    absent = [corner for corner in corners if corner not in table]
    if absent:
        raise ValueError(f"{values}: no values at {', '.join(absent)}")
    for corner in corners:
        stray = sorted(set(table[corner]) - set(codes))
        if stray:
            raise ValueError(f"{values}: {corner} has values at codes {spans(stray)}, which were not swept")
        gaps = [code for code in codes if code not in table[corner]]
        if gaps:
            raise ValueError(f"{values}: {corner} has no values at codes {spans(gaps)}")
        for code in codes:
            unmeasured = [ROWS[column] for column in ROWS if column not in table[corner][code]]
            if unmeasured:
                raise ValueError(f"{values}: {', '.join(unmeasured)} not measured at {corner} code {code}")

    # the post prints the improvement as the difference of the other two
    for corner in corners:
        for code in codes:
            figures = table[corner][code]
            difference = figures["iip3_dbm"] - figures["iip3_off_dbm"]
            if not abs(figures["improvement_db"] - difference) <= AGREEMENT:
                raise ValueError(f"{values}: at {corner} code {code} the improvement is {figures['improvement_db']:g} dB, "
                                 f"but IIP3 on and off differ by {difference:.4f} dB")
    return {corner: table[corner] for corner in corners}


def parse_codes(text):
    """Codes given with commas, each a whole number from 0 to 31, rising, none twice."""
    try:
        swept = [int(part) for part in text.split(",")]
    except ValueError:
        raise ValueError(f"codes {text!r}: not whole numbers with commas") from None
    if not swept or any(code not in CODES for code in swept):
        raise ValueError(f"codes {text!r}: each must be from {CODES[0]} to {CODES[-1]}")
    if any(later <= earlier for earlier, later in zip(swept, swept[1:])):
        raise ValueError(f"codes {text!r}: they must rise, none twice")
    return swept


def best_code(figures):
    """Code of the highest IIP3, the lower code on a tie."""
    return max(sorted(figures), key=lambda code: figures[code]["iip3_dbm"])


def spans(codes, swept=CODES):
    """Codes as runs of neighbours among the codes swept, such as '3 to 7, 12'."""
    codes = sorted(codes)
    if not codes:
        return "none"
    order = {code: index for index, code in enumerate(sorted(set(swept) | set(codes)))}
    parts = []
    start = previous = codes[0]
    for code in codes[1:] + [None]:
        if code is not None and order[code] == order[previous] + 1:
            previous = code
            continue
        parts.append(str(start) if start == previous else f"{start} to {previous}")
        start = previous = code
    return ", ".join(parts)


def write_table(path, table, out, view):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(CODE_TABLE_TITLE.format(out=out, view=view) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(CODE_COLUMNS)
        for corner, figures in table.items():
            for code in sorted(figures):
                writer.writerow([corner, code, *(f"{figures[code][column]:.4f}" for column in ROWS)])


def summary(table, least):
    lines = []
    for corner, figures in table.items():
        best = best_code(figures)
        met = [code for code in figures if figures[code]["improvement_db"] >= least]
        missed = [code for code in figures if figures[code]["improvement_db"] < least]
        lines.append(f"{corner:<8} best code {best}, IIP3 {figures[best]['iip3_dbm']:.2f} dBm, "
                     f"improvement {figures[best]['improvement_db']:.2f} dB")
        lines.append(f"{'':<8} improvement of {least:g} dB or more at codes {spans(met, figures)}")
        lines.append(f"{'':<8} under {least:g} dB at codes {spans(missed, figures)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the run's --out folder")
    parser.add_argument("--out", dest="table", required=True, help="CSV file to write, one row per corner and code")
    parser.add_argument("--config", default=CONFIG, help="configuration the run used, for its corners")
    parser.add_argument("--corners", help="corners that the run must hold, with commas (default: the configuration's)")
    parser.add_argument("--codes", help="codes that the run must hold at every corner, with commas (default: 0 to 31)")
    args = parser.parse_args(argv)

    try:
        if args.corners is None:
            corners = runs.config_corners(args.config)
        else:
            corners = [corner for corner in args.corners.split(",") if corner]
        if not corners:
            raise ValueError(f"no corners in {args.corners or args.config}")
        kind, least = limit("iip3_improvement")
        if kind != "min":
            raise ValueError(f"the iip3_improvement row has a {kind} bound, expected a min")
        swept = CODES if args.codes is None else parse_codes(args.codes)
        table = read_run(args.out, corners, swept)
        view = run_view(args.out)
    except ValueError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1

    write_table(args.table, table, args.out, view)
    print(f"codes: wrote {args.table} from the {view} run in {args.out}")
    for line in summary(table, least):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
