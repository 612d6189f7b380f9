"""Cross-check of the driver's figures against hand numbers and synthetic run folders."""

import os
import sys

import pytest

from conftest import ROOT, run_command, tables_match
from lattx.measure import crosscheck

CASES = os.path.join(ROOT, "tests", "cases")
FOLDERS = os.path.join("tests", "cases", "crosscheck")

sys.path.insert(0, CASES)
import crosscheck_cases  # noqa: E402

NS = 1e-9

PLATEAU_15 = "plateau of code 15 against the divider (V)"
PLATEAU_7 = "plateau of code 7 against the divider (V)"
PEAK = "burst peak against the .dc plateau of code 15 (V)"
CURRENT = "burst supply current against the plateau over the coil (mA)"
TURNOFF = "turn-off against the clamp path and time constant (ns)"
TURNON = "turn-on against the sampling edges (periods)"
PULSE = "narrowest half-cycle against half a period less the dead time (%)"
POWERDOWN = "power-down at ff_hot against the parts' rows (uA)"
SWEEP_CURRENT = "largest supply current of the code sweep against the divider (mA)"
WINDOW_LATENCY = "window latency against the closing edge and the turn-off (ns)"
BURST_LATENCY = "burst latency against the closing edge and the turn-off (ns)"


def step_name(code):
    return f"code {code}, .dc sweep against the stepped transient (V)"


def periods_name(corner):
    return f"window cycles at {corner} against the periods in 3 us"


def phase_name(corner, phase):
    return f"window cycles at {corner} against the {phase} pulses"


def run(driver="nominal", parts="nominal", legs="nominal", steps="nominal", drop=None):
    options = {"--driver": os.path.join(FOLDERS, driver, "driver"),
               "--parts": os.path.join(FOLDERS, parts, "parts"),
               "--legs": os.path.join(FOLDERS, legs, "legs.txt"),
               "--steps": os.path.join(FOLDERS, steps, "steps.txt")}
    command = [sys.executable, "-m", "lattx.measure.crosscheck"]
    for option, value in options.items():
        if option != drop:
            command += [option, value]
    return run_command(command)


def verdicts(result):
    """Each check's verdict by its name, and the summary line."""
    *lines, summary = result.stdout.splitlines()
    found = {}
    for line in lines:
        name, _, rest = line.partition(": figure ")
        assert rest.endswith((": agrees", ": DIFFERS")), line
        assert name not in found, f"{name} is printed twice"
        found[name] = rest.endswith(": agrees")
    return found, summary


class Stub:
    """A run's figures by (bench.name, corner), in place of its folder."""

    def __init__(self, values):
        self.values = values

    def at(self, figure, corner):
        return self.values[(figure, corner)]

    def corners(self, bench):
        return sorted({corner for figure, corner in self.values
                       if figure.startswith(bench + ".")})


def stub_values(runs):
    found = {}
    for (bench, corner), logs in runs.items():
        if "sample" in corner:
            continue
        for figures in (logs["deck"], logs["post"] or {}):
            for name, value in figures.items():
                found[(f"{bench}.{name}", corner)] = value
    return found


def nominal():
    """Figures of the nominal run, as dictionaries that a test may change."""
    return {"driver": stub_values(crosscheck_cases.driver()),
            "parts": stub_values(crosscheck_cases.parts()),
            "legs": dict(crosscheck_cases.LEGS),
            "steps": {f"steps_amplitude_{code}": crosscheck_cases.step(code)
                      for code in range(16)}}


def checks_of(values):
    figures = crosscheck.Figures(Stub(values["driver"]), Stub(values["parts"]),
                                 values["legs"], values["steps"])
    return {check.name: check for check in crosscheck.checks(figures)}


