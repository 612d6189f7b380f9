"""Parallel-device merge of extracted netlists."""

import os
import sys

import pytest

from conftest import ROOT, run_command
from lattx import merge

CASES = os.path.join(ROOT, "tests", "cases")

FINGER = "X{n} {d} {g} {s} vdd sg13_hv_pmos ad={ad} pd=80u as={as_} ps=160u w=80u l={l}"


def finger(n, d="out", g="gp", s="vdd", l="0.4u", ad="15p", as_="27p"):
    return FINGER.format(n=n, d=d, g=g, s=s, l=l, ad=ad, as_=as_)


def netlist(*lines):
    return "\n".join([".subckt cell out gp gq vdd vss", *lines, ".ends cell"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_two_fingers_merge():
    text, counts = merge.merge(netlist(finger(0), finger(1)))
    found = devices(text)
    print(text)
    assert counts == {"before": 2, "after": 1}
    assert len(found) == 1
    values = params(found[0])
    assert float(values["w"]) == pytest.approx(160e-6)
    assert float(values["ng"]) == 2
    assert float(values["ad"]) == pytest.approx(30e-12)
    assert float(values["as"]) == pytest.approx(54e-12)
    assert float(values["pd"]) == pytest.approx(160e-6)
    assert float(values["ps"]) == pytest.approx(320e-6)
    assert values["l"] == "0.4u"


def test_swapped_drain_and_source_merge_with_their_areas_swapped():
    text, counts = merge.merge(netlist(finger(0), finger(1, d="vdd", s="out")))
    found = devices(text)
    print(text)
    assert counts["after"] == 1
    assert found[0][1:5] == ["out", "gp", "vdd", "vdd"]
    values = params(found[0])
    assert float(values["ad"]) == pytest.approx(42e-12)
    assert float(values["as"]) == pytest.approx(42e-12)
    assert float(values["pd"]) == pytest.approx(240e-6)


@pytest.mark.parametrize("other", [finger(1, l="0.45u"), finger(1, g="gq"), finger(1, d="n1")],
                         ids=["length", "gate", "drain"])
def test_different_devices_stay_apart(other):
    text, counts = merge.merge(netlist(finger(0), other))
    print(text)
    assert counts == {"before": 2, "after": 2}
    assert len(devices(text)) == 2


def test_same_length_in_another_spelling_merges():
    text, counts = merge.merge(netlist(finger(0, l="0.4u"), finger(1, l="4e-07")))
    assert counts["after"] == 1


def test_nothing_to_merge_is_kept_as_it_was():
    source = netlist(finger(0), "X1 out gp vss vss sg13_hv_nmos w=44u l=0.8u",
                     "Cw0 out vss 1e-15")
    text, counts = merge.merge(source)
    assert counts == {"before": 2, "after": 2}
    assert text == source


def test_resistor_segments_of_one_size_merge_by_m():
    text, counts = merge.merge(netlist("X0 out n1 vss rppd l=10.1u w=28u b=0",
                                       "X1 n1 out vss rppd l=10.1u w=28u b=0",
                                       "X2 out n1 vss rppd l=10.1u w=21u b=0",
                                       "X3 out n2 vss rppd l=10.1u w=28u b=0"))
    found = devices(text)
    print(text)
    assert counts == {"before": 4, "after": 3}
    assert params(found[0])["m"] == "2"
    assert all("m" not in params(words) for words in found[1:])


def test_continuation_lines_are_joined():
    text, counts = merge.merge(netlist(finger(0), "X1 out gp vdd vdd sg13_hv_pmos ad=15p",
                                       "+ pd=80u as=27p ps=160u w=80u l=0.4u"))
    assert counts["after"] == 1


@pytest.mark.parametrize("line", ["X0 out gp vdd sg13_hv_pmos w=80u l=0.4u",
                                  "X0 out gp vdd vdd sg13_hv_pmos w=80u l=0.4u ad=",
                                  "X0 out gp vdd vdd sg13_hv_pmos w=eighty l=0.4u",
                                  "X0 out gp vdd vdd sg13_hv_pmos l=0.4u",
                                  "X0 out gp w=80u vdd vdd sg13_hv_pmos l=0.4u",
                                  "X0 w=80u", "X0",
                                  "garbled line"],
                         ids=["nets", "empty", "number", "width", "order", "bare", "name",
                              "unknown"])
def test_garbled_line_fails(line):
    with pytest.raises(merge.MergeError) as error:
        merge.merge(netlist(finger(1), line))
    print(error.value)


def test_netlist_without_devices_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(netlist("Cw0 out vss 1e-15"))


def test_command_merges_the_slices(tmp_path):
    output = tmp_path / "leg.spice"
    result = run_command([sys.executable, "-m", "lattx.merge",
                          os.path.join(CASES, "merge_slices.spice"), str(output)])
    assert result.returncode == 0
    text = output.read_text()
    found = devices(text)
    assert len(found) == 4
    assert text.startswith("* parallel devices merged by lattx.merge")
    assert "Cw1 d1 vss 1.5e-15" in text
    ballasts = {words[1] + words[2]: params(words).get("m", "1") for words in found
                if words[4] == "rppd"}
    assert ballasts == {"outd0": "1", "outd1": "2"}


def test_command_fails_on_a_missing_file(tmp_path):
    result = run_command([sys.executable, "-m", "lattx.merge", str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")])
    assert result.returncode == 1
    assert "merge:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_merged_unit_keeps_a_drain_net_and_ballast_per_slice():
    path = os.path.join(ROOT, "build", "merged", "segment_unit_full.spice")
    gds = os.path.join(ROOT, "build", "gds", "segment_unit_full.gds")
    if not os.path.exists(path):
        pytest.fail("build/merged/segment_unit_full.spice is missing: run make merged first")
    if os.path.getmtime(path) < os.path.getmtime(gds):
        pytest.fail("build/merged/segment_unit_full.spice is older than the layout: run make merged")
    from lattx import cells
    slices = cells.CELLS["output_leg_full"][1]["slices"]
    found = devices(open(path).read())
    print("read", path)

    # each side: one pull-up, one pull-down and one ballast on every slice drain
    for side, output in (("p", "outp"), ("n", "outn")):
        ups = [words for words in found if words[2] == f"gpu_{side}" and words[5] == "sg13_hv_pmos"]
        downs = [words for words in found if words[2] == f"gpd_{side}" and words[5] == "sg13_hv_nmos"]
        drains = [next(net for net in (words[1], words[3]) if net not in ("vdd", "vss"))
                  for words in ups]
        assert len(ups) == slices and len(set(drains)) == slices
        assert sorted(next(net for net in (words[1], words[3]) if net != "vss")
                      for words in downs) == sorted(drains)
        ballasts = [words for words in found if words[4] == "rppd" and output in words[1:3]]
        assert sorted(next(net for net in words[1:3] if net != output)
                      for words in ballasts) == sorted(drains)
        assert all(params(words).get("m", "1") == "1" for words in ballasts)
        for words in ups + downs:
            assert float(params(words)["ng"]) == 2
