# ------------------------------------------------------------------------------
# test_kit_devices.py
# Every resistor and capacitor in the cells is an allowed kit device
# ------------------------------------------------------------------------------

import glob
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CELLS = os.path.join(ROOT, "cells")

RESISTORS  = {"rppd", "rsil"}
CAPACITORS = {"cap_cmim"}

# cparasitic is the kit's estimated wire load, which the specification asks
# every schematic to carry. It is no drawn device, so it is let through.
WIRE_LOADS = {"cparasitic"}

ACTIVE = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
          "npn13g2", "npn13g2l", "npn13g2v"}

CARDS = {".subckt", ".ends", ".param"}


# ------------------------------------------------------------------------------
# Reading the cells
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with comments cut off and continuations joined, with line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                lines.append((number, line))
            else:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def defined_cells(text):
    return {line.split()[1].lower() for _, line in logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def faults(text, name, known_cells):
    """Each line that is not an allowed device, or could not be read."""
    found = []
    for number, line in logical_lines(text):
        where = f"{name}:{number}"
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            if first not in CARDS:
                found.append(f"{where}: card {words[0]} is not read by this test")
            continue
        if first.startswith("+"):
            found.append(f"{where}: continuation before any line")
            continue
        if first[0] in "rc":
            found.append(f"{where}: plain element {words[0]}, not a kit device")
            continue
        if first[0] != "x":
            found.append(f"{where}: {words[0]} is not an instance")
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            found.append(f"{where}: {words[0]} has no nodes or no model")
            continue
        model = plain[-1].lower()
        if model in RESISTORS | CAPACITORS | WIRE_LOADS | ACTIVE | known_cells:
            continue
        found.append(f"{where}: {words[0]} is a {plain[-1]}, not rppd, rsil, cap_cmim "
                     "or another allowed device")
    return found


def cell_faults(folder):
    if not os.path.isdir(folder):
        return [f"{folder}: no cells folder"]
    paths = sorted(glob.glob(os.path.join(folder, "*.sp")))
    if not paths:
        return [f"{folder}: no .sp files"]
    texts = {}
    for path in paths:
        with open(path) as handle:
            texts[os.path.basename(path)] = handle.read()
    known = set()
    for text in texts.values():
        known |= defined_cells(text)
    found = []
    for name, text in texts.items():
        found += faults(text, name, known)
    return found


def models_used(folder):
    models = []
    for path in sorted(glob.glob(os.path.join(folder, "*.sp"))):
        with open(path) as handle:
            for _, line in logical_lines(handle.read()):
                plain = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
                if plain[0].lower().startswith("x"):
                    models.append(plain[-1].lower())
    return models


# ------------------------------------------------------------------------------
# The project's cells
# ------------------------------------------------------------------------------

def test_cells_hold_only_allowed_devices():
    assert cell_faults(CELLS) == []


def test_cells_hold_resistors_and_capacitors():
    # Guards against a parse that reads nothing and so passes.
    models = models_used(CELLS)
    assert models.count("rppd") >= 10
    assert models.count("cap_cmim") >= 40


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def check(text):
    return faults(text, "case.sp", defined_cells(text))


@pytest.mark.parametrize("line", [
    "XR1  a b VSS rppd w=1u l=20u",
    "XR1  a b VSS rsil w=2u l=4u",
    "XC1  a VSS cap_cmim w=50u l=50u",
    "XC1  a VSS cparasitic c=50f",
    "XM1  d g s b sg13_hv_nmos w=2u l=0.45u",
    "XQ1  c b e s npn13G2 Nx=5",
    "XR1  a b VSS RPPD w = 1u l = 20u",
    "XR1  a b VSS rppd w=1u l=20u  $ a trailing comment",
])
def test_allowed_line_passes(line):
    assert check(line) == []


@pytest.mark.parametrize("line, word", [
    ("XRDR VREG dref VSS rhigh w=0.5u l=36u", "rhigh"),
    ("XC1  a VSS cap_rfcmim w=50u l=50u", "cap_rfcmim"),
    ("XC1  a VSS sg13_hv_svaricap w=9.74u l=0.8u", "sg13_hv_svaricap"),
    ("XR1  a b VSS nokit w=1u l=20u", "nokit"),
    ("R1   a b 1k", "R1"),
    ("C1   a 0 1p", "C1"),
    ("X1   a b", "X1"),
    (".include other.sp", ".include"),
    ("V1   a 0 1", "V1"),
    ("+ rppd w=1u l=20u", "continuation"),
])
def test_other_line_fails(line, word):
    found = check(line)
    assert len(found) == 1 and word in found[0]


def test_continued_line_reads_model():
    assert len(check("XR1 a b VSS\n+ rhigh w=0.5u l=36u")) == 1
    assert check("XR1 a b VSS\n+ rppd w=1u l=20u") == []


def test_comment_lines_are_skipped():
    assert check("* XR1 a b VSS rhigh\n\nXR1 a b VSS rppd w=1u l=20u") == []


def test_own_subcircuit_passes_and_unknown_fails():
    text = ".subckt damper A B\nXR1 A B B rppd w=1u l=20u\n.ends damper\nXD1 a b damper\n"
    assert check(text) == []
    assert len(check("XD1 a b damper\n")) == 1


def test_fault_in_one_of_two_files(tmp_path):
    (tmp_path / "good.sp").write_text(".subckt good A B\nXR1 A B B rppd w=1u l=20u\n.ends good\n")
    (tmp_path / "bad.sp").write_text(".subckt bad A B\nXR1 A B B rhigh w=0.5u l=9.6u\n"
                                     "XU1 A B good\n.ends bad\n")
    found = cell_faults(str(tmp_path))
    assert len(found) == 1 and found[0].startswith("bad.sp:2")


def test_missing_cells_folder_fails(tmp_path):
    found = cell_faults(str(tmp_path / "cells"))
    assert found and "no cells folder" in found[0]


def test_empty_cells_folder_fails(tmp_path):
    found = cell_faults(str(tmp_path))
    assert found and "no .sp files" in found[0]
