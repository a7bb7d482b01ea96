import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Each pair is two totals or two couplings that the comparator's halves must share.
PAIRS = (
    ("INP", "INN"),
    ("P", "Q"),
    ("XN", "XP"),
    (("INP", "XN"), ("INN", "XP")),
    (("INP", "P"), ("INN", "Q")),
)

# A pair holds when its difference is within 2 % of the larger or 0.2 fF, whichever is larger.
SHARE = 0.02
FLOOR_FF = 0.2


class Refused(Exception):
    pass


# CAPACITANCES
# Magic names a net's pieces NET__suffix, so a node's net is the part before the first '__'. A
# capacitor between two pieces of one net adds nothing to its load.
def capacitances(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise Refused(f"cannot read {path}: {problem.strerror}")
    totals, couplings = {}, {}
    count = 0
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4 or not re.fullmatch(NUMBER, fields[3]):
            raise Refused(f"{path} line {number} is not a capacitor of two nodes and a value in F: '{line.strip()}'")
        a, b = (node.split("__")[0].upper() for node in fields[1:3])
        farads = float(fields[3])
        if farads < 0:
            raise Refused(f"{path} line {number} gives a negative capacitance: '{line.strip()}'")
        count += 1
        if a == b:
            continue
        femtofarads = 1e15 * farads
        for net in (a, b):
            totals[net] = totals.get(net, 0.0) + femtofarads
        key = tuple(sorted((a, b)))
        couplings[key] = couplings.get(key, 0.0) + femtofarads
    if not count:
        raise Refused(f"{path} holds no capacitor")
    return totals, couplings


def value(item, totals, couplings, path):
    if isinstance(item, str):
        if item not in totals:
            raise Refused(f"{path} has no capacitance on net {item}")
        return totals[item]
    for net in item:
        if net not in totals:
            raise Refused(f"{path} has no capacitance on net {net}")
    return couplings.get(tuple(sorted(item)), 0.0)


def label(item):
    return item if isinstance(item, str) else "_".join(item)


def main():
    parser = argparse.ArgumentParser(description="matched net capacitances of the extracted comparator")
    parser.add_argument("netlist", help="the comparator's extracted netlist with its wiring capacitors")
    arguments = parser.parse_args()
    try:
        totals, couplings = capacitances(arguments.netlist)
        lines, ratios = [], []
        for left, right in PAIRS:
            a = value(left, totals, couplings, arguments.netlist)
            b = value(right, totals, couplings, arguments.netlist)
            ratio = abs(a - b) / max(SHARE * max(a, b), FLOOR_FF)
            ratios.append(ratio)
            for item, femtofarads in ((left, a), (right, b)):
                lines.append(f"{label(item).lower()}_ff = {femtofarads:.4f}")
            lines.append(f"{label(left).lower()}_{label(right).lower()}_ratio = {ratio:.4f}")
    except Refused as problem:
        print(f"symmetry: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"symmetry_ratio = {max(ratios):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
