"""Guard-ring check against drawn test rings."""

import contextlib
import io
import os
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, Outcome
from lattx.checks import guard_ring

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import ring_layouts as layouts  # noqa: E402
from ring_layouts import Ring  # noqa: E402

# reported figures are rounded to 1 nm, and a hand figure must agree within 5 nm
CLOSE = 0.005
FIGURES = re.compile(r"contact gap ([\d.]+) um.*Metal1 gap ([\d.]+) um")


def entry(name, gds, cell, kind="substrate", supply="vss", inside=(5.0, 5.0)):
    return (f'[[ring]]\nname = "{name}"\ngds = "{gds}"\ncell = "{cell}"\nkind = "{kind}"\n'
            f'supply = "{supply}"\ninside = [{inside[0]}, {inside[1]}]\n')


def run(directory, rings, pdk_root=None):
    """Write the ring list into the directory and run the check there, in this process."""
    path = directory / "rings.toml"
    path.write_text(rings if isinstance(rings, str) else "\n".join(rings))
    print("check rings.toml in", directory)
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(directory)
        if pdk_root is not None:
            patch.setenv("PDK_ROOT", str(pdk_root))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            returncode = guard_ring.main(["rings.toml"])
    print(output.getvalue())
    return Outcome(returncode, output.getvalue())


