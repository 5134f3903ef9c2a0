# ------------------------------------------------------------------------------
# test_labels.py
# Inner nets named by benches are labelled in the core
# ------------------------------------------------------------------------------

import glob
import os
import re
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stability  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "lna_core.gds")
PORTS = {"vreg", "rfin", "rfout", "fast", "vss"}


def bench_nets():
    """Every core net that a deck, a save, a nodeset or a script names.

    Probe sources (v.xdut.xcore.vtian) and the node that the loop cut makes
    are the benches' own, not the core's, and a device's inner node
    (xcore.x205.t in the operating-point start) is no net.
    """
    nets = {net.lower() for net in stability.CUT_NETS}
    for path in glob.glob(os.path.join(ROOT, "benches", "**", "*"), recursive=True):
        if os.path.isfile(path) and path.endswith((".sp", ".inc", ".py")):
            with open(path) as handle:
                text = re.sub(r"[vi]\.(xdut\.)?xcore\.\w+", "", handle.read())
            nets |= {name.lower() for name in re.findall(r"xcore\.(\w+)(?!\.?\w)", text)}
    return nets - {stability.CUT_RETURN}


def layout_labels(path, cell_name="lna_core"):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path} has no cell {cell_name}")
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text.string.lower())
    return labels


def test_benches_name_inner_nets():
    # a scan that found nothing would pass the cover test below by default
    assert {"c1", "e1c", "base", "fb", "ve2"} <= bench_nets()


def test_every_named_net_is_labelled_in_the_top_cell():
    assert os.path.exists(GDS), "build/gds/lna_core.gds is missing: run make layout"
    missing = bench_nets() - layout_labels(GDS)
    assert not missing, f"nets named by benches but not labelled: {sorted(missing)}"


def test_every_port_is_labelled():
    assert os.path.exists(GDS), "build/gds/lna_core.gds is missing: run make layout"
    assert PORTS <= layout_labels(GDS)


def test_labels_of_a_garbled_file_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(Exception):
        layout_labels(str(garbled))
