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


UNSELECTED = "u3:xg3.xu0:outp:outn:i(vshoot3_p):i(vshoot3_n):8"
UNSELECTED_FIGURES = ["pullup_on_ns", "pulldown_off_ns", "turnoff_b_ns", "turnoff_clamp_ns",
                      "gap_ns", "shoot_pc", "quiet_ns", "start_overlap_pc", "close_overlap_pc"]

# The overlap tables lie 0.01 pC either side of 0.5 pC at a replica factor of 8. The factor
# is scaled with the limit, so the cases stay just inside and just past a new limit.
OVERLAP_LIMIT = 0.4
OVERLAP_SCALE = 8 * OVERLAP_LIMIT / 0.5


def overlap(scale=8, name="u3"):
    return f"{name}:i(voverlap3_p):i(voverlap3_n):{scale:g}"


def run(case, groups=("g1",), thresholds=THRESHOLDS, python=sys.executable, data=None,
        options=()):
    data = data or os.path.join(CASES, f"switching_{case}.txt")
    command = [python, "-m", "lattx.measure.switching", "--data", data,
               "--thresholds", thresholds, "--period", PERIOD]
    for group in groups:
        command += ["--group", GROUPS[group]]
    return run_command(command + list(options))


def run_unselected(case, groups=(), scale=8):
    return run(case, groups, options=["--unselected", UNSELECTED, "--overlap", overlap(scale)])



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
    ("turnoff_b", "turnoff_b_ns", "max", 3.0, 2.99, 3.01),
    ("turnoff_clamp", "turnoff_clamp_ns", "max", 3.0, 2.99, 3.01),
    ("gap", "gap_ns", "max", 0.2, 0.19, 0.21),
    ("dead_min", "dead_min_ns", "min", 0.0, 0.01, -0.01),
    ("dead_max", "dead_max_ns", "max", 1.0, 0.99, 1.01),
    ("quiet", "quiet_ns", "max", 5.0, 4.99, 5.01),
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
    # the clamp starts 2.9 ns after the closing edge, before either leg lets go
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


def test_unselected_beside_selected():
    found = figures(run_unselected("unselected", groups=("g1",)))
    assert list(found) == ([f"g1_{name}" for name in FIGURES]
                           + [f"u3_{name}" for name in UNSELECTED_FIGURES])

    # the selected unit reads as it does alone
    for name, value in figures(run("base")).items():
        assert found[name] == pytest.approx(value, abs=CLOSE), name

    # b falls through 1.65 V at 70.0 ns; UNSELECTED_OFF and UNSELECTED_CLAMP put the
    # pull-downs through vt_pd at 71.1 ns and gcl through vdd - vt_cl at 71.25 ns
    closing = 70.0
    release = closing + 1.1
    clamp_on = closing + 1.25
    expected = {
        # gpu_p and gpu_n stay at vdd, above vdd - vt_pu
        "pullup_on_ns": 0.0,
        # the pull-downs cross vt_pd at 6.3 ns, before a rises at 10.0 ns, and stay on
        "pulldown_off_ns": 0.0,
        "turnoff_b_ns": release - closing,
        "turnoff_clamp_ns": clamp_on - closing,
        "gap_ns": clamp_on - release,
        # UNSELECTED_SHOOT at the edges from 10 to 60 ns; the 0.4 pC at the closing edge
        # is left out
        "shoot_pc": 0.1,
        # outp climbs from 0.3 V at 71.0 ns at 1 V/ns and enters the 50 mV band at 73.95 ns
        "quiet_ns": 71.0 + (3.25 - 0.3) / 1.0 - closing,
        # OVERLAPS summed over the legs: 0.12 + 0.08 pC and 0.1 + 0.2 pC
        "start_overlap_pc": 0.2,
        "close_overlap_pc": 0.3,
    }
    for name, value in expected.items():
        print(f"u3_{name}: expected {value:.4f}, printed {found[f'u3_{name}']:.4f}")
        assert found[f"u3_{name}"] == pytest.approx(value, abs=CLOSE), name


