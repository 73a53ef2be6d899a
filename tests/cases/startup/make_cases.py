"""Synthetic start-up traces for tests/test_settle.py"""
import math
import sys
from pathlib import Path

# Each trace is piecewise linear between a few key points, so every settle time follows from one
# interpolation between two of them. Run `python3 tests/cases/startup/make_cases.py` to rewrite the files.

HERE = Path(__file__).resolve().parent
VDD = 1.5

# end state of a working part at the .op
OP = {"vcm_v": 0.75, "xcm_v": 0.752, "zcm_v": 0.749, "vx12_v": 0.0, "idd_ua": 150.0, "nb_v": 0.58, "nbb_v": 0.59,
      "load_a_v": 0.14, "load_b_v": 0.14, "e_v": 0.62, "f_v": 0.62, "drive_et_v": 0.48, "drive_ft_v": 0.48}
OP_COLUMNS = ("vdd",) + tuple(OP)
TRACE_COLUMNS = ("time",) + tuple(OP)[1:]
STATE = TRACE_COLUMNS[3:]

# windows of benches/startup.sp: start in us, each 12 us long
WINDOWS = {"power": 0.0, "high": 12.5, "low": 25.0}
LENGTH = 12.0
HOLD_FROM = 8.0   # us into a window from which a held offset applies

# key points of each window: (us from the start, X deviation mV, Z deviation mV)
POWER = [(0.0001, -752, -749), (0.5, -700, -720), (1.0, -400, -500), (2.0, -150, -200), (3.0, -60, -40),
         (3.5, -30, -12), (4.5, -5, -4), (6.0, -2, -1), (8.0, -1, 0), (9.5, 0, 0), (12.0, 0, 0)]
HIGH = [(0.0, 748, 300), (0.5, 400, 280), (1.0, 120, 150), (2.0, 25, 60), (2.5, 12, 30), (3.5, 4, 14),
        (5.0, 1, 6), (7.0, 0, 2), (8.0, 0, 1), (9.0, 0, 0), (12.0, 0, 0)]
LOW = [(0.0, -752, -300), (0.5, -400, -250), (1.0, -100, -120), (2.0, -30, -40), (2.5, -15, -20), (3.0, -8, -9),
       (4.0, -2, -3), (6.0, 0, -1), (8.0, 0, 0), (12.0, 0, 0)]


def level(moment):
    """Fraction of the .op's value that the bias lines and currents show at one moment (us)"""
    for name, start in WINDOWS.items():
        offset = moment - start
        if 0 <= offset <= LENGTH:
            if name == "power":
                return min(offset / 2.0, 1.0)
            return 0.7 if offset < 1.0 else 1.0
    return 0.5


def linear(points, settle):
    """Key points that cross 10 mV (out from 20 mV to 0) exactly at settle us"""
    first = points[0]
    return [first, (settle - 0.5, math.copysign(20, first[1]), math.copysign(20, first[2])), (settle + 0.5, 0, 0),
            (LENGTH, 0, 0)]


def interpolate(table, moment):
    """A row at one moment, each column linear between the rows around it"""
    for before, after in zip(table, table[1:]):
        if before[0] <= moment <= after[0]:
            part = (moment - before[0]) / (after[0] - before[0]) if after[0] > before[0] else 0.0
            return [moment] + [b + part * (a - b) for b, a in zip(before[1:], after[1:])]
    raise ValueError(f"{moment} us is outside the trace")


def insert(table, moments):
    """The same trace with a row added at each moment, on its lines"""
    added = [interpolate(table, moment) for moment in moments if all(abs(row[0] - moment) > 1e-9 for row in table)]
    return sorted(table + added, key=lambda row: row[0])


def rows(power=POWER, high=HIGH, low=LOW, stuck=None, until=None, held=()):
    """Rows of a whole run (us, then TRACE_COLUMNS' values); held is (window, column, offset) from HOLD_FROM on"""
    table = []
    for name, points in (("power", power), ("high", high), ("low", low)):
        start = WINDOWS[name]
        for offset, x, z in points:
            moment = start + offset
            values = {column: OP[column] * level(moment) for column in STATE}
            values["vx12_v"] = 0.0
            table.append([moment, OP["xcm_v"] + x / 1000, OP["zcm_v"] + z / 1000] + [values[column] for column in STATE])
        # the forced interval after this window
        half = [OP[column] * 0.5 for column in STATE]
        if name == "power":
            table += [[12.001, VDD, OP["zcm_v"]] + half, [12.25, VDD, OP["zcm_v"] + 0.2] + half]
        elif name == "high":
            table += [[24.501, 0.0, OP["zcm_v"]] + half, [24.75, 0.0, OP["zcm_v"] - 0.2] + half]

    # supply current while the supply ramps
    for row in table:
        if row[0] <= 1.0:
            row[TRACE_COLUMNS.index("idd_ua")] = 120.0 * row[0]
    if stuck is not None:
        for row in table:
            if stuck[0] <= row[0] <= stuck[1]:
                row[1] = stuck[2]

    # offsets held to each window's end
    if held:
        table = insert(table, [WINDOWS[name] + HOLD_FROM for name, *_ in held])
    for name, column, offset in held:
        start = WINDOWS[name]
        for row in table:
            if start + HOLD_FROM <= row[0] <= start + LENGTH:
                row[TRACE_COLUMNS.index(column)] += offset
    return [row for row in table if until is None or row[0] <= until]


