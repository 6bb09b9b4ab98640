"""Figures of signoff sim runs, read from each run's spec/values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from trimlna import measure

ROOT = Path(__file__).resolve().parents[1]


def parse_where(text):
    """Corner and parameters of a 'where' entry of values.csv, such as 'tt code=0.0'."""
    words = text.split()
    if not words:
        raise ValueError("empty 'where' entry")
    params = {}
    for word in words[1:]:
        name, sign, value = word.partition("=")
        if not sign or not name:
            raise ValueError(f"{text!r}: {word!r} is not NAME=VALUE")
        try:
            params[name] = float(value)
        except ValueError:
            raise ValueError(f"{text!r}: {value!r} is not a number") from None
    return words[0], params


def read_all(path):
    """Every value of values.csv, as a dict of row name to a list of (corner, parameters, value, unit)."""
    path = Path(path)
    reader = csv.DictReader(measure.read_text(path).splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ValueError(f"{path}: header must hold row, where and value, got {reader.fieldnames}")
    rows = {}
    for number, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise ValueError(f"{path}:{number}: {len(reader.fieldnames)} columns expected")
        corner, params = parse_where(record["where"] or "")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: row {record['row']} at {record['where']}: "
                             f"{record['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: row {record['row']} at {record['where']} is not finite")
        rows.setdefault(record["row"], []).append((corner, params, value, record.get("unit") or ""))
    return rows


def read_values(path, row):
    """Values of one row of values.csv, as a list of (corner, parameters, value)."""
    entries = [(corner, params, value) for corner, params, value, _ in read_all(path).get(row, [])]
    if not entries:
        raise ValueError(f"{path}: no values for row {row}")
    return entries


def pick(entries, corner, **params):
    """The one value among read_values entries at a corner and parameters."""
    found = [value for where, given, value in entries if where == corner and given == params]
    if len(found) != 1:
        wanted = " ".join([corner] + [f"{name}={value:g}" for name, value in params.items()])
        raise ValueError(f"{len(found)} values at {wanted}, expected 1")
    return found[0]


def missing_corners(path, row, corners):
    """Corners at which a row has no value; every corner when it has none at all."""
    entries = read_all(path).get(row, [])
    return [corner for corner in corners if not any(where == corner for where, _, _, _ in entries)]


def config_corners(config):
    """Names of the corners of a configuration and the files it includes."""
    return [corner["name"] for corner in _tables(Path(config), set(), "corner")]


def bench_rows(config, bench, samples=False):
    """Names of the rows that a bench's figures feed, from a configuration and the files it includes.

    Rows with mismatch samples are left out unless samples is set, as signoff sim --samples 0 does."""
    names = []
    for spec in _tables(Path(config), set(), "spec"):
        figure = spec.get("figure", "")
        if figure.split(".", 1)[0] == bench and (samples or "samples" not in spec):
            names.append(spec["name"])
    return names


def _tables(path, seen, key):
    path = ROOT / path if not path.is_absolute() else path
    if path in seen:
        raise ValueError(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(measure.read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    includes = data.get("include", [])
    tables = list(data.get(key, []))
    for include in [includes] if isinstance(includes, str) else includes:
        tables += _tables(Path(include), seen, key)
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print a bench's figures from a signoff sim run, and fail when a row of it has no value")
    parser.add_argument("--config", required=True, help="configuration the run used")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corners", help="corners that every row must reach, with commas (default: the configuration's)")
    parser.add_argument("out", help="the run's --out folder")
    args = parser.parse_args(argv)

    values = Path(args.out) / "spec" / "values.csv"
    try:
        if args.corners is None:
            corners = config_corners(args.config)
        else:
            corners = [corner for corner in args.corners.split(",") if corner]
        if not corners:
            raise ValueError(f"no corners in {args.corners or args.config}")
        rows = bench_rows(args.config, args.bench)
        if not rows:
            raise ValueError(f"{args.config} has no row on bench {args.bench}")
        found = read_all(values)
        unmeasured = {row: missing_corners(values, row, corners) for row in rows}
    except ValueError as error:
        print(f"runs: {error}", file=sys.stderr)
        return 2

    for row in rows:
        for corner, params, value, unit in found.get(row, []):
            where = " ".join([corner] + [f"{name}={number:g}" for name, number in params.items()])
            print(f"{args.bench:<10} {row:<28} {where:<24} {value:>12g} {unit}")
    unmeasured = {row: gaps for row, gaps in unmeasured.items() if gaps}
    for row, gaps in unmeasured.items():
        print(f"runs: {args.bench} row {row} has no value at {', '.join(gaps)}", file=sys.stderr)
    return 1 if unmeasured else 0


if __name__ == "__main__":
    sys.exit(main())