UNSELECTED_LIMITS = [
    ("pullup_on", "pullup_on_ns", 0.0, 0.0, 0.01),
    ("pulldown_off", "pulldown_off_ns", 0.0, 0.0, 0.01),
    ("gap", "gap_ns", 0.2, 0.19, 0.21),
    ("quiet", "quiet_ns", 5.0, 4.99, 5.01),
    ("shoot", "shoot_pc", 1.0, 0.99, 1.01),
    ("start_overlap", "start_overlap_pc", OVERLAP_LIMIT, 0.98 * OVERLAP_LIMIT,
     1.02 * OVERLAP_LIMIT),
    ("close_overlap", "close_overlap_pc", OVERLAP_LIMIT, 0.98 * OVERLAP_LIMIT,
     1.02 * OVERLAP_LIMIT),
]


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("case, figure, limit, inside, past", UNSELECTED_LIMITS,
                         ids=[limit[0] for limit in UNSELECTED_LIMITS])
def test_unselected_limit(case, figure, limit, inside, past, side):
    found = figures(run_unselected(f"unselected_{case}_{side}", scale=OVERLAP_SCALE))
    value = found[f"u3_{figure}"]
    assert value == pytest.approx(inside if side == "inside" else past, abs=CLOSE)
    meets = value <= limit
    print(f"u3_{figure} = {value} against max {limit}: {'meets' if meets else 'fails'}")
    assert meets == (side == "inside")


@pytest.mark.parametrize("case", ["unselected_order_a", "unselected_order_b"])
def test_unselected_picks_in_both_orders(case):
    # pull-down drop-outs of 0.3 and 0.2 ns, shoot of 0.6 and 0.3 pC at 10 and 60 ns, and
    # overlaps of 0.3 and 0.1 pC and 0.25 and 0.05 pC, all swapped between the legs
    found = figures(run_unselected(case))
    expected = {"u3_pulldown_off_ns": 0.3, "u3_shoot_pc": 0.6,
                "u3_start_overlap_pc": 0.3 + 0.1, "u3_close_overlap_pc": 0.25 + 0.05}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=CLOSE), name


UNSELECTED_FAULTS = [
    ("missing overlap column", "unselected_no_overlap", ["--unselected", UNSELECTED,
     "--overlap", overlap()], "has no column i(voverlap3_n)"),
    ("overlap of no group", "unselected", ["--unselected", UNSELECTED,
     "--overlap", overlap(name="g9")], "--overlap names g9"),
    ("garbled unselected number", "unselected_garbled", ["--unselected", UNSELECTED],
     "'3.30000000e+OO' is not a number"),
    ("pull-downs off at the closing edge", "unselected_open_close",
     ["--unselected", UNSELECTED], "no bridge device of xg3.xu0 conducts"),
    ("no group at all", "unselected", [], "give at least one --group or --unselected"),
    ("overlap of three fields", "unselected", ["--unselected", UNSELECTED,
     "--overlap", "u3:i(voverlap3_p):8"], "give NAME:COLUMN_P:COLUMN_N:SCALE"),
    ("zero overlap scale", "unselected", ["--unselected", UNSELECTED,
     "--overlap", overlap(0)], "the scale must be positive"),
]


@pytest.mark.parametrize("case, options, message", [fault[1:] for fault in UNSELECTED_FAULTS],
                         ids=[fault[0] for fault in UNSELECTED_FAULTS])
def test_unselected_fault_exits_nonzero(case, options, message):
    result = run(case, groups=(), options=options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr


def test_unselected_field_error_names_its_option():
    result = run("unselected", groups=(), options=[
        "--unselected", "u3:xg3.xu0:outp:outn:i(vshoot3_p):i(vshoot3_n):0"])
    assert result.returncode != 0
    assert result.stderr.startswith("switching: --unselected u3:")


@pytest.mark.parametrize("case, expected", [("overlapping", 0.4), ("apart", 0.5)])
def test_unselected_pullups_count_once_when_both_conduct(case, expected):
    # gpu_p conducts from 35.0 to 35.3 ns and gpu_n from 35.1 to 35.4 ns, which is 0.4 ns in
    # which a pull-up conducts, or gpu_n from 45.0 to 45.2 ns, which adds its 0.2 ns
    found = figures(run_unselected(f"unselected_pullup_{case}"))
    print(case, found["u3_pullup_on_ns"])
    assert found["u3_pullup_on_ns"] == pytest.approx(expected, abs=CLOSE)
