# ------------------------------------------------------------------------------
# lna_model.py
# Behavioural model of the feedback LNA macro
# ------------------------------------------------------------------------------
"""The macro as a noisy two-port with a cubic and a supply-ripple path.

Every parameter comes from simulations of the same corner. The pair's
S-parameters, noise parameters and cubic come from the pair alone on a
regulated rail, the cubic from tones read before the bias network follows
them, and the ripple path from the regulator alone.
"""

import math
from dataclasses import dataclass

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
Z0_OHM = 50.0
ONE_DB_COMPRESSION = 10 ** (-1 / 20)


class ModelError(Exception):
    pass


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def available_power_w(amplitude_v, source_ohm=Z0_OHM):
    """Available power of a source of open-circuit amplitude amplitude_v."""
    return amplitude_v ** 2 / (8 * source_ohm)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

@dataclass
class NoiseParameters:
    """Fmin, Rn and Yopt at each frequency, as noise factors and siemens."""
    frequency_hz: np.ndarray
    fmin: np.ndarray
    rn_ohm: np.ndarray
    yopt_s: np.ndarray

    def factor(self, source_admittance_s):
        """F = Fmin + Rn / Gs |Ys - Yopt|^2"""
        ys = np.asarray(source_admittance_s, dtype=complex)
        if np.any(ys.real <= 0):
            raise ModelError("source conductance not positive")
        return self.fmin + self.rn_ohm / ys.real * np.abs(ys - self.yopt_s) ** 2

    def with_input_shunt(self, admittance_s):
        """The same two-port behind a lossless shunt admittance at its input.

        The shunt only moves the source admittance, so Yopt moves by the
        opposite amount and Fmin and Rn stay.
        """
        return NoiseParameters(self.frequency_hz, self.fmin, self.rn_ohm,
                               self.yopt_s - np.asarray(admittance_s, dtype=complex))


