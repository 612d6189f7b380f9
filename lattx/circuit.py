"""Transistor-level cells: device tables with their layout order."""

from dataclasses import dataclass

from lattx import kit

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DIRECTIONS = ("in", "out", "inout")
SUBSTRATE = "vss"


@dataclass(frozen=True)
class Device:
    """One MOS device; width is the total over its fingers, in um."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int = 1

    @property
    def polarity(self):
        return kit.device(self.model)["polarity"]

    @property
    def thick(self):
        return self.model.startswith("sg13_hv")


@dataclass(frozen=True)
class Section:
    """Devices under one NWell and one oxide, drawn left to right as (pmos, nmos) columns.

    well is the net of the NWell and of its taps, None for a section of NMOS only; either
    name of a column may be None. ties lists the columns that a tie column follows, or is
    None to leave them to the generator. A compact section is drawn as one clock group
    (lattx/primitives/clock_group.py).
    """
    well: str
    columns: tuple
    ties: tuple = None
    compact: bool = False


@dataclass(frozen=True)
class Circuit:
    """A cell: ports as (net, direction), devices, sections left to right, and inner nets
    that are labelled in the layout so that benches can reach them after extraction."""
    name: str
    ports: tuple
    devices: tuple
    sections: tuple
    labels: tuple = ()

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise kit.ParameterError(f"{self.name}.device", name, "is not a device of the cell")

    @property
    def nets(self):
        found = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net not in found:
                    found.append(net)
        return found


def check(circuit):
    """Stop on a table the generator cannot draw or that disagrees with itself."""
    names = [device.name for device in circuit.devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise kit.ParameterError(f"{circuit.name}.devices", repeated, "names repeat")
    for device in circuit.devices:
        where = f"{circuit.name}.{device.name}"
        if device.model not in MODELS:
            raise kit.ParameterError(f"{where}.model", device.model,
                                     f"must be one of {', '.join(MODELS)}")
        facts = kit.device(device.model)
        fingers = kit.count(f"{where}.fingers", device.fingers)
        width = kit.length_nm(f"{where}.width", device.width)
        if width % (fingers * kit.GRID_NM) or width // fingers < facts["wmin_nm"]:
            raise kit.ParameterError(f"{where}.width", device.width,
                                     f"does not split into {fingers} fingers of at least "
                                     f"{facts['wmin_nm'] / 1000:g} um on the grid")
        kit.length_nm(f"{where}.length", device.length, facts["lmin_nm"])
    for net, direction in circuit.ports:
        if direction not in DIRECTIONS:
            raise kit.ParameterError(f"{circuit.name}.ports", (net, direction),
                                     f"direction must be one of {', '.join(DIRECTIONS)}")
        if net not in circuit.nets:
            raise kit.ParameterError(f"{circuit.name}.ports", net, "is on no device")
    for net in circuit.labels:
        if net not in circuit.nets:
            raise kit.ParameterError(f"{circuit.name}.labels", net, "is on no device")

    # every device in exactly one column of a section whose well it shares
    placed = []
    for section in circuit.sections:
        oxides = set()
        for column in section.columns:
            if len(column) != 2:
                raise kit.ParameterError(f"{circuit.name}.columns", column,
                                         "must be a (pmos, nmos) pair")
            for name, polarity in zip(column, "pn"):
                if name is None:
                    continue
                device = circuit.device(name)
                if device.polarity != polarity:
                    raise kit.ParameterError(f"{circuit.name}.columns", name,
                                             f"is not a {polarity}MOS device")
                if polarity == "n" and device.bulk != SUBSTRATE:
                    raise kit.ParameterError(f"{circuit.name}.{name}.bulk", device.bulk,
                                             f"must be the substrate net {SUBSTRATE}")
                if polarity == "p" and device.bulk != section.well:
                    raise kit.ParameterError(f"{circuit.name}.{name}.bulk", device.bulk,
                                             f"differs from the section's well {section.well}")
                oxides.add(device.thick)
                placed.append(name)
        if len(oxides) > 1:
            raise kit.ParameterError(f"{circuit.name}.sections", section.well,
                                     "mixes thick and thin oxide")
        if section.ties is not None and (
                list(section.ties) != sorted(set(section.ties))
                or any(not 0 <= index < len(section.columns) - 1 for index in section.ties)):
            raise kit.ParameterError(f"{circuit.name}.ties", section.ties,
                                     "must rise and name columns that another follows")
    missing = sorted(set(names) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or twice:
        raise kit.ParameterError(f"{circuit.name}.sections", missing or twice,
                                 "leave devices out" if missing else "place devices twice")
    return circuit


class Builder:
    """Collects the devices and columns of a circuit, gate by gate."""

    def __init__(self, name, ports, labels=()):
        self.name = name
        self.ports = tuple(ports)
        self.labels = tuple(labels)
        self.devices = []
        self.sections = []

    def section(self, well, ties=None, compact=False):
        self.sections.append((well, [], ties, compact))

    def _add(self, name, model, drain, gate, source, bulk, size):
        width, length = size[0], size[1]
        fingers = size[2] if len(size) > 2 else 1
        device = Device(name, model, drain, gate, source, bulk, width, length, fingers)
        self.devices.append(device)
        return device

    def column(self, pmos=None, nmos=None):
        self.sections[-1][1].append((pmos.name if pmos else None, nmos.name if nmos else None))

    def _models(self, thick):
        return ("sg13_hv_pmos", "sg13_hv_nmos") if thick else ("sg13_lv_pmos", "sg13_lv_nmos")

    def pmos(self, name, drain, gate, source, size, thick=False):
        return self._add(name, self._models(thick)[0], drain, gate, source,
                         self.sections[-1][0], size)

    def nmos(self, name, drain, gate, source, size, thick=False):
        return self._add(name, self._models(thick)[1], drain, gate, source, SUBSTRATE, size)

    def inverter(self, name, source, output, pmos, nmos, thick=False):
        well = self.sections[-1][0]
        self.column(self.pmos(f"MP_{name}", output, source, well, pmos, thick),
                    self.nmos(f"MN_{name}", output, source, SUBSTRATE, nmos, thick))

    def _pair(self, first, second, far_first):
        for pmos, nmos in ((second, first) if far_first else (first, second)):
            self.column(pmos, nmos)

    def nand2(self, name, near, far, output, pmos, nmos, thick=False, far_first=False,
              near_pmos=None):
        """near drives the NMOS next to the output, far the one on vss; far_first draws
        the far input's column first, and near_pmos sizes the near input's PMOS apart."""
        well = self.sections[-1][0]
        stack = f"{name}_stack"
        self._pair((self.pmos(f"MP_{name}_{near}", output, near, well, near_pmos or pmos,
                              thick),
                    self.nmos(f"MN_{name}_{near}", output, near, stack, nmos, thick)),
                   (self.pmos(f"MP_{name}_{far}", output, far, well, pmos, thick),
                    self.nmos(f"MN_{name}_{far}", stack, far, SUBSTRATE, nmos, thick)),
                   far_first)

    def nor2(self, name, near, far, output, pmos, nmos, thick=False, far_first=False):
        """near drives the PMOS next to the output, far the one on the well supply;
        far_first draws the far input's column first."""
        well = self.sections[-1][0]
        stack = f"{name}_stack"
        self._pair((self.pmos(f"MP_{name}_{near}", output, near, stack, pmos, thick),
                    self.nmos(f"MN_{name}_{near}", output, near, SUBSTRATE, nmos, thick)),
                   (self.pmos(f"MP_{name}_{far}", stack, far, well, pmos, thick),
                    self.nmos(f"MN_{name}_{far}", output, far, SUBSTRATE, nmos, thick)),
                   far_first)

    def transmission(self, name, source, output, on, off, pmos, nmos):
        """Passes source to output while on is high and off is low."""
        self.column(self.pmos(f"MP_{name}", output, off, source, pmos),
                    self.nmos(f"MN_{name}", output, on, source, nmos))

    def build(self):
        sections = tuple(Section(well, tuple(columns), None if ties is None else tuple(ties),
                                 compact)
                         for well, columns, ties, compact in self.sections)
        return check(Circuit(self.name, self.ports, tuple(self.devices), sections,
                             self.labels))


def spice(circuit):
    """The circuit as a SPICE subcircuit, ports in order."""
    lines = [f".subckt {circuit.name} {' '.join(net for net, _ in circuit.ports)}"]
    for device in circuit.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} "
                     f"{device.bulk} {device.model} w={device.width:g}u l={device.length:g}u "
                     f"ng={device.fingers} m=1")
    lines.append(f".ends {circuit.name}")
    return "\n".join(lines) + "\n"
