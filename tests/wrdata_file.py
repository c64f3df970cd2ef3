import numpy as np


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")
