"""Hand calculations and second simulations of the driver's figures."""

import math
import os
import re
import sys

from lattx.measure.switching import NUMBER, MeasureError, Parser, text

# Coil model and burst timing of the driver's benches
COIL_OHM = 28.0
COIL_HENRY = 17e-9
PERIOD = 62.5e-9
UNITS = 16
QUIET_BAND = 0.05

# The enable rises 0.15 periods after a rising carrier edge, and the window lasts 3 us
ENABLE_PHASE = 0.15
WINDOW = 3e-6

# The short burst's enable falls 0.6 periods after a rising carrier edge
BURST_FALL_PHASE = 0.6
LATENCY_ALLOWED = 0.5

# The plan allows about 8 ns for the path from a carrier edge to the bridge
TURNON_PATH = 8e-9

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, required=True, strict=False):
    """'name = number' lines of a log; other lines are passed over, or refused when strict.

    A name printed twice must carry the same number both times.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        if required:
            raise MeasureError(f"cannot read {path}: no such file")
        return {}
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    found = {}
    for line_number, line in enumerate(lines, 1):
        match = FIGURE.fullmatch(line)
        if not match or not NUMBER.fullmatch(match.group(2)):
            if strict and line.strip():
                raise MeasureError(f"{path}:{line_number}: '{line.strip()}' is not a "
                                   f"'name = number' line")
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if found.get(name, value) != value:
            raise MeasureError(f"{path}:{line_number}: {name} is printed twice with different "
                               f"numbers")
        found[name] = value
    return found


class Runs:
    """Figures of a sign-off run's benches, read from the deck's and the post-processor's
    logs of each run folder (spec/BENCH/CORNER)."""

    def __init__(self, folder, title):
        self.folder, self.title = folder, title
        self.cache = {}

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.cache:
            run = os.path.join(self.folder, bench, corner)
            if not os.path.isdir(run):
                raise MeasureError(f"{self.title}: no run of {bench} at {corner} in {self.folder}")
            found = read_figures(os.path.join(run, "run.log"))
            for name, value in read_figures(os.path.join(run, "post.log"), False).items():
                if found.get(name, value) != value:
                    raise MeasureError(f"{run}: {name} differs between the deck and its "
                                       f"post-processor")
                found[name] = value
            self.cache[key] = found
        return self.cache[key]

    def at(self, figure, corner):
        bench, _, name = figure.partition(".")
        found = self.figures(bench, corner)
        if name not in found:
            raise MeasureError(f"{self.title}: the run of {bench} at {corner} printed no {name}")
        return found[name]

    def corners(self, bench):
        path = os.path.join(self.folder, bench)
        if not os.path.isdir(path):
            raise MeasureError(f"{self.title}: no runs of {bench} in {self.folder}")
        found = sorted(name for name in os.listdir(path) if "sample" not in name)
        if not found:
            raise MeasureError(f"{self.title}: no runs of {bench} in {self.folder}")
        return found


class Figures:
    """The driver's and the parts' sign-off runs and the own runs at one corner."""

    def __init__(self, driver, parts, legs, steps):
        self.driver, self.parts, self.legs, self.steps = driver, parts, legs, steps

    def driver_at(self, figure, corner):
        return self.driver.at(figure, corner)

    def part_at(self, figure, corner):
        return self.parts.at(figure, corner)

    def leg(self, name):
        if name not in self.legs:
            raise MeasureError(f"the leg run printed no {name}")
        return self.legs[name]

    def step(self, name):
        if name not in self.steps:
            raise MeasureError(f"the code-step run printed no {name}")
        return self.steps[name]

    def corners(self, bench):
        return self.driver.corners(bench)


class Check:
    def __init__(self, name, figure, reference, tolerance, relative):
        self.name, self.figure, self.reference = name, figure, reference
        self.tolerance, self.relative = tolerance, relative

    @property
    def difference(self):
        return self.figure - self.reference

    @property
    def holds(self):
        allowed = self.tolerance * abs(self.reference) if self.relative else self.tolerance
        return abs(self.difference) <= allowed

    def line(self):
        allowed = (f"{100 * self.tolerance:g} %" if self.relative else text(self.tolerance))
        return (f"{self.name}: figure {text(self.figure)}, reference {text(self.reference)}, "
                f"difference {text(self.difference)}, allowed {allowed}: "
                f"{'agrees' if self.holds else 'DIFFERS'}")


def divider(code, vdd, pullup, pulldown):
    """Plateau of a code across the coil, from the legs' resistances.

    Code k selects k + 1 units, whose pull-ups drive outp while the other units pull it
    down; every unit pulls outn down. Each output is taken as its Thevenin source.
    """
    high = (code + 1) / pullup
    low = (UNITS - 1 - code) / pulldown
    source = vdd * high / (high + low)
    series = 1 / (high + low) + pulldown / UNITS
    return source * COIL_OHM / (COIL_OHM + series)


def divider_current(code, vdd, pullup, pulldown):
    """Current drawn from vdd by the selected pull-ups of a code, in the same divider."""
    high = (code + 1) / pullup
    low = (UNITS - 1 - code) / pulldown
    source = vdd * high / (high + low)
    inner = 1 / (high + low)
    coil = source / (inner + pulldown / UNITS + COIL_OHM)
    outp = source - coil * inner
    return (vdd - outp) * high


def clamp_decay(current, clamp_ohm):
    """Time for the clamp's bump across the coil to fall into the quiet band, and the time
    constant it falls with; clamp_ohm is one side of the clamp."""
    bump = current * 2 * clamp_ohm
    constant = COIL_HENRY / (COIL_OHM + 2 * clamp_ohm)
    if bump <= QUIET_BAND:
        return 0.0, constant
    return constant * math.log(bump / QUIET_BAND), constant


def checks(figures, corner="tt", powerdown_corner="ff_hot"):
    found = []
    vdd = figures.leg("vdd")
    pullup, pulldown = figures.leg("full_rup_ohm"), figures.leg("full_rdn_ohm")

    # plateaus against the divider of the legs' resistances
    for code in (15, 7):
        found.append(Check(f"plateau of code {code} against the divider (V)",
                           figures.driver_at(f"codes.amplitude{code}_v", corner),
                           divider(code, vdd, pullup, pulldown), 0.02, True))

    # the .dc sweep against the transient that steps the code
    for code in range(UNITS):
        found.append(Check(f"code {code}, .dc sweep against the stepped transient (V)",
                           figures.driver_at(f"codes.amplitude{code}_v", corner),
                           figures.step(f"steps_amplitude_{code}"), 0.002, False))

    # burst plateau and current against the code sweep and the coil's resistance
    peak = figures.driver_at("burst.peak_v", corner)
    found.append(Check("burst peak against the .dc plateau of code 15 (V)", peak,
                       figures.driver_at("codes.amplitude15_v", corner), 0.01, True))
    found.append(Check("burst supply current against the plateau over the coil (mA)",
                       figures.driver_at("burst.idd_on_ma", corner),
                       1e3 * peak / COIL_OHM, 0.05, True))

    # turn-off: the parts' clamp path, then the clamp bump decaying with L / (R + 2 Rc)
    path = sum(figures.part_at(name, corner) for name in (
        "retimer_burst.close_clamp_ns", "level_shifter.x4_high_rise_ns",
        "tree.tree_turnoff_ns", "group.g8_turnoff_clamp_ns"))
    decay, _ = clamp_decay(peak / COIL_OHM, figures.leg("full_rclamp_ohm") / UNITS)
    found.append(Check("turn-off against the clamp path and time constant (ns)",
                       figures.driver_at("burst.turnoff_ns", corner),
                       path + decay / 1e-9, 0.35, True))

    # turn-on: the first rising edge after the sampling edge, plus the path allowed
    earliest = 1 - ENABLE_PHASE
    middle = earliest + TURNON_PATH / 2 / PERIOD
    found.append(Check("turn-on against the sampling edges (periods)",
                       figures.driver_at("burst.turnon_periods", corner), middle,
                       TURNON_PATH / 2 / PERIOD, False))

    # narrowest half-cycle: half a period less one dead time of the leg
    dead = figures.driver_at("burst.unit_dead_max_ns", corner) * 1e-9
    found.append(Check("narrowest half-cycle against half a period less the dead time (%)",
                       figures.driver_at("burst.min_pulse_pct", corner),
                       100 * (PERIOD / 2 - dead) / PERIOD, 4.0, False))

    # window: the output count against the phase count and the periods of the window
    for where in figures.corners("window"):
        cycles = figures.driver_at("window.cycles", where)
        found.append(Check(f"window cycles at {where} against the periods in 3 us",
                           cycles, round(WINDOW / PERIOD), 0, False))
        for phase in "ab":
            found.append(Check(f"window cycles at {where} against the {phase} pulses",
                               cycles, figures.driver_at(f"window.phase_{phase}_pulses", where),
                               0, False))

    # largest supply current of the sweep against the divider's largest
    found.append(Check("largest supply current of the code sweep against the divider (mA)",
                       figures.driver_at("codes.idd_max_ma", corner),
                       1e3 * max(divider_current(code, vdd, pullup, pulldown)
                                 for code in range(UNITS)), 0.05, True))

    # latency: en falls 0.15 periods after a rising edge in the window and 0.6 in the burst,
    # so the closing edge follows it by 0.85 and 1.4 periods
    for bench, lead in (("window", 1 - ENABLE_PHASE), ("burst", 2 - BURST_FALL_PHASE)):
        found.append(Check(f"{bench} latency against the closing edge and the turn-off (ns)",
                           figures.driver_at(f"{bench}.latency_ns", corner),
                           lead * PERIOD / 1e-9 + figures.driver_at(f"{bench}.turnoff_ns", corner),
                           LATENCY_ALLOWED, False))

    # power-down against the sum of the parts' rows
    found.append(Check(f"power-down at {powerdown_corner} against the parts' rows (uA)",
                       figures.driver_at("powerdown.idd_ua", powerdown_corner),
                       powerdown_sum(figures, powerdown_corner), 0.35, True))
    return found


# Parts of the powered-down driver: (figure, count), currents in nA
POWERDOWN_PARTS = [("powerdown.g1_leak_na", 2), ("powerdown.g2_leak_na", 1),
                   ("powerdown.g4_leak_na", 1), ("powerdown.g8_leak_na", 1),
                   ("tree.tree_leak_na", 1), ("level_shifter.unit_leak_na", 4),
                   ("retimer_powerdown.vddl_static_na", 1),
                   ("retimer_powerdown.vddl_switching_na", 1),
                   ("retimer_powerdown.vdd_shifters_na", 1)]


def powerdown_sum(figures, corner):
    return sum(count * figures.part_at(name, corner) for name, count in POWERDOWN_PARTS) / 1e3


def main(argv=None):
    parser = Parser(prog="python3 -m lattx.measure.crosscheck",
                    description="Compare the driver's figures with hand calculations and "
                                "second simulations; exit 1 if any differs.")
    parser.add_argument("--driver", required=True, metavar="FOLDER",
                        help="spec folder of the driver's sign-off run")
    parser.add_argument("--parts", required=True, metavar="FOLDER",
                        help="spec folder of the primitives' sign-off run")
    parser.add_argument("--legs", required=True, metavar="FILE",
                        help="'name = number' lines of the output-leg bench at the corner, "
                             "with vdd")
    parser.add_argument("--steps", required=True, metavar="FILE",
                        help="'name = number' lines of the code-step transient at the corner")
    try:
        arguments = parser.parse_args(argv)
        figures = Figures(Runs(arguments.driver, "the driver's run"),
                          Runs(arguments.parts, "the parts' run"),
                          read_figures(arguments.legs, strict=True),
                          read_figures(arguments.steps, strict=True))
        found = checks(figures)
    except MeasureError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for check in found:
        print(check.line())
    failed = [check for check in found if not check.holds]
    print(f"crosscheck: {len(found) - len(failed)} of {len(found)} agree")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
