"""Pulse figures of the re-timer benches."""

import argparse
import math
import re
import sys

from lattx.measure.switching import MeasureError, Parser, Table, Wave, number, text

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def plain_name(name, where):
    if not NAME.fullmatch(name):
        raise MeasureError(f"{where}: '{name}' is not a plain name (a letter, then letters, "
                           f"digits or underscores)")
    return name


def column_list(text, where):
    """Column names split at commas outside parentheses, so that v(a,b) stays whole."""
    names, depth, start = [], 0, 0
    for index, character in enumerate(text + ","):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            names.append(text[start:index].strip())
            start = index + 1
    if depth != 0 or not all(names):
        raise MeasureError(f"{where}: give the columns as COL1,COL2,...")
    return names


class PhaseSet:
    option = "--set"

    def __init__(self, text):
        where = f"--set {text}"
        name, colon, columns = text.partition(":")
        if not colon:
            raise MeasureError(f"{where}: give NAME:COL1,COL2,...")
        self.name = plain_name(name, where)
        self.columns = column_list(columns, where)

    def figures(self, widths, period):
        found = {}
        for group in widths[self.columns[0]]:
            prefix = self.name if group is None else f"{self.name}_{group}"
            windows = [pulses for column in self.columns for pulses in widths[column][group]]
            found.update({
                f"{prefix}_pulses_min": min(len(pulses) for pulses in windows),
                f"{prefix}_pulses_max": max(len(pulses) for pulses in windows),
                f"{prefix}_min_pct": 100 * min(min(pulses) for pulses in windows) / period,
            })
        return found


class Pair:
    option = "--pair"

    def __init__(self, text):
        where = f"--pair {text}"
        fields = text.split(":")
        if len(fields) != 3 or not all(field.strip() for field in fields[1:]):
            raise MeasureError(f"{where}: give NAME:COLA:COLB")
        self.name = plain_name(fields[0], where)
        self.columns = [field.strip() for field in fields[1:]]

    def figures(self, widths, period):
        a, b = (widths[column][None][0] for column in self.columns)
        return {
            f"{self.name}_a_pulses": len(a),
            f"{self.name}_b_pulses": len(b),
            f"{self.name}_count_diff": len(a) - len(b),
            f"{self.name}_min_pct": 100 * min(a + b) / period,
        }


def read_table(path, supply_column):
    table = Table(path)
    for earlier, later in zip(table.times, table.times[1:]):
        if later <= earlier:
            raise MeasureError(f"{path}: time does not increase at {later:g} s")

    supply = table.wave(supply_column)
    for time, value in zip(table.times, supply.values):
        if value <= 0:
            raise MeasureError(f"{supply_column} is {value:g} V at {time:g} s, and a "
                               f"threshold of half of it needs a positive supply")
    return table, supply


class Windows:
    """Equal windows of the time axis, each counted as a column of its own."""

    def __init__(self, text):
        where = f"--windows {text}"
        fields = text.split(":")
        if len(fields) not in (3, 4):
            raise MeasureError(f"{where}: give START:PITCH:COUNT or NAME:START:PITCH:COUNT")
        self.name = plain_name(fields.pop(0), where) if len(fields) == 4 else None
        self.start = number(fields[0], where)
        self.pitch = number(fields[1], where)
        if self.pitch <= 0:
            raise MeasureError(f"{where}: the pitch must be positive")
        if not re.fullmatch(r"[1-9]\d*", fields[2]):
            raise MeasureError(f"{where}: the count must be a whole number above 0")
        self.count = int(fields[2])
        self.end = self.start + self.count * self.pitch

    def label(self, index):
        return f"window {index + 1}" + (f" of {self.name}" if self.name else "")

    def bounds(self):
        return [(self.start + index * self.pitch, self.start + (index + 1) * self.pitch)
                for index in range(self.count)]