def fit_noise_parameters(frequency_hz, source_admittances_s, factors):
    """Noise parameters from the noise factor at four or more sources.

    With A = Fmin - 2 Rn Gopt, B = Rn, C = Rn |Yopt|^2 and D = -2 Rn Bopt the
    noise factor is linear in A to D:
        F = A + B (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs
    source_admittances_s and factors hold one row per source, one column per
    frequency.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    ys = np.atleast_2d(np.asarray(source_admittances_s, dtype=complex))
    factors = np.atleast_2d(np.asarray(factors, dtype=float))
    if ys.shape != factors.shape or ys.shape[1] != frequency_hz.size:
        raise ModelError("one noise factor per source and frequency needed")
    if ys.shape[0] < 4:
        raise ModelError("four sources at least are needed for four noise parameters")
    if not np.all(np.isfinite(factors)) or np.any(factors < 1):
        raise ModelError("noise factor below one or not finite")

    fmin, rn, yopt = [], [], []
    for index in range(frequency_hz.size):
        gs, bs = ys[:, index].real, ys[:, index].imag
        if np.any(gs <= 0):
            raise ModelError("source conductance not positive")
        regressors = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1 / gs, bs / gs])
        (a, b, c, d), *_ = np.linalg.lstsq(regressors, factors[:, index], rcond=None)
        if b <= 0:
            raise ModelError(f"negative Rn at {frequency_hz[index]:.4g} Hz")
        bopt = -d / (2 * b)
        gopt_squared = c / b - bopt ** 2
        if gopt_squared <= 0:
            raise ModelError(f"no optimum source conductance at {frequency_hz[index]:.4g} Hz")
        gopt = math.sqrt(gopt_squared)
        fmin.append(a + 2 * b * gopt)
        rn.append(b)
        yopt.append(gopt + 1j * bopt)
    return NoiseParameters(frequency_hz, np.array(fmin), np.array(rn), np.array(yopt))


def noise_factor_from_input_noise(input_noise_v, source_ohm):
    """F = 1 + vn^2 / (4 k T0 Rs), vn referred to a noiseless source."""
    input_noise_v = np.asarray(np.real(input_noise_v), dtype=float)
    if np.any(input_noise_v < 0) or not np.all(np.isfinite(input_noise_v)):
        raise ModelError("input noise negative or not finite")
    return 1 + input_noise_v ** 2 / (4 * BOLTZMANN * T0_KELVIN * source_ohm)


def friis(stages):
    """Noise factor of a chain of (noise factor, available gain) stages."""
    if not stages:
        raise ModelError("no stage")
    total = 0.0
    gain_before = 1.0
    for index, (factor, gain) in enumerate(stages):
        if factor < 1 or gain <= 0:
            raise ModelError("a stage's noise factor is below one or its gain not positive")
        total += factor if index == 0 else (factor - 1) / gain_before
        gain_before *= gain
    return total


# ------------------------------------------------------------------------------
# Two-port
# ------------------------------------------------------------------------------

def available_gain(s, source_reflection=0.0):
    """G_A = |S21|^2 (1 - |Gs|^2) / (|1 - S11 Gs|^2 (1 - |Gout|^2))"""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    gamma_s = source_reflection
    gamma_out = s22 + s12 * s21 * gamma_s / (1 - s11 * gamma_s)
    return (np.abs(s21) ** 2 * (1 - abs(gamma_s) ** 2)
            / (np.abs(1 - s11 * gamma_s) ** 2 * (1 - np.abs(gamma_out) ** 2)))


def shunt_capacitor(frequency, farad):
    return skrf.media.DefinedGammaZ0(frequency, z0=Z0_OHM).shunt_capacitor(farad)


# ------------------------------------------------------------------------------
# Nonlinearity
# ------------------------------------------------------------------------------

@dataclass
class Cubic:
    """Fundamental gain G(A) = G0 (1 + k A^2) of a source of amplitude A.

    For y = a1 x + a3 x^3 driven by A cos(wt), k = 3 a3 / (4 a1). k is
    complex where the compression also turns the phase.
    """
    k_per_v2: complex
    source_ohm: float = Z0_OHM

    def iip3_dbm(self):
        """Two equal tones, where the third-order product meets the fundamental."""
        return dbm(available_power_w(math.sqrt(1 / abs(self.k_per_v2)), self.source_ohm))

    def p1db_dbm(self):
        """Input where |1 + k A^2| falls to -1 dB, the smaller root."""
        k = self.k_per_v2
        # |k|^2 x^2 + 2 Re(k) x + 1 - r^2 = 0 with x = A^2
        discriminant = k.real ** 2 - abs(k) ** 2 * (1 - ONE_DB_COMPRESSION ** 2)
        if k.real >= 0 or discriminant < 0:
            raise ModelError("the cubic expands, so it has no 1 dB compression point")
        amplitude_squared = (-k.real - math.sqrt(discriminant)) / abs(k) ** 2
        return dbm(available_power_w(math.sqrt(amplitude_squared), self.source_ohm))


def fit_cubic(amplitudes_v, gains, source_ohm=Z0_OHM):
    """Cubic from the complex fundamental gain at three or more drive levels.

    G(A) = c0 + c1 A^2 + c2 A^4 is fitted so that a fifth-order term at the
    larger levels does not bend the cubic, and k = c1 / c0.
    """
    amplitudes_v = np.asarray(amplitudes_v, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if amplitudes_v.size != gains.size or amplitudes_v.size < 3:
        raise ModelError("three drive levels at least are needed")
    if np.any(amplitudes_v <= 0) or not np.all(np.isfinite(gains)) or np.any(gains == 0):
        raise ModelError("drive level not positive or gain not finite")
    squared = amplitudes_v ** 2
    regressors = np.column_stack([np.ones_like(squared), squared, squared ** 2])
    (c0, c1, _), *_ = np.linalg.lstsq(regressors.astype(complex), gains, rcond=None)
    return Cubic(complex(c1 / c0), source_ohm)


# ------------------------------------------------------------------------------
# The macro
# ------------------------------------------------------------------------------

@dataclass
class LnaModel:
    """The pair with the pads, its noise, its cubic and the ripple path.

    pair: the pair's S-parameters on a regulated rail, without pads.
    noise: the pair's noise parameters at its own input pin.
    cubic: the macro's fundamental gain against drive at the test tone.
    ripple_frequency_hz, regulator_open_v, regulator_output_ohm: VREG over
        VDD33 with the load's DC current and no AC load, and the regulator's
        output impedance.
    pair_supply_v, pair_supply_s: RFOUT over VREG and the pair's admittance
        at VREG, at the same frequencies.
    """
    pair: skrf.Network
    noise: NoiseParameters
    cubic: Cubic
    ripple_frequency_hz: np.ndarray
    regulator_open_v: np.ndarray
    regulator_output_ohm: np.ndarray
    pair_supply_v: np.ndarray
    pair_supply_s: np.ndarray
    pad_farad: float = 100e-15

    def two_port(self):
        pad = shunt_capacitor(self.pair.frequency, self.pad_farad)
        return pad ** self.pair ** pad

    def s_at(self, frequency_hz):
        """Macro S-parameters at the given frequencies, interpolated."""
        frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        span = self.pair.frequency.f
        if frequency_hz.min() < span[0] * (1 - 1e-9) or frequency_hz.max() > span[-1] * (1 + 1e-9):
            raise ModelError("frequency outside the pair's simulated span")
        grid = skrf.Frequency.from_f(frequency_hz, unit="hz")
        return self.two_port().interpolate(grid, kind="cubic").s

    def gain_db(self, frequency_hz):
        return 20 * np.log10(np.abs(self.s_at(frequency_hz)[:, 1, 0]))

    def noise_factor(self, frequency_hz=None, source_ohm=Z0_OHM):
        """At the noise frequencies, a 50 ohm source seen through the input pad."""
        noise = self.noise
        if frequency_hz is not None:
            noise = interpolate_noise(noise, frequency_hz)
        pad = 2j * np.pi * noise.frequency_hz * self.pad_farad
        return noise.with_input_shunt(pad).factor(np.full(noise.frequency_hz.size, 1 / source_ohm))

    def noise_figure_db(self, frequency_hz=None):
        return 10 * np.log10(self.noise_factor(frequency_hz))

    def cascade_noise_figure_db(self, frequency_hz, mixer_nf_db):
        """Friis with the macro's available gain from 50 ohm, mixer after it."""
        lna_factor = float(self.noise_factor([frequency_hz])[0])
        lna_gain = float(available_gain(self.s_at([frequency_hz]))[0])
        return 10 * math.log10(friis([(lna_factor, lna_gain), (10 ** (mixer_nf_db / 10), 1.0)]))

    def supply_gain(self):
        """RFOUT over VDD33: the regulator's open transfer, divided by its
        output impedance against the pair's load, times the pair's own."""
        load_ohm = 1 / self.pair_supply_s
        divider = load_ohm / (load_ohm + self.regulator_output_ohm)
        return self.regulator_open_v * divider * self.pair_supply_v

    def supply_rejection_db(self):
        return -20 * np.log10(np.abs(self.supply_gain()))


def interpolate_noise(noise, frequency_hz):
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    span = noise.frequency_hz
    if frequency_hz.min() < span[0] * (1 - 1e-9) or frequency_hz.max() > span[-1] * (1 + 1e-9):
        raise ModelError("frequency outside the noise simulation's span")

    def along(values):
        return np.interp(np.log(frequency_hz), np.log(span), values)

    return NoiseParameters(frequency_hz, along(noise.fmin), along(noise.rn_ohm),
                           along(noise.yopt_s.real) + 1j * along(noise.yopt_s.imag))
