"""Cell table for the docs"""
import argparse
import json
import math
import sys
from pathlib import Path

from noalay.build import cells


class ReportError(ValueError):
    """A sign-off report the table cannot be made from."""


def areas(report_path):
    """CELL: area in um2, from the figures of a sign-off report.json."""
    path = Path(report_path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    try:
        report = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ReportError(f"{path}: no figures section")
    found = {}
    for key, value in figures.items():
        if key.endswith(".area_um2"):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ReportError(f"{path}: {key} = {value!r} is not an area")
            found[key[:-len(".area_um2")]] = float(value)
    return found


def parameters(params):
    """Parameters as the generator takes them, in one short line."""
    words = []
    for key, value in params.items():
        if key == "groups":
            value = " ".join(f"{name}:{count}" for name, count in value)
        words.append(f"{key}={value}")
    return ", ".join(words)


def table(report_path, names=None):
    """Markdown rows of every cell of the library: generator, parameters, area."""
    found = areas(report_path)
    library = cells()
    names = names or list(library)
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError(f"{report_path}: no area for {' '.join(missing)}")
    lines = ["| cell | generator | size | parameters | area (um2) |", "|---|---|---|---|---|"]
    for name in names:
        kind, params = library[name]
        size = name.rsplit("_", 1)[-1]
        lines.append(f"| `{name}` | {kind} | {size} | {parameters(params)} | {found[name]:.5g} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Print the library's cell table with areas from a sign-off report.")
    ap.add_argument("report", help="build/signoff/NAME/report.json")
    args = ap.parse_args(argv)
    try:
        print(table(args.report))
    except ReportError as error:
        print(f"celltable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
