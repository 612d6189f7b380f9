"""Shared fixtures of the lattx tests."""

import glob
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


class Outcome:
    """Exit code and output of a check run in this process."""

    def __init__(self, returncode, stdout):
        self.returncode = returncode
        self.stdout = stdout


def kit_env():
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    return env


@pytest.fixture
def generator(tmp_path):
    """Run the generator in KLayout on some cells, with optional overrides."""
    def run(cells, params=""):
        command = ["klayout", "-zz", "-r", os.path.join(ROOT, "lattx", "generate.py"),
                   "-rd", f"cells={cells}", "-rd", f"out={tmp_path}"]
        if params:
            command += ["-rd", f"params={params}"]
        print("run:", " ".join(command))
        result = subprocess.run(command, cwd=ROOT, env=kit_env(), capture_output=True,
                                text=True, timeout=600)
        print(result.stdout, result.stderr)
        return result
    run.out = tmp_path
    return run


@pytest.fixture
def built():
    """Path of a cell's GDS as make wrote it with the default sizes."""
    def path(cell):
        gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
        if not os.path.exists(gds):
            pytest.fail(f"build/gds/{cell}.gds is missing: run make first")

        # refuse a layout older than the generator, as make would rebuild it
        sources = glob.glob(os.path.join(ROOT, "lattx", "*.py")) + \
            glob.glob(os.path.join(ROOT, "lattx", "primitives", "*.py")) + \
            glob.glob(os.path.join(ROOT, "lattx", "tables", "*.py"))
        newer = [source for source in sources if os.path.getmtime(source) > os.path.getmtime(gds)]
        if newer:
            pytest.fail(f"build/gds/{cell}.gds is older than "
                        f"{os.path.relpath(newer[0], ROOT)}: run make first")
        print("read", os.path.relpath(gds, ROOT))
        return gds
    return path


def read_cell(path, cell):
    """Layout and top cell of a written GDS."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    assert top is not None, f"{path} has no cell {cell}"
    return layout, top


def port_labels(layout, top):
    """Port labels on the pin purpose, each repeated on the text purpose of its metal."""
    found = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            if info.datatype == 25:
                texts[shape.text.string] = (info.layer, 2)
            else:
                found[shape.text.string] = (info.layer, info.datatype)
    assert texts == found
    return found


def run_command(command):
    """Run a post-processor from the project root and show what it printed."""
    print("run:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    """The 'name = number' lines of a run that must have passed."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line: {line}"
        found[name] = float(value)
    return found


def tables_match(module_name):
    """Every table in tests/cases equals what its generator writes now."""
    cases = os.path.join(ROOT, "tests", "cases")
    sys.path.insert(0, cases)
    module = __import__(module_name)
    for name, text in module.cases().items():
        print("compare", name)
        with open(os.path.join(cases, name)) as handle:
            assert handle.read() == text, f"{name} differs from its generator's output"
