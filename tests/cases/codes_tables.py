#!/usr/bin/env python3
"""Generator of the code-sweep test tables."""

import os
import sys

# voltages in V, currents in A
CODES = 16
VDD = 3.3
MIDDLE = VDD / 2
STEP = 0.2
PHASE_HIGH = 3.28
PHASE_LOW = 0.02
SIDES = ("high", "low")
COLUMNS = ("v(vdd)", "v(outp)", "v(outn)", "v(a)", "v(b)", "v(clamp)", "idd")


def bump(code):
    """Nominal supply current, largest at codes 7 and 8 (140 mA)."""
    return 0.0025 * code * (15 - code)


def amplitudes(steps=None):
    """Amplitude of each code from 0 V at code 0, STEP per code on average; steps maps a step
    (from its lower code) to its share of STEP, and the others share what is left."""
    steps = steps or {}
    rest = (CODES - 1 - sum(steps.values())) / (CODES - 1 - len(steps))
    found = [0.0]
    for index in range(CODES - 1):
        found.append(found[-1] + STEP * steps.get(index, rest))
    return found


def sweep(side, amplitude=None, current=bump, supply=None, name="v-sweep", changes=None):
    """Columns of one side: outp and outn sit either side of mid-rail, apart by the amplitude
    and in the order the carrier sets; changes maps (column, code) to a value."""
    amplitude = amplitude or amplitudes()
    sign = 1 if side == "high" else -1
    phase = {"v(a)": PHASE_HIGH if side == "high" else PHASE_LOW,
             "v(b)": PHASE_LOW if side == "high" else PHASE_HIGH,
             "v(clamp)": PHASE_LOW}
    columns = {name: [float(code) for code in range(CODES)]}
    columns["v(vdd)"] = [supply(code) if supply else VDD for code in range(CODES)]
    columns["v(outp)"] = [MIDDLE + sign * value / 2 for value in amplitude]
    columns["v(outn)"] = [MIDDLE - sign * value / 2 for value in amplitude]
    for column, value in phase.items():
        columns[column] = [value] * CODES
    columns["idd"] = [current(code) for code in range(CODES)]
    for (column, code), value in (changes or {}).items():
        columns[column][code] = value
    return columns


