# ------------------------------------------------------------------------------
# test_model.py
# Behavioural model and model bench on known answers
# ------------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest
import skrf

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lna_model  # noqa: E402
import measure  # noqa: E402
import model as model_bench  # noqa: E402
from synthetic import write_tone  # noqa: E402

FREQUENCY = skrf.Frequency.from_f([0.3e9, 0.5e9, 0.7e9, 1e9, 1.5e9, 2e9, 2.5e9], unit="hz")


def two_port(s21, s11=0.0, s22=0.0, s12=None):
    s = np.zeros((FREQUENCY.npoints, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1] = s11, s22
    s[:, 1, 0] = s21
    s[:, 0, 1] = s21 if s12 is None else s12
    return skrf.Network(frequency=FREQUENCY, s=s, z0=50)


def attenuator_noise_factor(loss_db, source_admittance):
    """A matched attenuator at 290 K: F = 1 / G_A, G_A from its S-parameters."""
    k = 10 ** (-loss_db / 20)
    gamma = (1 / 50 - source_admittance) / (1 / 50 + source_admittance)
    s = np.array([[0, k], [k, 0]], dtype=complex)
    return 1 / lna_model.available_gain(s, gamma)


# ------------------------------------------------------------------------------
# Two-port
# ------------------------------------------------------------------------------

def test_available_gain_of_a_matched_attenuator():
    s = two_port(10 ** (-6 / 20)).s
    assert np.allclose(10 * np.log10(lna_model.available_gain(s)), -6.0, atol=1e-9)


def test_available_gain_of_a_series_resistor():
    # 50 ohm in series: the output sees 100 ohm behind the source, so half
    resistor = 50.0
    s21 = 2 * 50 / (resistor + 100)
    s11 = resistor / (resistor + 100)
    s = two_port(s21, s11, s11).s
    assert np.allclose(lna_model.available_gain(s), 0.5, atol=1e-12)


def test_available_gain_of_a_line_whatever_the_source():
    s = two_port(1.0).s[0]
    for gamma in (0.0, 0.5, -0.3 + 0.4j):
        assert lna_model.available_gain(s, gamma) == pytest.approx(1.0)


def test_pads_cost_gain_only_at_high_frequency():
    model = lna_model.LnaModel(
        pair=two_port(10 ** (16 / 20), s12=0.0), noise=None, cubic=None,
        ripple_frequency_hz=None, regulator_open_v=None, regulator_output_ohm=None,
        pair_supply_v=None, pair_supply_s=None, pad_farad=100e-15)
    # a shunt C at each end of a matched one-way two-port: S21 falls by
    # 1 / (1 + jwCZ0/2) twice
    for frequency in (0.5e9, 2e9):
        loss = abs(1 / (1 + 1j * 2 * np.pi * frequency * 100e-15 * 25)) ** 2
        expected = 16 + 20 * math.log10(loss)
        assert model.gain_db([frequency])[0] == pytest.approx(expected, abs=1e-6)
    with pytest.raises(lna_model.ModelError):
        model.gain_db([3e9])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_factor_of_the_source_alone_doubles():
    vn = math.sqrt(4 * lna_model.BOLTZMANN * lna_model.T0_KELVIN * 50)
    assert lna_model.noise_factor_from_input_noise([vn], 50)[0] == pytest.approx(2.0)
    with pytest.raises(lna_model.ModelError):
        lna_model.noise_factor_from_input_noise([float("nan")], 50)


SOURCES = np.array([1 / 50, 1 / 25, 1 / 100, 1 / (50 + 30j), 1 / (50 - 60j), 1 / (25 + 15j)])


def test_fit_recovers_given_noise_parameters():
    fmin, rn, yopt = 1.5, 20.0, 0.012 - 0.004j
    factors = fmin + rn / SOURCES.real * np.abs(SOURCES - yopt) ** 2
    noise = lna_model.fit_noise_parameters([1e9], SOURCES[:, None], factors[:, None])
    assert noise.fmin[0] == pytest.approx(fmin, rel=1e-9)
    assert noise.rn_ohm[0] == pytest.approx(rn, rel=1e-9)
    assert noise.yopt_s[0] == pytest.approx(yopt, rel=1e-9)


def test_fit_of_a_matched_attenuator():
    # Fmin is the loss, at a 50 ohm source, and F elsewhere is 1 / G_A
    factors = attenuator_noise_factor(6.0, SOURCES)
    noise = lna_model.fit_noise_parameters([1e9], SOURCES[:, None], factors[:, None])
    assert 10 * math.log10(noise.fmin[0]) == pytest.approx(6.0, abs=1e-6)
    assert noise.yopt_s[0] == pytest.approx(1 / 50, abs=1e-9)
    unseen = 1 / (70 + 40j)
    assert noise.factor([unseen])[0] == pytest.approx(attenuator_noise_factor(6.0, unseen))


def test_fit_needs_four_sources_and_sane_factors():
    factors = attenuator_noise_factor(3.0, SOURCES)
    with pytest.raises(lna_model.ModelError):
        lna_model.fit_noise_parameters([1e9], SOURCES[:3, None], factors[:3, None])
    garbled = factors.copy()
    garbled[2] = 0.5
    with pytest.raises(lna_model.ModelError):
        lna_model.fit_noise_parameters([1e9], SOURCES[:, None], garbled[:, None])


def test_input_pad_moves_yopt_by_its_susceptance():
    noise = lna_model.NoiseParameters(np.array([1e9]), np.array([1.4]), np.array([15.0]),
                                      np.array([0.015 + 0.002j]))
    pad = 2j * np.pi * 1e9 * 100e-15
    padded = noise.with_input_shunt(pad)
    # the pair behind the pad sees the source plus the pad
    assert padded.factor([1 / 50])[0] == pytest.approx(noise.factor([1 / 50 + pad])[0])
    assert padded.factor([1 / 50])[0] != pytest.approx(noise.factor([1 / 50 - pad])[0])


def test_friis_with_unequal_stages_in_both_orders():
    quiet, noisy = (2.0, 10.0), (10.0, 100.0)
    assert lna_model.friis([quiet, noisy]) == pytest.approx(2.0 + 9.0 / 10.0)
    assert lna_model.friis([noisy, quiet]) == pytest.approx(10.0 + 1.0 / 100.0)
    with pytest.raises(lna_model.ModelError):
        lna_model.friis([])
    with pytest.raises(lna_model.ModelError):
        lna_model.friis([(0.5, 10.0)])


def test_cascade_with_a_mixer_by_friis():
    loss_db, mixer_nf_db = 3.0, 10.0
    loss = 10 ** (loss_db / 10)
    noise = lna_model.NoiseParameters(np.array([0.5e9, 2e9]), np.full(2, loss),
                                      np.full(2, 25.0), np.full(2, 1 / 50 + 0j))
    model = lna_model.LnaModel(
        pair=two_port(10 ** (-loss_db / 20)), noise=noise, cubic=None,
        ripple_frequency_hz=None, regulator_open_v=None, regulator_output_ohm=None,
        pair_supply_v=None, pair_supply_s=None, pad_farad=0.0)
    expected = 10 * math.log10(loss + (10 ** (mixer_nf_db / 10) - 1) * loss)
    assert model.cascade_noise_figure_db(1e9, mixer_nf_db) == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------------
# Nonlinearity
# ------------------------------------------------------------------------------

def cubic_gains(a1, a3, amplitudes):
    """Fundamental over drive of y = a1 x + a3 x^3, through the tone phasor."""
    time = np.linspace(0, 20e-9, 4001)
    gains = []
    for amplitude in amplitudes:
        x = amplitude * np.cos(2 * np.pi * 1e9 * time)
        y = a1 * x + a3 * x ** 3
        gains.append(measure.tone_phasor(time, y, 1e9, 5e-9, 20e-9) / amplitude)
    return np.array(gains)


def test_cubic_intercept_and_compression():
    a1, a3 = 4.0, -0.5
    amplitudes = np.array([0.05, 0.3, 0.5, 0.7])
    cubic = lna_model.fit_cubic(amplitudes, cubic_gains(a1, a3, amplitudes))
    # IIP3 at A^2 = 4/3 |a1/a3|, in available power from 50 ohm
    iip3 = 10 * math.log10(4 / 3 * abs(a1 / a3) / (8 * 50) / 1e-3)
    assert cubic.iip3_dbm() == pytest.approx(iip3, abs=0.01)
    assert cubic.iip3_dbm() - cubic.p1db_dbm() == pytest.approx(9.64, abs=0.01)


def test_cubic_fit_ignores_level_order_and_a_fifth_order_term():
    a1, a3, a5 = 4.0, -0.5, 0.02
    amplitudes = np.array([0.7, 0.05, 0.5, 0.3])
    time = np.linspace(0, 20e-9, 4001)
    gains = []
    for amplitude in amplitudes:
        x = amplitude * np.cos(2 * np.pi * 1e9 * time)
        gains.append(measure.tone_phasor(time, a1 * x + a3 * x ** 3 + a5 * x ** 5,
                                         1e9, 5e-9, 20e-9) / amplitude)
    cubic = lna_model.fit_cubic(amplitudes, gains)
    assert cubic.k_per_v2 == pytest.approx(3 * a3 / (4 * a1), rel=1e-6)


def test_expanding_cubic_has_no_compression_point():
    amplitudes = np.array([0.05, 0.3, 0.5])
    cubic = lna_model.fit_cubic(amplitudes, cubic_gains(4.0, 0.5, amplitudes))
    with pytest.raises(lna_model.ModelError):
        cubic.p1db_dbm()


def test_cubic_fit_refuses_too_few_or_broken_levels():
    with pytest.raises(lna_model.ModelError):
        lna_model.fit_cubic([0.1, 0.2], [4.0, 3.9])
    with pytest.raises(lna_model.ModelError):
        lna_model.fit_cubic([0.1, 0.2, 0.3], [4.0, float("nan"), 3.8])


def test_tone_phasor_reads_amplitude_and_phase_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 3001), np.linspace(1e-9, 9e-9, 777)]))
    signal = 0.3 * np.cos(2 * np.pi * 1e9 * time + 0.7) + 0.1 * np.cos(2 * np.pi * 2e9 * time)
    phasor = measure.tone_phasor(time, signal, 1e9, 2e-9, 10e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, signal, 1e9, 9.5e-9, 10e-9)


