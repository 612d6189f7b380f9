#!/usr/bin/env python3
"""Generator of the burst test tables."""

import math
import os
import sys

# times in ns, voltages in V, currents in A
PERIOD = 62.5
VDD = 3.3
VDDL = 1.2
INPUT_RAMP = 0.2

# output levels and ramps
LOW = 0.2
PLATEAU = 3.0
FIRST_EDGE = 155.0
DELAY = 1.5
SWING = 1.0
SETTLE = 2.5
RESIDUE = 0.1
TAIL = 2.0
AFTER = 25.0

# enable timing, bench current
TURNON = 1.5
REACHED = 0.95
ENABLE_FALL = 10.0
PULL_DOWN = FIRST_EDGE - 10.0
CURRENT = 0.08

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from switching_tables import Pwl, wrdata_lines, write_cases  # noqa: E402


def level(value):
    return Pwl([(0.0, value)])


def logic_wave(rises, falls, start_high=False):
    """A 0 V to vddl signal whose ramps are centred on its edges."""
    points = [(0.0, VDDL if start_high else 0.0)]
    for time, high in sorted([(time, True) for time in rises] + [(time, False) for time in falls]):
        points += [(time - INPUT_RAMP / 2, 0.0 if high else VDDL),
                   (time + INPUT_RAMP / 2, VDDL if high else 0.0)]
    return Pwl(points)


def carrier_wave(closing, end):
    """The carrier at 16 MHz through the whole table, rising at the closing edge."""
    edges = [closing + index * PERIOD
             for index in range(-math.ceil(closing / PERIOD), math.ceil(end / PERIOD) + 1)]
    rises = [time for time in edges if INPUT_RAMP < time < end - INPUT_RAMP]
    falls = [time + PERIOD / 2 for time in edges
             if INPUT_RAMP < time + PERIOD / 2 < end - INPUT_RAMP]
    return logic_wave(rises, falls, start_high=falls[0] < rises[0])


def last_end(close_ramp):
    """Where the last half-cycle ends: the clamp ramp takes the difference from the plateau to
    the residue in SETTLE, and it crosses half of the plateau on the way."""
    return close_ramp + SETTLE * (PLATEAU / 2) / (PLATEAU - RESIDUE)