def text(columns, garble=None, drop_row=None, swap=None, short_row=None):
    """A wrdata table; garble puts a word in place of one field as (row, column, word)."""
    rows = list(zip(*columns.values()))
    if swap:
        first, second = swap
        rows[first], rows[second] = rows[second], rows[first]
    if drop_row is not None:
        del rows[drop_row]
    lines = [" " + "".join(f"{name:<15} " for name in columns)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    if garble:
        row, column, word = garble
        fields = lines[row].split()
        fields[column] = word
        lines[row] = " " + "  ".join(fields) + " "
    if short_row:
        lines[short_row] = " ".join(lines[short_row].split()[:-1]) + " "
    return "\n".join(lines) + "\n"


def hand():
    """Both sides of the hand case.

    Carrier high: outp = 1.70 + 0.1 k, less 0.06 from code 8, outn = 1.60 - 0.1 k, and idd =
    2 mA + 9 mA k. Carrier low: outp = 1.62 - 0.095 k, outn = 1.68 + 0.095 k, more 0.04 at
    code 3, and idd = 20 mA + 20 mA k - 1 mA k^2."""
    codes = range(CODES)
    high = sweep("high", changes={
        **{("v(outp)", k): 1.70 + 0.1 * k - (0.06 if k >= 8 else 0.0) for k in codes},
        **{("v(outn)", k): 1.60 - 0.1 * k for k in codes},
        **{("v(a)", k): 3.25 for k in codes},
        **{("v(b)", k): 0.03 for k in codes},
        **{("v(clamp)", k): 0.01 for k in codes},
    }, current=lambda k: 0.002 + 0.009 * k)
    low = sweep("low", changes={
        **{("v(outp)", k): 1.62 - 0.095 * k for k in codes},
        **{("v(outn)", k): 1.68 + 0.095 * k + (0.04 if k == 3 else 0.0) for k in codes},
        **{("v(b)", k): 3.26 for k in codes},
        **{("v(clamp)", k): 0.015 for k in codes},
    }, current=lambda k: 0.02 + 0.02 * k - 0.001 * k * k)
    return {"high": high, "low": low}


def steps(share, early):
    """The smallest step at share of the mean, from code 1 or from code 12, and 0.7 of the mean
    at the other."""
    return amplitudes({1: share, 12: 0.7} if early else {1: 0.7, 12: share})


def peak_current(value, code):
    return lambda k: value if k == code else bump(k)


def replay_deck():
    """An ngspice deck that sweeps the code through behavioural sources giving the hand case
    and writes high.txt and low.txt with wrdata."""
    sides = hand()

    def source(node, column):
        high, low = (", ".join(f"{code}, {sides[side][column][code]:.10g}"
                               for code in range(CODES)) for side in SIDES)
        return (f"b{node} {node} 0 v = v(carrier) > 0.5 ? pwl(v(code), {high}) : "
                f"pwl(v(code), {low})")

    lines = ["* code sweep of the hand case in both carrier states",
             "vcode code 0 0",
             "vcarrier carrier 0 1",
             "vvdd vdd 0 3.3"]
    lines += [source(column[2:-1] if column.startswith("v(") else column, column)
              for column in COLUMNS[1:]]
    names = " ".join(COLUMNS[:-1]) + " idd"
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "dc vcode 0 15 1",
        "let idd = v(idd)",
        f"wrdata high.txt {names}",
        "alter vcarrier dc=0",
        "dc vcode 0 15 1",
        "let idd = v(idd)",
        f"wrdata low.txt {names}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cases():
    """File name and text of every table."""
    found = {f"nominal_{side}": text(sweep(side)) for side in SIDES}
    found.update({f"hand_{side}": text(columns) for side, columns in hand().items()})

    # write the amplitude cases on both sides
    amplitude_cases = {
        "step_past_early": steps(0.49, True),
        "step_past_late": steps(0.49, False),
        "step_inside_early": steps(0.51, True),
        "step_inside_late": steps(0.51, False),
        "step_falling": amplitudes({7: -0.1}),
        "flat": [1.5] * CODES,
    }
    for case, amplitude in amplitude_cases.items():
        for side in SIDES:
            found[f"{case}_{side}"] = text(sweep(side, amplitude))

    # Write only the side that a current or state case changes; the tests read it with the
    # nominal table of the other side.
    for case, value in (("idd_past", 0.1501), ("idd_inside", 0.1499)):
        found[f"{case}_high"] = text(sweep("high", current=peak_current(value, 9)))
        found[f"{case}_low"] = text(sweep("low", current=peak_current(value, 4)))

    # put one point in the wrong state for each check
    wrong = {
        "state_high_a": ("high", "v(a)", 4, 2.9),
        "state_high_b": ("high", "v(b)", 9, 0.4),
        "state_high_clamp": ("high", "v(clamp)", 15, 0.35),
        "state_low_b": ("low", "v(b)", 0, 2.5),
        "state_low_a": ("low", "v(a)", 11, 0.5),
        "state_low_clamp": ("low", "v(clamp)", 6, 1.0),
    }
    for case, (side, column, code, value) in wrong.items():
        found[case] = text(sweep(side, changes={(column, code): value}))

    # droop the supply to 3.0 V at code 15 and hold a 0.25 V below it
    droop = sweep("high", supply=lambda k: VDD - 0.02 * k)
    droop["v(a)"] = [supply - 0.25 for supply in droop["v(vdd)"]]
    found["droop_high"] = text(droop)

    # write another sweep name and the faults
    found["isweep_high"] = text(sweep("high", name="i-sweep"))
    found["rows_15_high"] = text(sweep("high"), drop_row=15)
    found["out_of_order_high"] = text(sweep("high"), swap=(5, 6))
    found["garbled_low"] = text(sweep("low"), garble=(7, 2, "1.6O000000e+00"))
    found["short_row_low"] = text(sweep("low"), short_row=9)
    return {f"codes_{name}.txt": table for name, table in found.items()}


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from switching_tables import write_cases
    write_cases(cases())
