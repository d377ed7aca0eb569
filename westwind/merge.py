import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text, line):
    found = dict(re.findall(r"(\w+)=(\S+)", text))
    for name in (*SUMMED, "l"):
        if name not in found:
            raise MergeError(f"no {name} in: {line}")
    return found


def merge(lines):
    """Fingers of one transistor, extracted one a device, become one device with ng fingers.

    Two transistors merge when their model and length agree and they join the same gate and bulk and the
    same pair of diffusion nets in either order; widths, junction areas and perimeters add up.
    """
    devices, order, out = {}, [], []
    inside = False
    for line in lines:
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            inside = True
        if stripped.lower().startswith(".ends"):
            for key in order:
                out.append(device_line(key, devices[key]))
            devices, order = {}, []
            inside = False
        match = MOS.match(stripped)
        if inside and match:
            name, drain, gate, source, bulk, model, rest = match.groups()
            values = parameters(rest, stripped)
            key = (model.lower(), gate, bulk, *sorted((drain, source)), values["l"])
            if key not in devices:
                devices[key] = {"name": name, "drain": drain, "source": source, "ng": 0,
                                **{name: 0.0 for name in SUMMED}, "other": {k: v for k, v in values.items()
                                                                           if k not in (*SUMMED, "l", "ng", "m")}}
                order.append(key)
            merged = devices[key]
            fingers = int(number(values.get("ng", "1"))) * int(number(values.get("m", "1")))
            merged["ng"] += fingers
            for name in SUMMED:
                merged[name] += number(values[name]) * int(number(values.get("m", "1")))
            continue
        if stripped.lower().startswith(("x", "m")) and re.search(r"sg13_(lv|hv)_[np]mos", stripped, re.I):
            raise MergeError(f"transistor line not understood: {stripped}")
        out.append(line.rstrip("\n"))
    if inside:
        raise MergeError("netlist ends inside a subcircuit")
    return out


def device_line(key, device):
    model, gate, bulk, _, _, length = key
    sizes = " ".join(f"{name}={device[name]:.6g}" for name in SUMMED)
    other = " ".join(f"{name}={value}" for name, value in device["other"].items())
    return (f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
            f"{sizes} l={length} ng={device['ng']} {other}").rstrip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m westwind.merge")
    parser.add_argument("netlist")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.netlist)
        if not path.is_file():
            raise MergeError(f"{path}: no such file")
        lines = merge(path.read_text().splitlines())
        if not any(MOS.match(line) for line in lines):
            raise MergeError(f"{path}: no transistor found")
        Path(arguments.output).write_text("\n".join(lines) + "\n")
    except MergeError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
