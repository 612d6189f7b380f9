"""Agreement of two runs' figures."""

import argparse
import re
import sys

from lattx.measure.switching import NUMBER

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
TOLERANCE = re.compile(r"([A-Za-z_]\w*):(" + NUMBER.pattern + r")(%?)")


class AgreeError(Exception):
    pass


def read_figures(path):
    """Figures of a 'name = number' file; every line must be one."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise AgreeError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        found = LINE.fullmatch(line)
        if not found or not NUMBER.fullmatch(found.group(2)):
            raise AgreeError(f"{path}:{number}: '{line}' is not a 'name = number' line")
        if found.group(1) in figures:
            raise AgreeError(f"{path}:{number}: {found.group(1)} is given twice")
        figures[found.group(1)] = float(found.group(2))
    return figures


def parse_tolerance(text):
    """NAME:LIMIT for an absolute limit, NAME:LIMIT% for a share of the reference."""
    found = TOLERANCE.fullmatch(text)
    if not found:
        raise AgreeError(f"--within {text}: give NAME:LIMIT or NAME:LIMIT%")
    limit = float(found.group(2))
    if limit < 0:
        raise AgreeError(f"--within {text}: the limit cannot be negative")
    return found.group(1), limit, found.group(3) == "%"


def compare(reference, candidate, tolerances):
    """Lines of the comparison and whether every figure agreed."""
    lines, agreed = [], True
    for name, limit, relative in tolerances:
        for label, figures in (("reference", reference), ("candidate", candidate)):
            if name not in figures:
                raise AgreeError(f"the {label} has no figure {name}")
        first, second = reference[name], candidate[name]
        difference = abs(second - first)
        if relative:
            if first == 0:
                raise AgreeError(f"{name} is 0 in the reference, so a share of it is no limit")
            allowed = abs(first) * limit / 100
            shown = f"{limit:g} %"
        else:
            allowed = limit
            shown = f"{limit:g}"
        holds = difference <= allowed * (1 + 1e-12)
        agreed = agreed and holds
        lines.append(f"{'agree' if holds else 'DIFFER'}  {name}: {first:.6g} and {second:.6g}, "
                     f"difference {difference:.3g}, limit {shown}")
    return lines, agreed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lattx.measure.agree",
                                     description="Compare the figures of two runs of one bench.")
    parser.add_argument("reference", help="figures of the reference run, 'name = number' lines")
    parser.add_argument("candidate", help="figures of the run to compare")
    parser.add_argument("--within", action="append", required=True, metavar="NAME:LIMIT[%]",
                        help="largest difference of a figure, absolute or as a share of the "
                             "reference (repeatable)")
    args = parser.parse_args(argv)
    try:
        tolerances = [parse_tolerance(text) for text in args.within]
        lines, agreed = compare(read_figures(args.reference), read_figures(args.candidate),
                                tolerances)
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"agree: {args.candidate} {'agrees with' if agreed else 'differs from'} "
          f"{args.reference}")
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
