"""Differential-output figures of a burst."""

import math
import statistics
import sys

from lattx.measure.pulses import column_list, plain_name, read_table, show
from lattx.measure.switching import (AFTER_CLOSING, NS, MeasureError, Parser, Wave, ns, number,
                                     settled)

# half-cycle levels and turn-on share
FIRST_PASS = 0.25
SECOND_PASS = 0.5
REACHED = 0.95


def difference(first, second, name):
    return Wave(name, first.times, [a - b for a, b in zip(first.values, second.values)])


def edges(wave, logic, rising):
    """Times at which the wave crosses half of the logic supply, in one direction."""
    margin = Wave(wave.name, wave.times,
                  [value - level / 2 for value, level in zip(wave.values, logic.values)])
    spans = margin.spans(0.0, below=False)
    if rising:
        return [start for start, _ in spans if start != -math.inf]
    return [end for _, end in spans if end != math.inf]


def spans_beyond(diff, levels, what):
    """(start, end, sign) of the spans above the positive level or below minus the negative
    one, in time order; levels maps each sign to its level at every sample."""
    found = []
    for sign in (1, -1):
        margin = Wave(diff.name, diff.times,
                      [value - sign * level for value, level in zip(diff.values, levels[sign])])
        for start, end in margin.spans(0.0, below=sign < 0):
            for edge, place in ((start, "start"), (end, "end")):
                if math.isinf(edge):
                    raise MeasureError(f"{diff.name} is beyond {what} at the {place} of the "
                                       f"data; the output must be idle at both ends")
            found.append((start, end, sign))
    return sorted(found)


def plateau(diff, start, end):
    """Mean magnitude over the middle half of a span."""
    length = end - start
    return diff.integral_abs(start + length / 4, end - length / 4) / (length / 2)


