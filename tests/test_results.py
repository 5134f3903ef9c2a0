# ------------------------------------------------------------------------------
# test_results.py
# Datasheet table generator on small known runs
# ------------------------------------------------------------------------------

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results  # noqa: E402

ROWS = [
    {"name": "gain", "figure": "sparam.s21_min_db", "about": "Gain", "min": 13, "unit": "dB"},
    {"name": "vce", "figure": "wake.vce_max_v", "about": "Vce", "max": 1.5, "unit": "V"},
    {"name": "rail", "figure": "wake.vreg_v", "about": "Rail", "min": 1.95, "max": 2.05,
     "unit": "V"},
    {"name": "model", "figure": "model.gain_error_db", "about": "Model", "max": 0.5,
     "unit": "dB"},
]


def write_values(path, records):
    lines = ["row,where,value,unit,netlist"] + [f"{r},{w},{v},x,schematic" for r, w, v in records]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_kind_in_either_order(tmp_path, order):
    records = [("gain", "tt", 16.0), ("gain", "tt", 14.0),
               ("vce", "tt", 1.2), ("vce", "tt", 1.4),
               ("rail", "tt", 2.01), ("rail", "tt", 1.96)][::order]
    values = results.read_values(write_values(tmp_path / "values.csv", records))
    text = results.table(ROWS, values)
    assert "| Gain | ≥ 13 | dB | extracted | 14 |" in text
    assert "| Vce | ≤ 1.5 | V | extracted | 1.4 |" in text
    assert "| Rail | 1.95 to 2.05 | V | extracted | 1.96 |" in text
    assert "| Model | ≤ 0.5 | dB | model against extracted | no figure |" in text


def test_samples_and_vdd_points_fall_under_their_corner(tmp_path):
    records = [("vce", "ss_cold sample 3", 1.3), ("vce", "ss_cold sample 4", 1.1),
               ("vce", "ff_hot vdd=3.0", 0.9), ("vce", "ff_hot vdd=3.6", 1.0)]
    values = results.read_values(write_values(tmp_path / "values.csv", records))
    assert values["vce"] == {"ss_cold": [1.3, 1.1], "ff_hot": [0.9, 1.0]}
    assert "| Vce | ≤ 1.5 | V | extracted |  | 1.3 |  | 1 |" in results.table(ROWS, values)


def test_schematic_column_takes_worst_over_corners(tmp_path):
    values = results.read_values(write_values(tmp_path / "a.csv", [("gain", "tt", 15.0)]))
    schematic = results.read_values(write_values(
        tmp_path / "b.csv", [("gain", "tt", 16.0), ("gain", "ss_hot", 14.5)]))
    assert "| Gain | ≥ 13 | dB | extracted | 15 |  |  |  |  | 14.5 |" in \
        results.table(ROWS, values, schematic)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(write_values(tmp_path / "values.csv", [("gain", "tt", "nan-ish")]))
    (tmp_path / "empty.csv").write_text("row,where,value\n")
    with pytest.raises(results.ResultsError):
        results.read_values(str(tmp_path / "empty.csv"))
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(results.ResultsError):
        results.read_values(str(tmp_path / "other.csv"))


def test_missing_run_or_markers_fail(tmp_path, monkeypatch):
    assert results.main(["results.py", str(tmp_path / "nowhere")]) == 1
    with pytest.raises(results.ResultsError):
        results.replace_between("no markers here", "table")


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

def write_model(folder, corner, figures):
    path = folder / "spec" / "model" / corner
    path.mkdir(parents=True)
    (path / "model.json").write_text(json.dumps({"figures": figures}))


def write_two_tone(path, records):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dBm,schematic" for row, where, value in records]
    path.write_text("\n".join(lines) + "\n")


def test_model_table_places_each_corner_and_both_spacings(tmp_path):
    write_model(tmp_path, "tt", {"iip3_dbm": -16.3, "p1db_dbm": -25.9})
    write_model(tmp_path, "ss_hot", {"iip3_dbm": -18.9, "p1db_dbm": -28.5})
    two_tone = tmp_path / "values.csv"
    # the 10 MHz value is written first, and the table still gives 1 MHz first
    write_two_tone(two_tone, [("two_tone_iip3", "tt spacing=10000000.0", -11.2),
                              ("two_tone_iip3", "tt spacing=1000000.0", -10.6),
                              ("two_tone_im3_slope", "tt spacing=1000000.0", 3.05),
                              ("two_tone_iip3", "ss_cold spacing=1000000.0", -9.0)])
    text = results.model_table(results.read_model_records(str(tmp_path)),
                               results.read_two_tone(str(two_tone)))
    assert "| IIP3 at 1 GHz, cubic | dBm | model | -16.3 |  | -18.9 |  |  |" in text
    assert "| dBm | extracted | -10.6 / -11.2 | -9 |  |  |  |" in text


