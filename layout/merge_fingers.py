# Merged-finger netlist of the core
#
# Run as: python3 layout/merge_fingers.py FLAT.spice SCHEMATIC.spice OUT.spice [--cell core]

import argparse
import math
import re
import sys
from collections import OrderedDict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    """SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"not a finite number: {text!r}")
    return value


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    """Port order of one subcircuit in a netlist."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"no .subckt {cell} in the schematic")


def parse_flat(text):
    """Ports, devices and capacitors of the extracted top cell."""
    ports = None
    devices = []
    capacitors = []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("."):
            raise NetlistError(f"unexpected card: {line}")
        elif head[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
        elif head[0] == "x":
            params = OrderedDict()
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    positional.append(word)
            if len(positional) < 2:
                raise NetlistError(f"device without nets or model: {line}")
            devices.append({"name": words[0], "nets": positional[:-1], "model": positional[-1], "params": params})
        elif head[0] == "r" and head.startswith("rfloat"):
            continue
        else:
            raise NetlistError(f"unexpected element: {line}")
    if ports is None:
        raise NetlistError("no .subckt line in the extracted netlist")
    return ports, devices, capacitors


def merge_mos(devices):
    """Parallel fingers of one size and one set of nets become one device.

    Width, gate count and junctions add up. A finger whose drain and source are swapped
    against the first one gives its drain values to the merged source and the reverse.
    Fingers whose four nets are one net (shorted dummies) are dropped.
    """
    groups = OrderedDict()
    others = []
    dropped = 0
    for device in devices:
        if device["model"] not in MOS:
            others.append(device)
            continue
        if len(device["nets"]) != 4:
            raise NetlistError(f"{device['name']}: a MOS needs four nets")
        drain, gate, source, bulk = device["nets"]
        if len({drain, gate, source, bulk}) == 1:
            dropped += 1
            continue
        params = device["params"]
        for key in ("w", "l") + JUNCTIONS:
            if key not in params:
                raise NetlistError(f"{device['name']}: no {key}")
        multiplier = number(params.get("m", "1"))
        fingers = number(params.get("ng", "1"))
        width = number(params["w"])
        key = (device["model"], gate, bulk, frozenset((drain, source)),
               round(number(params["l"]) * 1e9), round(width / fingers * 1e9))
        entry = groups.get(key)
        if entry is None:
            entry = {"name": device["name"], "model": device["model"], "drain": drain, "gate": gate,
                     "source": source, "bulk": bulk, "l": number(params["l"]), "w": 0.0, "ng": 0.0,
                     "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "fingers": 0}
            groups[key] = entry
        straight = drain == entry["drain"]
        entry["w"] += width * multiplier
        entry["ng"] += multiplier * fingers
        entry["fingers"] += 1
        entry["ad"] += multiplier * number(params["ad" if straight else "as"])
        entry["as"] += multiplier * number(params["as" if straight else "ad"])
        entry["pd"] += multiplier * number(params["pd" if straight else "ps"])
        entry["ps"] += multiplier * number(params["ps" if straight else "pd"])
    return list(groups.values()), others, dropped


def merge_capacitors(capacitors):
    """Parallel wiring capacitors summed, each pair once."""
    pairs = OrderedDict()
    for first, second, value in capacitors:
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def clean_name(net, renames):
    """Magic's names for unlabelled nets are not SPICE-safe, so they get short ones."""
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        return net
    if net not in renames:
        renames[net] = f"net{len(renames) + 1}"
    return renames[net]


def merged_netlist(flat_text, schematic_text, cell="core"):
    ports = subckt_ports(schematic_text, cell)
    flat_ports, devices, capacitors = parse_flat(flat_text)
    nets = set(flat_ports)
    for device in devices:
        nets.update(device["nets"])
    for first, second, _ in capacitors:
        nets.update((first, second))
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NetlistError(f"ports missing from the extraction: {' '.join(missing)}")
    mos, others, dropped = merge_mos(devices)
    shorted = [device for device in others if len(set(device["nets"])) == 1]
    others = [device for device in others if len(set(device["nets"])) > 1]
    dropped += len(shorted)
    pairs = merge_capacitors(capacitors)

    renames = {}
    lines = [f"* {cell}, extracted by Magic with parallel fingers merged",
             f".subckt {cell} {' '.join(ports)}"]
    connected = set()
    for index, entry in enumerate(mos):
        nets = [clean_name(entry[k], renames) for k in ("drain", "gate", "source", "bulk")]
        connected.update(nets)
        lines.append(
            f"XM{index} {' '.join(nets)} {entry['model']} w={entry['w'] * 1e6:.6g}u l={entry['l'] * 1e6:.6g}u "
            f"ng={entry['ng']:.0f} ad={entry['ad'] * 1e12:.6g}p as={entry['as'] * 1e12:.6g}p "
            f"pd={entry['pd'] * 1e6:.6g}u ps={entry['ps'] * 1e6:.6g}u pre_layout=0")
    for index, device in enumerate(others):
        nets = [clean_name(net, renames) for net in device["nets"]]
        connected.update(nets)
        params = " ".join(f"{key}={value}" for key, value in device["params"].items())
        lines.append(f"XD{index} {' '.join(nets)} {device['model']} {params}".rstrip())
    floating = []
    for index, ((first, second), value) in enumerate(pairs.items()):
        a, b = clean_name(first, renames), clean_name(second, renames)
        lines.append(f"CW{index} {a} {b} {value * 1e15:.6g}f")
        floating.extend(net for net in (a, b) if net not in connected and net not in ports)
    # Wiring that touches no device gets a DC path, because the simulator cannot solve a floating node
    for index, net in enumerate(OrderedDict.fromkeys(floating)):
        lines.append(f"RF{index} {net} 0 1e15")
    lines.append(f".ends {cell}")

    total = sum(pairs.values())
    summary = (f"{len(devices)} devices in, {len(mos)} MOS and {len(others)} others out, "
               f"{dropped} shorted dummies dropped, {len(pairs)} capacitors, {total * 1e12:.3f} pF of wiring")
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("flat")
    parser.add_argument("schematic")
    parser.add_argument("out")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)
    try:
        with open(args.flat) as handle:
            flat_text = handle.read()
        with open(args.schematic) as handle:
            schematic_text = handle.read()
        text, summary = merged_netlist(flat_text, schematic_text, args.cell)
    except (OSError, NetlistError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {summary}")
    print(f"merge_fingers: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