def mean(wave, start, end):
    points = wave.points(start, end)
    area = sum((v0 + v1) / 2 * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def settled_plateaus(diff, supply):
    """P+ and P-, the medians of the plateaus of the first-pass spans of each polarity."""
    quarter = [FIRST_PASS * value for value in supply.values]
    spans = spans_beyond(diff, {1: quarter, -1: quarter}, f"{FIRST_PASS:g} times {supply.name}")
    found = {}
    for sign, side in ((1, f"rises above {FIRST_PASS:g}"), (-1, f"falls below -{FIRST_PASS:g}")):
        plateaus = [plateau(diff, start, end) for start, end, polarity in spans
                    if polarity == sign]
        if not plateaus:
            raise MeasureError(f"{diff.name} never {side} times {supply.name}: the data "
                               f"holds no burst")
        found[sign] = statistics.median(plateaus)
    return found


def turnon(diff, settled_levels, enable, rise):
    """First time after the enable rises that |diff| reaches 95 % of its polarity's plateau."""
    reached = []
    for sign, level in settled_levels.items():
        margin = Wave(diff.name, diff.times,
                      [sign * value - REACHED * level for value in diff.values])
        later = [max(start, rise) for start, end in margin.spans(0.0, below=False) if end > rise]
        reached += later[:1]
    if not reached:
        raise MeasureError(f"{diff.name} never reaches {100 * REACHED:g} % of its settled "
                           f"plateau after {enable.name} rises at {ns(rise)}")
    return min(reached) - rise


def closing_edge(enable, carrier, logic, rise):
    """Enable fall, then the carrier's next fall and the rise after it."""
    falls = [time for time in edges(enable, logic, rising=False) if time > rise]
    if not falls:
        raise MeasureError(f"{enable.name} never falls through half of {logic.name} after "
                           f"rising at {ns(rise)}")
    enable_fall = falls[0]
    carrier_falls = [time for time in edges(carrier, logic, rising=False) if time > enable_fall]
    if not carrier_falls:
        raise MeasureError(f"{carrier.name} never falls after {enable.name} falls at "
                           f"{ns(enable_fall)}, so the closing edge is missing")
    carrier_rises = [time for time in edges(carrier, logic, rising=True)
                     if time > carrier_falls[0]]
    if not carrier_rises:
        raise MeasureError(f"{carrier.name} never rises after falling at "
                           f"{ns(carrier_falls[0])}, so the closing edge is missing")
    return enable_fall, carrier_rises[0]


def quiet_time(table, supply, outp, outn, diff, closing):
    """Time from the closing edge until diff and both outputs stay quiet, or to the end of the
    data when one never does."""
    end = table.times[-1]
    if end - closing < AFTER_CLOSING:
        raise MeasureError(f"the data ends {ns(end - closing)} after the closing edge at "
                           f"{ns(closing)}, and {ns(AFTER_CLOSING)} are needed")
    waves = [diff, difference(outp, supply, f"{outp.name} - {supply.name}"),
             difference(outn, supply, f"{outn.name} - {supply.name}")]
    times = [settled(wave, 0.0, closing, end) for wave in waves]
    if None in times:
        return end - closing
    quiet = max(times) - closing
    if quiet <= 0:
        raise MeasureError(f"the outputs are already quiet at the closing edge at "
                           f"{ns(closing)}, so no burst comes before it")
    return quiet


def figures(arguments):
    period = number(arguments.period, "--period")
    if period <= 0:
        raise MeasureError("--period must be positive")
    outputs = column_list(arguments.outputs, f"--outputs {arguments.outputs}")
    if len(outputs) != 2:
        raise MeasureError(f"--outputs {arguments.outputs}: give OUTP,OUTN")
    if arguments.prefix is not None:
        plain_name(arguments.prefix, "--prefix")

    # read every column before any figure
    table, logic = read_table(arguments.data, arguments.logic)
    supply = table.wave(arguments.supply)
    carrier = table.wave(arguments.carrier)
    enable = table.wave(arguments.enable)
    outp, outn = (table.wave(name) for name in outputs)
    current = table.wave(arguments.current) if arguments.current else None
    for time, value in zip(table.times, supply.values):
        if value <= 0:
            raise MeasureError(f"{supply.name} is {value:g} V at {time:g} s, and the "
                               f"half-cycle levels and the clamp rail need a positive supply")
    diff = difference(outp, outn, f"{outp.name} - {outn.name}")

    # find the half-cycles in two passes
    levels = settled_plateaus(diff, supply)
    halves = {sign: [SECOND_PASS * level] * len(table.times) for sign, level in levels.items()}
    half_cycles = spans_beyond(diff, halves, "half of its settled plateau")
    if not half_cycles:
        raise MeasureError(f"{diff.name} holds no half-cycle")
    widths = [end - start for start, end, _ in half_cycles]
    plateaus = [plateau(diff, start, end) for start, end, _ in half_cycles]
    positive = sum(1 for _, _, sign in half_cycles if sign > 0)
    negative = len(half_cycles) - positive

    # time the turn-on from the first enable rise
    rises = edges(enable, logic, rising=True)
    if not rises:
        raise MeasureError(f"{enable.name} never rises through half of {logic.name}")
    turnon_time = turnon(diff, levels, enable, rises[0])

    # time the turn-off from the closing edge
    enable_fall, closing = closing_edge(enable, carrier, logic, rises[0])
    turnoff = quiet_time(table, supply, outp, outn, diff, closing)

    found = {
        "positive_half_cycles": positive,
        "negative_half_cycles": negative,
        "cycles": positive if positive == negative else 0,
        "min_pulse_pct": 100 * min(widths) / period,
        "peak_v": min(plateaus),
        "plateau_v": levels[1],
        "turnon_periods": turnon_time / period,
        "turnoff_ns": turnoff / NS,
        "latency_ns": (closing + turnoff - enable_fall) / NS,
    }
    if current is not None:
        found["idd_on_ma"] = 1000 * mean(current, half_cycles[0][0], half_cycles[-1][1])
    if arguments.prefix is not None:
        found = {f"{arguments.prefix}_{name}": value for name, value in found.items()}
    return found


def main(argv=None):
    parser = Parser(prog="python3 -m lattx.measure.burst",
                    description="Print the differential-output figures of a burst as "
                                "'name = number' lines.")
    parser.add_argument("--data", required=True, metavar="FILE",
                        help="waveform table written by ngspice wrdata with wr_vecnames and "
                             "wr_singlescale, times in seconds")
    parser.add_argument("--period", required=True, metavar="SECONDS",
                        help="carrier period in seconds")
    parser.add_argument("--supply", default="v(vdd)", metavar="COLUMN",
                        help="bridge supply column, also the rail the clamp holds the outputs "
                             "to (default v(vdd))")
    parser.add_argument("--logic", default="v(vddl)", metavar="COLUMN",
                        help="logic supply column; the carrier and the enable switch at half "
                             "of it (default v(vddl))")
    parser.add_argument("--carrier", default="v(carrier)", metavar="COLUMN",
                        help="carrier column (default v(carrier))")
    parser.add_argument("--enable", default="v(en)", metavar="COLUMN",
                        help="enable column (default v(en))")
    parser.add_argument("--outputs", default="v(outp),v(outn)", metavar="OUTP,OUTN",
                        help="output columns (default v(outp),v(outn))")
    parser.add_argument("--current", metavar="COLUMN",
                        help="supply current column in amps, positive when drawn; adds "
                             "idd_on_ma")
    parser.add_argument("--prefix", metavar="NAME",
                        help="put NAME and an underscore before every figure name")
    try:
        found = figures(parser.parse_args(argv))
    except MeasureError as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
