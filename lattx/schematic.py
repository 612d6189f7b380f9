"""xschem views of the stage cells, written from the generator's sizes."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from lattx import cells  # noqa: E402
from lattx.primitives import chain, logic  # noqa: E402

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\n"
STAGE_PITCH = 300


def _device(symbol, name, x, y, mos):
    model = os.path.splitext(os.path.basename(symbol))[0]
    return (f"C {{{symbol}}} {x} {y} 0 0 {{name={name}\nl={mos.length:g}u\n"
            f"w={mos.width:g}u\nng={mos.fingers}\nm=1\nmodel={model}\nspiceprefix=X\n}}\n")


def _label(number, x, y, net, flip):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} lab={net}}}\n"


class _Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def mos(self, kind, name, x, y, mos, gate, drain, source, bulk):
        symbol = f"sg13g2_pr/sg13_hv_{kind}.sym"
        self.lines.append(_device(symbol, name, x, y, mos))

        # the PMOS symbol has its source on top, the NMOS its drain
        top, bottom = (source, drain) if kind == "pmos" else (drain, source)
        for dx, dy, net, flip in ((20, -30, top, 1), (20, 0, bulk, 1), (20, 30, bottom, 1),
                                  (-20, 0, gate, 0)):
            self.labels += 1
            self.lines.append(_label(self.labels, x + dx, y + dy, net, flip))


def stages_sheet(title, stages, inputs, output):
    """Schematic text of a stage sequence; stage k drives net n{k+1}, the last one output."""
    sheet = _Sheet()
    for index, stage in enumerate(stages):
        x = 200 + index * STAGE_PITCH
        out = output if index == len(stages) - 1 else f"n{index + 1}"
        gate = inputs[index]
        if isinstance(stage, logic.Inverter):
            sheet.mos("pmos", f"MP{index}", x, -240, stage.pmos, gate["in"], out, "vdd", "vdd")
            sheet.mos("nmos", f"MN{index}", x, -100, stage.nmos, gate["in"], out, "vss", "vss")
            continue
        mid = f"m{index + 1}"
        outer = "b" if stage.inner == "a" else "a"
        for offset, pin in ((0, "a"), (120, "b")):
            sheet.mos("pmos", f"MP{index}{pin}", x + offset, -240, getattr(stage, f"pmos_{pin}"),
                      gate[pin], out, "vdd", "vdd")
        sheet.mos("nmos", f"MN{index}{stage.inner}", x, -100,
                  getattr(stage, f"nmos_{stage.inner}"), gate[stage.inner], out, mid, "vss")
        sheet.mos("nmos", f"MN{index}{outer}", x + 120, -100, getattr(stage, f"nmos_{outer}"),
                  gate[outer], mid, "vss", "vss")
    return "".join([HEADER, "G {}\nK {}\nV {}\nS {}\nF {}\nE {}\n",
                    f"T {{{title}}} 0 -460 0 0 0.3 0.3 {{}}\n",
                    "T {Written by lattx/schematic.py from the sizes in lattx/cells.py; "
                    "edit those and rerun make.} 0 -420 0 0 0.2 0.2 {}\n"] + sheet.lines)


def chain_sheet(name):
    params = dict(cells.CHAINS[name])
    stages = chain.sizes(**params)
    count = len(stages)
    inputs = [{"in": "in" if index == 0 else f"n{index}"} for index in range(count)]
    idle = stages[0][1]
    title = (f"Tapered inverter chain, {count} stages, taper {params['taper']:g}, last stage "
             f"{params['last_size']:g} um, input {idle} while idle")
    text = stages_sheet(title, [stage for stage, _ in stages], inputs, "out")
    ports = (("ipin", "in", 0), ("opin", "out", 1), ("iopin", "vdd", 1), ("iopin", "vss", 1))
    for number, (symbol, net, flip) in enumerate(ports):
        text += (f"C {{{symbol}.sym}} 40 {-360 + 30 * number} 0 {flip} "
                 f"{{name=p{number + 1} lab={net}}}\n")
    return text


def symbol(left, right):
    """Subcircuit symbol with inputs on the left and the other ports on the right."""
    rows = max(len(left), len(right))
    bottom = 10 + 20 * rows
    lines = [HEADER, 'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\n'
             'template="name=x1"\n}\nV {}\nS {}\nE {}\n',
             f"L 4 -60 -10 60 -10 {{}}\nL 4 -60 {bottom} 60 {bottom} {{}}\n",
             f"L 4 -60 -10 -60 {bottom} {{}}\nL 4 60 -10 60 {bottom} {{}}\n"]
    for side, pins in ((-1, left), (1, right)):
        for number, (pin, direction) in enumerate(pins):
            y = 10 + 20 * number
            tip = 80 * side
            lines.append(f"L 7 {60 * side} {y} {tip} {y} {{}}\n")
            lines.append(f"B 5 {tip - 2.5} {y - 2.5} {tip + 2.5} {y + 2.5} "
                         f"{{name={pin} dir={direction}}}\n")
            lines.append(f"T {{{pin}}} {55 * side} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}\n")
    lines.append(f"T {{@symname}} -60 -30 0 0 0.2 0.2 {{}}\nT {{@name}} -60 {bottom + 5} "
                 f"0 0 0.2 0.2 {{}}\n")
    return "".join(lines)


def main(argv):
    if len(argv) != 2 or argv[1] not in cells.CHAINS:
        print(f"usage: schematic.py CELL (one of {', '.join(cells.CHAINS)})", file=sys.stderr)
        return 2
    name = argv[1]
    folder = os.path.join(ROOT, "xschem")
    with open(os.path.join(folder, f"{name}.sch"), "w") as handle:
        handle.write(chain_sheet(name))
    with open(os.path.join(folder, f"{name}.sym"), "w") as handle:
        handle.write(symbol([("in", "in")], [("out", "out"), ("vdd", "inout"),
                                              ("vss", "inout")]))
    print(f"wrote xschem/{name}.sch and xschem/{name}.sym")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
