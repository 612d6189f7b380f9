#!/usr/bin/env python3
"""Generator of the cross-check run folders."""

# Every file under crosscheck/ beside this script is written by it, and nothing else lives
# there: a case that misses a file misses it on purpose. Run it from anywhere to write them
# again. The nominal figures are those of a sign-off run of the driver at tt.

import copy
import os
import shutil

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
TEMPERATURES = {"tt": 27, "ss_hot": 125, "ss_cold": -40, "ff_hot": 125, "ff_cold": -40}
SUPPLIES = {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_hot": 3.6, "ff_cold": 3.6}

# plateaus of the .dc code sweep at tt, in V
AMPLITUDES = [0.1737, 0.3522, 0.5348, 0.7211, 0.9104, 1.1022, 1.2959, 1.4909,
              1.6866, 1.8824, 2.0777, 2.2717, 2.4637, 2.6528, 2.8381, 3.0188]

LEGS = {"vdd": 3.3, "full_rup_ohm": 21.05424, "full_rdn_ohm": 20.66667,
        "full_rclamp_ohm": 30.54508}

BURST = {"peak_v": 3.0188, "idd_on_ma": 108.89, "turnoff_ns": 2.882, "turnon_periods": 0.9181,
         "min_pulse_pct": 46.0964, "unit_dead_max_ns": 0.6345, "latency_ns": 90.382}

WINDOW = {"cycles": 48, "phase_a_pulses": 48, "phase_b_pulses": 48, "turnoff_ns": 2.8688,
          "latency_ns": 55.9938}

# power-down rows of the parts at ff_hot, in nA; with their counts they sum to 0.49633 uA
LEAKS = {"powerdown": {"g1_leak_na": 20.95, "g2_leak_na": 41.76, "g4_leak_na": 83.38,
                       "g8_leak_na": 166.60},
         "tree": {"tree_leak_na": 3.97},
         "level_shifter": {"unit_leak_na": 5.18},
         "retimer_powerdown": {"vddl_static_na": 84.13, "vddl_switching_na": 46.12,
                               "vdd_shifters_na": 7.75}}


def step(code):
    """Plateau of the code-step transient, up to 0.4 mV either side of the sweep."""
    return AMPLITUDES[code] + 1e-4 * (code % 9 - 4)


def run(deck=None, post=None):
    """One run folder's figures: those the deck prints and, with a post-processor, its own."""
    return {"deck": dict(deck or {}), "post": None if post is None else dict(post)}


def driver():
    codes = {f"amplitude{code}_v": value for code, value in enumerate(AMPLITUDES)}
    codes["idd_max_ma"] = 644.2252
    runs = {("codes", "tt"): run(post=codes),
            ("burst", "tt"): run(post=BURST),
            ("powerdown", "ff_hot"): run({"idd_ua": 0.5136657})}
    for corner in CORNERS:
        runs[("window", corner)] = run(post=WINDOW)

    # a mismatch sample is no corner, so its odd count must not be read
    runs[("window", "tt_sample_3")] = run(post={"cycles": 47, "phase_a_pulses": 47,
                                                "phase_b_pulses": 47})
    return runs


def parts():
    runs = {("retimer_burst", "tt"): run({"close_clamp_ns": 0.3}),
            ("level_shifter", "tt"): run({"x4_high_rise_ns": 1.2}),
            ("tree", "tt"): run({"tree_turnoff_ns": 0.32}),
            ("group", "tt"): run(post={"g8_turnoff_clamp_ns": 0.6314})}
    for bench, figures in LEAKS.items():
        runs[(bench, "ff_hot")] = run(figures)
    return runs


def changed(runs, bench, corner, log, name, value):
    found = copy.deepcopy(runs)
    found[(bench, corner)][log][name] = value
    return found


def spice(name, value):
    return f"{name} = {value:.6e}"


def echo(name, value):
    return f"{name} = {value:g}"


def post(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"


def run_log(bench, corner, figures):
    """An ngspice log whose figures sit among the lines ngspice prints around them."""
    supply = SUPPLIES[corner.partition("_sample")[0]]
    temperature = TEMPERATURES[corner.partition("_sample")[0]]
    lines = ["", "Note: No compatibility mode selected!", "", "",
             f"Circuit: * {bench} at {corner}", "",
             f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000", "",
             "Using KLU as Direct Linear Solver",
             "Note: Starting dynamic gmin stepping",
             "Note: Dynamic gmin stepping completed", "",
             "Initial Transient Solution", "--------------------------", "",
             "Node                                   Voltage",
             "----                                   -------",
             f"vdd                                  {supply:>9g}",
             f"vss                                  {0:>9g}", "",
             "Reference value :  1.20000e-07",
             "No. of Data Rows : 773",
             f"outp_min            =  {supply:.6e} at=  1.438060e-06",
             "idd_mean            =  5.136657e-07 from=  1.000000e-06 to=  1.500000e-06",
             spice("outp_min", supply)]

    # the tree bench echoes its figures, the others print them
    style = echo if bench == "tree" else spice
    lines += [style(name, value) for name, value in figures.items()]
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


def folder(runs):
    """Files of a sign-off run folder, by their path in it."""
    found = {}
    for (bench, corner), figures in runs.items():
        found[f"{bench}/{corner}/run.log"] = run_log(bench, corner, figures["deck"])
        if figures["post"] is not None:
            lines = [post(name, value) for name, value in figures["post"].items()]
            found[f"{bench}/{corner}/post.log"] = "\n".join(lines) + "\n"
    return found


def without(files, prefix):
    found = {path: text for path, text in files.items() if not path.startswith(prefix)}
    assert len(found) < len(files), prefix
    return found


def appended(files, path, line):
    found = dict(files)
    found[path] += line + "\n"
    return found


def figure_lines(figures, style=spice):
    return "".join(style(name, value) + "\n" for name, value in figures.items())


def legs_text(legs=LEGS):
    """The legs' figures as the driver's Makefile writes them: vdd from the corner's .param
    line, the rest from the ngspice log."""
    rest = {name: value for name, value in legs.items() if name != "vdd"}
    return f"vdd = {legs['vdd']:g}\n" + figure_lines(rest)


def steps_text(steps):
    return figure_lines({f"steps_amplitude_{code}": value for code, value in steps.items()})


def cases():
    """Path under tests/cases and text of every file."""
    nominal_steps = {code: step(code) for code in range(16)}
    drivers, part_sets, legs, steps = {}, {}, {}, {}

    # write the nominal run
    drivers["nominal"] = folder(driver())
    part_sets["nominal"] = folder(parts())
    legs["nominal"] = legs_text()
    steps["nominal"] = steps_text(nominal_steps)

    # move one figure per check
    legs["rdn_moved"] = legs_text(dict(LEGS, full_rdn_ohm=32.0))
    steps["step_moved"] = steps_text({**nominal_steps, 4: step(4) + 0.003})
    moved = {"peak_moved": ("burst", "tt", "post", "peak_v", 3.055),
             "idd_moved": ("burst", "tt", "post", "idd_on_ma", 114.0),
             "turnoff_moved": ("burst", "tt", "post", "turnoff_ns", 2.2),
             "turnon_moved": ("burst", "tt", "post", "turnon_periods", 0.99),
             "min_pulse_moved": ("burst", "tt", "post", "min_pulse_pct", 44.5),
             "window_49": ("window", "ff_cold", "post", "cycles", 49),
             "phase_moved": ("window", "ss_hot", "post", "phase_b_pulses", 47),
             "powerdown_moved": ("powerdown", "ff_hot", "deck", "idd_ua", 0.7)}
    for case, change in moved.items():
        drivers[case] = folder(changed(driver(), *change))
    part_sets["tree_moved"] = folder(changed(parts(), "tree", "tt", "deck", "tree_turnoff_ns",
                                             1.5))
    part_sets["leak_moved"] = folder(changed(parts(), "powerdown", "ff_hot", "deck",
                                             "g8_leak_na", 500.0))

    # drop runs, logs and figures
    nominal = drivers["nominal"]
    drivers["no_burst_run"] = without(nominal, "burst/")
    drivers["no_burst_run_log"] = without(nominal, "burst/tt/run.log")
    drivers["no_codes_post"] = without(nominal, "codes/tt/post.log")
    drivers["no_window_post"] = without(nominal, "window/ff_hot/post.log")
    samples_only = nominal
    for corner in CORNERS:
        samples_only = without(samples_only, f"window/{corner}/")
    drivers["window_samples_only"] = samples_only
    no_turnon = driver()
    del no_turnon[("burst", "tt")]["post"]["turnon_periods"]
    drivers["no_turnon"] = folder(no_turnon)
    part_sets["no_group_post"] = without(part_sets["nominal"], "group/tt/post.log")
    part_sets["no_retimer_powerdown"] = without(part_sets["nominal"], "retimer_powerdown/")
    short = dict(nominal_steps)
    del short[15]
    steps["steps_short"] = steps_text(short)

    # print a figure twice with two numbers
    drivers["peak_twice"] = appended(nominal, "burst/tt/post.log", "peak_v = 3.0190")
    drivers["deck_against_post"] = appended(nominal, "burst/tt/run.log", spice("peak_v", 3.019))

    # garble a leg's number, alone and beside a good copy
    legs["legs_garbled"] = legs["nominal"].replace("full_rup_ohm = 2.105424e+01",
                                                   "full_rup_ohm = 2.1O5424e+01")
    legs["legs_garbled_copy"] = legs["nominal"] + "full_rdn_ohm = 2.O66667e+01\n"
    assert legs["legs_garbled"] != legs["nominal"]

    # track the logs, which the project's .gitignore leaves out everywhere else
    found = {"crosscheck/.gitignore": "!*.log\n"}
    for case, files in drivers.items():
        found.update({f"crosscheck/{case}/driver/{path}": text for path, text in files.items()})
    for case, files in part_sets.items():
        found.update({f"crosscheck/{case}/parts/{path}": text for path, text in files.items()})
    found.update({f"crosscheck/{case}/legs.txt": text for case, text in legs.items()})
    found.update({f"crosscheck/{case}/steps.txt": text for case, text in steps.items()})
    return found


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))

    # clear the old folders, so that a dropped file stays dropped
    shutil.rmtree(os.path.join(here, "crosscheck"), ignore_errors=True)
    for name, text in cases().items():
        path = os.path.join(here, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        print("wrote", name)
