"""Pulse post-processor against synthetic phase signals."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, figures, run_command, tables_match

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = "62.5e-9"
SUPPLY = "v(vddl)"

# 0.01 % of the period, about 6 ps at 16 MHz
CLOSE = 0.01


def run(case, *items, data=None, period=PERIOD, supply=SUPPLY, python=sys.executable):
    data = data or os.path.join(CASES, f"pulses_{case}.txt")
    command = [python, "-m", "lattx.measure.pulses", "--data", data, "--period", period]
    if supply:
        command += ["--supply", supply]
    command += items
    return run_command(command)



def test_tables_match_generator():
    tables_match("pulses_tables")


@pytest.mark.parametrize("case, width, meets", [("width_under", 39.9, False),
                                                ("width_over", 40.1, True)])
def test_width_against_forty_percent(case, width, meets):
    found = figures(run(case, "--pair", "burst:v(a):v(b)", "--set", "phases:v(a),v(b)"))
    assert found == pytest.approx({
        "burst_a_pulses": 4, "burst_b_pulses": 4, "burst_count_diff": 0,
        "burst_min_pct": width,
        "phases_pulses_min": 4, "phases_pulses_max": 4, "phases_min_pct": width,
    }, abs=CLOSE)
    print(f"burst_min_pct = {found['burst_min_pct']} against min 40: "
          f"{'meets' if found['burst_min_pct'] >= 40 else 'fails'}")
    assert (found["burst_min_pct"] >= 40) == meets


@pytest.mark.parametrize("case", ["runts_first", "runts_last"])
@pytest.mark.parametrize("columns", ["v(ph1),v(ph2)", "v(ph2),v(ph1)"])
def test_picks_narrowest_runt_in_both_orders(case, columns):
    # the 2.5 ns runt is 4.0 % of 62.5 ns, whether it comes before or after the 4.0 ns one
    found = figures(run(case, "--set", f"ph:{columns}", "--pair", "pair:v(ph1):v(ph2)"))
    assert found["ph_min_pct"] == pytest.approx(4.0, abs=CLOSE)
    assert found["pair_min_pct"] == pytest.approx(4.0, abs=CLOSE)
    assert found["ph_pulses_min"] == found["ph_pulses_max"] == 6


@pytest.mark.parametrize("columns", ["v(p1),v(p2)", "v(p2),v(p1)"])
def test_set_counts(columns):
    found = figures(run("counts", "--set", f"ph:{columns}"))
    assert found == {"ph_pulses_min": 47, "ph_pulses_max": 49,
                     "ph_min_pct": pytest.approx(50.0, abs=CLOSE)}


@pytest.mark.parametrize("a, b, expected", [("v(a)", "v(b)", (48, 47, 1)),
                                            ("v(b)", "v(a)", (47, 48, -1))])
def test_pair_counts(a, b, expected):
    found = figures(run("counts", "--pair", f"burst:{a}:{b}"))
    assert (found["burst_a_pulses"], found["burst_b_pulses"],
            found["burst_count_diff"]) == expected
    assert found["burst_min_pct"] == pytest.approx(50.0, abs=CLOSE)


def test_hand_count():
    # ph holds one pulse per 62.5 ns period, k = 0 to 47, so 48 pulses. Each rises from 0 V
    # to 1.2 V in 0.3 ns and falls in 0.5 ns, so it crosses 0.6 V 0.15 ns into the rise
    # and 0.25 ns into the fall, and is 0.1 ns wider than its hold at the top. The holds
    # are 31.0 ns but for pulse 17 (29.8 ns) and pulse 40 (30.0 ns), so the narrowest is
    # pulse 17 at 29.9 ns, and 29.9 / 62.5 = 47.84 %.
    result = run("hand", "--set", "ph:v(ph)")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["ph_pulses_min = 48", "ph_pulses_max = 48",
                                          "ph_min_pct = 47.8400"]


def test_threshold_is_half_the_supply():
    # The supply is 1.08 V, so the threshold is 0.54 V. The 0.53 V pulse stays below it.
    # The 0.55 V pulse rises over 0.2 ns and crosses 0.54 V 0.2 * 0.54 / 0.55 ns into its
    # rise, holds 20.0 ns, and crosses 0.2 * 0.01 / 0.55 ns into its fall.
    width = 20.0 + 0.2 - 0.2 * 0.54 / 0.55 + 0.2 * 0.01 / 0.55
    assert width == pytest.approx(20.007273, abs=1e-6)
    found = figures(run("threshold", "--set", "ph:v(ph)"))
    assert found["ph_pulses_min"] == found["ph_pulses_max"] == 3
    assert found["ph_min_pct"] == pytest.approx(width / 62.5 * 100, abs=CLOSE)

    # a column with the 0.53 V pulse alone has no pulse
    result = run("threshold", "--set", "low:v(low)")
    assert result.returncode != 0
    assert "v(low) never rises above half of v(vddl)" in result.stderr


def test_threshold_follows_the_supply():
    # ph rises through 0.6 V at 10.5 ns. From 30 ns to 31 ns ph falls from 1.2 V to 0 V as
    # the supply droops from 1.2 V to 1.0 V, so ph - supply / 2 = 0.6 - 1.1 u with u in ns
    # from 30 ns, which is zero at 30 + 6 / 11 ns.
    width = 30 + 6 / 11 - 10.5
    found = figures(run("droop", "--set", "ph:v(ph)"))
    assert found["ph_min_pct"] == pytest.approx(width / 62.5 * 100, abs=CLOSE)
    assert found["ph_min_pct"] == pytest.approx(32.0727, abs=1e-4)


FAULTS = [
    ("missing file", "absent", ["--set", "x:v(ph1)"], {}, "cannot read the data file"),
    ("missing column", "no_pulse", ["--set", "x:v(ph1),v(ph3)"], {}, "has no column v(ph3)"),
    ("missing pair column", "no_pulse", ["--pair", "x:v(ph1):v(ph3)"], {},
     "has no column v(ph3)"),
    ("missing supply", "no_pulse", ["--set", "x:v(ph1)"], {"supply": "v(vdd)"},
     "has no column v(vdd)"),
    ("garbled number", "garbled", ["--set", "x:v(ph1)"], {},
     "'1.2O000000e+00' is not a number"),
    ("short row", "short_row", ["--set", "x:v(ph1)"], {}, "3 numbers under 4 names"),
    ("one row", "one_row", ["--set", "x:v(ph1)"], {}, "fewer than two rows"),
    ("repeated time", "repeated_time", ["--set", "x:v(ph1)"], {}, "time does not increase"),
    ("open at start", "open_start", ["--set", "x:v(ph1),v(ph2)"], {},
     "v(ph1) is high at the start of the data"),
    ("open at end", "open_end", ["--set", "x:v(ph1),v(ph2)"], {},
     "v(ph2) is still high at the end of the data"),
    ("no pulse in set", "no_pulse", ["--set", "x:v(ph1),v(ph2)"], {},
     "v(ph2) never rises above half of v(vddl)"),
    ("no pulse in pair", "no_pulse", ["--pair", "x:v(ph1):v(ph2)"], {},
     "v(ph2) never rises above half of v(vddl)"),
    ("supply at zero", "no_pulse", ["--set", "x:v(ph1)"], {"supply": "v(ph2)"},
     "needs a positive supply"),
    ("zero period", "no_pulse", ["--set", "x:v(ph1)"], {"period": "0"},
     "--period must be positive"),
    ("period with unit", "no_pulse", ["--set", "x:v(ph1)"], {"period": "62.5n"},
     "'62.5n' is not a number"),
    ("set without columns", "no_pulse", ["--set", "x"], {}, "give NAME:COL1,COL2,..."),
    ("empty column", "no_pulse", ["--set", "x:v(ph1),"], {}, "give the columns"),
    ("pair of one column", "no_pulse", ["--pair", "x:v(ph1)"], {}, "give NAME:COLA:COLB"),
    ("name with a dash", "no_pulse", ["--set", "ph-1:v(ph1)"], {}, "is not a plain name"),
    ("name with a digit first", "no_pulse", ["--pair", "1ph:v(ph1):v(ph1)"], {},
     "is not a plain name"),
    ("two items of one name", "no_pulse", ["--set", "x:v(ph1)", "--pair", "x:v(ph1):v(ph1)"],
     {}, "two items are named x"),
    ("no item", "no_pulse", [], {}, "give at least one --set or --pair"),
    ("pulse across a window edge", "straddle", ["--set", "x:v(ph1)", "--windows", "0:100e-9:2"],
     {}, "v(ph1) is high across the edge of window 1 at 1e-07 s"),
    ("window without a pulse", "gap_window", ["--set", "x:v(ph1)", "--windows", "0:50e-9:3"],
     {}, "v(ph1) has no pulse in window 2"),
    ("pulse outside the windows", "gap_window", ["--set", "x:v(ph1)", "--windows",
                                                 "0:50e-9:1"],
     {}, "v(ph1) has a pulse at 1.1e-07 s outside every window"),
    ("windows beyond the data", "straddle", ["--set", "x:v(ph1)", "--windows", "0:100e-9:3"],
     {}, "beyond the data"),
    ("window count of zero", "straddle", ["--set", "x:v(ph1)", "--windows", "0:100e-9:0"],
     {}, "the count must be a whole number above 0"),
    ("garbled windows", "straddle", ["--set", "x:v(ph1)", "--windows", "0:100e-9"],
     {}, "give START:PITCH:COUNT"),
    ("windows with a pair", "straddle", ["--pair", "x:v(ph1):v(ph2)", "--windows", "0:1e-7:1"],
     {}, "--windows applies to --set items only"),
    ("no supply option", "no_pulse", ["--set", "x:v(ph1)"], {"supply": None},
     "the following arguments are required: --supply"),
    ("missing file, window groups", "absent", ["--set", "x:v(ph1)", "--windows",
                                               "p:0:50e-9:1", "--windows", "q:1e-7:50e-9:1"],
     {}, "cannot read the data file"),
    ("overlapping window groups", "straddle", ["--set", "x:v(ph1)", "--windows",
                                               "p:0:100e-9:2", "--windows", "q:150e-9:25e-9:1"],
     {}, "the windows of p and q overlap"),
    ("window groups, one unnamed", "gap_window", ["--set", "x:v(ph1)", "--windows",
                                                  "0:50e-9:1", "--windows", "q:1e-7:50e-9:1"],
     {}, "name every --windows when you give more than one"),
    ("two window groups of one name", "gap_window", ["--set", "x:v(ph1)", "--windows",
                                                     "p:0:50e-9:1", "--windows",
                                                     "p:1e-7:50e-9:1"],
     {}, "two --windows are named p"),
    ("pulse between window groups", "gap_window", ["--set", "x:v(ph1)", "--windows",
                                                   "p:0:50e-9:1", "--windows",
                                                   "q:150e-9:50e-9:1"],
     {}, "v(ph1) has a pulse at 1.1e-07 s outside every window"),
    ("pulse across the edge of a group", "straddle", ["--set", "x:v(ph1)", "--windows",
                                                      "p:0:100e-9:1", "--windows",
                                                      "q:100e-9:100e-9:1"],
     {}, "v(ph1) is high across the edge of window 1 of p at 1e-07 s"),
    ("group window without a pulse", "gap_window", ["--set", "x:v(ph1)", "--windows",
                                                    "p:0:50e-9:2", "--windows",
                                                    "q:1e-7:50e-9:2"],
     {}, "v(ph1) has no pulse in window 2 of p"),
    ("group beyond the data", "straddle", ["--set", "x:v(ph1)", "--windows", "p:0:100e-9:1",
                                           "--windows", "q:100e-9:100e-9:2"],
     {}, "the windows of q run from 1e-07 s to 3e-07 s, beyond the data"),
    ("garbled group name", "straddle", ["--set", "x:v(ph1)", "--windows", "p-1:0:100e-9:2"],
     {}, "is not a plain name"),
    ("group without its count", "straddle", ["--set", "x:v(ph1)", "--windows", "p:0:100e-9"],
     {}, "'p' is not a number"),
]


@pytest.mark.parametrize("case, items, options, message", [fault[1:] for fault in FAULTS],
                         ids=[fault[0] for fault in FAULTS])
def test_fault_exits_nonzero(case, items, options, message):
    result = run(case, *items, **options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


@pytest.mark.parametrize("case", ["windows_more_first", "windows_fewer_first"])
def test_windows_count_apart(case):
    found = figures(run(case, "--set", "w:v(ph)", "--windows", f"50e-9:{50 * 62.5e-9}:2"))
    assert found == pytest.approx({"w_pulses_min": 47, "w_pulses_max": 48,
                                   "w_min_pct": 4.0}, abs=CLOSE)


GROUPS = {
    "groups_short_first": (["short:50e-9:375e-9:3", "full:1175e-9:3125e-9:1"],
                           {"w_short_pulses_min": 2, "w_short_pulses_max": 4,
                            "w_short_min_pct": 39.9, "w_full_pulses_min": 47,
                            "w_full_pulses_max": 47, "w_full_min_pct": 40.1}),
    "groups_full_first": (["full:50e-9:3125e-9:1", "short:3175e-9:375e-9:3"],
                          {"w_short_pulses_min": 2, "w_short_pulses_max": 4,
                           "w_short_min_pct": 40.1, "w_full_pulses_min": 49,
                           "w_full_pulses_max": 49, "w_full_min_pct": 39.9}),
}


@pytest.mark.parametrize("case", sorted(GROUPS))
@pytest.mark.parametrize("order", ["time", "reversed"])
def test_window_groups_count_apart(case, order):
    # each group's figures come from its own windows, whichever group is given first
    windows, expected = GROUPS[case]
    if order == "reversed":
        windows = windows[::-1]
    items = ["--set", "w:v(ph)"]
    for group in windows:
        items += ["--windows", group]
    found = figures(run(case, *items))
    assert found == pytest.approx(expected, abs=CLOSE)
    for group in ("short", "full"):
        print(f"w_{group}_min_pct = {found[f'w_{group}_min_pct']} against min 40: "
              f"{'meets' if found[f'w_{group}_min_pct'] >= 40 else 'fails'}")


def test_failed_item_prints_none_of_its_figures():
    result = run("no_pulse", "--set", "good:v(ph1)", "--set", "dead:v(ph1),v(ph2)",
                 "--pair", "burst:v(ph2):v(ph1)")
    assert result.returncode == 1
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "good_pulses_min", "good_pulses_max", "good_min_pct"]
    assert result.stderr.splitlines() == [
        "pulses: --set dead: v(ph2) never rises above half of v(vddl)",
        "pulses: --pair burst: v(ph2) never rises above half of v(vddl)",
    ]


def test_printed_names_are_plain():
    result = run("counts", "--set", "Ph_2:v(p1),v(p2)", "--pair", "b1:v(a):v(b)")
    for name in figures(result):
        assert name.replace("_", "").isalnum() and name.isascii() and name[0].isalpha(), name


def test_runs_under_path_python3():
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    found = figures(run("counts", "--set", "ph:v(p1),v(p2)", python=python))
    assert found["ph_pulses_max"] == 49


def test_reads_what_ngspice_writes(tmp_path):
    # the hand case played through ngspice sources and written by wrdata
    shutil.copy(os.path.join(CASES, "pulses_replay.sp"), tmp_path)
    command = ["ngspice", "-b", "pulses_replay.sp"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    replayed = figures(run("replay", "--set", "ph:v(ph)", data=str(tmp_path / "wave.txt")))
    assert replayed == figures(run("hand", "--set", "ph:v(ph)"))
