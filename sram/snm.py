"""Read static noise margin of the bitcell from its two opened half-cell curves."""

import os
import sys
from pathlib import Path

import numpy as np

DATA_FILE = "snm.dat"
COLUMNS = ("v(in)", "v(left)", "v(right)")
ROTATE = np.sqrt(0.5)


class SnmError(ValueError):
    pass


def lobes(vin, left, right):
    """Sides in volts of the largest squares in the two butterfly lobes.

    Both half-cells are driven from the same input vin. The left curve is
    drawn as y = left(vin) and the right one mirrored, as x = right(vin).
    Turning the plane by 45 degrees makes both curves functions of
    u = (x - y) / sqrt(2), and a square's diagonal then lies along v, so the
    side of the largest square in a lobe is its widest v gap over sqrt(2).
    The first value is the lobe above the diagonal (left output high), the
    second the one below. A lobe that has closed comes out at zero or below.
    """
    vin, left, right = (np.asarray(a, dtype=float) for a in (vin, left, right))
    if not (vin.shape == left.shape == right.shape) or vin.ndim != 1:
        raise SnmError("the curves must be three vectors of one length")
    if len(vin) < 10:
        raise SnmError(f"{len(vin)} points are too few for a butterfly")
    if not np.all(np.isfinite(vin) & np.isfinite(left) & np.isfinite(right)):
        raise SnmError("the curves hold values that are not numbers")
    if np.any(np.diff(vin) <= 0):
        raise SnmError("the input sweep must rise monotonically")

    u_left, v_left = (vin - left) * ROTATE, (vin + left) * ROTATE
    u_right, v_right = (right - vin) * ROTATE, (right + vin) * ROTATE
    order_left, order_right = np.argsort(u_left), np.argsort(u_right)

    low = max(u_left.min(), u_right.min())
    high = min(u_left.max(), u_right.max())
    if not low < 0 < high:
        raise SnmError("the curves do not span both sides of the diagonal")
    u = np.union1d(u_left, u_right)
    u = u[(u >= low) & (u <= high)]
    gap = (np.interp(u, u_left[order_left], v_left[order_left])
           - np.interp(u, u_right[order_right], v_right[order_right]))

    upper = gap[u <= 0].max() * ROTATE
    lower = (-gap[u >= 0]).max() * ROTATE
    return upper, lower


def read_snm(vin, left, right):
    """The smaller lobe in volts."""
    return min(lobes(vin, left, right))


def load(path):
    """vin, left and right from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SnmError(f"{path} is empty")
    header = lines[0]
    try:
        index = [header.index(name) for name in COLUMNS]
    except ValueError as error:
        raise SnmError(f"{path}: header {header} lacks one of {COLUMNS}") from error
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise SnmError(f"{path}: a data line is not numeric") from error
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != len(header):
        raise SnmError(f"{path}: data lines do not match the header")
    return tuple(table[:, column] for column in index)


def figures(folder):
    return {"read_snm_mv": read_snm(*load(Path(folder) / DATA_FILE)) * 1e3}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA_FILE
    else:
        sys.exit("usage: python3 -m sram.snm [snm.dat], or set SIGNOFF_DIR")
    print(f"read_snm_mv = {read_snm(*load(path)) * 1e3:.6g}")


if __name__ == "__main__":
    main()