def burst(half_cycles=8, first_sign=1, plateaus=None, widths=None, turnon=TURNON, tail=TAIL,
          miss=0.0, flyback=False, current=CURRENT, enable_rise=None, enable_fall=None,
          start=0.0, end=None, garble=None, repeat=None):
    """A table of one burst that starts FIRST_EDGE + DELAY into the table.

    plateaus maps a half-cycle to its plateau and widths to its width (with every plateau
    at PLATEAU); turnon sets the enable rise, tail the time the low output takes from the
    residue to the rail, miss how far both outputs stay below the rail, and flyback dips the
    high output at the closing edge into a spike of the other polarity. The rows before start
    are left out."""
    plateaus, widths = plateaus or {}, widths or {}
    closing = FIRST_EDGE + half_cycles * PERIOD / 2
    close_ramp = closing + DELAY
    end = closing + AFTER if end is None else end
    ramps = [FIRST_EDGE + index * PERIOD / 2 + DELAY for index in range(half_cycles)]
    signs = [first_sign * (-1) ** index for index in range(half_cycles)]

    # move the ramps around narrowed half-cycles
    for index, width in sorted(widths.items()):
        if index < half_cycles - 1:
            begin = ramps[index] + (SWING / 2 if index == 0 else 3 * SWING / 4)
            ramps[index + 1] = begin + width - SWING / 4
        else:
            ramps[index] = last_end(close_ramp) - width - 3 * SWING / 4

    # place the enable edges
    if enable_rise is None:
        enable_rise = FIRST_EDGE + DELAY + REACHED * SWING - turnon * PERIOD
    if enable_fall is None:
        enable_fall = closing - PERIOD + ENABLE_FALL

    # pull the outputs low, then swing one plateau per half-cycle
    outputs = {1: [(0.0, VDD)], -1: [(0.0, VDD)]}
    if half_cycles:
        for wave in outputs.values():
            wave += [(PULL_DOWN, VDD), (PULL_DOWN + 1.0, LOW)]
    for index, (ramp, sign) in enumerate(zip(ramps, signs)):
        rising, falling = outputs[sign], outputs[-sign]
        rising += [(ramp, LOW), (ramp + SWING, LOW + plateaus.get(index, PLATEAU))]
        if index > 0:
            falling += [(ramp, falling[-1][1]), (ramp + SWING, LOW)]

    # clamp both outputs at the closing edge
    if half_cycles:
        high, low = outputs[signs[-1]], outputs[-signs[-1]]
        high.append((close_ramp, high[-1][1]))
        if flyback:
            high += [(close_ramp + 2.0, 0.5), (close_ramp + 3.5, VDD - miss)]
        else:
            high.append((close_ramp + SETTLE, VDD - miss))
        low += [(close_ramp, LOW), (close_ramp + SETTLE, VDD - RESIDUE),
                (close_ramp + SETTLE + tail, VDD - miss)]

    columns = {
        "v(vdd)": level(VDD),
        "v(vddl)": level(VDDL),
        "v(carrier)": carrier_wave(closing, end),
        "v(en)": logic_wave([enable_rise] if enable_rise < end else [],
                            [enable_fall] if enable_fall < end else []),
        "v(outp)": Pwl(outputs[1]),
        "v(outn)": Pwl(outputs[-1]),
    }
    if current is not None:
        stop = close_ramp + SETTLE + tail
        columns["idd"] = Pwl([(0.0, 0.0), (PULL_DOWN, 0.0), (PULL_DOWN + 1.0, current),
                              (stop, current), (stop + 1.0, 0.0)])
    lines = wrdata_lines(columns, end, garble)
    lines[1:] = [line for line in lines[1:] if float(line.split()[0]) >= start * 1e-9]
    if repeat:
        lines.insert(repeat, lines[repeat])
    return "\n".join(lines) + "\n"


def pulse(share, first):
    """Four cycles whose narrowest half-cycle is share of the period, first or last, and whose
    other end is 28.0 ns wide."""
    narrow = share * PERIOD
    return burst(widths={0: narrow, 7: 28.0} if first else {0: 28.0, 7: narrow})


def peak(low, first):
    """Four cycles whose smallest plateau is low, first or last, with 2.55 V at the other end."""
    return burst(plateaus={0: low, 7: 2.55} if first else {0: 2.55, 7: low})


def turnoff(figure):
    """The low output reaches the rail's quiet band halfway through its tail, DELAY + SETTLE +
    tail / 2 after the closing edge."""
    return burst(tail=2 * (figure - DELAY - SETTLE))


def hand():
    """Two cycles at 16 MHz with four plateaus, a stepped supply current and a clamp overshoot.

    The carrier rises at 40 + 62.5 k ns. The outputs swing 1.5 ns after the carrier edges
    at 102.5, 133.75, 165.0 and 196.25 ns, the enable rises at 50.0 ns and falls at 170.0 ns,
    and the outputs close 1.5 ns after the carrier rises at 227.5 ns."""
    carrier = logic_wave([40.0, 102.5, 165.0, 227.5], [71.25, 133.75, 196.25])
    enable = logic_wave([50.0], [170.0])
    outp = Pwl([(0.0, VDD), (60.0, VDD), (61.0, 0.2), (104.0, 0.2), (105.0, 3.2),
                (135.25, 3.2), (136.25, 0.2), (166.5, 0.2), (167.5, 3.1), (197.75, 3.1),
                (198.75, 0.2), (229.0, 0.2), (232.0, 3.26), (236.0, VDD)])
    outn = Pwl([(0.0, VDD), (60.0, VDD), (61.0, 0.2), (135.25, 0.2), (136.25, 3.3),
                (166.5, 3.3), (167.5, 0.2), (197.75, 0.2), (198.75, 3.15), (229.0, 3.15),
                (230.0, 3.34), (236.0, VDD)])
    idd = Pwl([(0.0, 0.0), (60.0, 0.0), (61.0, 0.05), (150.0, 0.05), (151.0, 0.09),
               (236.0, 0.09), (237.0, 0.0)])
    return {"v(vdd)": level(VDD), "v(vddl)": level(VDDL), "v(carrier)": carrier,
            "v(en)": enable, "v(outp)": outp, "v(outn)": outn, "idd": idd}


