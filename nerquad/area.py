"""Area estimate of each block from its netlist."""

import argparse
import ast
import collections
import dataclasses
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "nerquad_pll"

# Layout area taken as three times the drawn device area, for routing, spacing, guard rings and wells.
# This is a common first estimate; the drawn divider checks it.
LAYOUT_FACTOR = 3.0

# Diffusion length on each side of a finger where a transistor gives no ad and as, um
DIFFUSION_LENGTH = 0.29

# Area of the drawn divider from the signoff run of signoff/cml_div2.toml, um^2
DRAWN = {"cml_div2": 1541.6}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KINDS = ("mos", "resistor", "mim", "cells")


class NetlistError(ValueError):
    """A netlist line that the estimate cannot read."""


@dataclasses.dataclass
class Subcircuit:
    name: str
    params: dict
    lines: list


def number(text):
    """A SPICE number with its scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(text, params):
    """Value of a parameter: a number, a name or a braced expression of them."""
    text = text.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    value = number(text)
    if value is not None:
        return value
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read {text!r}") from None
    return _evaluate(tree.body, params, text)


def _evaluate(node, params, text):
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                 ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in params:
            raise NetlistError(f"{node.id} in {text!r} has no value")
        return params[node.id.lower()]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _evaluate(node.operand, params, text)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in operators:
        return operators[type(node.op)](_evaluate(node.left, params, text), _evaluate(node.right, params, text))
    raise NetlistError(f"cannot evaluate {text!r}")


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_params(tokens):
    """Positional tokens and name=value pairs, with spaces around '=' allowed."""
    joined = re.sub(r"\s*=\s*", "=", " ".join(tokens))
    positional, named = [], {}
    for token in re.findall(r"[^\s=]+=(?:\{[^}]*\}|'[^']*'|\S+)|\S+", joined):
        if "=" in token:
            name, value = token.split("=", 1)
            named[name] = value
        else:
            positional.append(token)
    return positional, named


def read_netlist(text):
    """Subcircuits of a netlist by name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            positional, named = split_params(tokens[1:])
            current = Subcircuit(positional[0], named, [])
            subcircuits[current.name] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and not tokens[0].startswith("."):
            current.lines.append(line)
    return subcircuits


def read_cell_sizes(path):
    """Width times height of every standard cell in a LEF file, um^2."""
    sizes = {}
    name = None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            name = words[1].lower()
        elif name and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes[name] = float(words[1]) * float(words[3].rstrip(";"))
    return sizes


def device_area(model, values):
    """(kind, drawn area in um^2) of one kit device, or None for a model that is not a kit device."""
    def value(name, default=None):
        if name in values:
            return values[name]
        if default is None:
            raise NetlistError(f"{model} has no {name}")
        return default

    if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        width, length, fingers = value("w"), value("l"), value("nf", 1.0)
        if "ad" in values and "as" in values:
            diffusion = values["ad"] + values["as"]
        else:
            diffusion = (fingers + 1) * (width / fingers) * DIFFUSION_LENGTH
        return "mos", (width * length + diffusion) * value("m", 1.0)
    if model.startswith("sky130_fd_pr__res_"):
        return "resistor", value("w") * value("l") * value("m", 1.0)
    if model.startswith("sky130_fd_pr__cap_mim_"):
        # The kit's mult scales only the mismatch, so m counts the units and mult is not multiplied in
        units = values.get("m", values.get("mult", values.get("mf", 1.0)))
        return "mim", value("w") * value("l") * units
    if model.startswith("sky130_fd_pr__cap_var"):
        return "mos", value("w") * value("l") * value("nf", 1.0) * value("m", 1.0)
    return None


