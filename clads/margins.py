import os
import sys
from pathlib import Path

import numpy as np

TRACK_TOLERANCE = 1e-3   # V, forced node against its sweep source
RANGE_TOLERANCE = 1e-3   # V, spread of the sweep ends between curves
DIAGONAL_SLACK = 1e-3    # V, curve ending just short of the diagonal
MIN_POINTS = 3

# Node written high and node pulled low for each write polarity
POLARITIES = {"write1": ("q", "qb"), "write0": ("qb", "q")}


class MarginError(ValueError):
    pass


# INPUT

def load_vtc(path, swept, monitored):
    """Swept and monitored node voltages of one DC sweep written by wrdata with vector names."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MarginError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    for name in (swept, monitored):
        if name not in header:
            raise MarginError(f"{path}: no column '{name}' in {header}")
    if len(rows) < MIN_POINTS:
        raise MarginError(f"{path}: {len(rows)} points")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MarginError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MarginError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MarginError(f"{path}: NaN or infinite value")

    scale = data[:, 0]
    if not np.all(np.diff(scale) > 0):
        raise MarginError(f"{path}: sweep is not strictly increasing")
    forced = data[:, header.index(swept)]
    if np.max(np.abs(forced - scale)) > TRACK_TOLERANCE:
        raise MarginError(f"{path}: node '{swept}' does not follow the sweep")
    return forced, data[:, header.index(monitored)]


# GEOMETRY

def _x_along_diagonals(x, y):
    """Breakpoints c = x - y of a curve and x at each, ordered by c."""
    c = x - y
    step = np.diff(c)
    if np.all(step > 0):
        return c, x
    if np.all(step < 0):
        return c[::-1], x[::-1]
    raise MarginError("curve folds back across a 45 degree line (VTC slope reaches +1)")


def square_sides(first, second, low=-np.inf, high=np.inf):
    """Signed side of the square spanned between two curves on each line x - y = c.

    first is y = f(x) and second is x = g(y), each given as (x, y) arrays. The side is
    x on second minus x on first, so it is positive in the lobe at high x and low y.
    Sides are evaluated at every breakpoint of either curve with c inside [low, high],
    where both are piecewise linear, so the extremes are exact.
    """
    c_first, x_first = _x_along_diagonals(*first)
    c_second, x_second = _x_along_diagonals(*second)
    start = max(c_first[0], c_second[0])
    stop = min(c_first[-1], c_second[-1])
    if stop < start:
        raise MarginError("curves share no 45 degree line")

    # A forced node sits a few nV off its rail, so a curve may end just short of the diagonal.
    if stop < low:
        if low - stop > DIAGONAL_SLACK:
            raise MarginError("curves do not reach the lower half")
        start = stop
    elif start > high:
        if start - high > DIAGONAL_SLACK:
            raise MarginError("curves do not reach the upper half")
        stop = start
    else:
        start, stop = max(start, low), min(stop, high)

    grid = np.concatenate(([start, stop], c_first, c_second))
    grid = np.unique(grid[(grid >= start) & (grid <= stop)])
    return np.interp(grid, c_second, x_second) - np.interp(grid, c_first, x_first)


# MARGINS
# Each lobe is measured on its own side of the diagonal x = y. Where the curves do not cross
# on that side the lobe is missing, and its side comes out negative, the smallest gap
# between the curves there.

def upper_lobe(first, second):
    """Side of the largest square between the curves where x is below y."""
    return -np.min(square_sides(first, second, high=0.0))


def lower_lobe(first, second):
    """Side of the largest square between the curves where x is above y."""
    return np.max(square_sides(first, second, low=0.0))


def hold_margin(first, second):
    """Side of the largest square inside the smaller lobe of the butterfly."""
    return min(upper_lobe(first, second), lower_lobe(first, second))


def write_margin(write, read):
    """Side of the smallest square between the write VTC and the read VTC.

    The node being written high is on x, write is y = W(x) and read is x = R(y). The squares
    lie on the old state's side of the diagonal, where a failed write leaves its lobe, and
    such a lobe gives a negative margin, the side of the largest square inside it.

    With DSPS the pull-up of the written node is cut, so the write curve lies flat on its
    rail and meets the old state's side only at x = y = 0. The squares then shrink to that
    one diagonal line, and the margin is defined as the read curve's crossing of the
    diagonal, the trip point of the inverter that has to follow.
    """
    return -upper_lobe(write, read)


def cell_margins(folder):
    """Margins in volts from the VTC files of one wnm run."""
    folder = Path(folder)
    margins = {}
    ends = []
    for polarity, (high, low) in POLARITIES.items():
        x_write, y_write = load_vtc(folder / f"vtc_{polarity}_write.txt", high, low)
        y_read, x_read = load_vtc(folder / f"vtc_{polarity}_read.txt", low, high)
        margins[polarity] = write_margin((x_write, y_write), (x_read, y_read))
        ends += [x_write[[0, -1]], y_read[[0, -1]]]
    q_first, qb_first = load_vtc(folder / "vtc_hold_q.txt", "q", "qb")
    qb_second, q_second = load_vtc(folder / "vtc_hold_qb.txt", "qb", "q")
    margins["hold"] = hold_margin((q_first, qb_first), (q_second, qb_second))
    ends += [q_first[[0, -1]], qb_second[[0, -1]]]

    ends = np.array(ends)
    if np.ptp(ends[:, 0]) > RANGE_TOLERANCE or np.ptp(ends[:, 1]) > RANGE_TOLERANCE:
        raise MarginError("sweeps do not share one voltage range")
    margins["margin"] = min(margins["write1"], margins["write0"])
    return margins


# COMMAND LINE

def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("usage: python3 -m clads.margins RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        margins = cell_margins(folder)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    for name in ("margin", "write1", "write0", "hold"):
        print(f"{name}_mv = {margins[name] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
