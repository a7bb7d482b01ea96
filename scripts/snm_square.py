import argparse
import re
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("v(w)", "v(wb)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Both sweeps must reach the same ends to within one step of the deck's 1 mV sweep.
SPAN_VOLTS = 1e-3

# A grid point this close to a curve counts as on it, so that a square whose corner lies on a curve
# is not lost to rounding or to the drop across the deck's 1 mOhm forcing resistor.
ON_CURVE_VOLTS = 1e-5


class Refused(Exception):
    pass


# CURVES
# Each file is the table that wrdata writes for a dc sweep, with the sweep, W and WB as its columns.
# The forced node's column must rise at every point.
def read_curve(path, forced):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise Refused(f"cannot read {path}: {problem.strerror}")
    if not lines:
        raise Refused(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if len(names) != 3 or tuple(names[1:]) != COLUMNS:
        raise Refused(f"{path} does not begin with the columns sweep, {', '.join(COLUMNS)}: '{lines[0].strip()}'")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise Refused(f"{path} line {number} is not three numbers: '{line.strip()}'")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise Refused(f"{path} holds {len(rows)} point{'' if len(rows) == 1 else 's'}, too few for a curve")

    table = np.array(rows)
    w, wb = table[:, 1], table[:, 2]
    swept = w if forced == "w" else wb
    falls = np.nonzero(np.diff(swept) <= 0)[0]
    if falls.size:
        raise Refused(f"{path} line {falls[0] + 3}: the forced node {forced.upper()} does not rise")
    return w, wb


# SQUARE SEARCH
# A lobe is a mask of grid points that lie between the two curves. A summed-area table counts the
# points of every k by k block, and a bisection on k finds the largest block that lies wholly inside.
def largest_square(inside, step):
    if not inside.any():
        return 0.0
    table = np.zeros((inside.shape[0] + 1, inside.shape[1] + 1), dtype=np.int32)
    table[1:, 1:] = inside.cumsum(axis=0, dtype=np.int32).cumsum(axis=1, dtype=np.int32)

    def fits(k):
        blocks = table[k:, k:] - table[:-k, k:] - table[k:, :-k] + table[:-k, :-k]
        return bool(np.any(blocks == k * k))

    low, high = 1, min(inside.shape)
    while low < high:
        middle = (low + high + 1) // 2
        if fits(middle):
            low = middle
        else:
            high = middle - 1
    return (low - 1) * step


# Returns the sides of the largest squares, in V, in the lobe of W low and the lobe of W high.
def lobes(forced_w, forced_wb, step):
    w_a, wb_a = forced_w
    w_b, wb_b = forced_wb
    ends = (abs(w_a[0] - wb_b[0]), abs(w_a[-1] - wb_b[-1]))
    if max(ends) > SPAN_VOLTS:
        raise Refused(f"the forced W runs from {w_a[0]:.6g} V to {w_a[-1]:.6g} V and the forced WB from "
                      f"{wb_b[0]:.6g} V to {wb_b[-1]:.6g} V, not over one span")

    # The grid lies on whole steps, so that a curve with corners on whole millivolts is met at them.
    start, stop = max(w_a[0], wb_b[0]), min(w_a[-1], wb_b[-1])
    first, last = np.ceil(start / step - 1e-6), np.floor(stop / step + 1e-6)
    grid = step * np.arange(first, last + 1)
    wb_of_w = np.interp(grid, w_a, wb_a)
    w_of_wb = np.interp(grid, wb_b, w_b)

    # Rows are W and columns WB.
    w, wb = grid[:, None], grid[None, :]
    below_a = wb <= wb_of_w[:, None] + ON_CURVE_VOLTS
    above_a = wb >= wb_of_w[:, None] - ON_CURVE_VOLTS
    right_of_b = w >= w_of_wb[None, :] - ON_CURVE_VOLTS
    left_of_b = w <= w_of_wb[None, :] + ON_CURVE_VOLTS
    return largest_square(below_a & right_of_b, step), largest_square(above_a & left_of_b, step)


def printed(log, name):
    try:
        text = Path(log).read_text()
    except OSError as problem:
        raise Refused(f"cannot read {log}: {problem.strerror}")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise Refused(f"{log} prints {name} {len(found)} times, not once")
    if not re.fullmatch(NUMBER, found[0]):
        raise Refused(f"{log} gives {name} '{found[0]}', not a number")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(description="hold SNM as the largest square nested in each lobe of the butterfly")
    parser.add_argument("forced_w", help="wrdata table of W and WB with W swept")
    parser.add_argument("forced_wb", help="wrdata table of W and WB with WB swept")
    parser.add_argument("--step", type=float, default=0.5, help="grid step in mV")
    parser.add_argument("--compare", metavar="LOG", help="a run's log whose hold_snm_mv is compared")
    arguments = parser.parse_args()
    try:
        if not arguments.step > 0:
            raise Refused(f"a grid step of {arguments.step} mV")
        low, high = lobes(read_curve(arguments.forced_w, "w"), read_curve(arguments.forced_wb, "wb"),
                          arguments.step / 1000)
        rotated_mv = None if arguments.compare is None else printed(arguments.compare, "hold_snm_mv")
    except Refused as problem:
        print(f"snm_square: {problem}", file=sys.stderr)
        return 1

    square_mv = 1000 * min(low, high)
    print(f"square_low_lobe_mv = {1000 * low:.1f}")
    print(f"square_high_lobe_mv = {1000 * high:.1f}")
    print(f"snm_square_mv = {square_mv:.1f}")
    if rotated_mv is not None:
        print(f"snm_method_difference_mv = {square_mv - rotated_mv:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
