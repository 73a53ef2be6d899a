"""Start-up settle time of the conveyor"""
import argparse
import csv
import math
import os
import sys
from pathlib import Path

# Runs as the startup bench's post script under the system python3, so only the standard library is used.

TABLE = Path("benches/startup_expected.csv")
OP_FILE = "startup_op.txt"
TRACE_FILE = "startup_tran.txt"

# starts of benches/startup.sp: name, start and end of the window in s, side of the .op that X starts on
# A window ends where the next force begins, so the forced interval is never judged.
STARTS = (("power", 0.0, 10.0e-6, -1), ("high", 10.5e-6, 20.5e-6, 1), ("low", 21.0e-6, 31.0e-6, -1))

BAND = 0.010             # V around the .op's X and Z common modes
TAIL = 1.0e-6            # s at a window's end that must lie wholly in the band
VCM_TOLERANCE = 0.020    # V of the .op's VCM from the table
CURRENT_TOLERANCE = 0.20 # of the .op's supply current from the table, and at each window's end from the .op
MISSED = 20              # us, printed for a wrong end state or a missed start
SLACK = 1.0e-9           # s by which the trace may stop short of the last window's end

OP_COLUMNS = ("vcm_v", "xcm_v", "zcm_v", "idd_ua")
TRACE_COLUMNS = ("time", "xcm_v", "zcm_v", "idd_ua")
TABLE_COLUMNS = ("process", "vdd", "temp", "vcm_v", "idd_ua")


class SettleError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SettleError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SettleError(f"{where}: {text!r} is not a finite number")
    return value


