"""Merge parallel fingers of an extracted netlist into one instance each.

Writes the netlist that the benches simulate for the drawn divider. Magic
extracts every finger as its own device, which multiplies the divider's
device count by nine and the loop's simulation time by about 1.5. Fingers
with the same model, size and terminals are merged into one instance with
m (the device count) and mult (the kit's mismatch area), and each keeps its
share of the group's drain and source areas and perimeters, so the totals
are those of the extraction.
"""

import collections
import re
import sys

AREAS = ("ad", "as", "pd", "ps")
PARAM = re.compile(r"(\w+)=(\S+)")


def merge(lines):
    """Lines of the merged netlist, and the device counts before and after."""
    groups = collections.OrderedDict()
    out, slots = [], []
    for line in lines:
        if not line[:1].lower() == "x" or "=" not in line:
            out.append(line)
            continue
        head = line.split()
        name, drain, gate, source, bulk, model = head[:6]
        params = dict(PARAM.findall(line))
        if "m" in params or "mult" in params:
            raise ValueError(f"{name} is already multiplied")
        for area in AREAS:
            params.setdefault(area, "0")
        # A finger drawn the other way round swaps its drain and source
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, **{area: 0.0 for area in AREAS}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for area in AREAS:
            group[area] += float(params[area])

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, width, length = item
        group = groups[item]
        count = group["count"]
        shares = " ".join(f"{area}={group[area] / count:.6g}" for area in AREAS)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {shares} w={width} l={length} "
                      f"m={count} mult={count}")
    fingers = sum(group["count"] for group in groups.values())
    return merged, fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    try:
        merged, fingers, devices = merge(lines)
    except (ValueError, KeyError) as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")
    print(f"merged {fingers} fingers into {devices} devices: {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
