"""Code-sweep post-processor against synthetic sweeps."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, figures, run_command, tables_match

CASES = os.path.join(ROOT, "tests", "cases")
AMPLITUDES = [f"amplitude{code}_v" for code in range(16)]
FIGURES = AMPLITUDES + ["min_step_ratio", "idd_max_ma", "states_checked"]

# 1 mV on amplitudes, and the printed resolution on the ratio and the current
CLOSE = 1e-3

sys.path.insert(0, CASES)
import codes_tables  # noqa: E402


def table(name):
    return os.path.join(CASES, f"codes_{name}.txt")


def run(high="nominal_high", low="nominal_low", *options, python=sys.executable):
    command = [python, "-m", "lattx.measure.codes", "--high", table(high), "--low", table(low)]
    return run_command(command + list(options))


def test_tables_match_generator():
    tables_match("codes_tables")


def test_nominal_sweep():
    # outp and outn sit 0.2 V per code apart about mid-rail, swapped with the carrier
    result = run()
    found = figures(result)
    assert list(found) == FIGURES
    for code in range(16):
        assert found[f"amplitude{code}_v"] == pytest.approx(0.2 * code, abs=CLOSE)
    assert found["min_step_ratio"] == pytest.approx(1.0, abs=CLOSE)

    # the current peaks at 2.5 mA * 7 * 8 = 140 mA at codes 7 and 8
    assert found["idd_max_ma"] == pytest.approx(140.0, abs=CLOSE)
    assert "states_checked = 32" in result.stdout.splitlines()


def test_hand_calculation():
    # Carrier high: outp - outn = (1.70 + 0.1 k - 0.06 [k >= 8]) - (1.60 - 0.1 k)
    #                           = 0.10 + 0.2 k - 0.06 [k >= 8]
    # Carrier low:  outp - outn = (1.62 - 0.095 k) - (1.68 + 0.095 k + 0.04 [k = 3])
    #                           = -0.06 - 0.19 k - 0.04 [k = 3]
    # A(k) = (0.16 + 0.39 k - 0.06 [k >= 8] + 0.04 [k = 3]) / 2
    #      = 0.08 + 0.195 k - 0.03 [k >= 8] + 0.02 [k = 3]
    hand = [0.08 + 0.195 * k - (0.03 if k >= 8 else 0) + (0.02 if k == 3 else 0)
            for k in range(16)]
    assert hand[:5] == pytest.approx([0.08, 0.275, 0.47, 0.685, 0.86])
    assert hand[7:9] == pytest.approx([1.445, 1.61])
    assert hand[15] == pytest.approx(2.975)

    # The steps are 0.195 V but for 0.215 V into code 3, 0.175 V out of it and 0.165 V into
    # code 8. The mean step is (2.975 - 0.08) / 15 = 0.193 V, so the ratio is 0.165 / 0.193.
    ratio = 0.165 / 0.193
    assert ratio == pytest.approx(0.854922, abs=1e-6)

    # Carrier high: idd = 2 + 9 k mA, 137 mA at code 15. Carrier low: 20 + 20 k - k^2 mA,
    # 120 mA at code 10.
    found = figures(run("hand_high", "hand_low"))
    for code, value in enumerate(hand):
        print(f"code {code}: hand {value:.4f} V, printed {found[f'amplitude{code}_v']}")
        assert found[f"amplitude{code}_v"] == pytest.approx(value, abs=CLOSE)
    assert found["min_step_ratio"] == pytest.approx(ratio, abs=1e-4)
    assert found["idd_max_ma"] == pytest.approx(137.0, abs=CLOSE)
    assert found["states_checked"] == 32


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("where", ["early", "late"])
def test_step_ratio_against_half(side, where):
    # The smallest step, from code 1 or from code 12, is 0.49 or 0.51 of the mean step, and
    # the step at the other is 0.7 of it.
    found = figures(run(f"step_{side}_{where}_high", f"step_{side}_{where}_low"))
    value = found["min_step_ratio"]
    assert value == pytest.approx(0.51 if side == "inside" else 0.49, abs=1e-4)
    assert found["amplitude15_v"] - found["amplitude0_v"] == pytest.approx(3.0, abs=CLOSE)
    meets = value >= 0.5
    print(f"min_step_ratio = {value} against min 0.5: {'meets' if meets else 'fails'}")
    assert meets == (side == "inside")


@pytest.mark.parametrize("side, value", [("inside", 149.9), ("past", 150.1)])
@pytest.mark.parametrize("where", ["high", "low"])
def test_idd_against_limit(side, value, where):
    # the largest current lies in one sweep, with the other's largest at 140 mA
    high, low = ((f"idd_{side}_high", "nominal_low") if where == "high"
                 else ("nominal_high", f"idd_{side}_low"))
    found = figures(run(high, low))
    assert found["idd_max_ma"] == pytest.approx(value, abs=CLOSE)
    meets = found["idd_max_ma"] <= 150
    print(f"idd_max_ma = {found['idd_max_ma']} against max 150: "
          f"{'meets' if meets else 'fails'}")
    assert meets == (side == "inside")


def test_falling_step_gives_negative_ratio():
    # the step from code 7 falls by 0.1 of the mean step
    found = figures(run("step_falling_high", "step_falling_low"))
    assert found["min_step_ratio"] == pytest.approx(-0.1, abs=1e-4)
    assert found["amplitude8_v"] < found["amplitude7_v"]


def test_state_check_follows_the_supply():
    # vdd droops 20 mV per code to 3.0 V at code 15 and a stays 0.25 V below it, above
    # 0.9 * 3.0 = 2.7 V but below 0.9 * 3.3 = 2.97 V there
    found = figures(run("droop_high"))
    assert found["states_checked"] == 32


def test_sweep_column_name_is_free():
    # a current source swept as i-sweep reads as the voltage source's v-sweep
    assert figures(run("isweep_high")) == figures(run())


STATES = [
    ("state_high_a", "nominal_low", "code 4, carrier high", "v(a) is 2.9000 V, not above"),
    ("state_high_b", "nominal_low", "code 9, carrier high", "v(b) is 0.4000 V, not below"),
    ("state_high_clamp", "nominal_low", "code 15, carrier high",
     "v(clamp) is 0.3500 V, not below"),
    ("nominal_high", "state_low_b", "code 0, carrier low", "v(b) is 2.5000 V, not above"),
    ("nominal_high", "state_low_a", "code 11, carrier low", "v(a) is 0.5000 V, not below"),
    ("nominal_high", "state_low_clamp", "code 6, carrier low",
     "v(clamp) is 1.0000 V, not below"),
]


@pytest.mark.parametrize("high, low, point, message", STATES,
                         ids=[state[0] if "state" in state[0] else state[1] for state in STATES])
def test_wrong_state_prints_no_figure(high, low, point, message):
    result = run(high, low)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"codes: {point} (")
    assert message in lines[0]


def test_every_wrong_point_is_reported():
    # the sweeps swapped: a and b are wrong at every code of both
    result = run("nominal_low", "nominal_high")
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 64
    for side in ("high", "low"):
        for code in range(16):
            for signal in ("v(a)", "v(b)"):
                assert sum(line.startswith(f"codes: code {code}, carrier {side} (")
                           and f"): {signal} is" in line for line in lines) == 1


FAULTS = [
    ("missing high file", ("absent", "nominal_low"), [], "cannot read the high sweep"),
    ("missing low file", ("nominal_high", "absent"), [], "cannot read the low sweep"),
    ("garbled number", ("nominal_high", "garbled_low"), [], "'1.6O000000e+00' is not a number"),
    ("short row", ("nominal_high", "short_row_low"), [], "7 numbers under 8 names"),
    ("missing current column", (), ["--current", "i(vdd)"], "has no column i(vdd)"),
    ("missing phase column", (), ["--phases", "v(a),v(b),v(clmp)"], "has no column v(clmp)"),
    ("missing supply column", (), ["--supply", "v(vdd3)"], "has no column v(vdd3)"),
    ("fifteen rows", ("rows_15_high", "nominal_low"), [], "holds 15 rows"),
    ("out of order", ("out_of_order_high", "nominal_low"), [],
     "the sweep is at 6 where code 5 belongs"),
    ("flat amplitude", ("flat_high", "flat_low"), [], "no step ratio can be formed"),
    ("supply at zero", (), ["--supply", "idd"], "idd is 0 V at code 0"),
    ("one output", (), ["--outputs", "v(outp)"], "give OUTP,OUTN"),
    ("two phases", (), ["--phases", "v(a),v(b)"], "give A,B,CLAMP"),
]


@pytest.mark.parametrize("files, options, message", [fault[1:] for fault in FAULTS],
                         ids=[fault[0] for fault in FAULTS])
def test_fault_exits_nonzero(files, options, message):
    result = run(*(files or ("nominal_high", "nominal_low")), *options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("codes: ")
    assert message in result.stderr


def test_runs_under_path_python3():
    python = shutil.which("python3")
    assert python, "python3 is not on PATH"
    found = figures(run(python=python))
    assert found["states_checked"] == 32


def test_reads_what_ngspice_writes(tmp_path):
    # the hand case swept by ngspice through behavioural sources and written by wrdata
    (tmp_path / "codes_replay.sp").write_text(codes_tables.replay_deck())
    command = ["ngspice", "-b", "codes_replay.sp"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(tmp_path / "high.txt") as handle:
        assert handle.readline().split()[0] == "v-sweep"
    command = [sys.executable, "-m", "lattx.measure.codes", "--high", str(tmp_path / "high.txt"),
               "--low", str(tmp_path / "low.txt")]
    replayed = figures(run_command(command))
    hand = figures(run("hand_high", "hand_low"))
    assert list(replayed) == list(hand)
    for name, value in hand.items():
        assert replayed[name] == pytest.approx(value, abs=CLOSE), name
