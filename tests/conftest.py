import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def write_raw(path, vectors, binary=True):
    """Write an ngspice-style raw file; vectors maps names to equal-length arrays, time first."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = [
        "Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        header.append("Binary:")
        data = ("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes()
    else:
        header.append("Values:")
        rows = []
        for point, row in enumerate(table):
            rows.append(f" {point}\t{row[0]:.15e}")
            rows += [f"\t{value:.15e}" for value in row[1:]]
        data = ("\n".join(header + rows) + "\n").encode()
    Path(path).write_bytes(data)


@pytest.fixture
def raw_writer():
    return write_raw
