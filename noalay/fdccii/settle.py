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
STARTS = (("power", 0.0, 12.0e-6, -1), ("high", 12.5e-6, 24.5e-6, 1), ("low", 25.0e-6, 37.0e-6, -1))

BAND = 0.010              # V around the .op's X and Z common modes
TAIL = 2.0e-6             # s at a window's end that must lie wholly in the band
MISSED = 20               # us, printed for a wrong end state or a missed start
SLACK = 1.0e-9            # s by which the trace may stop short of the last window's end

# end state at the .op against the hand analysis's table
VCM_TOLERANCE = 0.020     # V of VCM from the table
CURRENT_TOLERANCE = 0.20  # of the supply current from the table
BIAS_TOLERANCE = 0.020    # V of NB and NBB from the table

# The supply current is averaged over the window's last 0.5 us because trapezoidal integration makes the
# source's current alternate from step to step (about 2 % either way at tt, 1.4 V, -20 C) around the .op's.
AVERAGE = 0.5e-6

# state at each window's end against the .op: column, name, tolerance, relative or absolute
HELD = (
    # a few percent of the current, read on the supply
    ("idd_ua", "supply current", 0.03, "relative"),
    # diode gates: gm/I of 15 to 25 /V makes 1.5 mV about 2 to 4 % of the current
    ("nb_v", "NB", 0.0015, "absolute"),
    ("nbb_v", "NBB", 0.0015, "absolute"),
    # the drop across a load's degeneration resistor is proportional to that half's current
    ("load_a_v", "half a's current (VDD - s19)", 0.03, "relative"),
    ("load_b_v", "half b's current (VDD - s37)", 0.03, "relative"),
    # output gate drives: 1.5 mV stands for 2 to 4 % of the quiescent current
    ("e_v", "E", 0.0015, "absolute"),
    ("f_v", "F", 0.0015, "absolute"),
    ("drive_et_v", "ET's drive (VDD - ET)", 0.0015, "absolute"),
    ("drive_ft_v", "FT's drive (VDD - FT)", 0.0015, "absolute"),
    # zero by symmetry in a working and a latched part alike, so only held close
    ("vx12_v", "VX12", 0.001, "absolute"),
)

OP_COLUMNS = ("vcm_v", "xcm_v", "zcm_v", "vx12_v", "idd_ua", "nb_v", "nbb_v", "load_a_v", "load_b_v",
              "e_v", "f_v", "drive_et_v", "drive_ft_v")
TRACE_COLUMNS = ("time",) + OP_COLUMNS[1:]
TABLE_COLUMNS = ("corner", "vdd", "temp", "vcm_v", "idd_ua", "nb_v", "nbb_v")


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


def read_expected(path, corner, vdd, temp):
    """The table's row at one point: VCM, NB and NBB in V, the supply current in uA"""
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
    if tuple(header) != TABLE_COLUMNS:
        raise SettleError(f"{path}: columns {','.join(header)}, not {','.join(TABLE_COLUMNS)}")

    found = []
    for line_number, line in lines[1:]:
        where = f"{path}, line {line_number}"
        words = [word.strip() for word in next(csv.reader([line]))]
        if len(words) != len(header):
            raise SettleError(f"{where}: {len(words)} values under {len(header)} columns")
        row = dict(zip(header, words))
        values = {name: number(row[name], where) for name in TABLE_COLUMNS[1:]}
        if values["idd_ua"] <= 0:
            raise SettleError(f"{where}: supply current {row['idd_ua']} uA is not positive")
        if (row["corner"] == corner and math.isclose(values["vdd"], vdd, abs_tol=1e-6)
                and math.isclose(values["temp"], temp, abs_tol=1e-6)):
            found.append(values)

    name = f"{corner} {vdd:g} V {temp:g} C"
    if not found:
        raise SettleError(f"{path}: no row for {name}")
    if len(found) > 1:
        raise SettleError(f"{path}: {len(found)} rows for {name}")
    return found[0]


def op_faults(op, expected):
    """Reasons why the .op is not the end state of a working part at the table's point"""
    faults = []
    for name, label, tolerance in (("vcm_v", "VCM", VCM_TOLERANCE), ("nb_v", "NB", BIAS_TOLERANCE),
                                   ("nbb_v", "NBB", BIAS_TOLERANCE)):
        if abs(op[name] - expected[name]) > tolerance:
            faults.append(f"{label} {op[name]:.4f} V at the .op, {expected[name]:.4f} V expected")
    if abs(op["idd_ua"] / expected["idd_ua"] - 1) > CURRENT_TOLERANCE:
        faults.append(f"supply current {op['idd_ua']:.4g} uA at the .op, {expected['idd_ua']:.4g} uA expected")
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


