"""Command benches of the sign-off configuration."""

import importlib
import sys

BENCHES = {
    "osc": "nerquad.osc",
    "osc_top": "nerquad.osc",
    "pump": "nerquad.pump",
    "match": "nerquad.pump",
    "model": "nerquad.characterise",
    "loop": "nerquad.loop",
    "logic": "nerquad.logic",
    "settle": "nerquad.settle",
    "cycles": "nerquad.cycles",
    "flow": "nerquad.flow",
    "power": "nerquad.power",
}
# Benches that take options after their name
OPTIONS = ("power",)


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES or (len(argv) > 2 and argv[1] not in OPTIONS):
        print("usage: python3 -m nerquad {" + ",".join(BENCHES) + "}", file=sys.stderr)
        return 2
    module = importlib.import_module(BENCHES[argv[1]])
    return module.main(argv[1], *argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
