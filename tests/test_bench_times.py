"""Bench times of a sign-off build folder."""

import os
import sys

import pytest

from conftest import run_command

START = 1_800_000_000.0


def make_run(root, bench, corner, seconds, post=None, start=START):
    """A run folder whose run.log is the given seconds newer than its run.sp."""
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text(f"* {bench} at {corner}\n")
    os.utime(deck, (start, start))
    if seconds is not None:
        log = folder / "run.log"
        log.write_text("figure = 1\n")
        os.utime(log, (start + seconds, start + seconds))
    if post is not None:
        log = folder / "post.log"
        log.write_text("more = 2\n")
        os.utime(log, (start + seconds + post, start + seconds + post))
    return folder


def run(folder):
    return run_command([sys.executable, "-m", "lattx.bench_times", str(folder)])


def rows(result):
    """Table rows as {bench: (runs, total, mean, post)}, in printed order."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] != "Bench":
            found[cells[0]] = (int(cells[1]), *map(float, cells[2:]))
    return found


def failure(result, words):
    assert result.returncode == 1
    assert result.stdout == ""
    assert words in result.stderr
    assert result.stderr.startswith("bench_times: ")


@pytest.mark.parametrize("slow, fast", [("group", "powerdown"), ("powerdown", "group")])
def test_benches_in_both_orders(tmp_path, slow, fast):
    # check that each bench keeps its own runs, and the dearer one comes first
    for corner, seconds in (("tt", 30.0), ("ff_hot", 50.0)):
        make_run(tmp_path, slow, corner, seconds)
    for corner, seconds in (("tt", 2.0), ("ff_hot", 4.0)):
        make_run(tmp_path, fast, corner, seconds)
    found = rows(run(tmp_path))
    assert list(found) == [slow, fast, "all"]
    assert found[slow] == (2, 80.0, 40.0, 0.0)
    assert found[fast] == (2, 6.0, 3.0, 0.0)
    assert found["all"] == (4, 86.0, 21.5, 0.0)


def test_hand_computed_total(tmp_path):
    # 2.5 + 4.0 + 10.25 + 1.5 = 18.25 s over 4 runs, posts 0.5 + 1.25 = 1.75 s
    make_run(tmp_path, "window", "tt", 2.5, post=0.5)
    make_run(tmp_path, "window", "ss_hot", 4.0, post=1.25)
    make_run(tmp_path, "window", "ss_cold", 10.25)
    make_run(tmp_path, "leg", "tt", 1.5, start=START + 100)
    result = run(tmp_path)
    found = rows(result)
    assert found["window"] == (3, 16.75, 5.58, 1.75)
    assert found["leg"] == (1, 1.5, 1.5, 0.0)
    assert found["all"] == (4, 18.25, 4.56, 1.75)
    assert "Wall-clock" in result.stdout
    assert "At most 3 runs of this build overlapped" in result.stdout


def test_sample_folders_count_as_runs(tmp_path):
    # check that mismatch samples of one bench add up under that bench
    for seed in range(1, 4):
        make_run(tmp_path, "retimer_clear", f"tt_seed{seed}", 5.0, start=START + 10 * seed)
    found = rows(run(tmp_path))
    assert found["retimer_clear"] == (3, 15.0, 5.0, 0.0)
    assert "At most 1 run of this build overlapped" in run(tmp_path).stdout


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "group", "tt", 12.0)
    make_run(tmp_path, "group", "ss_hot", None)
    failure(run(tmp_path), "spec/group/ss_hot: run.sp has no run.log")


@pytest.mark.parametrize("seconds", [-3.0, 0.0])
def test_log_not_newer_than_deck_fails(tmp_path, seconds):
    make_run(tmp_path, "group", "tt", 12.0)
    make_run(tmp_path, "quarter", "ff_hot", seconds)
    failure(run(tmp_path), "spec/quarter/ff_hot: run.log")
    failure(run(tmp_path), "is not newer than run.sp")


def test_post_log_older_than_run_log_fails(tmp_path):
    folder = make_run(tmp_path, "group", "tt", 12.0, post=1.0)
    os.utime(folder / "post.log", (START + 5, START + 5))
    failure(run(tmp_path), "post.log (-7.000 s) is not newer than run.log")


def test_log_without_deck_fails(tmp_path):
    folder = make_run(tmp_path, "group", "tt", 12.0)
    (folder / "run.sp").unlink()
    failure(run(tmp_path), "spec/group/tt: run.log has no run.sp")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    failure(run(tmp_path), "holds no run.sp")


def test_missing_folder_fails(tmp_path):
    failure(run(tmp_path / "absent"), "is not a folder")


def test_missing_argument_fails():
    failure(run_command([sys.executable, "-m", "lattx.bench_times"]), "required")
