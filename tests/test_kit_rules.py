"""Kit-rule check against drawn test layouts."""

import contextlib
import io
import json
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, Outcome
from lattx.cells import CELLS
from lattx.checks import kit_rules

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rule_layouts as layouts  # noqa: E402

# drawn cases are written under the name of a real cell, as the check knows no other
CELL = "lv_nmos_row_2"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech")
SPACE = re.compile(r"  (\S+): space ([\d.]+) um, run ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\) um")
FAR = re.compile(r"  LU.b: N\+ active beyond \S+ um of every tie in "
                 r"\(([-\d.]+), ([-\d.]+); ([-\d.]+), ([-\d.]+)\) um")


def run(folder, cells, pdk_root=None):
    """Run the check in this process on the folder."""
    print("check", folder, " ".join(cells))
    with pytest.MonkeyPatch.context() as patch:
        if pdk_root is not None:
            patch.setenv("PDK_ROOT", str(pdk_root))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            returncode = kit_rules.main([str(folder)] + cells)
    print(output.getvalue())
    return Outcome(returncode, output.getvalue())


def check(tmp_path, shapes):
    layouts.write(tmp_path / f"{CELL}.gds", CELL, shapes)
    return run(tmp_path, [CELL])


def verdict(result):
    return result.stdout.splitlines()[-1]


def counts(result):
    line = next(line for line in result.stdout.splitlines() if line.startswith(f"{CELL}: "))
    return {name: int(count) for name, count in re.findall(r"(\S+) (\d+)[,:]", line)}


def spaces(result):
    return [found.groups() for found in map(SPACE.fullmatch, result.stdout.splitlines())
            if found]


def far_boxes(result):
    return [tuple(float(value) for value in found.groups())
            for found in map(FAR.fullmatch, result.stdout.splitlines()) if found]


def assert_verdict(result, failed):
    """Exit code and verdict of a one-cell run, and every count zero unless named."""
    if failed:
        assert result.returncode == 1
        assert verdict(result) == f"kit rules: FAIL (0 of 1 cells pass, failed {CELL})"
    else:
        assert result.returncode == 0
        assert verdict(result) == "kit rules: 1 of 1 cells pass"
    return counts(result)


def assert_input_fails(result, message):
    assert result.returncode == 1
    assert verdict(result).startswith("kit rules: FAIL")
    assert message in result.stdout


# wide-line spaces

@pytest.mark.parametrize("widths, space, run_nm, fails", [
    ((395, 395), 230, 1200, True),
    ((395, 395), 240, 1200, False),
    ((390, 390), 210, 1200, False),
    ((395, 395), 230, 1000, False),
    ((395, 395), 230, 1010, True),
    ((395, 200), 230, 1200, True),
    ((200, 395), 230, 1200, True)])
def test_metal2_wide_space(tmp_path, widths, space, run_nm, fails):
    result = check(tmp_path, layouts.lines("Metal2", widths, space, run_nm))
    found = assert_verdict(result, fails)
    assert found["M2.e"] == int(fails)
    assert sum(found.values()) == int(fails)


def test_notch_beside_wide_part_fails(tmp_path):
    result = check(tmp_path, layouts.notch("Metal2", 395, 200, 230, 1400))
    assert assert_verdict(result, True)["M2.e"] == 1
    [(name, space, run_um, x, y)] = spaces(result)
    assert (name, space, run_um, x) == ("M2.e", "0.230", "1.400", "0.510")


def test_lone_wide_line_passes(tmp_path):
    result = check(tmp_path, [("Metal2", kdb.Box(0, 0, 10010, 10010))])
    assert_verdict(result, False)


@pytest.mark.parametrize("width, space, fails", [(305, 215, True), (305, 220, False),
                                                 (300, 215, False)])
def test_metal1_wide_space(tmp_path, width, space, fails):
    result = check(tmp_path, layouts.lines("Metal1", (width, width), space, 1200))
    assert assert_verdict(result, fails)["M1.e"] == int(fails)


@pytest.mark.parametrize("space, fails", [(590, True), (600, False)])
def test_metal3_very_wide_space(tmp_path, space, fails):
    result = check(tmp_path, layouts.lines("Metal3", (10010, 200), space, 10010))
    found = assert_verdict(result, fails)
    assert found["M3.f"] == int(fails)
    assert found["M3.e"] == 0


def test_reported_space_and_run(tmp_path):
    # lines of 3 um moved 1.5 um apart along their length
    result = check(tmp_path, layouts.lines("Metal2", (395, 395), 230, 3000, stagger=1500))
    assert_verdict(result, True)
    [(name, space, run_um, x, y)] = spaces(result)
    assert name == "M2.e"
    assert float(space) == pytest.approx(0.230, abs=0.001)
    assert float(run_um) == pytest.approx(1.500, abs=0.001)
    assert (float(x), float(y)) == pytest.approx((0.510, 2.250), abs=0.005)


# reach of the ties

