# ------------------------------------------------------------------------------
# test_settled_tone.py
# Settled single-tone cubic of the macro on known inputs
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "linearity"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import lna_model  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
from synthetic import write_tone  # noqa: E402
import settled_tone  # noqa: E402

A1 = 6.4
A3 = -40.0


def expected_iip3_dbm(a1, a3):
    # the EMF halves at the input: A^2 = 4 (4/3 |a1/a3|)
    return 10 * math.log10(4 * 4 / 3 * abs(a1 / a3) / (8 * 50) / 1e-3)


def fake_runs(tmp_path, monkeypatch, a3=A3, stop=None):
    start, window_stop = settled_tone.WINDOW_S
    decks = {}

    def fake_simulate(run_dir, name, deck, outputs):
        decks[name] = deck
        index = int(name.rsplit("_", 1)[1])
        amplitude = model_bench.tone_amplitude(settled_tone.LEVELS_DBM[index])
        write_tone(tmp_path / outputs[0], amplitude, A1, a3, start - 1e-9,
                   window_stop if stop is None else stop)
        return ""

    monkeypatch.setattr(model_bench, "simulate", fake_simulate)
    context = {"run_dir": str(tmp_path), "header": "* header", "cells": "* cells",
               "top": "* top", "settled": "* settled"}
    return context, decks


def test_cubic_gives_its_intercept_after_the_settling(tmp_path, monkeypatch):
    context, decks = fake_runs(tmp_path, monkeypatch)
    values = settled_tone.figures(*settled_tone.settled_tones(context))
    assert values["iip3_dbm"] == pytest.approx(expected_iip3_dbm(A1, A3), abs=0.02)
    # small signal into the matched load: 20 log10(6.4), not 20 log10(3.2)
    assert values["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.05)
    assert len(decks) == len(settled_tone.LEVELS_DBM)
    for deck in decks.values():
        assert "lna_top" in deck and "method=gear reltol=1e-6" in deck
        assert "tran 10p 1.515e-06 1.499e-06 10p" in deck


def test_compression_of_the_cubic():
    # |1 + k A^2| = 10^(-1/20) with k = 3 a3 / (4 a1) for a real, negative k
    amplitudes = np.array([0.002, 0.006, 0.016])
    k = 3 * A3 / (4 * A1)
    gains = 0.5 * A1 * (1 + k * (amplitudes / 2) ** 2)
    values = settled_tone.figures(amplitudes, gains)
    emf_squared = 4 * (1 - 10 ** (-1 / 20)) / abs(k)
    p1db = 10 * math.log10(emf_squared / (8 * 50) / 1e-3)
    assert values["p1db_dbm"] == pytest.approx(p1db, abs=0.01)
    assert values["p1db_dbm"] < values["iip3_dbm"] - 9


def test_small_signal_gain_is_read_at_the_lowest_level_in_either_order():
    amplitudes = np.array([0.002, 0.006, 0.016])
    gains = np.array([3.2, 3.1, 2.6])
    forward = settled_tone.figures(amplitudes, gains)
    backward = settled_tone.figures(amplitudes[::-1], gains[::-1])
    assert forward["gain_db"] == pytest.approx(20 * math.log10(6.4))
    assert backward["gain_db"] == pytest.approx(forward["gain_db"])
    assert backward["iip3_dbm"] == pytest.approx(forward["iip3_dbm"])


def test_expanding_cubic_has_no_compression_point():
    amplitudes = np.array([0.002, 0.006, 0.016])
    gains = 3.2 * (1 + 100 * amplitudes ** 2)
    values = settled_tone.figures(amplitudes, gains)
    assert "p1db_dbm" not in values and values["expanding"] == 1.0


def test_unsettled_missing_or_broken_runs_fail(tmp_path, monkeypatch):
    # a run that ends before the settled window
    context, _ = fake_runs(tmp_path, monkeypatch, stop=1.2e-6)
    with pytest.raises(measure.MeasureError):
        settled_tone.settled_tones(context)
    with pytest.raises(lna_model.ModelError):
        settled_tone.figures(np.array([0.002, 0.006]), np.array([3.2, 3.1]))
    with pytest.raises(lna_model.ModelError):
        settled_tone.figures(np.array([0.002, 0.006, 0.016]), np.array([3.2, np.nan, 2.6]))


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert settled_tone.main() == 2


def test_settling_covers_the_slowest_bias_node():
    # a step on T1's base fell to 1/e^5 after 1.42 us at ss_cold
    assert settled_tone.WINDOW_S[0] >= 1.42e-6
