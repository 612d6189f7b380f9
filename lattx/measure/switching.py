"""Switching figures of the segment-unit benches."""

import argparse
import bisect
import math
import re
import sys

NS = 1e-9
PC = 1e-12
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NAME = re.compile(r"[A-Za-z_]\w*")
THRESHOLDS = ("vdd", "vt_pu", "vt_pd", "vt_cl")

SHOOT_BEFORE = 2 * NS
SHOOT_AFTER = 8 * NS
REACHED = 0.9
QUIET_BAND = 0.05
AFTER_CLOSING = 20 * NS

# pairing and half-cycle tolerances, as shares of the period
PAIRING = 0.05
HALF_CYCLE = 0.1


class MeasureError(Exception):
    pass


def ns(seconds):
    return f"{seconds / NS:.3f} ns"


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: '{text}' is not a number")
    return float(text)


class Wave:
    """A piecewise-linear waveform on the table's time axis."""

    def __init__(self, name, times, values):
        self.name = name
        self.times = times
        self.values = values

    def inside(self, start, end):
        if start < self.times[0] or end > self.times[-1]:
            raise MeasureError(f"{self.name} is needed from {ns(start)} to {ns(end)}, but the "
                               f"data runs from {ns(self.times[0])} to {ns(self.times[-1])}")

    def at(self, time):
        index = bisect.bisect_right(self.times, time)
        if index >= len(self.times):
            return self.values[-1]
        if index == 0:
            return self.values[0]
        t0, t1 = self.times[index - 1], self.times[index]
        v0, v1 = self.values[index - 1], self.values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def points(self, start, end):
        """Samples from start to end, with interpolated end points."""
        self.inside(start, end)
        first = bisect.bisect_right(self.times, start)
        last = bisect.bisect_left(self.times, end)
        inner = list(zip(self.times[first:last], self.values[first:last]))
        return [(start, self.at(start))] + inner + [(end, self.at(end))]

    def spans(self, level, below):
        """Intervals in which the wave is below (or above) level, open at the data's ends."""
        def holds(value):
            return value < level if below else value > level

        found = []
        state = holds(self.values[0])
        start = -math.inf if state else None
        for index in range(len(self.times) - 1):
            v0, v1 = self.values[index], self.values[index + 1]
            if holds(v1) == state:
                continue
            t0, t1 = self.times[index], self.times[index + 1]
            time = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            state = not state
            if state:
                start = time
            else:
                found.append((start, time))
        if state:
            found.append((start, math.inf))
        return found

    def integral_abs(self, start, end):
        """Integral of the magnitude, exact for straight segments that cross zero."""
        total = 0.0
        points = self.points(start, end)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 * v1 >= 0:
                total += abs(v0 + v1) / 2 * (t1 - t0)
            else:
                total += (v0 * v0 + v1 * v1) / (2 * abs(v1 - v0)) * (t1 - t0)
        return total