@pytest.mark.parametrize("reach, fails", [(19900, False), (20100, True)])
def test_active_against_tie_reach(tmp_path, reach, fails):
    result = check(tmp_path, layouts.tie() + layouts.active(reach))
    assert assert_verdict(result, fails)["LU.b"] == int(fails)


def test_reported_far_box(tmp_path):
    result = check(tmp_path, layouts.tie() + layouts.active(20100))
    assert_verdict(result, True)
    assert far_boxes(result) == [pytest.approx((21.0, 0.0, 21.1, 1.0), abs=0.001)]


def test_active_beyond_reach_on_the_diagonal_fails(tmp_path):
    # nearest corner 14.155 um up and across from the tie's corner, 20.018 um away
    corner = layouts.TIE + 14155
    box = kdb.Box(corner, corner, corner + 1000, corner + 1000)
    result = check(tmp_path, layouts.tie() + [("Activ", box)])
    assert assert_verdict(result, True)["LU.b"] == 1


@pytest.mark.parametrize("order", ["good then bad", "bad then good"])
def test_far_active_is_the_one_reported(tmp_path, order):
    # draw from left to right, the far part 0.1 um deep beside the tie's reach
    if order == "good then bad":
        first, second = layouts.active(19900, "left"), layouts.active(20100)
        expected = (21.0, 0.0, 21.1, 1.0)
    else:
        first, second = layouts.active(20100, "left"), layouts.active(19900)
        expected = (-20.1, 0.0, -20.0, 1.0)
    result = check(tmp_path, layouts.tie() + first + second)
    assert assert_verdict(result, True)["LU.b"] == 1
    assert far_boxes(result) == [pytest.approx(expected, abs=0.001)]


def test_active_in_nwell_is_ignored(tmp_path):
    shapes = layouts.tie() + layouts.active(50000)
    shapes.append(("NWell", kdb.Box(1500, -500, 51500, 1500)))
    assert_verdict(check(tmp_path, shapes), False)


# inputs that cannot be checked

def fake_pdk(tmp_path, change):
    """A kit with the real layer tables and a changed rule table."""
    tech = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    (tech / "drc" / "rule_decks").mkdir(parents=True)
    for name in ("sg13g2.lyp", "sg13g2.map"):
        (tech / name).symlink_to(os.path.join(TECH, name))
    with open(os.path.join(TECH, kit_rules.RULES)) as handle:
        table = json.load(handle)
    change(table["drc_rules"])
    (tech / kit_rules.RULES).write_text(json.dumps(table))
    return tmp_path / "pdk"


def test_missing_folder_fails(tmp_path):
    assert_input_fails(run(tmp_path / "absent", [CELL]), "absent: no readable folder")


def test_missing_gds_fails(tmp_path):
    assert_input_fails(run(tmp_path, [CELL]), f"{CELL}.gds: no such file")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / f"{CELL}.gds").write_bytes(b"not a layout")
    assert_input_fails(run(tmp_path, [CELL]), "cannot read the layout")


def test_wrong_top_cell_fails(tmp_path):
    layouts.write(tmp_path / f"{CELL}.gds", "other", layouts.tie())
    assert_input_fails(run(tmp_path, [CELL]), f"{CELL}.gds has no cell {CELL}")


def test_unknown_cell_fails(tmp_path):
    assert_input_fails(run(tmp_path, ["no_such_cell"]), "unknown cell no_such_cell")


def test_empty_pdk_fails(tmp_path):
    layouts.write(tmp_path / f"{CELL}.gds", CELL, layouts.tie())
    (tmp_path / "empty").mkdir()
    result = run(tmp_path, [CELL], pdk_root=tmp_path / "empty")
    assert_input_fails(result, "sg13g2_tech_default.json: cannot read")


@pytest.mark.parametrize("change, message", [
    (lambda rules: rules.pop("Mn_e_cr"), "no rule Mn_e_cr"),
    (lambda rules: rules.update(LU_b="twenty"), "LU_b is 'twenty', not a length in um")])
def test_broken_rule_table_fails(tmp_path, change, message):
    layouts.write(tmp_path / f"{CELL}.gds", CELL, layouts.tie())
    result = run(tmp_path, [CELL], pdk_root=fake_pdk(tmp_path, change))
    assert_input_fails(result, message)


# the built cells

def test_runs_on_the_built_cells(built):
    for cell in CELLS:
        built(cell)
    command = [sys.executable, "-m", "lattx.checks.kit_rules", "build/gds"]
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.stderr == ""
    assert result.returncode in (0, 1)
    lines = result.stdout.splitlines()
    assert all(any(line.startswith(f"{cell}: ") for line in lines) for cell in CELLS)
    if result.returncode == 0:
        assert lines[-1] == f"kit rules: {len(CELLS)} of {len(CELLS)} cells pass"
    else:
        assert re.fullmatch(rf"kit rules: FAIL \(\d+ of {len(CELLS)} cells pass, failed .+\)",
                            lines[-1])
