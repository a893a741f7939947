#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area.py : device-by-device footprint of pixel blocks from netlists
# ------------------------------------------------------------------------------
"""Footprint of each block, counted device by device from its SPICE netlist.

A MOS takes ng * (l + 0.48) + 0.48 um along its channel (contacted source and
drain per finger) by w / ng + 0.60 um across it; rhigh takes (l + 1.0) by
(w + 0.8) um for its heads; cap_cmim takes (w + 0.6) by (l + 0.6) um and is
counted apart, since it is placed over the devices. A block's area is
ROUTING times the sum of its devices, or its capacitor area if larger. A drawn
block (the core) counts as its box, read from its layout script's printout
(`core.box_um2 = N`), in place of its devices.
"""
import argparse
import re
import sys
from pathlib import Path

ROUTING = 2.0
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def to_um(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"unparsed size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)] * 1e6


def device_area(model, params):
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        w, l = to_um(params["w"]), to_um(params["l"])
        ng = int(params.get("ng", "1"))
        return (ng * (l + 0.48) + 0.48) * (w / ng + 0.60), 0.0
    if model == "rhigh":
        w, l = to_um(params["w"]), to_um(params["l"])
        return (l + 1.0) * (w + 0.8), 0.0
    if model == "cap_cmim":
        w, l = to_um(params["w"]), to_um(params["l"])
        return 0.0, (w + 0.6) * (l + 0.6)
    return None


def read_subcircuits(folder):
    """Map subcircuit name to its list of (model, params) instances."""
    blocks = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            raw = raw.split(";")[0].rstrip()
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            elif raw and not raw.startswith("*"):
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = words[1]
                blocks[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                if not nodes:
                    raise NetlistError(f"{path.name}: instance without a model: {line}")
                if "m" in params:
                    raise NetlistError(f"{path.name}: m= on an instance: {line}")
                blocks[current].append((nodes[-1], params))
    return blocks


def block_area(name, blocks):
    """Device area and capacitor area of one block, its subcircuits included."""
    if name not in blocks:
        raise NetlistError(f"no subcircuit {name}")
    devices = caps = 0.0
    for model, params in blocks[name]:
        counted = device_area(model, params)
        if counted is None:
            sub_devices, sub_caps = block_area(model, blocks)
        else:
            sub_devices, sub_caps = counted
        devices += sub_devices
        caps += sub_caps
    return devices, caps


def footprint(name, blocks):
    devices, caps = block_area(name, blocks)
    return max(ROUTING * devices, caps)


def core_box(path):
    """The drawn core's box in um2 from the layout script's log; a missing or garbled line fails."""
    log = Path(path)
    if not log.is_file():
        raise NetlistError(f"no layout log at {path}: run make layout first")
    found = re.findall(r"^core\.box_um2 = ([0-9.]+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise NetlistError(f"{path}: expected one line core.box_um2 = N, found {len(found)}")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--budget", type=float, required=True, help="um2")
    parser.add_argument("--counter", required=True, help="file with the flow's counter area in um2")
    parser.add_argument("--core-log", help="the layout script's log, with its core.box_um2 line")
    parser.add_argument("blocks", nargs="+")
    args = parser.parse_args(argv)
    try:
        blocks = read_subcircuits(args.cells)
        total = 0.0
        for name in args.blocks:
            area = footprint(name, blocks)
            total += area
            print(f"{name}_um2 = {area:.1f}")
        if args.core_log:
            box = core_box(args.core_log)
            print(f"core_um2 = {box:.1f}")
            total += box
        counter_file = Path(args.counter)
        if not counter_file.is_file():
            raise NetlistError(f"no counter area at {args.counter}: run the flow first")
        counter = float(counter_file.read_text().split()[0])
        print(f"counter_um2 = {counter:.1f}")
        total += counter
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    print(f"total_um2 = {total:.1f}")
    print(f"budget_um2 = {args.budget:.1f}")
    return 0 if total <= args.budget else 1


if __name__ == "__main__":
    sys.exit(main())