def read_columns(path, title):
    """Line numbers, lower-case names and columns of numbers of a wrdata table."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {title} {path}: {error.strerror}")

    # header of vector names
    rows = [(index, line.split()) for index, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    names = [name.lower() for name in rows[0][1]]

    # rows of numbers
    columns = [[] for _ in names]
    for line_number, fields in rows[1:]:
        where = f"{path}:{line_number}"
        if len(fields) != len(names):
            raise MeasureError(f"{where}: {len(fields)} numbers under {len(names)} names")
        for column, field in zip(columns, fields):
            column.append(number(field, where))
    return [line_number for line_number, _ in rows], names, columns


class Table:
    """A waveform table written by wrdata with wr_vecnames and wr_singlescale."""

    def __init__(self, path):
        self.path = path
        line_numbers, names, columns = read_columns(path, "the data file")
        if names[0] != "time":
            raise MeasureError(f"{path}:{line_numbers[0]}: the first column is '{names[0]}', "
                               f"not time")
        times = columns[0]
        if len(times) < 2:
            raise MeasureError(f"{path} holds fewer than two rows of data")
        for index in range(1, len(times)):
            if times[index] < times[index - 1]:
                raise MeasureError(f"{path}: time runs backwards at {times[index]:g} s")
        self.times = times
        self.columns = {}
        for name, column in zip(names, columns):
            if self.columns.setdefault(name, column) != column:
                raise MeasureError(f"{path}: two columns named {name} hold different data")

    def wave(self, name):
        values = self.columns.get(name.lower())
        if values is None:
            raise MeasureError(f"{self.path} has no column {name}")
        return Wave(name, self.times, values)

    def node(self, name):
        return self.wave(f"v({name})")


def read_thresholds(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the thresholds file {path}: {error.strerror}")
    found = {}
    for line_number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        name, equals, value = line.partition("=")
        name = name.strip().lower()
        if not equals or not NAME.fullmatch(name):
            raise MeasureError(f"{where}: '{line.strip()}' is not a 'name = value' line")
        value = number(value.strip(), where)
        if found.get(name, value) != value:
            raise MeasureError(f"{where}: {name} is given twice with different values")
        found[name] = value
    for name in THRESHOLDS:
        if name not in found:
            raise MeasureError(f"{path} has no {name}")
    if found["vdd"] <= 0:
        raise MeasureError(f"{path}: vdd must be positive")
    for name in THRESHOLDS[1:]:
        if not 0 < found[name] < found["vdd"]:
            raise MeasureError(f"{path}: {name} must be a magnitude between 0 and vdd")
    return found


class Burst:
    """The edges of the inputs: clamp falls, a and b alternate, b and clamp close."""

    def __init__(self, a, b, clamp, vdd, period):
        level = vdd / 2
        a_spans = a.spans(level, below=False)
        b_spans = b.spans(level, below=False)
        clamp_spans = clamp.spans(level, below=False)

        # idle at the start
        if not clamp_spans or clamp_spans[0][0] != -math.inf:
            raise MeasureError(f"{clamp.name} is not high at the start of the data")
        for wave, spans in ((a, a_spans), (b, b_spans)):
            if spans and spans[0][0] == -math.inf:
                raise MeasureError(f"{wave.name} is high at the start of the data")
        if clamp_spans[0][1] == math.inf:
            raise MeasureError(f"{clamp.name} never falls, so the data holds no burst")

        # one burst, closed by b falling and clamp rising
        if b_spans and b_spans[-1][1] == math.inf:
            raise MeasureError(f"the closing edge is missing: {b.name} is still high "
                               f"at the end of the data")
        if len(clamp_spans) == 1:
            raise MeasureError(f"the closing edge is missing: {clamp.name} does not rise again "
                               f"after falling at {ns(clamp_spans[0][1])}")
        if len(clamp_spans) > 2 or clamp_spans[1][1] != math.inf:
            raise MeasureError(f"{clamp.name} falls more than once; the data must hold one burst")
        if a_spans and a_spans[-1][1] == math.inf:
            raise MeasureError(f"{a.name} is still high at the end of the data")
        if not a_spans or not b_spans:
            raise MeasureError(f"{a.name if not a_spans else b.name} never rises during the burst")
        if len(a_spans) != len(b_spans):
            raise MeasureError(f"{a.name} rises {len(a_spans)} times and {b.name} "
                               f"{len(b_spans)} times; a burst holds as many of each")

        self.clamp_fall = clamp_spans[0][1]
        self.clamp_rise = clamp_spans[1][0]
        self.a_edges = [time for span in a_spans for time in span]
        self.b_edges = [time for span in b_spans for time in span]
        self.closing = self.b_edges[-1]

        # edges that switch together
        pairs = [(a.name, self.a_edges[index], b.name, self.b_edges[index - 1])
                 for index in range(1, len(self.a_edges))]
        pairs.append((b.name, self.closing, clamp.name, self.clamp_rise))
        for first, first_time, second, second_time in pairs:
            if abs(first_time - second_time) > PAIRING * period:
                raise MeasureError(f"{first} switches at {ns(first_time)} and {second} at "
                                   f"{ns(second_time)}, but they must switch together")

        # phase edges and half-cycles
        self.phase_edges = [self.a_edges[0]] + [min(pair[1], pair[3]) for pair in pairs]
        if self.a_edges[0] <= self.clamp_fall:
            raise MeasureError(f"{a.name} rises at {ns(self.a_edges[0])}, before {clamp.name} "
                               f"falls at {ns(self.clamp_fall)}")
        for start, end in zip(self.phase_edges, self.phase_edges[1:]):
            if abs(end - start - period / 2) > HALF_CYCLE * period:
                raise MeasureError(f"the half-cycle from {ns(start)} to {ns(end)} is not half of "
                                   f"the {ns(period)} period")

    def half_cycles(self):
        """(start, end, sign) of every half-cycle, sign +1 while a is high."""
        edges = self.phase_edges
        return [(edges[index], edges[index + 1], 1 if index % 2 == 0 else -1)
                for index in range(len(edges) - 1)]


class Device:
    """A switch whose gate net is read from the table."""

    def __init__(self, title, wave, level, below):
        self.title = f"the {title} ({wave.name})"
        self.spans = wave.spans(level, below)

    def conducts(self, time):
        return any(start <= time < end for start, end in self.spans)

    def first_start(self, start, end):
        starts = [begin for begin, _ in self.spans if start <= begin < end]
        return starts[0] if starts else None

    def last_stop(self, start, end):
        stops = [stop for _, stop in self.spans if start <= stop < end]
        return stops[-1] if stops else None


def changeover(outgoing, incoming, edge, following, input_name):
    """Last stop of the outgoing device and first start of the incoming one before the next
    edge, so that a device glitching back on counts as overlap."""
    where = f"the {input_name} edge at {ns(edge)}"
    if not outgoing.conducts(edge):
        raise MeasureError(f"{outgoing.title} does not conduct at {where}")
    if outgoing.conducts(following):
        raise MeasureError(f"{outgoing.title} still conducts at the edge after {where}")
    if incoming.conducts(edge):
        raise MeasureError(f"{incoming.title} already conducts at {where}")
    start = incoming.first_start(edge, following)
    if start is None:
        raise MeasureError(f"{incoming.title} does not start to conduct between {where} "
                           f"and the next edge at {ns(following)}")
    return outgoing.last_stop(edge, following), start


def longest_gap(devices, start, end):
    """Longest time between start and end in which none of the devices conducts."""
    spans = sorted((max(begin, start), min(stop, end)) for device in devices
                   for begin, stop in device.spans if stop > start and begin < end)
    longest, reach = 0.0, start
    for begin, stop in spans:
        longest = max(longest, begin - reach)
        reach = max(reach, stop)
    return max(longest, end - reach)


def settled(wave, target, start, end):
    """Time from which the wave stays within the quiet band of target, or None."""
    points = wave.points(start, end)
    if abs(points[-1][1] - target) >= QUIET_BAND:
        return None
    outside = [index for index, (_, value) in enumerate(points)
               if abs(value - target) >= QUIET_BAND]
    if not outside:
        return start
    (t0, v0), (t1, v1) = points[outside[-1]], points[outside[-1] + 1]
    level = target + QUIET_BAND if v0 > target else target - QUIET_BAND
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


class Group:
    """One group's unit, outputs and shoot-through replicas, from its --group or --unselected
    field."""

    def __init__(self, text, option="--group"):
        fields = text.split(":")
        where = f"{option} {text}"
        if len(fields) != 7:
            raise MeasureError(f"{where}: give NAME:UNIT:OUTP:OUTN:SHOOT_P:SHOOT_N:SCALE")
        self.name, self.unit, self.outp, self.outn, self.shoot_p, self.shoot_n, scale = fields
        if not NAME.fullmatch(self.name):
            raise MeasureError(f"{where}: '{self.name}' is not a plain name")
        self.scale = number(scale, where)
        if self.scale <= 0:
            raise MeasureError(f"{where}: the scale must be positive")


def unit_devices(table, thresholds, unit):
    """Pull-ups, pull-downs and clamp of a unit, read from its gate nets."""
    vdd = thresholds["vdd"]
    pull_up = {leg: Device(f"pull-up of leg {leg}", table.node(f"{unit}.gpu_{leg}"),
                           vdd - thresholds["vt_pu"], below=True) for leg in "pn"}
    pull_down = {leg: Device(f"pull-down of leg {leg}", table.node(f"{unit}.gpd_{leg}"),
                             thresholds["vt_pd"], below=False) for leg in "pn"}
    clamp = Device("clamp", table.node(f"{unit}.gcl"), vdd - thresholds["vt_cl"], below=True)
    return pull_up, pull_down, clamp


def closing_figures(table, burst, thresholds, group, pull_up, pull_down, clamp):
    """Release of the bridge, clamp take-over, gap and quiet time at the closing edge."""
    vdd = thresholds["vdd"]
    unit = group.unit
    outp, outn = table.node(group.outp), table.node(group.outn)
    end = table.times[-1]

    # Take the release as the last bridge conduction after the closing edge, which also
    # catches a device that glitches on while b and clamp cross.
    bridge = [pull_up["p"], pull_down["p"], pull_up["n"], pull_down["n"]]
    if not any(device.conducts(burst.closing) for device in bridge):
        raise MeasureError(f"no bridge device of {unit} conducts at the closing edge "
                           f"at {ns(burst.closing)}")
    for device in bridge:
        if device.conducts(end):
            raise MeasureError(f"{device.title} still conducts at the end of the data")
    release = max(stop for device in bridge for _, stop in device.spans if stop > burst.closing)

    # clamp take-over, from its last start, which must hold to the end
    last_start, last_stop = clamp.spans[-1] if clamp.spans else (None, None)
    if last_stop != math.inf:
        raise MeasureError(f"{clamp.title} does not conduct at the end of the data")
    if last_start <= burst.clamp_rise:
        raise MeasureError(f"{clamp.title} conducts through the closing edge "
                           f"at {ns(burst.clamp_rise)}")
    # gap per output, as the longest stretch with no device holding it
    gap = max(longest_gap([pull_up[leg], pull_down[leg], clamp], burst.closing, end)
              for leg in "pn")

    # quiet outputs after the closing edge
    difference = Wave(f"v({group.outp}) - v({group.outn})", table.times,
                      [p - n for p, n in zip(outp.values, outn.values)])
    targets = [(difference, 0.0), (outp, vdd), (outn, vdd)]
    times = [settled(wave, target, burst.closing, end) for wave, target in targets]
    if None in times:
        quiet = end - burst.closing
    else:
        quiet = max(times) - burst.closing
        if quiet <= 0:
            raise MeasureError(f"the outputs are already quiet at the closing edge at "
                               f"{ns(burst.closing)}")

    return {
        "turnoff_b_ns": (release - burst.closing) / NS,
        "turnoff_clamp_ns": (last_start - burst.clamp_rise) / NS,
        "gap_ns": gap / NS,
        "quiet_ns": quiet / NS,
        "difference": difference,
    }


def group_figures(table, burst, thresholds, group):
    pull_up, pull_down, clamp = unit_devices(table, thresholds, group.unit)
    shoot = {"p": table.wave(group.shoot_p), "n": table.wave(group.shoot_n)}

    # mid-burst edges of each leg, each with the edge after it
    edges = {"p": burst.a_edges + [burst.clamp_rise], "n": burst.b_edges}
    inputs = {"p": "a", "n": "b"}
    dead, turnon, charge = [], [], []
    for leg in "pn":
        first = 1 if leg == "p" else 0
        for index in range(first, first + len(burst.a_edges) - 1):
            edge, following = edges[leg][index], edges[leg][index + 1]
            rising = index % 2 == 0
            outgoing, incoming = ((pull_down[leg], pull_up[leg]) if rising
                                  else (pull_up[leg], pull_down[leg]))
            stop, start = changeover(outgoing, incoming, edge, following, inputs[leg])
            dead.append(start - stop)
            if leg == "p" and rising:
                turnon.append(start - edge)
            window = shoot[leg].integral_abs(edge - SHOOT_BEFORE, edge + SHOOT_AFTER)
            charge.append(window * group.scale / PC)
    if not turnon:
        raise MeasureError("the burst has no rising edge of a after its first")

    closing = closing_figures(table, burst, thresholds, group, pull_up, pull_down, clamp)

    # plateau and ringback of each half-cycle
    difference = closing["difference"]
    plateaus, returns = [], []
    for index, (start, stop, sign) in enumerate(burst.half_cycles()):
        length = stop - start
        plateau = difference.integral_abs(start + length / 4, stop - length / 4) / (length / 2)
        if plateau <= 0:
            raise MeasureError(f"the half-cycle from {ns(start)} to {ns(stop)} has no plateau")
        plateaus.append(plateau)
        if index == 0:
            continue
        span = [(time, sign * value) for time, value in difference.points(start, stop)]
        reached = next((point for point, (_, value) in enumerate(span)
                        if value >= REACHED * plateau), None)
        if reached is None:
            raise MeasureError(f"{difference.name} never reaches 90 % of its {plateau:.3f} V "
                               f"plateau in the half-cycle from {ns(start)} to {ns(stop)}")
        lowest = min(value for _, value in span[reached:])
        if reached > 0:
            lowest = min(lowest, REACHED * plateau)
        returns.append(max(0.0, (plateau - lowest) / plateau))

    return {
        "turnoff_b_ns": closing["turnoff_b_ns"],
        "turnoff_clamp_ns": closing["turnoff_clamp_ns"],
        "gap_ns": closing["gap_ns"],
        "dead_min_ns": min(dead) / NS,
        "dead_max_ns": max(dead) / NS,
        "turnon_ns": max(turnon) / NS,
        "shoot_pc": max(charge),
        "ringback_ratio": max(returns),
        "plateau_v": min(plateaus),
        "quiet_ns": closing["quiet_ns"],
    }


def unselected_figures(table, burst, thresholds, group):
    """An unselected unit in a burst: both legs pull low from the start of the burst to the
    closing edge, no pull-up ever conducts, and the clamp takes over at the closing edge."""
    pull_up, pull_down, clamp = unit_devices(table, thresholds, group.unit)
    shoot = {"p": table.wave(group.shoot_p), "n": table.wave(group.shoot_n)}
    start, end = table.times[0], table.times[-1]

    # time in which either pull-up conducts, over the whole data
    spans = sorted((max(begin, start), min(stop, end)) for leg in "pn"
                   for begin, stop in pull_up[leg].spans)
    pullup_on, reach = 0.0, start
    for begin, stop in spans:
        pullup_on += max(0.0, stop - max(begin, reach))
        reach = max(reach, stop)

    # longest time a pull-down lets go between the first phase edge and the closing edge
    pulldown_off = max(longest_gap([pull_down[leg]], burst.a_edges[0], burst.closing)
                       for leg in "pn")

    # crowbar charge of each leg at every phase edge, as for a selected unit
    charge = [shoot[leg].integral_abs(edge - SHOOT_BEFORE, edge + SHOOT_AFTER)
              * group.scale / PC for leg in "pn" for edge in burst.phase_edges[:-1]]

    closing = closing_figures(table, burst, thresholds, group, pull_up, pull_down, clamp)
    return {
        "pullup_on_ns": pullup_on / NS,
        "pulldown_off_ns": pulldown_off / NS,
        "turnoff_b_ns": closing["turnoff_b_ns"],
        "turnoff_clamp_ns": closing["turnoff_clamp_ns"],
        "gap_ns": closing["gap_ns"],
        "shoot_pc": max(charge),
        "quiet_ns": closing["quiet_ns"],
    }


class Overlap:
    """Clamp-to-pull-down replica currents of one leg pair, from an --overlap field."""

    def __init__(self, text):
        fields = text.split(":")
        if len(fields) != 4:
            raise MeasureError(f"--overlap {text}: give NAME:COLUMN_P:COLUMN_N:SCALE")
        self.name, self.column_p, self.column_n, scale = fields
        if not NAME.fullmatch(self.name):
            raise MeasureError(f"--overlap {text}: '{self.name}' is not a plain name")
        self.scale = number(scale, f"--overlap {text}")
        if self.scale <= 0:
            raise MeasureError(f"--overlap {text}: the scale must be positive")


def overlap_figures(table, burst, overlap):
    """Charge that flows from the clamp into the pull-downs of both legs of a unit, at the
    start of the burst (up to the first phase edge) and at its close (to the end of data)."""
    waves = [table.wave(overlap.column_p), table.wave(overlap.column_n)]
    end = table.times[-1]
    start = sum(wave.integral_abs(burst.clamp_fall - SHOOT_BEFORE, burst.a_edges[0])
                for wave in waves)
    close = sum(wave.integral_abs(burst.closing - SHOOT_BEFORE, end) for wave in waves)
    return {"start_overlap_pc": start * overlap.scale / PC,
            "close_overlap_pc": close * overlap.scale / PC}


def figures(arguments):
    thresholds = read_thresholds(arguments.thresholds)
    table = Table(arguments.data)
    period = number(arguments.period, "--period")
    if period <= 0:
        raise MeasureError("--period must be positive")
    inputs = arguments.inputs.split(",")
    if len(inputs) != 3 or not all(inputs):
        raise MeasureError(f"--inputs {arguments.inputs}: give A,B,CLAMP")
    groups = [Group(text) for text in arguments.group]
    unselected = [Group(text, "--unselected") for text in arguments.unselected]
    overlaps = [Overlap(text) for text in arguments.overlap]
    names = [group.name for group in groups + unselected]
    if len(set(names)) != len(names):
        raise MeasureError("two groups share a name")
    for overlap in overlaps:
        if overlap.name not in names:
            raise MeasureError(f"--overlap names {overlap.name}, which is no --group or "
                               f"--unselected")
    if len({overlap.name for overlap in overlaps}) != len(overlaps):
        raise MeasureError("two --overlap fields name the same group")

    burst = Burst(*(table.node(name) for name in inputs), thresholds["vdd"], period)
    if table.times[-1] - burst.closing < AFTER_CLOSING:
        raise MeasureError(f"the data ends {ns(table.times[-1] - burst.closing)} after the "
                           f"closing edge, and {ns(AFTER_CLOSING)} are needed")

    found = {}
    for group in groups:
        for name, value in group_figures(table, burst, thresholds, group).items():
            found[f"{group.name}_{name}"] = value
    for group in unselected:
        for name, value in unselected_figures(table, burst, thresholds, group).items():
            found[f"{group.name}_{name}"] = value
    for overlap in overlaps:
        for name, value in overlap_figures(table, burst, overlap).items():
            found[f"{overlap.name}_{name}"] = value
    if len(groups) > 1:
        found["skew_ns"] = max(
            max(found[f"{group.name}_{name}"] for group in groups)
            - min(found[f"{group.name}_{name}"] for group in groups)
            for name in ("turnoff_b_ns", "turnoff_clamp_ns", "turnon_ns"))
    return found


def text(value):
    """Fixed point to 0.1 ps or 0.1 fC, with four significant digits below that."""
    if value == 0 or abs(value) >= 1e-3:
        return f"{value:.4f}"
    return f"{value:.{3 - math.floor(math.log10(abs(value)))}f}"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def main(argv=None):
    parser = Parser(prog="python3 -m lattx.measure.switching",
                    description="Print the switching figures of a segment-unit burst as "
                                "'name = number' lines.")
    parser.add_argument("--data", required=True, metavar="FILE",
                        help="waveform table written by ngspice wrdata with wr_vecnames and "
                             "wr_singlescale, times in seconds")
    parser.add_argument("--thresholds", required=True, metavar="FILE",
                        help="'name = value' lines, as ngspice print writes them, giving vdd, "
                             "vt_pu, vt_pd and vt_cl in volts (threshold magnitudes of the "
                             "pull-up, the pull-down and the clamp at the simulated corner)")
    parser.add_argument("--period", required=True, metavar="SECONDS",
                        help="carrier period in seconds")
    parser.add_argument("--group", action="append", default=[],
                        metavar="NAME:UNIT:OUTP:OUTN:SHOOT_P:SHOOT_N:SCALE",
                        help="UNIT is the "
                             "instance path of the unit whose gate nets are read, OUTP and OUTN "
                             "the output nodes, SHOOT_P and SHOOT_N the replica current columns "
                             "and SCALE the replica-to-leg factor; repeat for a second group")
    parser.add_argument("--unselected", action="append", default=[],
                        metavar="NAME:UNIT:OUTP:OUTN:SHOOT_P:SHOOT_N:SCALE",
                        help="a unit whose group is not selected, with the fields of --group; "
                             "repeat for another")
    parser.add_argument("--overlap", action="append", default=[],
                        metavar="NAME:COLUMN_P:COLUMN_N:SCALE",
                        help="NAME is a --group or --unselected name, COLUMN_P and COLUMN_N the "
                             "clamp-to-pull-down replica current columns of its two legs and "
                             "SCALE the replica-to-leg factor")
    parser.add_argument("--inputs", default="a,b,clamp", metavar="A,B,CLAMP",
                        help="input nodes (default a,b,clamp)")
    try:
        arguments = parser.parse_args(argv)
        if not arguments.group and not arguments.unselected:
            raise MeasureError("give at least one --group or --unselected")
        found = figures(arguments)
    except MeasureError as error:
        print(f"switching: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