def block_area(subcircuits, name, cell_sizes, params=None, missing=None):
    """Drawn area of one subcircuit by kind, with every instance below it multiplied out."""
    subcircuit = subcircuits[name]
    scope = {}
    for key, text in subcircuit.params.items():
        scope[key] = evaluate(text, scope)
    scope.update(params or {})
    areas = collections.Counter({kind: 0.0 for kind in KINDS})
    missing = set() if missing is None else missing
    for line in subcircuit.lines:
        tokens = line.split()
        if not tokens[0].startswith("x"):
            continue
        positional, named = split_params(tokens)
        model = positional[-1]
        values = {key: evaluate(text, scope) for key, text in named.items()}
        if model in subcircuits:
            count = values.pop("m", 1.0)
            inner = block_area(subcircuits, model, cell_sizes, values, missing)
            for kind in KINDS:
                areas[kind] += count * inner[kind]
        elif model in cell_sizes:
            areas["cells"] += cell_sizes[model] * values.get("m", 1.0)
        else:
            found = device_area(model, values)
            if found is None:
                missing.add(model)
            else:
                areas[found[0]] += found[1]
    return areas


def top_blocks(subcircuits, top=TOP):
    """Cell and count of every block that the top level instantiates, in order."""
    counts = collections.OrderedDict()
    for line in subcircuits[top].lines:
        if line.startswith("x"):
            positional, _ = split_params(line.split())
            counts[positional[-1]] = counts.get(positional[-1], 0) + 1
    return counts


def estimate(areas, factor=LAYOUT_FACTOR):
    """Layout area: the factor times the devices, and the standard cells at their own footprint."""
    return factor * (areas["mos"] + areas["resistor"] + areas["mim"]) + areas["cells"]


def default_lef():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nerquad.area")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the block netlists")
    parser.add_argument("--lef", default=str(default_lef()), help="standard cell LEF")
    parser.add_argument("--factor", type=float, default=LAYOUT_FACTOR, help="layout area over device area")
    args = parser.parse_args(argv)

    # Read every netlist and the standard cells' footprints
    subcircuits = {}
    for path in sorted(pathlib.Path(args.spice).glob("*.spice")):
        subcircuits.update(read_netlist(path.read_text()))
    if TOP not in subcircuits:
        print(f"no {TOP} in {args.spice}", file=sys.stderr)
        return 1
    try:
        cell_sizes = read_cell_sizes(args.lef)
    except OSError as error:
        print(f"cannot read the standard cells: {error}", file=sys.stderr)
        return 1
    print(f"read {len(subcircuits)} subcircuits from {args.spice} and {len(cell_sizes)} cells from {args.lef}")

    # Add up each block
    header = (f"{'block':<14}{'count':>6}{'MOS':>10}{'res':>9}{'MIM':>10}{'cells':>8}{'devices':>10}"
              f"{'estimate':>11}")
    print(f"areas in um^2; estimate = {args.factor:g} x (MOS + res + MIM) + standard cells")
    print(header)
    total = collections.Counter()
    total_estimate = 0.0
    missing = set()
    for cell, count in top_blocks(subcircuits).items():
        areas = block_area(subcircuits, cell, cell_sizes, missing=missing)
        devices = sum(areas[kind] for kind in KINDS)
        block_estimate = count * estimate(areas, args.factor)
        print(f"{cell:<14}{count:>6}{count * areas['mos']:>10.0f}{count * areas['resistor']:>9.0f}"
              f"{count * areas['mim']:>10.0f}{count * areas['cells']:>8.0f}{count * devices:>10.0f}"
              f"{block_estimate:>11.0f}")
        for kind in KINDS:
            total[kind] += count * areas[kind]
        total_estimate += block_estimate
    devices = sum(total[kind] for kind in KINDS)
    print(f"{'total':<14}{'':>6}{total['mos']:>10.0f}{total['resistor']:>9.0f}{total['mim']:>10.0f}"
          f"{total['cells']:>8.0f}{devices:>10.0f}{total_estimate:>11.0f}")

    # Check the factor on the drawn blocks
    for cell, drawn in DRAWN.items():
        if cell in subcircuits:
            guess = estimate(block_area(subcircuits, cell, cell_sizes), args.factor)
            print(f"{cell}: estimate {guess:.0f} um^2 against {drawn:.1f} um^2 drawn ({guess / drawn:.2f} of it)")

    # Name what is not counted
    if "coil" in subcircuits:
        print("coil: not estimated; its netlist is a lumped model of the spiral and states no outer dimension")
    if missing:
        print("not counted, no kit device: " + ", ".join(sorted(missing)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
