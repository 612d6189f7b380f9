"""Figures of the amplitude-code sweep."""

import sys

from lattx.measure.pulses import column_list, show
from lattx.measure.switching import MeasureError, Parser, read_columns

CODES = 16
SWEEP_TOLERANCE = 1e-6
HIGH = 0.9
LOW = 0.1


class Sweep:
    """A .dc sweep of the code written by wrdata with wr_vecnames and wr_singlescale: the sweep
    in the first column, whatever its name, then named columns."""

    def __init__(self, path, side):
        self.path = path
        self.side = side
        line_numbers, names, columns = read_columns(path, f"the {side} sweep")

        # check for one row per code, in order
        sweep = columns[0]
        if len(sweep) != CODES:
            raise MeasureError(f"{path} holds {len(sweep)} rows, and the sweep needs {CODES}, "
                               f"one for each code from 0 to {CODES - 1}")
        for code, (line_number, value) in enumerate(zip(line_numbers[1:], sweep)):
            if abs(value - code) > SWEEP_TOLERANCE:
                raise MeasureError(f"{path}:{line_number}: the sweep is at {value:g} where "
                                   f"code {code} belongs")
        self.columns = {}
        for name, column in zip(names[1:], columns[1:]):
            if self.columns.setdefault(name, column) != column:
                raise MeasureError(f"{path}: two columns named {name} hold different data")

    def column(self, name):
        values = self.columns.get(name.lower())
        if values is None:
            raise MeasureError(f"{self.path} has no column {name}")
        return values


def wrong_states(sweep, supply, phases, high):
    """A line for every point at which a phase net is not where the carrier puts it; high is
    the index of the phase that must be high."""
    found = []
    for code in range(CODES):
        level = sweep.column(supply)[code]
        for index, name in enumerate(phases):
            value = sweep.column(name)[code]
            if index == high:
                if value <= HIGH * level:
                    found.append(f"code {code}, carrier {sweep.side} ({sweep.path}): {name} is "
                                 f"{value:.4f} V, not above {HIGH:g} times {supply} "
                                 f"({HIGH * level:.4f} V)")
            elif value >= LOW * level:
                found.append(f"code {code}, carrier {sweep.side} ({sweep.path}): {name} is "
                             f"{value:.4f} V, not below {LOW:g} times {supply} "
                             f"({LOW * level:.4f} V)")
    return found


def setup(arguments):
    outputs = column_list(arguments.outputs, f"--outputs {arguments.outputs}")
    if len(outputs) != 2:
        raise MeasureError(f"--outputs {arguments.outputs}: give OUTP,OUTN")
    phases = column_list(arguments.phases, f"--phases {arguments.phases}")
    if len(phases) != 3:
        raise MeasureError(f"--phases {arguments.phases}: give A,B,CLAMP")

    # read both sweeps and every column before any check
    sweeps = [Sweep(arguments.high, "high"), Sweep(arguments.low, "low")]
    for sweep in sweeps:
        for name in [arguments.supply, *outputs, *phases, arguments.current]:
            sweep.column(name)
        for code, value in enumerate(sweep.column(arguments.supply)):
            if value <= 0:
                raise MeasureError(f"{sweep.path}: {arguments.supply} is {value:g} V at code "
                                   f"{code}, and the state check needs a positive supply")
    return sweeps, outputs, phases


def figures(sweeps, outputs, current):
    high, low = sweeps
    outp, outn = outputs

    # form the amplitude of each code
    def drive(sweep):
        return [p - n for p, n in zip(sweep.column(outp), sweep.column(outn))]

    amplitudes = [(a - b) / 2 for a, b in zip(drive(high), drive(low))]
    found = {f"amplitude{code}_v": value for code, value in enumerate(amplitudes)}

    # compare the smallest step with the mean
    mean_step = (amplitudes[-1] - amplitudes[0]) / (CODES - 1)
    if mean_step <= 0:
        raise MeasureError(f"the amplitude goes from {amplitudes[0]:.4f} V at code 0 to "
                           f"{amplitudes[-1]:.4f} V at code {CODES - 1}, so the mean step is "
                           f"not positive and no step ratio can be formed")
    steps = [later - earlier for earlier, later in zip(amplitudes, amplitudes[1:])]
    found["min_step_ratio"] = min(steps) / mean_step

    found["idd_max_ma"] = 1000 * max(value for sweep in sweeps for value in sweep.column(current))
    found["states_checked"] = 2 * CODES
    return found


def main(argv=None):
    parser = Parser(prog="python3 -m lattx.measure.codes",
                    description="Check the phase states of the two code sweeps and print the "
                                "amplitude figures as 'name = number' lines.")
    parser.add_argument("--high", required=True, metavar="FILE",
                        help="sweep of codes 0 to 15 with the carrier held high, written by "
                             "ngspice wrdata with wr_vecnames and wr_singlescale")
    parser.add_argument("--low", required=True, metavar="FILE",
                        help="the same sweep with the carrier held low")
    parser.add_argument("--supply", default="v(vdd)", metavar="COLUMN",
                        help="bridge supply column (default v(vdd))")
    parser.add_argument("--outputs", default="v(outp),v(outn)", metavar="OUTP,OUTN",
                        help="output columns (default v(outp),v(outn))")
    parser.add_argument("--phases", default="v(a),v(b),v(clamp)", metavar="A,B,CLAMP",
                        help="level-shifted phase and clamp columns at vdd level "
                             "(default v(a),v(b),v(clamp))")
    parser.add_argument("--current", default="idd", metavar="COLUMN",
                        help="supply current column in amps, positive when drawn "
                             "(default idd)")
    try:
        arguments = parser.parse_args(argv)
        sweeps, outputs, phases = setup(arguments)

        # Check every point of both sweeps and print no figure if any is wrong, so that a
        # sweep in the wrong state is never read as an amplitude.
        wrong = (wrong_states(sweeps[0], arguments.supply, phases, 0)
                 + wrong_states(sweeps[1], arguments.supply, phases, 1))
        if wrong:
            for line in wrong:
                print(f"codes: {line}", file=sys.stderr)
            return 1
        found = figures(sweeps, outputs, arguments.current)
    except MeasureError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