def test_model_table_fails_on_missing_or_garbled_records(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_model_records(str(tmp_path))
    path = tmp_path / "spec" / "model" / "tt"
    path.mkdir(parents=True)
    (path / "model.json").write_text("{\"figures\": ")
    with pytest.raises(results.ResultsError):
        results.read_model_records(str(tmp_path))
    (path / "model.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(results.ResultsError):
        results.read_model_records(str(tmp_path))
    garbled = tmp_path / "values.csv"
    write_two_tone(garbled, [("two_tone_iip3", "tt spacing=1000000.0", "high")])
    with pytest.raises(results.ResultsError):
        results.read_two_tone(str(garbled))
    write_two_tone(garbled, [("two_tone_iip3", "tt", -10.6)])
    with pytest.raises(results.ResultsError):
        results.read_two_tone(str(garbled))
    write_two_tone(garbled, [("two_tone_im3_slope", "tt spacing=1000000.0", 3.0)])
    with pytest.raises(results.ResultsError):
        results.read_two_tone(str(garbled))


def test_model_table_places_the_settled_record_by_corner(tmp_path):
    write_model(tmp_path, "tt", {"iip3_dbm": -16.3})
    settled = tmp_path / "settled.csv"
    # written in another order than the table's, and with a row it does not use
    write_two_tone(settled, [("settled_tone_p1db", "ff_hot", -27.5),
                             ("settled_tone_iip3", "ss_hot", -15.4),
                             ("settled_tone_gain", "tt", 16.9),
                             ("settled_tone_iip3", "tt", -6.2)])
    text = results.model_table(results.read_model_records(str(tmp_path)),
                               settled=results.read_settled(str(settled)))
    assert "settled tones on the whole macro | dBm | extracted | -6.2 |  | -15.4 |  |  |" in text
    assert ("settled tones on the whole macro | dBm | extracted |  |  |  | -27.5 |  |"
            in text)


def test_model_table_leaves_out_a_settled_record_without_values(tmp_path, capsys):
    write_model(tmp_path, "tt", {"iip3_dbm": -16.3})
    failed = tmp_path / "settled.csv"
    write_two_tone(failed, [])
    settled = results.settled_or_none(str(failed))
    assert settled is None and "holds no settled" in capsys.readouterr().err
    text = results.model_table(results.read_model_records(str(tmp_path)), settled=settled)
    assert "settled tones" not in text and "| IIP3 at 1 GHz, cubic | dBm | model | -16.3 |" in text
    with pytest.raises(OSError):
        results.settled_or_none(str(tmp_path / "none.csv"))
    write_two_tone(failed, [("settled_tone_iip3", "tt", "low")])
    with pytest.raises(results.ResultsError):
        results.settled_or_none(str(failed))


def test_settled_record_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(OSError):
        results.read_settled(str(tmp_path / "none.csv"))
    garbled = tmp_path / "settled.csv"
    write_two_tone(garbled, [("settled_tone_iip3", "tt", "low")])
    with pytest.raises(results.ResultsError):
        results.read_settled(str(garbled))
    write_two_tone(garbled, [("settled_tone_iip3", "hot", -6.2)])
    with pytest.raises(results.ResultsError):
        results.read_settled(str(garbled))
    write_two_tone(garbled, [("settled_tone_gain", "tt", 16.9)])
    with pytest.raises(results.ResultsError):
        results.read_settled(str(garbled))


def test_model_table_gives_a_bound_where_the_pair_never_compressed(tmp_path):
    write_model(tmp_path, "tt", {"pair_p1db_above_dbm": -17.0})
    write_model(tmp_path, "ff_hot", {"pair_p1db_dbm": -29.7})
    text = results.model_table(results.read_model_records(str(tmp_path)))
    assert "pair alone, single tone | dBm | extracted | above -17 |  |  | -29.7 |" in text