class WindowGroups:
    """Groups of equal windows, each with figures of its own, so that windows of unequal
    length can be held to different counts. Every pulse must lie inside one window."""

    def __init__(self, texts):
        self.groups = [Windows(text) for text in texts]
        names = [group.name for group in self.groups]
        if len(names) > 1 and None in names:
            raise MeasureError("name every --windows when you give more than one")
        for name in names:
            if names.count(name) > 1:
                raise MeasureError(f"two --windows are named {name}")

        # keep the groups apart in time
        ordered = sorted(self.groups, key=lambda group: group.start)
        for earlier, later in zip(ordered, ordered[1:]):
            if later.start < earlier.end:
                raise MeasureError(f"the windows of {earlier.name} and {later.name} overlap")

    def split(self, column, spans, times):
        for group in self.groups:
            if group.start < times[0] or group.end > times[-1]:
                named = f" of {group.name}" if group.name else ""
                raise MeasureError(f"the windows{named} run from {group.start:g} s to "
                                   f"{group.end:g} s, beyond the data")
        windows = sorted(((low, high, group, index) for group in self.groups
                          for index, (low, high) in enumerate(group.bounds())),
                         key=lambda window: window[0])

        # place each pulse in the window that holds it whole
        found = {group.name: [[] for _ in range(group.count)] for group in self.groups}
        for start, end in spans:
            holding = [(group, index) for low, high, group, index in windows
                       if low <= start and end <= high]
            if holding:
                group, index = holding[0]
                found[group.name][index].append(end - start)
                continue
            for low, high, group, index in windows:
                for edge in (low, high):
                    if start < edge < end:
                        raise MeasureError(f"{column} is high across the edge of "
                                           f"{group.label(index)} at {edge:g} s")
            raise MeasureError(f"{column} has a pulse at {start:g} s outside every window")

        # an empty window is a burst that never started
        for group in self.groups:
            for index, widths in enumerate(found[group.name]):
                if not widths:
                    raise MeasureError(f"{column} has no pulse in {group.label(index)}")
        return found


def pulse_widths(table, column, supply, windows=None):
    """Widths of the intervals in which the column is above half of the supply, as one list,
    or one list for each window, under the name of each group of windows."""
    values = table.wave(column).values
    margin = Wave(column, table.times,
                  [value - level / 2 for value, level in zip(values, supply.values)])
    spans = margin.spans(0.0, below=False)
    if spans and spans[0][0] == -math.inf:
        raise MeasureError(f"{column} is high at the start of the data")
    if spans and spans[-1][1] == math.inf:
        raise MeasureError(f"{column} is still high at the end of the data")
    if not spans:
        raise MeasureError(f"{column} never rises above half of {supply.name}")
    if windows is None:
        return {None: [[end - start for start, end in spans]]}
    return windows.split(column, spans, table.times)


def setup(arguments):
    period = number(arguments.period, "--period")
    if period <= 0:
        raise MeasureError("--period must be positive")

    # read the items and keep their figure names apart
    windows = WindowGroups(arguments.windows) if arguments.windows else None
    if windows and arguments.pair:
        raise MeasureError("--windows applies to --set items only")
    items = [PhaseSet(text) for text in arguments.set] + [Pair(text) for text in arguments.pair]
    if not items:
        raise MeasureError("give at least one --set or --pair")
    names = [item.name for item in items]
    for name in names:
        if names.count(name) > 1:
            raise MeasureError(f"two items are named {name}")

    # find every named column before any figure is printed
    table, supply = read_table(arguments.data, arguments.supply)
    for item in items:
        for column in item.columns:
            table.wave(column)
    return table, supply, period, items, windows


def show(value):
    return str(value) if isinstance(value, int) else text(value)


def main(argv=None):
    parser = Parser(prog="python3 -m lattx.measure.pulses",
                    description="Print pulse counts and the narrowest pulse width of phase "
                                "signals as 'name = number' lines.")
    parser.add_argument("--data", required=True, metavar="FILE",
                        help="waveform table written by ngspice wrdata with wr_vecnames and "
                             "wr_singlescale, times in seconds")
    parser.add_argument("--period", required=True, metavar="SECONDS",
                        help="carrier period in seconds; widths are printed as a "
                             "percentage of it")
    parser.add_argument("--supply", required=True, metavar="COLUMN",
                        help="supply column; a signal is high while it is above half of "
                             "the supply at the same time")
    parser.add_argument("--set", action="append", default=[], metavar="NAME:COL1,COL2,...",
                        help="phase signals; prints NAME_pulses_min, NAME_pulses_max and "
                             "NAME_min_pct (repeatable)")
    parser.add_argument("--windows", action="append", default=[],
                        metavar="[NAME:]START:PITCH:COUNT",
                        help="count each --set column in COUNT windows of PITCH seconds from "
                             "START, each window as a column of its own; repeat with a NAME "
                             "for each group of windows, whose figures are printed as "
                             "SET_NAME_pulses_min and so on")
    parser.add_argument("--pair", action="append", default=[], metavar="NAME:COLA:COLB",
                        help="half-cycles of a burst; prints NAME_a_pulses, NAME_b_pulses, "
                             "NAME_count_diff (a minus b) and NAME_min_pct (repeatable)")
    try:
        table, supply, period, items, windows = setup(parser.parse_args(argv))
    except MeasureError as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1

    # Report every item, and fail the run if any item failed, so that a burst
    # that never started is never read as a count of zero.
    failed = False
    for item in items:
        try:
            widths = {column: pulse_widths(table, column, supply, windows)
                      for column in item.columns}
            found = item.figures(widths, period)
        except MeasureError as error:
            print(f"pulses: {item.option} {item.name}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in found.items():
            print(f"{name} = {show(value)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