def ringing(table, window, mean, swing):
    """The supply current alternating by swing (of the .op's) every 10 ns over the window's last 0.6 us"""
    end = WINDOWS[window] + LENGTH
    moments = [round(end - 0.6 + step * 0.01, 6) for step in range(61)]
    table = insert(table, moments)
    column = TRACE_COLUMNS.index("idd_ua")
    for row in table:
        if end - 0.6 - 1e-9 <= row[0] <= end + 1e-9:
            step = round((row[0] - (end - 0.6)) / 0.01)
            row[column] = OP["idd_ua"] * (mean + (swing if step % 2 else -swing))
    return table


def trace_text(note, table, header=TRACE_COLUMNS):
    lines = [f"# Generated by tests/cases/startup/make_cases.py: {note}", " " + "".join(f"{name:<16}" for name in header)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in (row[0] * 1e-6, *row[1:])) + " " for row in table]
    return "\n".join(lines) + "\n"


def op_text(note, extra_row=False, header=OP_COLUMNS, **changes):
    values = dict(OP, vdd=VDD) | changes
    row = " " + "  ".join(f"{values[name]:.8e}" for name in header) + " "
    lines = [f"# Generated by tests/cases/startup/make_cases.py: {note}", " " + "".join(f"{name:<16}" for name in header), row]
    return "\n".join(lines + [row] * extra_row) + "\n"


def table_text(note, rows, header="corner,vdd,temp,vcm_v,idd_ua,nb_v,nbb_v"):
    return "\n".join([f"# Generated by tests/cases/startup/make_cases.py: {note}", header] + rows) + "\n"


def expected_rows():
    """The table against op_good.txt: tt matches it, each other name labels one test"""
    match = f"{OP['vcm_v']},{OP['idd_ua']:g},{OP['nb_v']},{OP['nbb_v']}"
    rows = [f"tt,1.5,27,{match}", "tt,1.4,27,0.70,140,0.55,0.56",
            # the same process, other resistor and capacitor corners
            f"ss,1.5,27,{match}", "ss_rclow,1.5,27,0.75,150,0.61,0.59",
            "ff,1.5,27,0.72,150,0.58,0.59", f"ff_rchigh,1.5,27,{match}"]

    # the .op just past and just inside each limit, either way
    for name, column, step in (("vcm", "vcm_v", 0.001), ("nb", "nb_v", 0.001), ("nbb", "nbb_v", 0.001)):
        for amount in (21, 19):
            for side, sign in (("above", -1), ("below", 1)):
                values = dict(OP) | {column: OP[column] + sign * amount * step}
                rows.append(f"op_{name}_{amount}mv_{side},1.5,27,{values['vcm_v']:.3f},{values['idd_ua']:g},"
                            f"{values['nb_v']:.3f},{values['nbb_v']:.3f}")
    for amount in (21, 19):
        for side, sign in (("above", 1), ("below", -1)):
            expected = OP["idd_ua"] / (1 + sign * amount / 100)
            rows.append(f"op_idd_{amount}pct_{side},1.5,27,{OP['vcm_v']},{expected:.3f},{OP['nb_v']},{OP['nbb_v']}")
    rows += [f"twice,1.5,27,{match}", f"twice,1.5,27.0,{match}"]
    return rows