# Hand divider: code k drives outp from k + 1 pull-ups against 15 - k pull-downs, and outn
# from 16 pull-downs, both in series with the 28 ohm coil.
DIVIDERS = [
    # equal legs of 21 ohm at 3.3 V: 3.3 * 28 / (28 + 21/16 + 21/16) = 92.4 / 30.625
    ("equal legs, code 15", 15, 3.3, 21.0, 21.0, 3.017143),
    # half the supply behind 21/16 ohm: 1.65 * 28 / (28 + 1.3125 + 1.3125) = 46.2 / 30.625
    ("equal legs, code 7", 7, 3.3, 21.0, 21.0, 1.508571),
    # one unit in sixteen: 3.3 / 16 * 28 / 30.625
    ("equal legs, code 0", 0, 3.3, 21.0, 21.0, 0.188571),
    # 3.3 * 28 / (28 + 20/16 + 40/16) = 92.4 / 31.75
    ("20 ohm up, 40 ohm down, code 15", 15, 3.3, 20.0, 40.0, 2.910236),
    # outp: 8/20 = 0.4 S up against 8/40 = 0.2 S down, 2.2 V behind 1/0.6 = 1.666667 ohm;
    # outn: 40/16 = 2.5 ohm; 2.2 * 28 / (28 + 1.666667 + 2.5) = 61.6 / 32.166667
    ("20 ohm up, 40 ohm down, code 7", 7, 3.3, 20.0, 40.0, 1.915026),
    # swapped: 0.2 S up against 0.4 S down, 1.1 V behind 1.666667 ohm; outn 20/16 = 1.25 ohm;
    # 1.1 * 28 / (28 + 1.666667 + 1.25) = 30.8 / 30.916667
    ("40 ohm up, 20 ohm down, code 7", 7, 3.3, 40.0, 20.0, 0.996226),
]


@pytest.mark.parametrize("code, vdd, pullup, pulldown, hand",
                         [divider[1:] for divider in DIVIDERS],
                         ids=[divider[0] for divider in DIVIDERS])
def test_divider_by_hand(code, vdd, pullup, pulldown, hand):
    found = crosscheck.divider(code, vdd, pullup, pulldown)
    print(f"code {code}, {pullup:g} ohm up, {pulldown:g} ohm down at {vdd:g} V: "
          f"divider {found:.6f} V, hand {hand:.6f} V")
    assert found == pytest.approx(hand, rel=1e-5)


CLAMPS = [
    # bump 0.1 * 2 * 2 = 0.4 V, time constant 17 nH / (28 + 4) ohm = 0.53125 ns,
    # decay 0.53125 * ln(0.4 / 0.05) = 0.53125 * ln 8
    ("0.1 A, 2 ohm", 0.1, 2.0, 1.104703, 0.53125),
    # bump 0.02 * 4 = 0.08 V: 0.53125 * ln 1.6
    ("0.02 A, 2 ohm", 0.02, 2.0, 0.249689, 0.53125),
    # bump 0.01 * 4 = 0.04 V, inside the 50 mV band from the start
    ("0.01 A, 2 ohm", 0.01, 2.0, 0.0, 0.53125),
    # bump 0.1 * 2 * 6 = 1.2 V, time constant 17 / 40 = 0.425 ns, 0.425 * ln 24
    ("0.1 A, 6 ohm", 0.1, 6.0, 1.350674, 0.425),
]


@pytest.mark.parametrize("current, clamp, decay, constant", [clamp[1:] for clamp in CLAMPS],
                         ids=[clamp[0] for clamp in CLAMPS])
def test_clamp_decay_by_hand(current, clamp, decay, constant):
    found_decay, found_constant = crosscheck.clamp_decay(current, clamp)
    print(f"{current:g} A through 2 x {clamp:g} ohm: decay {found_decay / NS:.6f} ns "
          f"(hand {decay:.6f}), time constant {found_constant / NS:.6f} ns (hand {constant})")
    assert found_decay / NS == pytest.approx(decay, rel=1e-5, abs=1e-9)
    assert found_constant / NS == pytest.approx(constant, rel=1e-9)


