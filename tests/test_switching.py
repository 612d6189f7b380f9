"""Switching post-processor against synthetic bursts."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, figures, run_command, tables_match

CASES = os.path.join(ROOT, "tests", "cases")
THRESHOLDS = os.path.join(CASES, "switching_thresholds.txt")
PERIOD = "20e-9"
GROUPS = {
    "g1": "g1:xg1.xu0:outp:outn:i(vshoot1_p):i(vshoot1_n):8",
    "g2": "g2:xg2.xu0:outp:outn:i(vshoot2_p):i(vshoot2_n):8",
}
FIGURES = ["turnoff_b_ns", "turnoff_clamp_ns", "gap_ns", "dead_min_ns", "dead_max_ns",
           "turnon_ns", "shoot_pc", "ringback_ratio", "plateau_v", "quiet_ns"]

# 1 ps on time figures, and the same share on the others
CLOSE = 1e-3


def run(case, groups=("g1",), thresholds=THRESHOLDS, python=sys.executable, data=None):
    data = data or os.path.join(CASES, f"switching_{case}.txt")
    command = [python, "-m", "lattx.measure.switching", "--data", data,
               "--thresholds", thresholds, "--period", PERIOD]
    for group in groups:
        command += ["--group", GROUPS[group]]
    return run_command(command)



def test_tables_match_generator():
    tables_match("switching_tables")


def test_nominal_burst():
    found = figures(run("base"))
    expected = {"turnoff_b_ns": 0.8, "turnoff_clamp_ns": 0.9, "gap_ns": 0.1,
                "dead_min_ns": 0.5, "dead_max_ns": 0.5, "turnon_ns": 1.3, "shoot_pc": 0.2,
                "ringback_ratio": 0.1, "plateau_v": 2.6, "quiet_ns": 3.95}
    assert list(found) == [f"g1_{name}" for name in FIGURES]
    for name, value in expected.items():
        assert found[f"g1_{name}"] == pytest.approx(value, abs=CLOSE), name


def test_hand_calculation():
    # b falls from 3.3 V to 0 V between 69.9 and 70.1 ns, so it crosses 1.65 V at 70.0 ns
    closing_ns = 69.9 + 0.2 * (3.3 - 1.65) / 3.3

    # gpd_p falls from 3.3 V at 70.2 ns to 0 V at 71.7 ns, 2.2 V/ns, and leaves vt_pd = 0.6 V
    slope = 3.3 / (71.7 - 70.2)
    release_ns = 70.2 + (3.3 - 0.6) / slope
    hand = release_ns - closing_ns
    assert hand == pytest.approx(1.427273, abs=1e-6)

    found = figures(run("hand"))
    print(f"hand {hand:.6f} ns, printed {found['g1_turnoff_b_ns']} ns")
    assert abs(found["g1_turnoff_b_ns"] - hand) < 1e-3


LIMITS = [
    ("turnoff_b", "turnoff_b_ns", "max", 4.0, 3.99, 4.01),
    ("turnoff_clamp", "turnoff_clamp_ns", "max", 4.0, 3.99, 4.01),
    ("gap", "gap_ns", "max", 0.2, 0.19, 0.21),
    ("dead_min", "dead_min_ns", "min", 0.0, 0.01, -0.01),
    ("dead_max", "dead_max_ns", "max", 1.0, 0.99, 1.01),
    ("quiet", "quiet_ns", "max", 6.0, 5.99, 6.01),
    ("ringback", "ringback_ratio", "max", 0.5, 0.49, 0.51),
    ("shoot", "shoot_pc", "max", 1.0, 0.99, 1.01),
    ("skew", "skew_ns", "max", 0.1, 0.09, 0.11),
]


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("case, figure, kind, limit, inside, past", LIMITS,
                         ids=[limit[0] for limit in LIMITS])
def test_limit(case, figure, kind, limit, inside, past, side):
    groups = ("g1", "g2") if case == "skew" else ("g1",)
    found = figures(run(f"{case}_{side}", groups))
    name = figure if case == "skew" else f"g1_{figure}"
    value = found[name]
    assert value == pytest.approx(inside if side == "inside" else past, abs=CLOSE)
    meets = value <= limit if kind == "max" else value >= limit
    print(f"{name} = {value} against {kind} {limit}: {'meets' if meets else 'fails'}")
    assert meets == (side == "inside")


def test_clamp_first_gives_no_gap():
    # the clamp starts 3.9 ns after the closing edge, before either leg lets go
    found = figures(run("turnoff_b_inside"))
    assert found["g1_gap_ns"] == 0


@pytest.mark.parametrize("case", ["order_a", "order_b"])
def test_picks_in_both_orders(case):
    found = figures(run(case, ("g1", "g2")))
    expected = {
        "g1_dead_min_ns": 0.2, "g1_dead_max_ns": 0.8, "g1_gap_ns": 0.15,
        "g1_turnoff_b_ns": 0.9, "g1_shoot_pc": 0.6, "g1_ringback_ratio": 0.4,
        "g1_plateau_v": 2.4, "g1_turnon_ns": 1.6, "g1_quiet_ns": 3.75, "skew_ns": 0.05,
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=CLOSE), name


def test_outputs_not_quiet_report_time_to_end():
    found = figures(run("not_quiet"))
    assert found["g1_quiet_ns"] == pytest.approx(25.0, abs=CLOSE)


FAULTS = [
    ("missing data file", "absent", THRESHOLDS, "cannot read the data file"),
    ("missing thresholds file", "base", os.path.join(CASES, "absent.txt"),
     "cannot read the thresholds file"),
    ("missing column", "no_gcl", THRESHOLDS, "has no column v(xg1.xu0.gcl)"),
    ("garbled number", "garbled", THRESHOLDS, "'3.3O000000e+00' is not a number"),
    ("garbled threshold", "base", os.path.join(CASES, "switching_thresholds_garbled.txt"),
     "'6.0e-0l' is not a number"),
    ("no vt_cl", "base", os.path.join(CASES, "switching_thresholds_no_vt_cl.txt"),
     "has no vt_cl"),
    ("no closing edge", "no_closing", THRESHOLDS, "the closing edge is missing"),
    ("too little data", "short", THRESHOLDS, "20.000 ns are needed"),
    ("plateau never reached", "stuck", THRESHOLDS, "never reaches 90 %"),
]


@pytest.mark.parametrize("case, thresholds, message", [fault[1:] for fault in FAULTS],
                         ids=[fault[0] for fault in FAULTS])
def test_fault_exits_nonzero(case, thresholds, message):
    result = run(case, thresholds=thresholds)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_runs_under_path_python3():
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    found = figures(run("base", python=python))
    assert found["g1_turnoff_b_ns"] == pytest.approx(0.8, abs=CLOSE)


def test_reads_what_ngspice_writes(tmp_path):
    # the base case played through ngspice sources, written by wrdata and print
    shutil.copy(os.path.join(CASES, "switching_replay.sp"), tmp_path)
    command = ["ngspice", "-b", "switching_replay.sp"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    replayed = figures(run("replay", thresholds=str(tmp_path / "thresholds.txt"),
                           data=str(tmp_path / "wave.txt")))
    base = figures(run("base"))
    for name, value in base.items():
        assert replayed[name] == pytest.approx(value, abs=CLOSE), name