def read_columns(path, wanted):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name"""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SettleError(f"{path}: {error.strerror}") from None

    # header, then rows of the same width; lines starting with # are notes
    rows = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise SettleError(f"{path}: empty")
    (_, names), data = rows[0], rows[1:]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise SettleError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(names)})")
    if not data:
        raise SettleError(f"{path}: a header and no values")

    columns = {name: [] for name in wanted}
    for line_number, words in data:
        where = f"{path}, line {line_number}"
        if len(words) != len(names):
            raise SettleError(f"{where}: {len(words)} values under {len(names)} columns")
        for name in wanted:
            columns[name].append(number(words[names.index(name)], where))
    return columns


def read_op(path):
    columns = read_columns(path, OP_COLUMNS)
    if len(columns["vcm_v"]) != 1:
        raise SettleError(f"{path}: {len(columns['vcm_v'])} rows, not the one row of a .op")
    return {name: values[0] for name, values in columns.items()}


def read_trace(path):
    trace = read_columns(path, TRACE_COLUMNS)
    times = trace["time"]
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise SettleError(f"{path}: time goes back from {times[index - 1]:.6g} to {times[index]:.6g} s")
    return trace


def read_expected(path, process, vdd, temp):
    """The table's VCM (V) and supply current (uA) at one point"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SettleError(f"{path}: {error.strerror}") from None

    lines = [(index + 1, line) for index, line in enumerate(text.splitlines()) if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise SettleError(f"{path}: no header")
    header = [word.strip() for word in next(csv.reader([lines[0][1]]))]
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise SettleError(f"{path}: no column {', '.join(missing)}")

    found = []
    for line_number, line in lines[1:]:
        where = f"{path}, line {line_number}"
        words = [word.strip() for word in next(csv.reader([line]))]
        if len(words) != len(header):
            raise SettleError(f"{where}: {len(words)} values under {len(header)} columns")
        row = dict(zip(header, words))
        point = (row["process"], number(row["vdd"], where), number(row["temp"], where))
        values = (number(row["vcm_v"], where), number(row["idd_ua"], where))
        if values[1] <= 0:
            raise SettleError(f"{where}: supply current {row['idd_ua']} uA is not positive")
        if point[0] == process and math.isclose(point[1], vdd, abs_tol=1e-6) and math.isclose(point[2], temp, abs_tol=1e-6):
            found.append(values)

    name = f"{process} {vdd:g} V {temp:g} C"
    if not found:
        raise SettleError(f"{path}: no row for {name}")
    if len(found) > 1:
        raise SettleError(f"{path}: {len(found)} rows for {name}")
    return found[0]


def op_faults(op, vcm_expected, idd_expected):
    """Reasons why the .op is not the end state of a working part"""
    faults = []
    if abs(op["vcm_v"] - vcm_expected) > VCM_TOLERANCE:
        faults.append(f"VCM {op['vcm_v']:.4f} V at the .op, {vcm_expected:.4f} V expected")
    if abs(op["idd_ua"] / idd_expected - 1) > CURRENT_TOLERANCE:
        faults.append(f"supply current {op['idd_ua']:.4g} uA at the .op, {idd_expected:.4g} uA expected")
    for name, label in (("xcm_v", "X"), ("zcm_v", "Z")):
        if abs(op[name] - op["vcm_v"]) > BAND:
            faults.append(f"{label} common mode {op[name]:.4f} V at the .op, VCM {op['vcm_v']:.4f} V")
    return faults


def value_at(times, values, moment):
    """Linear interpolation of a trace at one moment inside it"""
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            part = (moment - times[index - 1]) / span
            return values[index - 1] + part * (values[index] - values[index - 1])
    return values[-1]


def settle(trace, op, name, start, end, side):
    """Settle time of one start in s, and None with the reason when it missed"""
    times = trace["time"]
    inside = [index for index, moment in enumerate(times) if start <= moment <= end]
    if not inside:
        raise SettleError(f"no sample in the {name} window, {start * 1e6:g} to {end * 1e6:g} us")
    if times[-1] < end - SLACK:
        raise SettleError(f"the trace ends at {times[-1] * 1e6:.4g} us, before the {name} window's end at {end * 1e6:g} us")

    # deviation of X and Z from the .op at each sample
    deviations = [[trace["xcm_v"][index] - op["xcm_v"], trace["zcm_v"][index] - op["zcm_v"]] for index in inside]
    # A start that X does not begin beyond the band, on its own side, means the trace and STARTS disagree.
    if deviations[0][0] * side <= BAND:
        where = "below" if side < 0 else "above"
        raise SettleError(f"the X common mode starts the {name} window {deviations[0][0] * 1e3:.1f} mV from the .op "
                          f"instead of more than {BAND * 1e3:g} mV {where} it, so the bench did not force it there")

    # last sample out of the band
    outside = [position for position, pair in enumerate(deviations) if max(map(abs, pair)) > BAND]
    last = outside[-1]
    if last == len(inside) - 1:
        labels = [label for label, deviation in zip("XZ", deviations[last]) if abs(deviation) > BAND]
        return None, f"{' and '.join(labels)} still outside the band at {end * 1e6:g} us"

    # crossing into the band, interpolated between that sample and the next
    before, after = times[inside[last]], times[inside[last + 1]]
    crossing = before
    for out, back in zip(deviations[last], deviations[last + 1]):
        if abs(out) > BAND:
            edge = math.copysign(BAND, out)
            crossing = max(crossing, before + (after - before) * (out - edge) / (out - back))
    if crossing > end - TAIL:
        return None, f"inside the band only from {crossing * 1e6:.3f} us, less than {TAIL * 1e6:g} us before the window's end"

    # supply current at the window's end
    current = value_at(times, trace["idd_ua"], end)
    if abs(current / op["idd_ua"] - 1) > CURRENT_TOLERANCE:
        return None, f"supply current {current:.4g} uA at {end * 1e6:g} us against {op['idd_ua']:.4g} uA at the .op"
    return crossing - start, ""


def measure(op_path, trace_path, table_path, process, vdd, temp):
    """Lines to print: figures for stdout, reasons for stderr"""
    op = read_op(op_path)
    trace = read_trace(trace_path)
    vcm_expected, idd_expected = read_expected(table_path, process, vdd, temp)
    figures = [f"op_vcm_v = {op['vcm_v']:.5f}", f"op_idd_ua = {op['idd_ua']:.4g}"]

    faults = op_faults(op, vcm_expected, idd_expected)
    if faults:
        return figures + [f"settle_us = {MISSED}"], [f"settle: wrong end state: {fault}" for fault in faults]

    # each start against the .op
    reasons, worst = [], 0.0
    for name, start, end, side in STARTS:
        seconds, reason = settle(trace, op, name, start, end, side)
        if seconds is None:
            figures.append(f"settle_{name}_us = {MISSED}")
            reasons.append(f"settle: {name} start missed: {reason}")
            worst = MISSED
        else:
            figures.append(f"settle_{name}_us = {seconds * 1e6:.3f}")
            worst = max(worst, seconds * 1e6)
    figures.append(f"settle_us = {MISSED}" if worst == MISSED else f"settle_us = {worst:.3f}")
    return figures, reasons


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m noalay.fdccii.settle", description=(
        "Settle time of the startup bench. Each argument left out is taken from signoff's environment: "
        "the files from SIGNOFF_DIR, the point from SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP."))
    parser.add_argument("--op", help=f"the .op values (default: $SIGNOFF_DIR/{OP_FILE})")
    parser.add_argument("--trace", help=f"the transient (default: $SIGNOFF_DIR/{TRACE_FILE})")
    parser.add_argument("--table", default=str(TABLE), help=f"expected VCM and supply current (default: {TABLE})")
    parser.add_argument("--process")
    parser.add_argument("--vdd")
    parser.add_argument("--temp")
    given = parser.parse_args(argv)

    # fall back on signoff's variables
    def from_environment(value, variable):
        if value is not None:
            return value
        if variable not in os.environ:
            raise SettleError(f"neither an argument nor ${variable} is given")
        return os.environ[variable]

    folder = os.environ.get("SIGNOFF_DIR")
    given.op = given.op or (folder and str(Path(folder) / OP_FILE))
    given.trace = given.trace or (folder and str(Path(folder) / TRACE_FILE))
    if not given.op or not given.trace:
        raise SettleError("neither --op and --trace nor $SIGNOFF_DIR is given")
    given.process = from_environment(given.process, "SIGNOFF_PROCESS")
    given.vdd = number(from_environment(given.vdd, "SIGNOFF_VDD"), "vdd")
    given.temp = number(from_environment(given.temp, "SIGNOFF_TEMP"), "temp")
    return given


def main(argv=None):
    try:
        given = arguments(argv)
        figures, reasons = measure(given.op, given.trace, given.table, given.process, given.vdd, given.temp)
    except SettleError as error:
        print(f"settle: cannot measure: {error}", file=sys.stderr)
        return 1
    for line in reasons:
        print(line, file=sys.stderr)
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
