#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each.

    merge_fingers.py EXTRACTED MERGED

Magic extracts every finger of a MOS device as an instance of its own, so the
drawn core's 164 fingers reach ngspice as 164 PSP instances where the
schematic has 13 devices, and they cost most of each transient run's time.
Fingers are merged where they are the same kit device with the same gate,
bulk, channel length and finger width, between the same two nets (in either
order). The merged device carries the fingers' total width as w, their count
as ng, and the sums of their drain and source areas and perimeters, each on
the net that it sits on; the kit's device then simulates it as PSP with nf=ng
and the drawn diffusion, as it does the schematic's multi-finger devices.
Every other line (HBTs, resistors, MIM units, the extracted capacitances) is
written unchanged. The file written says that it is generated, and by whom.
"""

import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUM_KEYS = ("w", "ng", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    """The netlist cannot be read as an extracted subcircuit."""


def value(text):
    """A SPICE number, such as 10u or 1.9p, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a kit MOS instance line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx":
        return None
    positional = [f for f in fields[1:] if "=" not in f]
    if len(positional) != 5 or positional[4].lower() not in MOS_MODELS:
        return None
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{fields[0]} has no {key}")
    d, g, s, b, model = positional
    return fields[0], d, g, s, b, model.lower(), params


def group_key(device):
    """Fingers merge when this is equal: device, gate, bulk, nets, l and finger width."""
    _, d, g, s, b, model, params = device
    ng = value(params.get("ng", "1"))
    finger = round(value(params["w"]) / ng * 1e9)  # nm
    rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUM_KEYS + ("l",)))
    return model, g, b, frozenset((d, s)), round(value(params["l"]) * 1e9), finger, rest


def merged_line(devices):
    """One instance line for a group of parallel fingers."""
    name, d, g, s, b, model, params = devices[0]
    if d == b:  # the net on the bulk is written as the source
        d, s = s, d
    width = fingers = 0.0
    area = {d: 0.0, s: 0.0}
    perimeter = {d: 0.0, s: 0.0}
    for _, dd, _, ss, _, _, p in devices:
        width += value(p["w"])
        fingers += value(p.get("ng", "1"))
        for net, a_key, p_key in ((dd, "ad", "pd"), (ss, "as", "ps")):
            area[net] = area.get(net, 0.0) + value(p.get(a_key, "0"))
            perimeter[net] = perimeter.get(net, 0.0) + value(p.get(p_key, "0"))
    if d == s:
        raise MergeError(f"{name} has its drain and source on one net, {d}")
    fields = [name, d, g, s, b, model,
              f"ad={area[d]:.6g}", f"pd={perimeter[d]:.6g}", f"as={area[s]:.6g}", f"ps={perimeter[s]:.6g}",
              f"w={width:.6g}", f"l={params['l']}", f"ng={int(round(fingers))}"]
    fields += [f"{k}={v}" for k, v in params.items() if k not in SUM_KEYS + ("l",)]
    return " ".join(fields)


def merge(text, source="the input"):
    """The netlist with parallel fingers merged, and (fingers before, devices after)."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source} holds no subcircuit")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError(f"{source} has no .ends")
    groups, out = {}, []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    if not groups:
        raise MergeError(f"{source} holds no kit MOS device")
    written = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in out]
    before = sum(len(g) for g in groups.values())
    header = (f"* Generated by layout/merge_fingers.py from {source}: {before} MOS fingers "
              f"merged into {len(groups)} devices. Do not edit.")
    return "\n".join([header] + written) + "\n", (before, len(groups))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged, (before, after) = merge(text, argv[1])
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {before} MOS fingers into {after} devices, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