HAND_END = 252.5


def replay_deck():
    """An ngspice deck that plays the hand case through PWL sources and writes it with wrdata."""
    def pwl(wave):
        return "pwl(" + " ".join(f"{time:.10g}n {value:.10g}" for time, value in wave.points) + ")"

    columns = hand()
    nodes = [name[2:-1] for name in columns if name.startswith("v(")]
    lines = ["* replay of the hand-computed burst case"]
    lines += [f"v{node} {node} 0 {pwl(columns[f'v({node})'])}" for node in nodes]
    lines += [
        f"vidd idd 0 {pwl(columns['idd'])}",
        ".control",
        "set num_threads=1",
        f"tran 100p {HAND_END:g}n",
        "let idd = v(idd)",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata wave.txt " + " ".join(f"v({node})" for node in nodes) + " idd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cases():
    """File name and text of every table."""
    found = {
        "nominal": burst(),
        "hand": "\n".join(wrdata_lines(hand(), HAND_END)) + "\n",
        "pulse_past_first": pulse(0.399, True),
        "pulse_past_last": pulse(0.399, False),
        "pulse_inside_first": pulse(0.401, True),
        "pulse_inside_last": pulse(0.401, False),
        "peak_past_first": peak(2.49, True),
        "peak_past_last": peak(2.49, False),
        "peak_inside_first": peak(2.51, True),
        "peak_inside_last": peak(2.51, False),
        "turnon_inside": burst(turnon=1.99),
        "turnon_past": burst(turnon=2.01),
        "turnoff_inside": turnoff(9.99),
        "turnoff_past": turnoff(10.01),
        "idd_inside": burst(current=0.0999),
        "idd_past": burst(current=0.1001),
        "cycles_47": burst(94, current=None),
        "cycles_48": burst(96, current=None),
        "cycles_49": burst(98, current=None),
        "cycles_48_47": burst(95, current=None),
        "cycles_47_48": burst(95, first_sign=-1, current=None),
        "flyback": burst(flyback=True),
        "not_quiet": burst(miss=0.1),
        "no_burst": burst(0),
        "open_start": burst(start=FIRST_EDGE + 40.0),
        "open_end": burst(end=FIRST_EDGE + 4 * PERIOD - 10.0),
        "enable_stays": burst(enable_fall=1e9),
        "enable_low": burst(enable_rise=1e9, enable_fall=1e9),
        "enable_after": burst(enable_rise=FIRST_EDGE + 4 * PERIOD + 5.0,
                              enable_fall=FIRST_EDGE + 4 * PERIOD + 10.0,
                              end=FIRST_EDGE + 6 * PERIOD),
        "late_close": burst(enable_fall=FIRST_EDGE + 4 * PERIOD + ENABLE_FALL,
                            end=FIRST_EDGE + 5 * PERIOD + AFTER),
        "short": burst(end=FIRST_EDGE + 4 * PERIOD + 19.0),
        "garbled": burst(garble=(40, 5, "3.2O000000e+00")),
        "repeated_time": burst(repeat=30),
    }
    found = {f"burst_{name}.txt": text for name, text in found.items()}
    found["burst_replay.sp"] = replay_deck()
    return found


if __name__ == "__main__":
    write_cases(cases())