# Hand references of the nominal run
HAND = {
    # 3.3 * 28 / (28 + 21.05424/16 + 20.66667/16) = 92.4 / 30.607557
    PLATEAU_15: 3.018862,
    # outp: 8 / 21.05424 = 0.379971 S up against 8 / 20.66667 = 0.387097 S down, so
    # 3.3 * 0.379971 / 0.767068 = 1.634672 V behind 1.303666 ohm; outn 1.291667 ohm;
    # 1.634672 * 28 / (28 + 1.303666 + 1.291667)
    PLATEAU_7: 1.496007,
    PEAK: 3.0188,
    # 1000 * 3.0188 / 28
    CURRENT: 107.814286,
    # Path 0.3 + 1.2 + 0.32 + 0.6314 = 2.4514 ns. Coil current 3.0188 / 28 = 0.107814 A,
    # clamp side 30.54508 / 16 = 1.909068 ohm, bump 0.107814 * 2 * 1.909068 = 0.411649 V,
    # time constant 17 / 31.818135 = 0.534287 ns, decay 0.534287 * ln(0.411649 / 0.05)
    # = 0.534287 * 2.108149 = 1.126356 ns.
    TURNOFF: 3.577756,
    # 1 - 0.15 + 8 / 2 / 62.5
    TURNON: 0.914,
    # 100 * (31.25 - 0.6345) / 62.5
    PULSE: 48.9848,
    # (2 * 20.95 + 41.76 + 83.38 + 166.60 + 3.97 + 4 * 5.18 + 84.13 + 46.12 + 7.75) / 1000
    POWERDOWN: 0.49633,
    # Code 7 draws the most: outp 1.6346722 V behind 1.3036659 ohm as above, so the coil
    # carries 1.6346722 / (1.3036659 + 1.2916669 + 28) = 0.0534288 A and outp sits at
    # 1.6346722 - 0.0534288 * 1.3036659 = 1.5650189 V; eight pull-ups of 21.05424 ohm carry
    # 8 * (3.3 - 1.5650189) / 21.05424 = 0.65924247 A.
    SWEEP_CURRENT: 659.242465,
    # 0.85 * 62.5 + 2.8688
    WINDOW_LATENCY: 55.9938,
    # 1.4 * 62.5 + 2.882
    BURST_LATENCY: 90.382,
}
for code in range(16):
    HAND[step_name(code)] = crosscheck_cases.step(code)
for corner in crosscheck_cases.CORNERS:
    # 3 us / 62.5 ns
    HAND[periods_name(corner)] = 48
    HAND[phase_name(corner, "a")] = HAND[phase_name(corner, "b")] = 48


def test_references_by_hand():
    found = checks_of(nominal())
    assert sorted(found) == sorted(HAND)
    for name, check in found.items():
        print(f"{name}: reference {check.reference:.6f}, hand {HAND[name]:.6f}")
        assert check.reference == pytest.approx(HAND[name], rel=1e-6)


def test_powerdown_sum_by_hand():
    # 41.90 + 41.76 + 83.38 + 166.60 + 3.97 + 20.72 + 84.13 + 46.12 + 7.75 = 496.33 nA
    values = nominal()
    figures = crosscheck.Figures(Stub(values["driver"]), Stub(values["parts"]), {}, {})
    found = crosscheck.powerdown_sum(figures, "ff_hot")
    print(f"power-down sum {found:.6f} uA, hand 0.496330 uA")
    assert found == pytest.approx(0.49633, rel=1e-9)

    # count each group of one twice and each shifter four times
    values["parts"][("powerdown.g1_leak_na", "ff_hot")] += 1.0
    values["parts"][("level_shifter.unit_leak_na", "ff_hot")] += 1.0
    found = crosscheck.powerdown_sum(figures, "ff_hot")
    print(f"with 1 nA more per group of one and per shifter: {found:.6f} uA, hand 0.502330 uA")
    assert found == pytest.approx(0.50233, rel=1e-9)


# The moved figure of each check: (run, key, sign). The figure, or the reference for a sign
# of -1, is set so that the figure lies the given distance from the hand reference.
MOVES = {
    PLATEAU_15: ("driver", ("codes.amplitude15_v", "tt"), 1),
    PLATEAU_7: ("driver", ("codes.amplitude7_v", "tt"), 1),
    PEAK: ("driver", ("burst.peak_v", "tt"), 1),
    CURRENT: ("driver", ("burst.idd_on_ma", "tt"), 1),
    TURNOFF: ("driver", ("burst.turnoff_ns", "tt"), 1),
    TURNON: ("driver", ("burst.turnon_periods", "tt"), 1),
    PULSE: ("driver", ("burst.min_pulse_pct", "tt"), 1),
    POWERDOWN: ("driver", ("powerdown.idd_ua", "ff_hot"), 1),
    SWEEP_CURRENT: ("driver", ("codes.idd_max_ma", "tt"), 1),
    WINDOW_LATENCY: ("driver", ("window.latency_ns", "tt"), 1),
    BURST_LATENCY: ("driver", ("burst.latency_ns", "tt"), 1),
}
for code in range(16):
    MOVES[step_name(code)] = ("driver", (f"codes.amplitude{code}_v", "tt"), 1)