# ------------------------------------------------------------------------------
# Supply path
# ------------------------------------------------------------------------------

def test_supply_path_divides_at_the_regulator_output():
    model = lna_model.LnaModel(
        pair=None, noise=None, cubic=None, ripple_frequency_hz=np.array([1e6]),
        regulator_open_v=np.array([0.01]), regulator_output_ohm=np.array([1.0]),
        pair_supply_v=np.array([0.1]), pair_supply_s=np.array([1 / 99]))
    # 0.01 x 99 / 100 x 0.1
    assert model.supply_rejection_db()[0] == pytest.approx(-20 * math.log10(0.00099))


# ------------------------------------------------------------------------------
# Model bench: its inputs
# ------------------------------------------------------------------------------

def test_logged_value_needs_exactly_one_number():
    assert model_bench.logged_value("x\nmodel_vreg_v = 1.998\n", "model_vreg_v") == 1.998
    for log in ("", "model_vreg_v = 1.9\nmodel_vreg_v = 2.0\n", "model_vreg_v = nan\n",
                "model_vreg_v = two\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.logged_value(log, "model_vreg_v")


def test_network_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.network(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "sp.txt"
    garbled.write_text("frequency s_1_1 s_1_1 s_2_1 s_2_1\n1e9 0.1 oops 0.2 0.3\n")
    with pytest.raises(measure.MeasureError):
        model_bench.network(str(garbled))


def test_network_reads_the_four_parameters(tmp_path):
    names = ["frequency"] + [f"s_{r}_{c}" for r in (1, 2) for c in (1, 2) for _ in (0, 1)]
    rows = ["1e9 0.1 0.0 0.02 0.0 3.0 -1.0 0.2 0.1", "2e9 0.2 0.0 0.02 0.0 2.0 -2.0 0.3 0.1"]
    path = tmp_path / "sp.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    network = model_bench.network(str(path))
    assert network.s[0, 1, 0] == pytest.approx(3.0 - 1.0j)
    assert network.s[1, 0, 1] == pytest.approx(0.02)


def test_source_admittance_of_the_series_cases():
    frequency = np.array([1e9])
    omega = 2 * np.pi * 1e9
    assert model_bench.source_admittance(frequency, 50, None)[0] == pytest.approx(0.02)
    assert model_bench.source_admittance(frequency, 50, ("L", 4e-9))[0] == \
        pytest.approx(1 / (50 + 1j * omega * 4e-9))
    assert model_bench.source_admittance(frequency, 50, ("C", 4e-12))[0] == \
        pytest.approx(1 / (50 - 1j / (omega * 4e-12)))


def test_simulate_fails_when_ngspice_fails_or_writes_nothing(tmp_path):
    broken = "* broken\nR1 a 0 1k\nQ1 a b\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(str(tmp_path), "broken", broken, [])
    quiet = "* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(str(tmp_path), "quiet", quiet, ["never.txt"])


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 2


def test_compression_point_between_levels_in_either_order():
    levels = [-40.0, -30.0, -20.0, -10.0]
    gains = [16.0, 15.8, 14.6, 12.0]
    # 1 dB down is 15.0, between -30 (0.2 down) and -20 (1.4 down)
    expected = -30.0 + 10.0 * 0.8 / 1.2
    assert measure.compression_point_dbm(levels, gains) == pytest.approx(expected)
    assert measure.compression_point_dbm(levels[::-1], gains[::-1]) == pytest.approx(expected)
    with pytest.raises(measure.MeasureError):
        measure.compression_point_dbm(levels, [16.0, 15.9, 15.8, 15.7])
    with pytest.raises(measure.MeasureError):
        measure.compression_point_dbm(levels, [16.0, float("nan"), 14.0, 12.0])


# ------------------------------------------------------------------------------
# Model bench: the tone runs
# ------------------------------------------------------------------------------

def test_tone_amplitude_is_the_open_circuit_peak():
    # -10 dBm available from 50 ohm is 0.1 V peak across the match, 0.2 V open
    assert model_bench.tone_amplitude(-10.0) == pytest.approx(0.2, rel=1e-12)
    assert model_bench.tone_amplitude(-16.0206) == pytest.approx(0.1, rel=1e-5)


@pytest.mark.parametrize("phase", [0.0, 2.0])
def test_tone_gain_is_output_over_the_source(tmp_path, phase):
    start, stop = model_bench.TONE_WINDOW_S
    write_tone(tmp_path / "pair_tone_0.txt", 0.01, 6.4, 0.0, start - 1e-9, stop, phase)
    gain = model_bench.read_tone(str(tmp_path), "pair_tone_0", 0.01, start, stop)
    # Half the EMF reaches a matched input, so the gain is 3.2 and not 6.4.
    # Linear interpolation of 10 ps steps reads it 3e-4 low, alike at every level.
    assert abs(gain) == pytest.approx(3.2, rel=1e-3)
    assert np.angle(gain) == pytest.approx(phase, abs=1e-3)


def test_pair_cubic_gives_its_intercept(tmp_path, monkeypatch):
    a1, a3 = 6.4, -40.0
    decks = {}

    def fake_simulate(run_dir, name, deck, outputs):
        decks[name] = deck
        index = int(name.rsplit("_", 1)[1])
        levels = model_bench.TONE_DBM + model_bench.COMPRESSION_DBM
        amplitude = model_bench.tone_amplitude(levels[index])
        write_tone(tmp_path / outputs[0], amplitude, a1, a3, 0.0, model_bench.TONE_STOP_S)
        return ""

    monkeypatch.setattr(model_bench, "simulate", fake_simulate)
    context = {"run_dir": str(tmp_path), "header": "* header", "cells": "* cells",
               "core_settled": "* core settled"}
    amplitudes, gains = model_bench.pair_tones(context, 2.0)
    cubic_levels = len(model_bench.TONE_DBM)
    cubic = lna_model.fit_cubic(amplitudes[:cubic_levels], gains[:cubic_levels])
    # the EMF halves at the input: A^2 = 4 (4/3 |a1/a3|)
    iip3 = 10 * math.log10(4 * 4 / 3 * abs(a1 / a3) / (8 * 50) / 1e-3)
    assert cubic.iip3_dbm() == pytest.approx(iip3, abs=0.02)
    assert len(decks) == cubic_levels + len(model_bench.COMPRESSION_DBM)
    for deck in decks.values():
        assert "lna_core" in deck and "lna_top" not in deck
        assert "tran 10p 3e-08 0 10p" in deck


def test_unsettled_or_missing_tone_fails(tmp_path):
    start, stop = 1.5e-6, 1.515e-6
    with pytest.raises(measure.MeasureError):
        model_bench.read_tone(str(tmp_path), "macro_tone_0", 0.01, start, stop)
    # a run that ends at 30 ns has no settled window
    write_tone(tmp_path / "macro_tone_0.txt", 0.01, 6.4, 0.0, 0.0, 30e-9)
    with pytest.raises(measure.MeasureError):
        model_bench.read_tone(str(tmp_path), "macro_tone_0", 0.01, start, stop)
    garbled = tmp_path / "macro_tone_1.txt"
    garbled.write_text("time v(rfout)\n1.5e-6 0.01\n1.51e-6 oops\n")
    with pytest.raises(measure.MeasureError):
        model_bench.read_tone(str(tmp_path), "macro_tone_1", 0.01, start, stop)
