# ------------------------------------------------------------------------------
# synthetic.py
# Small ngspice raw files for the post-script tests
# ------------------------------------------------------------------------------

import os

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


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


def signoff_dir(tmp_path, monkeypatch, cells):
    """A run folder as signoff leaves it for a post script: the cells, the
    project root as working folder and SIGNOFF_DIR set."""
    (tmp_path / "cells.spice").write_text(cells)
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
