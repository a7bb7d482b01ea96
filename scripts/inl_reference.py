import argparse
import ast
import operator
import os
import re
import sys
from pathlib import Path

import numpy as np

MODEL = "sky130_fd_pr__cap_mim_m3_1"
PLATE = "TOP"
CAP_FILES = {"nom": "nom", "typ": "nom", "high": "high", "low": "low"}

# A resistor this large moves no charge within an evaluation, so it leaves its nodes apart.
OPEN_OHMS = 1e9

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class Refused(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# KIT PARAMETERS
# Only numbers, the four operations and corner_factor may appear in the kit's expression.
OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, names):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise Refused(f"the expression '{expression}' holds more than numbers and corner_factor")
    return walk(ast.parse(expression, mode="eval"))


def kit_parameters(cap):
    if cap not in CAP_FILES:
        raise Refused(f"cap corner '{cap}' is none of {', '.join(CAP_FILES)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Refused("PDK_ROOT is not set")
    path = (Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "continuous"
            / f"parameters_cap_{CAP_FILES[cap]}.spice")
    try:
        text = path.read_text()
    except OSError as problem:
        raise Refused(f"cannot read {path}: {problem.strerror}")

    # The kit's line is the corner value in braces, then a Monte Carlo term that is 0 at a corner.
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^}}]*)\}}", text, re.MULTILINE)
        if not match:
            raise Refused(f"{path} sets no {name}")
        values[name] = evaluate(match.group(1), {"corner_factor": 1.0})
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


