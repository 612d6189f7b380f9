"""Burst post-processor against synthetic bursts."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, figures, run_command, tables_match

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = "62.5e-9"
FIGURES = ["positive_half_cycles", "negative_half_cycles", "cycles", "min_pulse_pct", "peak_v",
           "plateau_v", "turnon_periods", "turnoff_ns", "latency_ns"]
COUNTS = FIGURES[:3]

# 0.01 % of the 62.5 ns period (6.25 ps) on shares and times, 1 mV on voltages
CLOSE = {"min_pulse_pct": 0.01, "turnon_periods": 1e-4, "turnoff_ns": 0.00625,
         "latency_ns": 0.00625, "peak_v": 1e-3, "plateau_v": 1e-3, "idd_on_ma": 1e-3}

# 0.1 % of the period and 1 mV for a table that went through ngspice
REPLAYED = {name: 10 * value for name, value in CLOSE.items()}
REPLAYED["peak_v"] = REPLAYED["plateau_v"] = 1e-3


def run(case, *options, data=None, period=PERIOD, python=sys.executable):
    data = data or os.path.join(CASES, f"burst_{case}.txt")
    command = [python, "-m", "lattx.measure.burst", "--data", data]
    if period:
        command.append(f"--period={period}")
    return run_command(command + list(options))


def assert_close(found, expected, close=CLOSE):
    for name, value in expected.items():
        if name in COUNTS:
            assert found[name] == value, name
        else:
            assert found[name] == pytest.approx(value, abs=close[name]), name


def test_tables_match_generator():
    tables_match("burst_tables")


def test_nominal_burst():
    # Four cycles of 3.0 V swinging in 1 ns ramps 1.5 ns after the carrier edges. A half-cycle
    # between two ramps from -3.0 V to 3.0 V is above 1.5 V for half a period less half a
    # ramp, 30.75 ns, or 49.2 %. The clamp ramp ends at the closing edge plus 1.5 + 2.5 ns
    # with the low output 0.1 V short of the rail, which it reaches in a 2 ns tail, so it
    # enters the 50 mV band 5.0 ns after the closing edge, 52.5 + 5.0 ns after the enable falls.
    expected = {"positive_half_cycles": 4, "negative_half_cycles": 4, "cycles": 4,
                "min_pulse_pct": 49.2, "peak_v": 3.0, "plateau_v": 3.0, "turnon_periods": 1.5,
                "turnoff_ns": 5.0, "latency_ns": 57.5, "idd_on_ma": 80.0}
    result = run("nominal", "--current", "idd")
    found = figures(result)
    assert list(found) == FIGURES + ["idd_on_ma"]
    assert_close(found, expected)

    # check that counts print as integers
    assert "cycles = 4" in result.stdout.splitlines()

    # leave out the current figure without --current
    found = figures(run("nominal"))
    assert list(found) == FIGURES


def test_prefix():
    found = figures(run("nominal", "--prefix", "burst", "--current", "idd"))
    assert list(found) == [f"burst_{name}" for name in FIGURES + ["idd_on_ma"]]
    assert found["burst_cycles"] == 4


LIMITS = [
    ("pulse_{}_first", "min_pulse_pct", "min", 40, 40.1, 39.9),
    ("pulse_{}_last", "min_pulse_pct", "min", 40, 40.1, 39.9),
    ("turnon_{}", "turnon_periods", "max", 2, 1.99, 2.01),
    ("turnoff_{}", "turnoff_ns", "max", 10, 9.99, 10.01),
    ("peak_{}_first", "peak_v", "min", 2.5, 2.51, 2.49),
    ("peak_{}_last", "peak_v", "min", 2.5, 2.51, 2.49),
    ("idd_{}", "idd_on_ma", "max", 100, 99.9, 100.1),
]


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("case, figure, kind, limit, inside, past", LIMITS,
                         ids=[limit[0].replace("_{}", "") for limit in LIMITS])
def test_limit(case, figure, kind, limit, inside, past, side):
    # The narrowed half-cycle or the lowered plateau is the first of the burst or its last,
    # and the other end is narrowed to 28.0 ns or lowered to 2.55 V, less than the rest.
    found = figures(run(case.format(side), "--current", "idd"))
    value = found[figure]
    assert value == pytest.approx(inside if side == "inside" else past, abs=CLOSE[figure])
    meets = value <= limit if kind == "max" else value >= limit
    print(f"{figure} = {value} against {kind} {limit}: {'meets' if meets else 'fails'}")
    assert meets == (side == "inside")


@pytest.mark.parametrize("case, positive, negative, cycles", [
    ("cycles_47", 47, 47, 47),
    ("cycles_48", 48, 48, 48),
    ("cycles_49", 49, 49, 49),
    ("cycles_48_47", 48, 47, 0),
    ("cycles_47_48", 47, 48, 0),
])
def test_cycles(case, positive, negative, cycles):
    found = figures(run(case))
    assert (found["positive_half_cycles"], found["negative_half_cycles"],
            found["cycles"]) == (positive, negative, cycles)
    meets = found["cycles"] == 48
    print(f"cycles = {found['cycles']:g} against 48: {'meets' if meets else 'fails'}")
    assert meets == (case == "cycles_48")


def test_flyback_is_an_extra_half_cycle():
    # The closing ramp starts at c = 406.5 ns. outp rises from 0.2 V to 3.2 V by c + 2.5 ns
    # while outn dips from 3.2 V to 0.5 V at c + 2.0 ns and is back at 3.3 V at c + 3.5 ns,
    # so the difference runs -3.0 V, 2.1 V, 1.766667 V and -0.05 V at c, c + 2.0, c + 2.5 and
    # c + 3.5 ns. It rises through 1.5 V at c + 4.5 / 2.55 ns and falls through it
    # 0.266667 / 1.816667 ns after c + 2.5 ns, a spike of 0.882083 ns, 1.41133 % of the period.
    top = 3.2 - (0.5 + 2.8 / 3)
    start = 4.5 / 2.55
    end = 2.5 + (top - 1.5) / (top + 0.05)
    assert end - start == pytest.approx(0.882083, abs=1e-6)

    # Its middle half, from c + 1.985227 ns to c + 2.426268 ns, takes in the 2.1 V corner.
    length = end - start
    first, last = start + length / 4, end - length / 4
    at_first = -3.0 + 2.55 * first
    at_last = 2.1 - (2.1 - top) / 0.5 * (last - 2.0)
    area = (at_first + 2.1) / 2 * (2.0 - first) + (2.1 + at_last) / 2 * (last - 2.0)
    plateau = area / (length / 2)
    assert plateau == pytest.approx(1.9620, abs=1e-4)

    found = figures(run("flyback"))
    assert_close(found, {"positive_half_cycles": 5, "negative_half_cycles": 4, "cycles": 0,
                         "min_pulse_pct": 100 * length / 62.5, "peak_v": plateau,
                         "plateau_v": 3.0, "turnoff_ns": 5.0})


def test_outputs_not_quiet_report_time_to_end():
    # both outputs settle 0.1 V below the rail, and the table ends 25.0 ns after the closing edge
    found = figures(run("not_quiet"))
    assert found["turnoff_ns"] == pytest.approx(25.0, abs=CLOSE["turnoff_ns"])
    assert found["latency_ns"] == pytest.approx(52.5 + 25.0, abs=CLOSE["latency_ns"])
    print(f"turnoff_ns = {found['turnoff_ns']} against max 10: fails")


def test_hand_calculation():
    # The carrier rises through 0.6 V at 40.0, 102.5, 165.0 and 227.5 ns and falls at 71.25,
    # 133.75 and 196.25 ns. The enable rises at 50.0 ns and falls at 170.0 ns, so the
    # carrier falls next at 196.25 ns and rises at 227.5 ns, the closing edge.
    closing = 227.5

    # outp - outn over the burst, ramp by ramp:
    #   104.0 to 105.0 ns: 0 to 3.0 V, outp rising to 3.2 V with outn at 0.2 V
    #   135.25 to 136.25 ns: 3.0 to -3.1 V, outn rising to 3.3 V
    #   166.5 to 167.5 ns: -3.1 to 2.9 V, outp rising to 3.1 V
    #   197.75 to 198.75 ns: 2.9 to -2.95 V, outn rising to 3.15 V
    #   229, 230, 232 and 236 ns: -2.95, -2.12, -0.066667 and 0 V, with outp at 0.2, 1.22,
    #   3.26 and 3.3 V and outn at 3.15, 3.34, 3.326667 and 3.3 V
    # Pass 1 at 0.825 V finds one span per plateau, each with its middle half on the flat top:
    # 3.0 and 2.9 V positive, 3.1 and 2.95 V negative. The medians are 2.95 and 3.025 V, so
    # pass 2 cuts at 1.475 V and -1.5125 V.
    plus = (3.0 + 2.9) / 2
    spans = [
        (104.0 + 1.475 / 3.0, 135.25 + (3.0 - 1.475) / 6.1),
        (135.25 + (3.0 + 1.5125) / 6.1, 166.5 + (3.1 - 1.5125) / 6.0),
        (166.5 + (3.1 + 1.475) / 6.0, 197.75 + (2.9 - 1.475) / 5.85),
        (197.75 + (2.9 + 1.5125) / 5.85, 230.0 + 2 * (2.12 - 1.5125) / (2.12 - 0.2 / 3)),
    ]
    widths = [end - start for start, end in spans]
    assert widths == pytest.approx([31.008333, 30.774829, 30.731090, 32.087447], abs=1e-6)

    # turn-on: 0.95 of 2.95 V is reached on the first ramp
    reached = 104.0 + 0.95 * plus / 3.0

    # Turn-off: outn enters the band at 229 + 0.1 / 0.19 ns and peaks at 3.34 V inside it,
    # outp at 229 + 3 * 3.05 / 3.06 = 231.990 ns, and the difference, -0.066667 V at 232 ns
    # and rising at 0.016667 V/ns, at 233.0 ns, the last of the three.
    quiet = 232.0 + (0.2 / 3 - 0.05) / (0.2 / 3 / 4)

    # current: 50 mA to 150 ns, a 1 ns step, then 90 mA past the last half-cycle
    first, last = spans[0][0], spans[-1][1]
    charge = 0.05 * (150.0 - first) + 0.07 * 1.0 + 0.09 * (last - 151.0)

    expected = {
        "positive_half_cycles": 2, "negative_half_cycles": 2, "cycles": 2,
        "min_pulse_pct": 100 * min(widths) / 62.5,
        "peak_v": 2.9,
        "plateau_v": plus,
        "turnon_periods": (reached - 50.0) / 62.5,
        "turnoff_ns": quiet - closing,
        "latency_ns": quiet - 170.0,
        "idd_on_ma": 1000 * charge / (last - first),
    }
    assert expected["min_pulse_pct"] == pytest.approx(49.16974, abs=1e-5)
    assert expected["turnon_periods"] == pytest.approx(0.878947, abs=1e-6)
    assert expected["turnoff_ns"] == pytest.approx(5.5, abs=1e-9)
    assert expected["idd_on_ma"] == pytest.approx(75.4058, abs=1e-4)

    found = figures(run("hand", "--current", "idd"))
    for name, value in expected.items():
        print(f"{name}: hand {value:.6f}, printed {found[name]}")
    assert_close(found, expected)


FAULTS = [
    ("missing file", "absent", [], {}, "cannot read the data file"),
    ("garbled number", "garbled", [], {}, "'3.2O000000e+00' is not a number"),
    ("repeated time", "repeated_time", [], {}, "time does not increase"),
    ("missing column", "nominal", ["--carrier", "v(clk)"], {}, "has no column v(clk)"),
    ("missing current column", "cycles_48", ["--current", "idd"], {}, "has no column idd"),
    ("too little data", "short", [], {}, "ends 19.000 ns after the closing edge"),
    ("enable never falls", "enable_stays", [], {},
     "v(en) never falls through half of v(vddl)"),
    ("enable never rises", "enable_low", [], {}, "v(en) never rises through half of v(vddl)"),
    ("plateau never reached", "enable_after", [], {},
     "never reaches 95 % of its settled plateau"),
    ("open at the start", "open_start", [], {},
     "is beyond 0.25 times v(vdd) at the start of the data"),
    ("open at the end", "open_end", [], {},
     "is beyond 0.25 times v(vdd) at the end of the data"),
    ("no burst", "no_burst", [], {}, "the data holds no burst"),
    ("quiet at the closing edge", "late_close", [], {},
     "already quiet at the closing edge"),
    ("zero period", "nominal", [], {"period": "0"}, "--period must be positive"),
    ("negative period", "nominal", [], {"period": "-62.5e-9"}, "--period must be positive"),
    ("period with unit", "nominal", [], {"period": "62.5n"}, "'62.5n' is not a number"),
    ("no period", "nominal", [], {"period": None},
     "the following arguments are required: --period"),
    ("supply at zero", "nominal", ["--supply", "v(en)"], {}, "need a positive supply"),
    ("logic supply at zero", "nominal", ["--logic", "v(en)"], {}, "needs a positive supply"),
    ("one output", "nominal", ["--outputs", "v(outp)"], {}, "give OUTP,OUTN"),
    ("garbled prefix", "nominal", ["--prefix", "1st"], {}, "is not a plain name"),
]


@pytest.mark.parametrize("case, options, settings, message", [fault[1:] for fault in FAULTS],
                         ids=[fault[0] for fault in FAULTS])
def test_fault_exits_nonzero(case, options, settings, message):
    result = run(case, *options, **settings)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("burst: ")
    assert message in result.stderr


def test_runs_under_path_python3():
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    found = figures(run("nominal", python=python))
    assert found["cycles"] == 4


def test_reads_what_ngspice_writes(tmp_path):
    # the hand case played through ngspice sources and written by wrdata
    shutil.copy(os.path.join(CASES, "burst_replay.sp"), tmp_path)
    command = ["ngspice", "-b", "burst_replay.sp"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    replayed = figures(run("replay", "--current", "idd", data=str(tmp_path / "wave.txt")))
    hand = figures(run("hand", "--current", "idd"))
    assert list(replayed) == list(hand)
    assert_close(replayed, hand, REPLAYED)
