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
        counts = [len(widths[column]) for column in self.columns]
        narrowest = min(min(widths[column]) for column in self.columns)
        return {
            f"{self.name}_pulses_min": min(counts),
            f"{self.name}_pulses_max": max(counts),
            f"{self.name}_min_pct": 100 * narrowest / period,
        }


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
        a, b = (widths[column] for column in self.columns)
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


def pulse_widths(table, column, supply):
    """Widths of the intervals in which the column is above half of the supply."""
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
    return [end - start for start, end in spans]


def setup(arguments):
    period = number(arguments.period, "--period")
    if period <= 0:
        raise MeasureError("--period must be positive")

    # read the items and keep their figure names apart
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
    return table, supply, period, items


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
    parser.add_argument("--pair", action="append", default=[], metavar="NAME:COLA:COLB",
                        help="half-cycles of a burst; prints NAME_a_pulses, NAME_b_pulses, "
                             "NAME_count_diff (a minus b) and NAME_min_pct (repeatable)")
    try:
        table, supply, period, items = setup(parser.parse_args(argv))
    except MeasureError as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1

    # Report every item, and fail the run if any item failed, so that a burst
    # that never started is never read as a count of zero.
    failed = False
    for item in items:
        try:
            widths = {column: pulse_widths(table, column, supply) for column in item.columns}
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