for corner in crosscheck_cases.CORNERS:
    MOVES[periods_name(corner)] = ("driver", ("window.cycles", corner), 1)
    for phase in "ab":
        MOVES[phase_name(corner, phase)] = ("driver", (f"window.phase_{phase}_pulses", corner),
                                            -1)

# Tolerances: (share of the reference or amount, relative)
TOLERANCES = {PLATEAU_15: (0.02, True), PLATEAU_7: (0.02, True), PEAK: (0.01, True),
              CURRENT: (0.05, True), TURNOFF: (0.35, True), TURNON: (0.064, False),
              PULSE: (4.0, False), POWERDOWN: (0.35, True), SWEEP_CURRENT: (0.05, True),
              WINDOW_LATENCY: (0.5, False), BURST_LATENCY: (0.5, False)}
for code in range(16):
    TOLERANCES[step_name(code)] = (0.002, False)
for name in HAND:
    TOLERANCES.setdefault(name, (0, False))


@pytest.mark.parametrize("name", sorted(MOVES))
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("share, holds", [(0.99, True), (1.01, False)], ids=["inside", "past"])
def test_tolerance_edges(name, side, share, holds):
    run_name, key, sign = MOVES[name]
    tolerance, relative = TOLERANCES[name]
    allowed = tolerance * HAND[name] if relative else tolerance

    # place the figure just inside or just past, or one count off where nothing is allowed
    distance = side * (share * allowed if allowed else (0 if holds else 1))
    values = nominal()
    values[run_name][key] = HAND[name] + sign * distance
    check = checks_of(values)[name]
    print(f"{name}: figure {check.figure:.6f}, reference {check.reference:.6f}, "
          f"allowed {allowed:.6f}: {'agrees' if check.holds else 'DIFFERS'}")
    assert check.difference == pytest.approx(distance, abs=1e-6 * max(allowed, 1))
    assert check.holds == holds


def test_cases_match_generator():
    tables_match("crosscheck_cases")

    # a file the generator no longer writes would hide a dropped log
    written = set(crosscheck_cases.cases())
    found = set()
    for folder, _, files in os.walk(os.path.join(CASES, "crosscheck")):
        found.update(os.path.relpath(os.path.join(folder, name), CASES) for name in files)
    print(f"compare {len(found)} files under crosscheck with {len(written)} written")
    assert found == written


def test_nominal_agrees():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found, summary = verdicts(result)
    assert sorted(found) == sorted(HAND)
    assert all(found.values())
    assert summary == f"crosscheck: {len(HAND)} of {len(HAND)} agree"

    # the sample folder beside the corners holds 47 cycles and is no corner
    assert "sample" not in result.stdout


MOVED = [
    # 32 ohm down: the divider of code 15 falls to 92.4 / (28 + 1.315890 + 2) = 2.9505 V,
    # 0.0683 V under the plateau and 0.0590 V allowed, that of code 7 rises to 1.7643 V, and
    # its current falls to 535.6 mA against the sweep's 644.2 mA
    ("pull-down leg", {"legs": "rdn_moved"}, [PLATEAU_15, PLATEAU_7, SWEEP_CURRENT]),
    # 0.9104 V against 0.9134 V +- 2 mV
    ("code step", {"steps": "step_moved"}, [step_name(4)]),
    # 3.0550 V against 3.0188 V +- 0.0302 V
    ("burst peak", {"driver": "peak_moved"}, [PEAK]),
    # 114.0 mA against 107.81 mA +- 5.39 mA
    ("supply current", {"driver": "idd_moved"}, [CURRENT]),
    # 2.200 ns against 3.578 ns +- 1.252 ns, and the burst's latency of 90.382 ns against
    # 87.5 + 2.2 = 89.7 ns +- 0.5 ns
    ("turn-off", {"driver": "turnoff_moved"}, [TURNOFF, BURST_LATENCY]),
    # tree 1.5 ns, so 2.882 ns against 4.758 ns +- 1.665 ns
    ("tree delay", {"parts": "tree_moved"}, [TURNOFF]),
    # 0.990 periods against 0.914 +- 0.064
    ("turn-on", {"driver": "turnon_moved"}, [TURNON]),
    # 44.50 % against 48.98 % +- 4
    ("narrowest half-cycle", {"driver": "min_pulse_moved"}, [PULSE]),
    # 49 cycles at ff_cold against 48 periods and 48 pulses of each phase
    ("window of 49 cycles", {"driver": "window_49"},
     [periods_name("ff_cold"), phase_name("ff_cold", "a"), phase_name("ff_cold", "b")]),
    # 48 cycles at ss_hot against 47 b pulses
    ("b pulses", {"driver": "phase_moved"}, [phase_name("ss_hot", "b")]),
    # 0.700 uA against 0.496 uA +- 0.174 uA
    ("power-down current", {"driver": "powerdown_moved"}, [POWERDOWN]),
    # g8 at 500 nA: 0.5137 uA against 0.8297 uA +- 0.2904 uA
    ("group of eight leakage", {"parts": "leak_moved"}, [POWERDOWN]),
]