def cases():
    good = rows()
    dead = [[row[0]] + [0.0] * (len(row) - 1) for row in good]
    zeros = {column: 0.0 for column in OP}
    text = {
        # expected end states
        "expected.csv": table_text("expected end states against op_good.txt", expected_rows()),
        "expected_garbled.csv": table_text("a garbled supply current", ["tt,1.5,27,0.75,15O,0.58,0.59"]),
        "expected_no_nbb.csv": table_text("no NBB column", ["tt,1.5,27,0.75,150,0.58"],
                                          "corner,vdd,temp,vcm_v,idd_ua,nb_v"),
        "expected_process.csv": table_text("the former table, by process", ["tt,1.5,27,0.75,150"],
                                           "process,vdd,temp,vcm_v,idd_ua"),
        "expected_order.csv": table_text("the columns out of order", ["tt,1.5,27,150,0.75,0.58,0.59"],
                                         "corner,vdd,temp,idd_ua,vcm_v,nb_v,nbb_v"),

        # end states at the .op
        "op_good.txt": op_text("a working part at tt 1.5 V 27 C"),
        "op_dead.txt": op_text("a dead part: every node and the supply current at 0", **zeros),
        "op_x_11mv.txt": op_text("X common mode 11 mV above VCM", xcm_v=OP["vcm_v"] + 0.011),
        "op_x_9mv.txt": op_text("X common mode 9 mV above VCM", xcm_v=OP["vcm_v"] + 0.009),
        "op_z_11mv.txt": op_text("Z common mode 11 mV below VCM", zcm_v=OP["vcm_v"] - 0.011),
        "op_z_9mv.txt": op_text("Z common mode 9 mV below VCM", zcm_v=OP["vcm_v"] - 0.009),
        "op_two_rows.txt": op_text("two rows where a .op writes one", extra_row=True),
        "op_no_nbb.txt": op_text("no NBB column", header=tuple(name for name in OP_COLUMNS if name != "nbb_v")),

        # traces judged against op_good.txt
        "good.txt": trace_text("settles at 4.300 (power, X), 4.250 (high, Z), 2.955 (low, Z) us", good),
        "dead.txt": trace_text("a dead part: flat at 0", dead),
        "latched_high.txt": trace_text("X stays at VDD after the high start", rows(stuck=(12.5, 24.5, VDD))),
        "latched_zero.txt": trace_text("X stays at 0 from power-up", rows(stuck=(0.0, 12.0, 0.0))),
        "x_above_inside.txt": trace_text("X ends 9.5 mV above the .op after the high start", rows(high=[
            (offset, 9.5 if offset >= 3.5 else x, z) for offset, x, z in HIGH])),
        "x_above_outside.txt": trace_text("X ends 10.5 mV above the .op after the high start", rows(high=[
            (offset, 10.5 if offset >= 3.5 else x, z) for offset, x, z in HIGH])),
        "z_below_inside.txt": trace_text("Z ends 9.5 mV below the .op after the low start", rows(low=[
            (offset, x, -9.5 if offset >= 3.0 else z) for offset, x, z in LOW])),
        "z_below_outside.txt": trace_text("Z ends 10.5 mV below the .op after the low start", rows(low=[
            (offset, x, -10.5 if offset >= 3.0 else z) for offset, x, z in LOW])),
        "ringing_inside.txt": trace_text("supply current alternating 2 % about the .op's at the low window's end",
                                         ringing(good, "low", 1.0, 0.02)),
        "ringing_outside.txt": trace_text("supply current alternating 2 % about 3.5 % over the .op's at the low "
                                          "window's end", ringing(good, "low", 1.035, 0.02)),
        "order_power_high_low_2_5_3.txt": trace_text("settles at 2, 5 and 3 us",
                                                     rows(linear(POWER, 2.0), linear(HIGH, 5.0), linear(LOW, 3.0))),
        "order_power_high_low_5_2_3.txt": trace_text("settles at 5, 2 and 3 us",
                                                     rows(linear(POWER, 5.0), linear(HIGH, 2.0), linear(LOW, 3.0))),
        "order_power_high_low_2_3_5.txt": trace_text("settles at 2, 3 and 5 us",
                                                     rows(linear(POWER, 2.0), linear(HIGH, 3.0), linear(LOW, 5.0))),

        # inputs that can't be measured
        "truncated.txt": trace_text("the run stops at 30 us", rows(until=30.0)),
        "no_move.txt": trace_text("X already at the .op when the high start begins", rows(stuck=(12.5, 12.5, OP["xcm_v"]))),
        "wrong_side.txt": trace_text("X at VSS when the high start begins", rows(stuck=(12.5, 12.5, 0.0))),
        "no_zcm.txt": trace_text("no Z column", [row[:2] + row[3:] for row in good],
                                 tuple(name for name in TRACE_COLUMNS if name != "zcm_v")),
    }

    # settles at 9.5 us, just inside and just past the tail, in each window
    for name, points in (("power", POWER), ("high", HIGH), ("low", LOW)):
        for settle in (9.5, 9.95, 10.05):
            text[f"settle_{name}_{settle:g}.txt"] = trace_text(
                f"the {name} start settles at {settle:g} us", rows(**{name: linear(points, settle)}))

    # single faults in the good trace
    lines = text["good.txt"].splitlines(keepends=True)
    text["garbled.txt"] = "".join(lines[:12] + [lines[12].replace("e-01", "e-O1", 1)] + lines[13:])
    text["nan.txt"] = "".join(lines[:12] + [" ".join(lines[12].split()[:3] + ["nan"] + lines[12].split()[4:]) + "\n"]
                              + lines[13:])
    text["short_row.txt"] = "".join(lines[:12] + [" ".join(lines[12].split()[:3]) + "\n"] + lines[13:])
    text["backwards.txt"] = "".join(lines[:12] + [lines[13], lines[12]] + lines[14:])
    return text


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
