"""Writes files in the layout of ngspice's wrdata (wr_singlescale, wr_vecnames)."""

import numpy as np


def write(path, blocks):
    """blocks: a list of {name: array}; complex arrays take two columns."""
    with open(path, "w") as handle:
        for block in blocks:
            names, columns = [], []
            for name, values in block.items():
                values = np.asarray(values)
                if np.iscomplexobj(values):
                    names += [name, name]
                    columns += [values.real, values.imag]
                else:
                    names.append(name)
                    columns.append(values)
            handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
            for row in zip(*columns):
                handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path
