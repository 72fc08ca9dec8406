# ---------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extracted netlist as one device
# ---------------------------------------------------------------------------
"""Magic writes every finger of a multi-finger MOSFET as its own instance,
which more than doubles the device evaluations of the extracted integ1. Fingers
with the same gate, bulk, model, width and length between the same two nets
are written once with m set to their count. Drain and source areas and
perimeters are summed per net and divided by m, so the junctions are unchanged.
The kit draws one mismatch value per instance and scales it by
1/sqrt(l w mult), so mult is set to the count as well: the merged device then
spreads as the average of its fingers, where m alone would give every finger
the spread of one. Every other line passes through as written."""

import sys

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "Xx" or "fet" not in fields[5]:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep:
            raise NetlistError(f"unparsed device line: {line.strip()}")
        params[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"no {key} on device {name}")
        float(params[key])
    for key in ("m", "mult"):
        if key in params and float(params[key]) != 1:
            raise NetlistError(f"device {name} already has {key}={params[key]}")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    merged, out = {}, []
    for line in lines:
        if line.lstrip().startswith("+"):
            raise NetlistError("continuation lines are not handled")
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        first, second = sorted((drain, source))
        key = (first, second, gate, bulk, model, params["w"], params["l"])
        if key not in merged:
            merged[key] = {"name": name, "count": 0,
                           "nets": {first: [0.0, 0.0], second: [0.0, 0.0]}}
            out.append(key)
        entry = merged[key]
        entry["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            entry["nets"][net][0] += float(params[area])
            entry["nets"][net][1] += float(params[perimeter])

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        first, second, gate, bulk, model, width, length = item
        entry = merged[item]
        count = entry["count"]
        if first == second:
            drain_geo = source_geo = [value / 2 for value in entry["nets"][first]]
        else:
            drain_geo, source_geo = entry["nets"][first], entry["nets"][second]
        text.append(
            f"{entry['name']} {first} {gate} {second} {bulk} {model} "
            f"ad={drain_geo[0] / count:.6g} pd={drain_geo[1] / count:.6g} "
            f"as={source_geo[0] / count:.6g} ps={source_geo[1] / count:.6g} "
            f"w={width} l={length} m={count} mult={count}\n")
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    try:
        with open(sys.argv[1]) as handle:
            text = merge(handle.readlines())
    except (OSError, ValueError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.writelines(text)


if __name__ == "__main__":
    main()
