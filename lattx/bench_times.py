"""Time of the ngspice runs of a sign-off build."""

import argparse
import os
import sys
from dataclasses import dataclass


class TimesError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise TimesError(message)


@dataclass
class Run:
    bench: str
    seconds: float
    post_seconds: float


def modified(path):
    return os.stat(path).st_mtime_ns


def bench_name(root, folder):
    """The bench of a run folder such as spec/BENCH/CORNER, as its path below the build."""
    parent = os.path.relpath(os.path.dirname(folder), root)
    parts = parent.split(os.sep)
    if parts[0] == "spec" and len(parts) > 1:
        parts = parts[1:]
    return "/".join(parts)


def read_run(root, folder):
    deck = os.path.join(folder, "run.sp")
    log = os.path.join(folder, "run.log")
    post = os.path.join(folder, "post.log")
    where = os.path.relpath(folder, root)

    # take the deck and its log
    if not os.path.isfile(log):
        raise TimesError(f"{where}: run.sp has no run.log beside it, so the run did not finish "
                         f"or its log was removed")
    started, ended = modified(deck), modified(log)
    if ended <= started:
        raise TimesError(f"{where}: run.log ({(ended - started) / 1e9:+.3f} s) is not newer than "
                         f"run.sp, so it belongs to an earlier run")

    # take the post-processor where the bench has one
    post_seconds = 0.0
    if os.path.exists(post):
        finished = modified(post)
        if finished <= ended:
            raise TimesError(f"{where}: post.log ({(finished - ended) / 1e9:+.3f} s) is not newer "
                             f"than run.log, so it belongs to an earlier run")
        post_seconds = (finished - ended) / 1e9
    return Run(bench_name(root, folder), (ended - started) / 1e9, post_seconds), (started, ended)


def read_build(root):
    if not os.path.isdir(root):
        raise TimesError(f"{root} is not a folder")

    # find every deck below the build
    folders = []
    for folder, names, files in os.walk(root):
        names.sort()
        if "run.sp" in files:
            folders.append(folder)
        elif "run.log" in files:
            raise TimesError(f"{os.path.relpath(folder, root)}: run.log has no run.sp beside it")
    if not folders:
        raise TimesError(f"{root} holds no run.sp, so it is not the build folder of a "
                         f"signoff run that simulated anything")

    runs, spans = [], []
    for folder in folders:
        run, span = read_run(root, folder)
        runs.append(run)
        spans.append(span)
    return runs, spans


def most_at_once(spans):
    """Largest number of runs whose deck-to-log intervals overlap."""
    edges = sorted([(start, 1) for start, _ in spans] + [(end, -1) for _, end in spans])
    count = most = 0
    for _, step in edges:
        count += step
        most = max(most, count)
    return most


def overlap(count):
    return f"At most {count} run{'' if count == 1 else 's'} of this build overlapped."


def table(runs):
    benches = {}
    for run in runs:
        benches.setdefault(run.bench, []).append(run)

    # list the dearest bench first
    rows = sorted(benches.items(), key=lambda item: (-sum(run.seconds for run in item[1]), item[0]))
    lines = ["| Bench | Runs | Total (s) | Mean (s) | Post-processor total (s) |",
             "|---|---|---|---|---|"]
    for name, found in rows:
        total = sum(run.seconds for run in found)
        post = sum(run.post_seconds for run in found)
        lines.append(f"| {name} | {len(found)} | {total:.2f} | {total / len(found):.2f} | "
                     f"{post:.2f} |")

    # add the whole build
    total = sum(run.seconds for run in runs)
    post = sum(run.post_seconds for run in runs)
    lines.append(f"| all | {len(runs)} | {total:.2f} | {total / len(runs):.2f} | {post:.2f} |")
    return lines


def main(argv=None):
    parser = Parser(prog="python3 -m lattx.bench_times",
                    description="Print the number of ngspice runs of each bench of a signoff "
                                "build folder and their total and mean time, as a Markdown "
                                "table.")
    parser.add_argument("build", metavar="FOLDER",
                        help="signoff build folder, such as build/signoff/primitives")
    try:
        arguments = parser.parse_args(argv)
        runs, spans = read_build(arguments.build)
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1

    # ngspice -b prints no CPU time, so the modification times are all there is
    print(f"Wall-clock seconds of each ngspice run in {arguments.build}, from the modification "
          f"time of its run.sp to that of its run.log. signoff starts at most as many runs at "
          f"once as it has cores, one thread each, so a run's wall time approaches its CPU time "
          f"only while nothing else loads the machine. {overlap(most_at_once(spans))}")
    print()
    for line in table(runs):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