# NETLIST
def read_subckt(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise Refused(f"cannot read {path}: {problem.strerror}")
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1][1].extend(stripped[1:].split())
        else:
            cards.append((number, stripped.split()))

    ports = None
    elements = []
    for number, tokens in cards:
        keyword = tokens[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
                ports = tokens[2:]
            continue
        if keyword == ".ends":
            return ports, elements
        elements.append((number, tokens))
    if ports is None:
        raise Refused(f"{path} holds no subcircuit {cell}")
    raise Refused(f"{path}: subcircuit {cell} has no .ends")


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


# Returns each row's coupling to the plate and the plate's total capacitance, both in fF.
def top_plate(path, cell, ca, dw):
    plate = PLATE.lower()
    ports, elements = read_subckt(path, cell)
    where = str(path)

    # WIRING
    nets = Nets()
    capacitors = []
    units = []
    for number, tokens in elements:
        name = tokens[0]
        kind = name[0].lower()
        if kind == "r":
            ohms = spice_number(tokens[3]) if len(tokens) >= 4 else None
            if ohms is None:
                raise Refused(f"{where} line {number}: resistor {name} has no value that reads as a number")
            nodes = [node.lower() for node in tokens[1:3]]
            for node in nodes:
                nets.find(node)
            if ohms < OPEN_OHMS:
                nets.join(*nodes)
        elif kind == "c":
            farads = spice_number(tokens[3]) if len(tokens) == 4 else None
            if farads is None:
                raise Refused(f"{where} line {number}: capacitor {name} is not 'name node node value': "
                              f"{' '.join(tokens)}")
            capacitors.append((name, tokens[1].lower(), tokens[2].lower(), farads * 1e15))
        elif kind == "x":
            fields = [token for token in tokens[1:] if "=" not in token]
            model = fields[-1] if fields else ""
            if model.lower() != MODEL:
                raise Refused(f"{where} line {number}: {name} is a {model or 'nameless device'}; "
                              f"the reference takes only {MODEL} units, capacitors and wiring")
            if len(fields) != 3:
                raise Refused(f"{where} line {number}: unit {name} has {len(fields) - 1} terminals, not 2")
            size = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, _, value = token.partition("=")
                    size[key.lower()] = spice_number(value)
            if set(size) != {"w", "l"} or None in size.values():
                raise Refused(f"{where} line {number}: unit {name} needs a w and an l that read as numbers, "
                              f"and nothing else: {' '.join(tokens)}")
            # The kit's model takes w and l as numbers in um and adds dw to each.
            units.append((name, fields[0].lower(), fields[1].lower(), ca * (size["w"] + dw) * (size["l"] + dw)))
        else:
            raise Refused(f"{where} line {number}: {name} is no unit, capacitor or resistor")

    # NETS
    spelled = {port.lower(): port for port in ports}
    if plate not in spelled:
        raise Refused(f"{where}: {cell} has no pin {PLATE}")
    for node in list(spelled) + ["0"]:
        nets.find(node)
    held = {}
    for node in list(spelled) + ["0"]:
        held.setdefault(nets.find(node), []).append(node)
    plate_net = nets.find(plate)
    joined = [spelled.get(node, "ground") for node in held[plate_net] if node != plate]
    if joined:
        raise Refused(f"{where}: {PLATE} is joined by wiring to {', '.join(joined)}")

    pattern = re.compile(rf"^{plate}_r(\d+)$")
    rows = {}
    for node in spelled:
        match = pattern.match(node)
        if match:
            rows[nets.find(node)] = int(match.group(1))
            if len(held[nets.find(node)]) > 1:
                names = [spelled.get(other, "ground") for other in held[nets.find(node)]]
                raise Refused(f"{where}: {' and '.join(names)} are joined by wiring")
    count = len(rows)
    if count == 0:
        raise Refused(f"{where}: {cell} has no pins {PLATE}_R<row>")
    if sorted(rows.values()) != list(range(count)):
        raise Refused(f"{where}: the pins {PLATE}_R<row> are not rows 0 to {count - 1}")

    def driven(node, element):
        net = nets.find(node)
        if net in rows:
            return rows[net]
        if net in held:
            return None
        raise Refused(f"{where}: {element} reaches {node}, which no pin or ground reaches through wiring")

    # COUPLING TO EACH ROW
    coupling = np.zeros(count)
    total = 0.0
    found = [[] for _ in range(count)]
    for name, a, b, value in units:
        ends = [nets.find(a) == plate_net, nets.find(b) == plate_net]
        if not any(ends):
            continue
        other = b if ends[0] else a
        row = None if all(ends) else driven(other, name)
        if row is None:
            raise Refused(f"{where}: unit {name} joins {PLATE} to {other}, not to a pin {PLATE}_R<row>")
        found[row].append(name)
        coupling[row] += value
        total += value
    for row, names in enumerate(found):
        if len(names) != 1:
            what = "no" if not names else f"{len(names)} ({', '.join(names)})"
            raise Refused(f"{where}: row {row} has {what} {PLATE} units")

    for name, a, b, value in capacitors:
        ends = [nets.find(a) == plate_net, nets.find(b) == plate_net]
        if all(ends) or not any(ends):
            continue
        row = driven(b if ends[0] else a, name)
        if row is not None:
            coupling[row] += value
        total += value
    return coupling, total


# CHARGE CONSERVATION
# The plate is reset to 0 V with every other node at 0 V, so it holds no charge. Raising the bottom
# plates of rows 0 to k - 1 to VDD gives V = VDD x (their coupling) / (all the plate's capacitance).
def transfer(coupling, total, vdd):
    return vdd * np.concatenate(([0.0], np.cumsum(coupling))) / total


# The largest distance from the line through both end points, in LSB
def inl(volts, lsb):
    line = volts[0] + lsb * np.arange(len(volts))
    return np.max(np.abs(volts - line)) / lsb


def printed(log, count):
    try:
        text = Path(log).read_text()
    except OSError as problem:
        raise Refused(f"cannot read {log}: {problem.strerror}")
    values = np.zeros(count + 1)
    for k in range(count + 1):
        found = re.findall(rf"^v_top_{k}_mv\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise Refused(f"{log} prints v_top_{k}_mv {len(found)} times, not once")
        value = spice_number(found[0])
        if value is None or not np.isfinite(value):
            raise Refused(f"{log} gives v_top_{k}_mv '{found[0]}', not a finite number")
        values[k] = value / 1000
    return values


def main():
    parser = argparse.ArgumentParser(description="V(TOP) of an extracted cap array by charge conservation")
    parser.add_argument("netlist")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cap", required=True, help="the kit's cap corner: nom, typ, high or low")
    parser.add_argument("--cell", default="cap_array")
    parser.add_argument("--compare", metavar="LOG", help="a run's log whose v_top_<k>_mv are compared")
    arguments = parser.parse_args()
    try:
        ca, dw = kit_parameters(arguments.cap)
        coupling, total = top_plate(arguments.netlist, arguments.cell, ca, dw)
        reference = transfer(coupling, total, arguments.vdd)
        lsb = (reference[-1] - reference[0]) / len(coupling)
        if arguments.compare is None:
            for k, volts in enumerate(reference):
                print(f"v_top_{k}_mv = {volts * 1000:.3f}")
            print(f"inl_lsb = {inl(reference, lsb):.4f}")
            return 0
        simulated = printed(arguments.compare, len(coupling))
        print(f"transfer_error_lsb = {np.max(np.abs(simulated - reference)) / lsb:.4f}")
        return 0
    except Refused as problem:
        print(f"inl_reference: {problem}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
