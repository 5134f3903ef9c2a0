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


def write_tone(path, amplitude, a1, a3, start, stop, phase=0.0):
    """v(rfout) of y = a1 x + a3 x^3 for a 1 GHz source EMF of this amplitude,
    half of which reaches a matched input, as ngspice's wrdata writes it from
    its start time, on 10 ps steps with a few off them."""
    time = np.union1d(np.arange(start, stop + 5e-12, 10e-12),
                      start + np.array([3.3e-9, 7.77e-9, 12.1e-9]))
    x = 0.5 * amplitude * np.cos(2 * np.pi * 1e9 * time + phase)
    y = a1 * x + a3 * x ** 3
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, y))
    path.write_text("time v(rfout)\n" + rows + "\n")
