"""Agreement of two runs' figures."""

import sys

import pytest

from conftest import run_command


def agree(tmp_path, reference, candidate, *limits):
    paths = []
    for name, text in (("reference.txt", reference), ("candidate.txt", candidate)):
        path = tmp_path / name
        path.write_text(text)
        paths.append(str(path))
    command = [sys.executable, "-m", "lattx.measure.agree", *paths]
    for limit in limits:
        command += ["--within", limit]
    return run_command(command)


@pytest.mark.parametrize("first, second", [("3.0", "3.0029"), ("3.0029", "3.0")])
def test_relative_limit_holds_in_both_orders(tmp_path, first, second):
    result = agree(tmp_path, f"plateau_v = {first}\n", f"plateau_v = {second}\n",
                   "plateau_v:0.1%")
    assert result.returncode == 0


@pytest.mark.parametrize("first, second", [("3.0", "3.0031"), ("3.0031", "3.0")])
def test_just_past_the_relative_limit_differs(tmp_path, first, second):
    result = agree(tmp_path, f"plateau_v = {first}\n", f"plateau_v = {second}\n",
                   "plateau_v:0.1%")
    assert result.returncode == 1
    assert "DIFFER  plateau_v" in result.stdout


@pytest.mark.parametrize("first, second, code", [("1.500", "1.519", 0), ("1.519", "1.500", 0),
                                                 ("1.500", "1.521", 1), ("1.521", "1.500", 1)])
def test_absolute_limit(tmp_path, first, second, code):
    result = agree(tmp_path, f"turnoff_ns = {first}\n", f"turnoff_ns = {second}\n",
                   "turnoff_ns:0.02")
    assert result.returncode == code


def test_counts_must_be_equal(tmp_path):
    assert agree(tmp_path, "pulses = 96\n", "pulses = 96\n", "pulses:0").returncode == 0
    assert agree(tmp_path, "pulses = 96\n", "pulses = 97\n", "pulses:0").returncode == 1


def test_every_figure_is_reported_when_one_differs(tmp_path):
    result = agree(tmp_path, "a = 1\nb = 2\n", "a = 2\nb = 2\n", "a:0", "b:0")
    assert result.returncode == 1
    assert "DIFFER  a" in result.stdout and "agree  b" in result.stdout


@pytest.mark.parametrize("reference, candidate", [("a = 1\n", "b = 1\n"), ("b = 1\n", "a = 1\n")],
                         ids=["candidate", "reference"])
def test_missing_figure_fails(tmp_path, reference, candidate):
    result = agree(tmp_path, reference, candidate, "a:1")
    assert result.returncode == 1
    assert "has no figure a" in result.stderr


@pytest.mark.parametrize("text", ["a = one\n", "a 1\n", "a = 1\na = 2\n"],
                         ids=["word", "no_equals", "twice"])
def test_garbled_file_fails(tmp_path, text):
    result = agree(tmp_path, "a = 1\n", text, "a:1")
    assert result.returncode == 1
    assert "agree:" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_command([sys.executable, "-m", "lattx.measure.agree", str(tmp_path / "none"),
                          str(tmp_path / "none"), "--within", "a:1"])
    assert result.returncode == 1
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("limit", ["a", "a:", "a:-1", "a:1 %"])
def test_garbled_limit_fails(tmp_path, limit):
    assert agree(tmp_path, "a = 1\n", "a = 1\n", limit).returncode == 1


def test_share_of_a_zero_reference_fails(tmp_path):
    assert agree(tmp_path, "a = 0\n", "a = 0\n", "a:1%").returncode == 1
