# ------------------------------------------------------------------------------
# synthetic.py
# Small ngspice raw files for the post-script tests
# ------------------------------------------------------------------------------

import numpy as np


def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header += ["Binary:"]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode("ascii"))
        handle.write(table.astype("<f8").tobytes())