def run_module(directory, rings):
    """Run the check as the build does, with the system Python from the directory."""
    command = [sys.executable, "-m", "lattx.checks.guard_ring", rings]
    print("run:", " ".join(command), "in", directory)
    result = subprocess.run(command, cwd=directory, env=dict(os.environ, PYTHONPATH=ROOT),
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.stderr == ""
    return result


def ring_lines(result):
    lines = {}
    for line in result.stdout.splitlines():
        found = re.match(r"ring (\S+) \(", line)
        if found:
            lines[found[1]] = line
    return lines


def gaps(line):
    found = FIGURES.search(line)
    assert found, f"no gaps in: {line}"
    return float(found[1]), float(found[2])


def verdict(result):
    return result.stdout.splitlines()[-1]


def one_ring(tmp_path, ring, kind="substrate", supply="vss", inside=(5.0, 5.0)):
    layouts.write(tmp_path / "one.gds", "one", [(ring, 0, 0)])
    return run(tmp_path, [entry("ring", "one.gds", "one", kind, supply, inside)])


def assert_fails(result, message):
    assert result.returncode == 1
    assert verdict(result).startswith("guard rings: FAIL")
    assert message in result.stdout


# clean rings

@pytest.mark.parametrize("size, contact_gap, loop", [((10000, 10000), 0.180, 38.080),
                                                     ((60000, 30000), 0.185, 178.080)])
def test_clean_rings_pass(tmp_path, size, contact_gap, loop):
    # the N-well ring reaches its label through Via1, Metal2, Via2 and Metal3
    layouts.write(tmp_path / "clean.gds", "clean", [
        (Ring(size=size), 0, 0),
        (Ring(kind="nwell", size=size, label="vdd", label_on="Metal3"), 100000, 0)])
    inside = (size[0] / 2000, size[1] / 2000)
    result = run(tmp_path, [
        entry("substrate", "clean.gds", "clean", inside=inside),
        entry("nwell", "clean.gds", "clean", "nwell", "vdd", (100 + inside[0], inside[1]))])
    assert result.returncode == 0
    assert verdict(result) == "guard rings: 2 of 2 pass"
    for name, line in ring_lines(result).items():
        assert line.endswith(": pass")
        assert f"loop {loop:.3f} um, width 0.480 um" in line
        assert gaps(line) == pytest.approx((contact_gap, 0.0), abs=1e-9)


def test_ring_in_a_deeper_hierarchy(tmp_path):
    layout = kdb.Layout()
    ring = Ring().draw(layout, "ring")
    middle = layout.create_cell("middle")
    middle.insert(kdb.CellInstArray(ring.cell_index(), kdb.Trans(kdb.Trans.R90, 0, 0)))
    top = layout.create_cell("deep")
    top.insert(kdb.CellInstArray(middle.cell_index(), kdb.Trans(12000, 3000)))
    layout.write(str(tmp_path / "deep.gds"))
    result = run(tmp_path, [entry("deep", "deep.gds", "deep", inside=(7.0, 8.0))])
    assert verdict(result) == "guard rings: 1 of 1 pass"
    assert gaps(ring_lines(result)["deep"]) == pytest.approx((0.180, 0.0), abs=1e-9)


# gaps against the pitch

@pytest.mark.parametrize("gap, passes", [(345, False), (335, True)])
def test_contact_gap_against_pitch(tmp_path, gap, passes):
    result = one_ring(tmp_path, Ring(bottom_gap=gap))
    line = ring_lines(result)["ring"]
    assert gaps(line) == pytest.approx((gap / 1000, 0.0), abs=1e-9)
    assert (result.returncode == 0) == passes
    assert line.endswith(": pass") == passes


@pytest.mark.parametrize("gap, passes", [(345, False), (335, True)])
def test_metal_gap_against_pitch(tmp_path, gap, passes):
    result = one_ring(tmp_path, Ring(metal_cut=(4830, gap)))
    line = ring_lines(result)["ring"]
    assert gaps(line) == pytest.approx((0.180, gap / 1000), abs=1e-9)
    assert (result.returncode == 0) == passes
    if not passes:
        assert f"Metal1 gap {gap / 1000:.3f} um over the 0.340 um pitch" in line


def assert_gap_without(tmp_path, contact, hand, place):
    """A clean ring without one contact reports the hand figure there and fails."""
    result = one_ring(tmp_path, Ring(skip=[contact]))
    line = ring_lines(result)["ring"]
    assert gaps(line)[0] == pytest.approx(hand, abs=CLOSE)
    assert place in line
    assert_fails(result, "contact gap 0.520 um over the 0.340 um pitch")


def test_hand_checked_gap_along_a_side(tmp_path):
    # The 10 um ring of 0.48 um has its contacts on a 0.34 um pitch from the corner contact
    # at (0.24, 0.24). Without contact 5 of the bottom side, contacts 4 and 6 stand two
    # pitches apart, so the gap between their edges is 2 * 0.34 - 0.16 = 0.52 um, centred
    # on the missing contact at x = 0.24 + 5 * 0.34 = 1.94 um.
    assert_gap_without(tmp_path, 5, 2 * 0.34 - 0.16, "contact gap 0.520 um at (1.940, 0.240)")


def test_hand_checked_gap_around_a_corner(tmp_path):
    # Contact 28 is the corner contact at (9.76, 0.24). Its neighbours on the bottom and
    # right sides stand one pitch from the corner each, so along the centre line their
    # edges are 0.34 - 0.08 = 0.26 um from the corner on either side.
    assert_gap_without(tmp_path, 28, 2 * (0.34 - 0.08), "at (9.760, 0.240)")


def test_hand_checked_gap_at_an_inner_corner(tmp_path):
    # The L-shaped ring has 0.48 um sides on an outline whose notch corner stands at
    # (4.9, 4.9) um, so every straight piece of its centre line is a whole number of 0.34 um
    # pitches: 28, 13, 15, 15, 13 and 28, 112 in all. Contact 56 stands at the inner corner
    # (4.66, 4.66), and without it the gap around that corner is 2 * 0.34 - 0.16 = 0.52 um.
    outline = [(0, 0), (10000, 0), (10000, 4900), (4900, 4900), (4900, 10000), (0, 10000)]
    hand = 2 * 0.34 - 0.16
    layouts.write(tmp_path / "l.gds", "l", [(Ring(outline=outline), 0, 0),
                                            (Ring(outline=outline, skip=[56]), 20000, 0)])
    result = run(tmp_path, [entry("whole", "l.gds", "l", inside=(2.0, 2.0)),
                            entry("open", "l.gds", "l", inside=(22.0, 2.0))])
    lines = ring_lines(result)
    assert "loop 38.080 um" in lines["whole"]
    assert gaps(lines["whole"]) == pytest.approx((0.180, 0.0), abs=1e-9)
    assert lines["whole"].endswith(": pass")
    assert gaps(lines["open"])[0] == pytest.approx(hand, abs=CLOSE)
    assert "contact gap 0.520 um at (24.660, 4.660)" in lines["open"]


def test_contact_off_the_line_counts_where_it_projects(tmp_path):
    # Corner contact 0 is moved 0.1 um outwards on both axes, still inside the corner square,
    # and contact 1 is removed. The nearest point of the centre line to the moved contact is
    # the corner itself, so the gap runs from the corner to contact 2, whose edge stands
    # 2 * 0.34 - 0.08 = 0.60 um along the bottom side.
    hand = 2 * 0.34 - 0.08
    result = one_ring(tmp_path, Ring(moved={0: (-100, -100)}, skip=[1]))
    line = ring_lines(result)["ring"]
    assert gaps(line)[0] == pytest.approx(hand, abs=CLOSE)
    assert "contact gap 0.600 um at (0.540, 0.240)" in line


def test_other_metal_does_not_close_a_gap(tmp_path):
    # The ring metal is cut from x = 4.70 um to 5.20 um, and a Metal1 wire of another net
    # crosses the ring at 4.75 um to 4.91 um, between the contacts at 4.66 um and 5.00 um.
    # Counted as ring metal, the wire would leave no gap over 0.29 um.
    result = one_ring(tmp_path, Ring(metal_cut=(4700, 500), crossing=(4750, 160)))
    assert gaps(ring_lines(result)["ring"]) == pytest.approx((0.180, 0.500), abs=1e-9)
    assert_fails(result, "Metal1 gap 0.500 um over the 0.340 um pitch")


@pytest.mark.parametrize("first, second", [("wide", "narrow"), ("narrow", "wide")])
def test_two_rings_report_their_own_gaps(tmp_path, first, second):
    layouts.write(tmp_path / "two.gds", "two", [(Ring(bottom_gap=345), 0, 0),
                                                (Ring(bottom_gap=335), 20000, 0)])
    points = {"wide": (5.0, 5.0), "narrow": (25.0, 5.0)}
    result = run(tmp_path, [entry(name, "two.gds", "two", inside=points[name])
                            for name in (first, second)])
    lines = ring_lines(result)
    assert list(lines) == [first, second]
    assert gaps(lines["wide"])[0] == pytest.approx(0.345, abs=1e-9)
    assert gaps(lines["narrow"])[0] == pytest.approx(0.335, abs=1e-9)
    assert "FAIL (contact gap 0.345 um" in lines["wide"]
    assert lines["narrow"].endswith(": pass")
    assert "worst contact gap: 0.345 um in wide" in result.stdout
    assert verdict(result) == "guard rings: FAIL (1 of 2 pass, failed wide)"
    assert result.returncode == 1


# rings that are not closed loops

@pytest.mark.parametrize("ring", [Ring(diffusion_cut=300), Ring(implant_cut=300),
                                  Ring(corner_notch=True)],
                         ids=["Activ", "pSD", "corner"])
def test_cut_diffusion_fails(tmp_path, ring):
    result = one_ring(tmp_path, ring)
    assert_fails(result, "no closed substrate diffusion loop around (5, 5) um, and the "
                         "substrate diffusion that spans it is open")


@pytest.mark.parametrize("kind, patch", [("substrate", "NWell"), ("nwell", "pSD")])
def test_patch_across_the_ring_opens_it(tmp_path, kind, patch):
    result = one_ring(tmp_path, Ring(kind=kind, patch=(patch, 4000, 300)), kind=kind)
    assert_fails(result, f"no closed {kind} diffusion loop around (5, 5) um, and the {kind} "
                         f"diffusion that spans it is open")


def test_p_plus_ring_in_a_well_is_no_nwell_ring(tmp_path):
    layouts.write(tmp_path / "p.gds", "p", [(Ring(kind="nwell", label="vdd"), 0, 0)],
                  [(14, 0, kdb.Box(-200, -200, 10200, 10200))])
    result = run(tmp_path, [entry("ring", "p.gds", "p", "nwell", "vdd")])
    assert_fails(result, "no closed nwell diffusion loop around (5, 5) um")
    assert "spans it" not in result.stdout


def test_ring_with_two_holes_fails(tmp_path):
    result = one_ring(tmp_path, Ring(bar=True), inside=(5.0, 2.0))
    assert_fails(result, "has 2 holes, not one")


def test_missing_ring_fails(tmp_path):
    result = one_ring(tmp_path, Ring(), inside=(30.0, 30.0))
    assert_fails(result, "no closed substrate diffusion loop around (30, 30) um")
    assert "spans it" not in result.stdout


def test_ring_of_the_other_kind_is_missing(tmp_path):
    result = one_ring(tmp_path, Ring(), kind="nwell")
    assert_fails(result, "no closed nwell diffusion loop around (5, 5) um")


def test_point_on_the_ring_fails(tmp_path):
    result = one_ring(tmp_path, Ring(), inside=(0.1, 5.0))
    assert_fails(result, "(0.1, 5) um lies on the ring diffusion, not in its hole")


def test_nested_rings_pick_the_innermost_around_the_point(tmp_path):
    layouts.write(tmp_path / "nested.gds", "nested", [
        (Ring(size=(20000, 20000)), 0, 0), (Ring(skip=[5]), 5000, 5000)])
    result = run(tmp_path, [entry("outer", "nested.gds", "nested", inside=(2.5, 10.0)),
                            entry("inner", "nested.gds", "nested", inside=(10.0, 10.0))])
    lines = ring_lines(result)
    assert "loop 78.080 um" in lines["outer"] and lines["outer"].endswith(": pass")
    assert "loop 38.080 um" in lines["inner"]
    assert gaps(lines["inner"])[0] == pytest.approx(0.520, abs=1e-9)
    assert verdict(result) == "guard rings: FAIL (1 of 2 pass, failed inner)"


def test_non_manhattan_ring_fails(tmp_path):
    layouts.write(tmp_path / "octagon.gds", "octagon", [(layouts.octagon_ring, 0, 0)])
    result = run(tmp_path, [entry("octagon", "octagon.gds", "octagon")])
    assert_fails(result, "the substrate diffusion around (5, 5) um is not Manhattan")


def test_ring_of_two_widths_fails(tmp_path):
    # The bottom side is widened outwards to 0.98 um. The check takes the centre line from a
    # ring of one width and refuses any other.
    extra = [(*kit_layer, kdb.Box(0, -500, 10000, 0)) for kit_layer in ((1, 0), (14, 0))]
    layouts.write(tmp_path / "wide.gds", "wide", [(Ring(), 0, 0)], extra)
    result = run(tmp_path, [entry("wide", "wide.gds", "wide")])
    assert_fails(result, "the ring is not of one width all round (mean 0.603 um)")


# supply labels

def test_wrong_supply_fails(tmp_path):
    result = one_ring(tmp_path, Ring(label="vdd"))
    assert_fails(result, "vss is not reached")


def test_label_beyond_a_missing_via_is_not_reached(tmp_path):
    result = one_ring(tmp_path, Ring(kind="nwell", label="vdd", label_on="Metal3",
                                     skip_via="Metal3"), kind="nwell", supply="vdd")
    assert_fails(result, "labels none: FAIL (vdd is not reached)")


@pytest.mark.parametrize("purpose", ["drawing", "pin", "text"])
def test_label_on_each_purpose_is_read(tmp_path, purpose):
    result = one_ring(tmp_path, Ring(purposes=(purpose,)))
    assert verdict(result) == "guard rings: 1 of 1 pass"


@pytest.mark.parametrize("via, passes", [(None, True), ("Metal2", False)])
def test_label_reached_down_through_metal2(tmp_path, via, passes):
    # the label sits on a Metal1 island in the hole, bridged to the ring on Metal2
    result = one_ring(tmp_path, Ring(island=True, skip_via=via))
    assert ring_lines(result)["ring"].endswith(": pass" if passes else "FAIL (vss is not reached)")


def test_ring_on_two_supplies_is_shorted(tmp_path):
    layouts.write(tmp_path / "short.gds", "short", [
        (Ring(extra_labels=["vdd"]), 0, 0),
        (Ring(kind="nwell", label="vdd", label_on="Metal3"), 20000, 0)])
    result = run(tmp_path, [entry("substrate", "short.gds", "short"),
                            entry("nwell", "short.gds", "short", "nwell", "vdd", (25.0, 5.0))])
    lines = ring_lines(result)
    assert lines["substrate"].endswith("labels vdd, vss: FAIL (shorted to vdd)")
    assert lines["nwell"].endswith(": pass")
    assert verdict(result) == "guard rings: FAIL (1 of 2 pass, failed substrate)"


def test_other_labels_are_not_supplies(tmp_path):
    result = one_ring(tmp_path, Ring(extra_labels=["guard"]))
    assert verdict(result) == "guard rings: 1 of 1 pass"


# files the check cannot read

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path, [entry("ring", "absent.gds", "absent")])
    assert_fails(result, "absent.gds: no such file")


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, garble):
    layouts.write(tmp_path / "good.gds", "good", [(Ring(), 0, 0)])
    data = (tmp_path / "good.gds").read_bytes()
    (tmp_path / "bad.gds").write_bytes(b"not a layout\n" if garble == "text"
                                       else data[:len(data) // 2])
    result = run(tmp_path, [entry("ring", "bad.gds", "good")])
    assert_fails(result, "bad.gds: cannot read the layout")


def test_missing_cell_fails(tmp_path):
    layouts.write(tmp_path / "one.gds", "one", [(Ring(), 0, 0)])
    result = run(tmp_path, [entry("ring", "one.gds", "other")])
    assert_fails(result, "one.gds has no cell other")


def test_unknown_layer_fails(tmp_path):
    layouts.write(tmp_path / "odd.gds", "odd", [(Ring(), 0, 0)],
                  [(200, 7, kdb.Box(20000, 0, 21000, 1000))])
    result = run(tmp_path, [entry("ring", "odd.gds", "odd")])
    assert_fails(result, "odd.gds: layer 200/7 is not in the kit's layer table")


def test_kit_layer_outside_the_generator_is_known(tmp_path):
    # 40/0 is Substrate.drawing in the kit's layer properties, a layer lattx never draws
    layouts.write(tmp_path / "kit.gds", "kit", [(Ring(), 0, 0)],
                  [(40, 0, kdb.Box(20000, 0, 21000, 1000))])
    result = run(tmp_path, [entry("ring", "kit.gds", "kit")])
    assert verdict(result) == "guard rings: 1 of 1 pass"


@pytest.mark.parametrize("damage, message", [("none", None),
                                             ("no map", "sg13g2.map is missing"),
                                             ("no properties", "sg13g2.lyp is missing"),
                                             ("garbled properties", "sg13g2.lyp: cannot read")])
def test_damaged_layer_table_fails(tmp_path, damage, message):
    kit_folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                              "klayout", "tech")
    copy = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    copy.mkdir(parents=True)
    for name in ("sg13g2.lyp", "sg13g2.map"):
        text = open(os.path.join(kit_folder, name)).read()
        if damage == "garbled properties" and name.endswith(".lyp"):
            text = text[:len(text) // 2]
        if damage != f"no {'map' if name.endswith('.map') else 'properties'}":
            (copy / name).write_text(text)
    layouts.write(tmp_path / "one.gds", "one", [(Ring(), 0, 0)])
    result = run(tmp_path, [entry("ring", "one.gds", "one")], pdk_root=tmp_path / "pdk")
    if message is None:
        assert verdict(result) == "guard rings: 1 of 1 pass"
    else:
        assert_fails(result, message)


def test_missing_layer_table_fails(tmp_path):
    layouts.write(tmp_path / "one.gds", "one", [(Ring(), 0, 0)])
    result = run(tmp_path, [entry("ring", "one.gds", "one")], pdk_root=tmp_path / "nokit")
    assert_fails(result, "the kit's layer table")
    assert "is missing" in verdict(result)


def test_failed_gds_fails_every_ring_on_it(tmp_path):
    layouts.write(tmp_path / "one.gds", "one", [(Ring(), 0, 0)])
    result = run(tmp_path, [entry("first", "absent.gds", "absent"),
                            entry("second", "one.gds", "one"),
                            entry("third", "absent.gds", "absent", inside=(1.0, 1.0))])
    lines = ring_lines(result)
    assert lines["first"].endswith("FAIL (absent.gds: no such file)")
    assert lines["second"].endswith(": pass")
    assert lines["third"].endswith("FAIL (absent.gds: no such file)")
    assert verdict(result) == "guard rings: FAIL (1 of 3 pass, failed first, third)"


RING = entry("ring", "one.gds", "one")
LISTS = [
    ("empty file", "", "no rings"),
    ("empty list", "ring = []\n", "no rings"),
    ("one table", RING.replace("[[ring]]", "[ring]"), "no rings"),
    ("not TOML", RING + "inside = [\n", "not TOML"),
    ("missing key", RING.replace('cell = "one"\n', ""), "ring 1 has no cell"),
    ("unknown key", RING + 'width = 0.48\n', "ring 1 has the unknown key width"),
    ("unknown top key", "pitch = 0.34\n" + RING, "unknown key pitch"),
    ("empty name", RING.replace('name = "ring"', 'name = ""'), "name must be a non-empty"),
    ("number as gds", RING.replace('"one.gds"', "1"), "gds must be a non-empty string"),
    ("unknown kind", RING.replace('"substrate"', '"deepwell"'),
     "unknown kind 'deepwell' (give substrate or nwell)"),
    ("point of one number", RING.replace("[5.0, 5.0]", "[5.0]"), "inside must be [x, y]"),
    ("point as text", RING.replace("[5.0, 5.0]", '["5", "5"]'), "inside must be [x, y]"),
    ("point not finite", RING.replace("[5.0, 5.0]", "[nan, 5.0]"), "inside must be [x, y]"),
    ("two rings of one name", RING + "\n" + RING, "two rings are named ring"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in LISTS],
                         ids=[case[0] for case in LISTS])
def test_malformed_ring_list_fails(tmp_path, text, message):
    layouts.write(tmp_path / "one.gds", "one", [(Ring(), 0, 0)])
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert len(result.stdout.splitlines()) == 1
    assert verdict(result).startswith("guard rings: FAIL (rings.toml")
    assert message in verdict(result)


def test_runs_as_a_module(tmp_path):
    layouts.write(tmp_path / "two.gds", "two", [(Ring(), 0, 0), (Ring(skip=[5]), 20000, 0)])
    (tmp_path / "rings.toml").write_text("\n".join([
        entry("clean", "two.gds", "two"), entry("open", "two.gds", "two", inside=(25.0, 5.0))]))
    result = run_module(tmp_path, "rings.toml")
    assert result.returncode == 1
    assert verdict(result) == "guard rings: FAIL (1 of 2 pass, failed open)"

    (tmp_path / "rings.toml").write_text(entry("clean", "two.gds", "two"))
    result = run_module(tmp_path, "rings.toml")
    assert result.returncode == 0
    assert verdict(result) == "guard rings: 1 of 1 pass"


def test_missing_ring_list_fails(tmp_path):
    result = run_module(tmp_path, "absent.toml")
    assert result.returncode == 1
    assert verdict(result) == ("guard rings: FAIL (absent.toml: cannot read "
                               "(No such file or directory))")


# tap rows

def tap_entry(name, gds, kind="substrate", supply="vss", contacts=4):
    return (f'[[tap_row]]\nname = "{name}"\ngds = "{gds}"\ncell = "row"\nkind = "{kind}"\n'
            f'supply = "{supply}"\ncontacts = {contacts}\n')


def with_ring(tmp_path, rows):
    """A clean ring and the given tap rows in one list."""
    layouts.write(tmp_path / "clean.gds", "clean", [(Ring(), 0, 0)])
    return run(tmp_path, [entry("ring", "clean.gds", "clean")] + rows)


@pytest.mark.parametrize("kind, supply", [("substrate", "vss"), ("nwell", "vdd")])
def test_clean_tap_row_passes(tmp_path, kind, supply):
    layouts.tap_row(tmp_path / "row.gds", kind, 4, supply)
    result = with_ring(tmp_path, [tap_entry("row", "row.gds", kind, supply, 4)])
    assert result.returncode == 0
    assert f"tap row row ({kind}, {supply}): 4 contacts, labels {supply}: pass" in result.stdout


@pytest.mark.parametrize("drawn", [3, 5])
def test_tap_row_with_one_contact_more_or_less_fails(tmp_path, drawn):
    layouts.tap_row(tmp_path / "row.gds", contacts=drawn)
    result = with_ring(tmp_path, [tap_entry("row", "row.gds", contacts=4)])
    assert_fails(result, f"{drawn} contacts on the tap, not 4")


def test_tap_row_on_the_wrong_supply_fails(tmp_path):
    layouts.tap_row(tmp_path / "row.gds", label="vdd")
    result = with_ring(tmp_path, [tap_entry("row", "row.gds")])
    assert_fails(result, "vss is not reached")


def test_tap_row_of_the_wrong_kind_fails(tmp_path):
    layouts.tap_row(tmp_path / "row.gds", kind="nwell", label="vss")
    result = with_ring(tmp_path, [tap_entry("row", "row.gds")])
    assert_fails(result, "no substrate diffusion")


def test_tap_row_contact_without_metal_fails(tmp_path):
    layouts.tap_row(tmp_path / "row.gds", bare=1)
    result = with_ring(tmp_path, [tap_entry("row", "row.gds")])
    assert_fails(result, "1 contacts without Metal1")


def test_missing_tap_row_gds_fails(tmp_path):
    result = with_ring(tmp_path, [tap_entry("row", "none.gds")])
    assert_fails(result, "none.gds: no such file")


@pytest.mark.parametrize("text, message", [
    ('[[tap_row]]\nname = "row"\n', "has no gds"),
    ('[[tap_row]]\nname = "row"\ngds = "row.gds"\ncell = "row"\nkind = "substrate"\n'
     'supply = "vss"\ncontacts = 0\n', "contacts must be a whole number above 0"),
    ('tap_row = 3\n', "give each tap row as a [[tap_row]] table")])
def test_malformed_tap_row_fails(tmp_path, text, message):
    layouts.write(tmp_path / "clean.gds", "clean", [(Ring(), 0, 0)])
    result = run(tmp_path, [text, entry("ring", "clean.gds", "clean")])
    assert_fails(result, message)