@pytest.mark.parametrize("folders, differing", [moved[1:] for moved in MOVED],
                         ids=[moved[0] for moved in MOVED])
def test_moved_figure_differs(folders, differing):
    result = run(**folders)
    assert result.returncode == 1
    assert result.stderr == ""
    found, summary = verdicts(result)
    assert sorted(found) == sorted(HAND)
    assert sorted(name for name, agrees in found.items() if not agrees) == sorted(differing)
    assert summary == f"crosscheck: {len(HAND) - len(differing)} of {len(HAND)} agree"


FAULTS = [
    ("missing legs file", {"legs": "absent"},
     "cannot read tests/cases/crosscheck/absent/legs.txt: no such file"),
    ("missing steps file", {"steps": "absent"},
     "cannot read tests/cases/crosscheck/absent/steps.txt: no such file"),
    ("missing driver folder", {"driver": "absent"},
     "the driver's run: no run of codes at tt in tests/cases/crosscheck/absent/driver"),
    ("missing parts folder", {"parts": "absent"},
     "the parts' run: no run of retimer_burst at tt in tests/cases/crosscheck/absent/parts"),
    ("missing run folder", {"driver": "no_burst_run"},
     "the driver's run: no run of burst at tt in tests/cases/crosscheck/no_burst_run/driver"),
    ("missing parts' run folder", {"parts": "no_retimer_powerdown"},
     "the parts' run: no run of retimer_powerdown at ff_hot"),
    ("missing run.log", {"driver": "no_burst_run_log"},
     "cannot read tests/cases/crosscheck/no_burst_run_log/driver/burst/tt/run.log: "
     "no such file"),
    ("missing post.log of the codes", {"driver": "no_codes_post"},
     "the driver's run: the run of codes at tt printed no amplitude15_v"),
    ("missing post.log of a window corner", {"driver": "no_window_post"},
     "the driver's run: the run of window at ff_hot printed no cycles"),
    ("missing post.log of the group", {"parts": "no_group_post"},
     "the parts' run: the run of group at tt printed no g8_turnoff_clamp_ns"),
    ("window of samples only", {"driver": "window_samples_only"},
     "the driver's run: no runs of window in tests/cases/crosscheck/window_samples_only/driver"),
    ("figure never printed", {"driver": "no_turnon"},
     "the driver's run: the run of burst at tt printed no turnon_periods"),
    ("step never printed", {"steps": "steps_short"},
     "the code-step run printed no steps_amplitude_15"),
    ("name twice in one log", {"driver": "peak_twice"},
     "tests/cases/crosscheck/peak_twice/driver/burst/tt/post.log:8: peak_v is printed twice "
     "with different numbers"),
    ("deck against post-processor", {"driver": "deck_against_post"},
     "tests/cases/crosscheck/deck_against_post/driver/burst/tt: peak_v differs between the "
     "deck and its post-processor"),
    ("garbled leg", {"legs": "legs_garbled"}, "full_rup_ohm"),
    ("missing option", {"drop": "--steps"}, "the following arguments are required: --steps"),
]


@pytest.mark.parametrize("options, message", [fault[1:] for fault in FAULTS],
                         ids=[fault[0] for fault in FAULTS])
def test_fault_exits_nonzero(options, message):
    result = run(**options)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("crosscheck: ")
    assert message in result.stderr


def test_garbled_copy_of_a_leg_is_refused():
    # the legs file holds nothing but figures, so a line that is not one is a fault
    result = run(legs="legs_garbled_copy")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("crosscheck: ")
    assert "2.O66667e+01" in result.stderr
