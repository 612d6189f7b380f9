"""Extracted leg resistance against a hand calculation."""

import csv
import json
import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_env
from lattx import cells

# rppd at tt: sheet resistance and contact resistance per head, from the kit's model card
SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0
WIDTH_OFFSET_UM = 0.006

# full leg as drawn
SLICES = 4
BALLAST_WIDTH_UM = 54.0
BALLAST_LENGTH_UM = 13.06

# largest slice current while a burst runs, study run W3/ff_cold
SLICE_MA = 46.0


def ballast_ohm():
    """Sheet resistance times squares plus both heads."""
    width = BALLAST_WIDTH_UM + WIDTH_OFFSET_UM
    return SHEET_OHM * BALLAST_LENGTH_UM / width + 2 * HEAD_OHM_UM / BALLAST_WIDTH_UM


def head_contacts(width_um, tech):
    """Contacts across a ballast head, as the kit's rppd cell counts them."""
    pitch = tech["Cnt_a"] + tech["Cnt_b"]
    return math.floor((width_um - 2 * tech["Cnt_d"] + tech["Cnt_b"] + tech["epsilon2"]) / pitch)


def switch_ohm(tmp_path):
    """On-resistance of one slice's pull-up, from a lone kit device."""
    env = kit_env()
    shutil.copy(os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                tmp_path / ".spiceinit")
    deck = os.path.join(ROOT, "tests", "cases", "switch_ron.sp")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, env=env, capture_output=True,
                            text=True, timeout=300)
    match = re.search(r"^switch_ohm = ([-+0-9.eE]+)$", result.stdout, re.M)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    return float(match.group(1))


def extracted_ohm():
    """Pull-up resistance of the extracted full leg at tt, simulated by signoff."""
    command = ["signoff", "sim", "signoff/primitives.toml", "output_leg", "--corner", "tt"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    path = os.path.join(ROOT, "build", "signoff", "primitives.sim.output_leg", "spec",
                        "values.csv")
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "leg_full_pullup" and row["where"] == "tt":
                assert row["netlist"] == "layout"
                return float(row["value"])
    pytest.fail(f"{path} has no leg_full_pullup figure at tt")


def test_ballast_hand_calculation_matches_kit_formula():
    # 260 ohm/sq over 13.06 / 54.006 squares plus 2 x 0.65 ohm of heads
    assert ballast_ohm() == pytest.approx(64.17, abs=0.05)


def test_ballast_contacts_carry_the_slice_current():
    path = os.path.join(kit_env()["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python",
                        "sg13g2_pycell_lib", "sg13g2_tech.json")
    with open(path) as handle:
        tech = json.load(handle)["techParams"]
    contacts = head_contacts(cells.CELLS["output_leg_full"][1]["ballast_width"], tech)
    # the kit rates each contact at 0.3 mA
    limit_ma = contacts * float(tech["rppdG2_ikspec"].rstrip("m"))
    print(f"{contacts} contacts, {limit_ma:.1f} mA against {SLICE_MA} mA")
    assert limit_ma >= SLICE_MA * 1.02


def test_full_leg_pullup_against_hand_calculation(tmp_path, built):
    # check that the leg signoff extracts is built and current
    built("output_leg_full")
    switch = switch_ohm(tmp_path)
    hand = (ballast_ohm() + switch) / SLICES
    extracted = extracted_ohm()
    print(f"switch {switch:.1f} ohm, ballast {ballast_ohm():.1f} ohm per slice, "
          f"hand {hand:.2f} ohm, extracted {extracted:.2f} ohm")
    # wiring adds a little, so the extracted leg sits at or just above the hand figure
    assert hand * 0.97 <= extracted <= hand * 1.10
