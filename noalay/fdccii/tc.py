"""Conveyor benches with the resistor TC"""
import math
import os
import re
import sys
from pathlib import Path

from noalay.sim import bench

# Runs as the sign-off's tc command bench under the system python3, so only the standard library is used.
# The sign-off's models simulate res_xhigh_po's body as a flat resistor, so each body length in a copy of the
# netlist is scaled by the TC that sky130.lib.spice applies, and the dc and ac benches run on that copy.

ROOT = Path(__file__).resolve().parents[2]
BENCHES = (("dc", ROOT / "benches" / "dc.sp"), ("ac", ROOT / "benches" / "ac.sp"))
FIGURES = ("idd_ua", "gain", "iz_error_pct", "rx12_ohm", "f3db_mhz", "peak_db")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
SCALED = "cells_tc.spice"

MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_\d+p\d+)?", re.IGNORECASE)
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s={}']+)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)")
COMMENT = re.compile(r";|(?:^|\s)\$")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\b", re.IGNORECASE)
TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)


class TcError(RuntimeError):
    """A netlist, header or setting the tc bench cannot use."""


def statements(lines):
    """Line numbers of each statement, its '+' continuation lines included; comments and blank lines skipped."""
    out = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1].append(index)
        else:
            out.append([index])
    return out


def parse(lines, numbers):
    """Parameters as (line number, key, value, value's span) and the remaining words of one statement."""
    parameters, words = [], []
    for index in numbers:
        text = lines[index]
        stripped = text.lstrip()
        if stripped.startswith("+"):
            start = len(text) - len(stripped)
            text = text[:start] + " " + text[start + 1:]
        comment = COMMENT.search(text)
        if comment:
            text = text[:comment.start()]
        rest = text
        for found in PARAMETER.finditer(text):
            parameters.append((index, found.group(1), found.group(2), found.span(2)))
            rest = rest[:found.start()] + " " * (found.end() - found.start()) + rest[found.end():]
        words += rest.split()
    return parameters, words


def scaled_length(value, factor, where):
    """The length value multiplied by factor, in the form it was written."""
    if value.startswith("{"):
        expression = value[1:-1].strip()
        if not expression:
            raise TcError(f"{where}: empty length expression {value}")
        return f"{{({expression})*{factor:.12g}}}"
    found = NUMBER.fullmatch(value)
    if not found:
        raise TcError(f"{where}: cannot read length {value!r}; a number or a {{braced expression}} is needed")
    number = float(found.group(1))
    if not number > 0:
        raise TcError(f"{where}: length {value} is not positive")
    return f"{number * factor:.10g}{found.group(2)}"


def scale_lengths(text, factor, source="netlist"):
    """Netlist text with the length of every res_xhigh_po instance multiplied by factor, and their count."""
    if not (math.isfinite(factor) and factor > 0):
        raise TcError(f"length factor {factor} is not a positive number")
    lines = text.splitlines()
    count = 0
    for numbers in statements(lines):
        where = f"{source}, line {numbers[0] + 1}"

        # refuse files the copy would leave unscaled
        if INCLUDE.match(lines[numbers[0]]):
            raise TcError(f"{where}: {lines[numbers[0]].strip()!r}; resistors in another file would stay unscaled")

        # find the resistor model among an X or R instance's words
        if lines[numbers[0]].lstrip()[:1].lower() not in ("x", "r"):
            continue
        parameters, words = parse(lines, numbers)
        models = [word for word in words[1:] if MODEL.fullmatch(word)]
        if not models:
            continue
        model = models[0]
        if len(models) > 1:
            raise TcError(f"{where}: instance naming {' and '.join(models)}")
        junk = [word for word in words if any(mark in word for mark in "={}'")]
        if junk:
            raise TcError(f"{where}: {model} instance with unreadable text {' '.join(junk)!r}")

        # rewrite its one length
        lengths = [parameter for parameter in parameters if parameter[1].lower() == "l"]
        if not lengths:
            raise TcError(f"{where}: {model} instance without a length")
        if len(lengths) > 1:
            raise TcError(f"{where}: {model} instance with {len(lengths)} lengths")
        index, _, value, (start, end) = lengths[0]
        new = scaled_length(value, factor, f"{source}, line {index + 1}")
        lines[index] = lines[index][:start] + new + lines[index][end:]
        count += 1
    if count == 0:
        raise TcError(f"{source}: no res_xhigh_po instance, though every conveyor netlist holds some")
    return "\n".join(lines) + "\n", count


def temperature(environment, header_text):
    """The run's temperature from SIGNOFF_TEMP, which the header's one .temp line must repeat."""
    text = environment["SIGNOFF_TEMP"]
    try:
        value = float(text)
    except ValueError:
        raise TcError(f"SIGNOFF_TEMP {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TcError(f"SIGNOFF_TEMP {text!r} is not a finite number")
    found = [TEMP.match(line) for line in header_text.splitlines()]
    found = [match.group(1) for match in found if match]
    if len(found) != 1:
        raise TcError(f"{environment['SIGNOFF_HEADER']}: {len(found)} .temp lines, not one")
    try:
        agrees = float(found[0]) == value
    except ValueError:
        agrees = False
    if not agrees:
        raise TcError(f"{environment['SIGNOFF_HEADER']}: .temp {found[0]} against SIGNOFF_TEMP {text}")
    return value


def measure(environment):
    """Scale the netlist's resistor lengths, run each bench on the copy and return every figure printed."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise TcError(f"{', '.join(missing)} not set; the sign-off runs this as a command bench")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    if not folder.is_dir():
        raise TcError(f"SIGNOFF_DIR {folder} is not a folder")
    header_text = bench.read(environment["SIGNOFF_HEADER"])
    netlist_text = bench.read(environment["SIGNOFF_NETLIST"])

    # scale every body length by the TC at this temperature
    temp = temperature(environment, header_text)
    factor = bench.length_scale(temp, bench.library_tc(environment.get("PDK_ROOT")))
    text, count = scale_lengths(netlist_text, factor, environment["SIGNOFF_NETLIST"])
    scaled = folder / SCALED
    note = (f"* written by noalay.fdccii.tc from {environment['SIGNOFF_NETLIST']}: every res_xhigh_po length "
            f"times {factor:.6f} for {temp:g} C\n")
    scaled.write_text(note + text)
    print(f"tc: {count} res_xhigh_po lengths scaled by {factor:.6f} for {temp:g} C into {scaled}", flush=True)
    out = [("length_scale", factor)]

    # run the benches one after the other
    for name, path in BENCHES:
        print(f"tc: running {name} bench {path}", flush=True)
        deck = bench.compose(bench.read(path), header_text, scaled)
        out += bench.figures(bench.run(deck, folder, name))
    return out


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        found = measure(environment)
    except (TcError, bench.BenchError) as error:
        print(f"tc: error: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.10g}")
    missing = [name for name in FIGURES if name not in {name for name, _ in found}]
    if missing:
        print(f"tc: error: the benches printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