def mean_over(times, values, first, last):
    """Time average of a piecewise linear trace from first to last"""
    points = [(first, value_at(times, values, first))]
    points += [(moment, value) for moment, value in zip(times, values) if first < moment < last]
    points.append((last, value_at(times, values, last)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (last - first)


def state_faults(trace, op, end):
    """Reasons why the trace at a window's end is not the .op's state"""
    faults = []
    times = trace["time"]
    for name, label, tolerance, kind in HELD:
        if name == "idd_ua":
            value = mean_over(times, trace[name], end - AVERAGE, end)
        else:
            value = value_at(times, trace[name], end)
        off = value - op[name]
        unit = "uA" if name.endswith("_ua") else "V"
        if kind == "relative":
            if abs(off) > tolerance * abs(op[name]):
                faults.append(f"{label} {value:.5g} {unit} at {end * 1e6:g} us, {off / op[name] * 100:+.2f} % from the "
                              f".op's {op[name]:.5g} {unit} (tolerance {tolerance * 100:g} %)")
        elif abs(off) > tolerance:
            faults.append(f"{label} {value:.5g} V at {end * 1e6:g} us, {off * 1e3:+.2f} mV from the .op's "
                          f"{op[name]:.5g} V (tolerance {tolerance * 1e3:g} mV)")
    return faults


def settle(trace, op, name, start, end, side):
    """Settle time of one start in s, or None and every reason it missed"""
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
    reasons = []
    outside = [position for position, pair in enumerate(deviations) if max(map(abs, pair)) > BAND]
    last = outside[-1]
    crossing = None
    if last == len(inside) - 1:
        labels = [label for label, deviation in zip("XZ", deviations[last]) if abs(deviation) > BAND]
        reasons.append(f"{' and '.join(labels)} common mode still outside the band at {end * 1e6:g} us")
    else:
        # crossing into the band, interpolated between that sample and the next
        before, after = times[inside[last]], times[inside[last + 1]]
        crossing = before
        for out, back in zip(deviations[last], deviations[last + 1]):
            if abs(out) > BAND:
                edge = math.copysign(BAND, out)
                crossing = max(crossing, before + (after - before) * (out - edge) / (out - back))
        if crossing > end - TAIL:
            reasons.append(f"inside the band only from {crossing * 1e6:.3f} us, less than {TAIL * 1e6:g} us before "
                           "the window's end")

    # the rest of the state at the window's end, named even when the common modes missed
    reasons += state_faults(trace, op, end)
    if reasons:
        return None, reasons
    return crossing - start, []


def measure(op_path, trace_path, table_path, corner, vdd, temp):
    """Lines to print: figures for stdout, reasons for stderr"""
    op = read_op(op_path)
    trace = read_trace(trace_path)
    expected = read_expected(table_path, corner, vdd, temp)
    figures = [f"op_vcm_v = {op['vcm_v']:.5f}", f"op_idd_ua = {op['idd_ua']:.4g}", f"op_nb_v = {op['nb_v']:.5f}",
               f"op_nbb_v = {op['nbb_v']:.5f}"]
    names = [f"settle_{name}_us" for name, *_ in STARTS] + ["startup_us", "recovery_us", "settle_us"]

    # no start is judged against a wrong end state
    faults = op_faults(op, expected)
    if faults:
        return figures + [f"{name} = {MISSED}" for name in names], [f"settle: wrong end state: {fault}" for fault in faults]

    # each start against the .op
    reasons, times = [], {}
    for name, start, end, side in STARTS:
        seconds, missed = settle(trace, op, name, start, end, side)
        times[name] = MISSED if seconds is None else seconds * 1e6
        reasons += [f"settle: {name} start missed: {reason}" for reason in missed]
    times["startup"] = times["power"]
    times["recovery"] = max(times["high"], times["low"])
    times["settle"] = max(times["power"], times["high"], times["low"])

    # a miss prints as the bare MISSED
    def text(value):
        return f"{MISSED}" if value == MISSED else f"{value:.3f}"

    figures += [f"settle_{name}_us = {text(times[name])}" for name, *_ in STARTS]
    figures += [f"{name}_us = {text(times[name])}" for name in ("startup", "recovery", "settle")]
    return figures, reasons


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m noalay.fdccii.settle", description=(
        "Settle time of the startup bench. Each argument left out is taken from signoff's environment: "
        "the files from SIGNOFF_DIR, the point from SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP."))
    parser.add_argument("--op", help=f"the .op values (default: $SIGNOFF_DIR/{OP_FILE})")
    parser.add_argument("--trace", help=f"the transient (default: $SIGNOFF_DIR/{TRACE_FILE})")
    parser.add_argument("--table", default=str(TABLE), help=f"the expected end state (default: {TABLE})")
    parser.add_argument("--corner", help="the sign-off corner's name, as in the table")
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
    given.corner = from_environment(given.corner, "SIGNOFF_CORNER")
    given.vdd = number(from_environment(given.vdd, "SIGNOFF_VDD"), "vdd")
    given.temp = number(from_environment(given.temp, "SIGNOFF_TEMP"), "temp")
    return given


def main(argv=None):
    try:
        given = arguments(argv)
        figures, reasons = measure(given.op, given.trace, given.table, given.corner, given.vdd, given.temp)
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
