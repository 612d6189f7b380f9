"""Parallel-device merge of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")

# parameters that add up when MOS fingers merge; the rest must agree
MOS_SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?",
                   re.IGNORECASE)
NAME = re.compile(r"[A-Za-z_][\w.]*")
PASSED = ("c", "r", "v", "i", "l")


class MergeError(Exception):
    pass


def value_of(text, where):
    """A SPICE number with its scale suffix."""
    found = VALUE.fullmatch(text)
    if not found:
        raise MergeError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def spice_number(value):
    return f"{value:.9g}"


class Device:
    """One MOS or resistor instance of the netlist."""

    def __init__(self, name, nets, model, params, where):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.where = where

    def number(self, key, default):
        return value_of(self.params[key], self.where) if key in self.params else default

    def fixed(self, varying):
        """Parameters that must agree for a merge, numbers compared by value."""
        fixed = []
        for key in sorted(self.params):
            if key in varying:
                fixed.append((key, None))
            elif VALUE.fullmatch(self.params[key]):
                fixed.append((key, value_of(self.params[key], self.where)))
            else:
                fixed.append((key, self.params[key].lower()))
        return tuple(fixed)

    def merge_key(self):
        if self.model in MOS_MODELS:
            drain, gate, source, bulk = self.nets
            varying = MOS_SUMMED + ("m",)
            return ("mos", self.model, gate, bulk, frozenset((drain, source)),
                    self.fixed(varying))
        plus, minus, body = self.nets
        return ("res", self.model, body, frozenset((plus, minus)), self.fixed(("m",)))


def parse_device(line, where):
    """Split an instance line into a Device, or None for an instance of another subcircuit."""
    words = line.split()
    first_key = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional = words[:first_key]
    keyed = words[first_key:]
    if any("=" not in word for word in keyed):
        raise MergeError(f"{where}: a parameter stands before the model: {line}")
    if len(positional) < 3:
        raise MergeError(f"{where}: an instance needs a name, nets and a model: {line}")
    model = positional[-1]
    if model not in MOS_MODELS + RESISTOR_MODELS:
        return None
    count = 4 if model in MOS_MODELS else 3
    if len(positional) != count + 2:
        raise MergeError(f"{where}: {model} needs {count} nets, found {len(positional) - 2}")
    params = {}
    for word in keyed:
        key, _, text = word.partition("=")
        if not NAME.fullmatch(key) or not text:
            raise MergeError(f"{where}: '{word}' is not a parameter")
        key = key.lower()
        if key in params:
            raise MergeError(f"{where}: {key} is given twice")
        if key in MOS_SUMMED or key in ("l", "m"):
            value_of(text, where)
        params[key] = text
    device = Device(positional[0], positional[1:-1], model, params, where)
    if model in MOS_MODELS:
        for key in ("w", "l"):
            if key not in params:
                raise MergeError(f"{where}: {model} has no {key}")
    return device


def merged_mos(devices):
    """One MOS standing for parallel fingers, oriented as the first of them."""
    first = devices[0]
    sums = dict.fromkeys(MOS_SUMMED, 0.0)
    for device in devices:
        times = device.number("m", 1.0)
        flipped = device.nets[0] != first.nets[0]
        for key in MOS_SUMMED:
            target = SWAPPED.get(key, key) if flipped else key
            sums[target] += times * device.number(key, 1.0 if key == "ng" else 0.0)
    params = {key: text for key, text in first.params.items() if key != "m"}
    for key in MOS_SUMMED:
        if key in first.params or key in ("w", "ng"):
            params[key] = spice_number(sums[key])
    return Device(first.name, first.nets, first.model, params, first.where)


def merged_resistor(devices):
    """One resistor with m summed over parallel segments of one size."""
    first = devices[0]
    params = dict(first.params)
    params["m"] = spice_number(sum(device.number("m", 1.0) for device in devices))
    return Device(first.name, first.nets, first.model, params, first.where)


def device_line(device):
    params = " ".join(f"{key}={text}" for key, text in device.params.items())
    return " ".join([device.name, *device.nets, device.model, params]).rstrip()


def logical_lines(text, source):
    """Lines with their continuations joined, numbered as in the file."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"{source}:{number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def merge(text, source="netlist"):
    """Merge parallel devices in every subcircuit; returns the text and the device counts."""
    out = []
    block = []
    counts = {"before": 0, "after": 0}

    def flush():
        groups = {}
        order = []
        for item in block:
            if isinstance(item, Device):
                key = item.merge_key()
                if key not in groups:
                    groups[key] = []
                    order.append(("group", key))
                groups[key].append(item)
                counts["before"] += 1
            else:
                order.append(("line", item))
        for kind, item in order:
            if kind == "line":
                out.append(item)
                continue
            devices = groups[item]
            counts["after"] += 1
            if len(devices) == 1:
                out.append(device_line(devices[0]))
            elif devices[0].model in MOS_MODELS:
                out.append(device_line(merged_mos(devices)))
            else:
                out.append(device_line(merged_resistor(devices)))
        block.clear()

    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        lower = line.lower()
        if not line or line.startswith("*"):
            block.append(line)
        elif lower.startswith(".subckt"):
            flush()
            out.append(line)
        elif lower.startswith(".ends") or lower.startswith(".end"):
            flush()
            out.append(line)
        elif lower.startswith("."):
            block.append(line)
        elif lower[0] == "x":
            device = parse_device(line, where)
            block.append(device if device else line)
        elif lower[0] in PASSED and len(line.split()) >= 3:
            block.append(line)
        else:
            raise MergeError(f"{where}: cannot read '{line}'")
    flush()
    if counts["before"] == 0:
        raise MergeError(f"{source}: no MOS or resistor instance found")
    return "\n".join(out) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist, one device per finger")
    parser.add_argument("output", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        merged, counts = merge(text, str(args.netlist))
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    header = (f"* parallel devices merged by lattx.merge from {args.netlist.name}: "
              f"{counts['before']} devices in, {counts['after']} out\n")
    args.output.write_text(header + merged)
    print(f"merge: {args.netlist} has {counts['before']} devices, {args.output} has "
          f"{counts['after']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
