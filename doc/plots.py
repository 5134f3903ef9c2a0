# ------------------------------------------------------------------------------
# plots.py
# Datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""Writes the datasheet's PNG curves from the run folders that
`signoff run signoff/lna.toml` leaves in build/signoff/lna/spec."""

import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import post  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import lna_model  # noqa: E402

RUNS = "build/signoff/lna/spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
# the sparam bench sweeps 1 MHz to 30 GHz for mu, the plot shows the band
SPARAM_PLOT_GHZ = (0.1, 10.0)
OUT = "doc"


def run_file(bench, corner, name):
    return os.path.join(RUNS, bench, corner, name)


def sparam_plot():
    figure, (gain_axis, match_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        data = measure.read_wrdata(run_file("sparam", corner, "sp.txt"))
        frequency = np.real(data["frequency"]) / 1e9
        shown = (frequency >= SPARAM_PLOT_GHZ[0]) & (frequency <= SPARAM_PLOT_GHZ[1])
        gain_axis.semilogx(frequency[shown], measure.db20(data["s_2_1"][shown]), label=corner)
        match_axis.semilogx(frequency[shown], measure.db20(data["s_1_1"][shown]), label=corner)
    for axis, limit, label in ((gain_axis, 13, "S21 (dB)"), (match_axis, -10, "S11 (dB)")):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axvspan(0.3, 3, color="grey", alpha=0.08)
        axis.set_ylabel(label)
        axis.grid(True, which="both", linewidth=0.3)
    gain_axis.legend(fontsize=8)
    match_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_title("S-parameters, extracted core, five corners")
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "sparam.png"), dpi=80)


def noise_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = measure.read_wrdata(run_file("noise", corner, "noise.txt"))
        frequency = np.real(data["frequency"])
        axis.semilogx(frequency / 1e9, measure.noise_figure_db(data["inoise_spectrum"], 50),
                      label=corner)
    axis.axhline(4.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.set_title("Noise figure, extracted core, five corners")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "noise.png"), dpi=80)


def wake_plot():
    figure, (gain_axis, rail_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        vectors = measure.read_raw(run_file("wake", corner, "wake.raw"))
        time = vectors["time"]
        centres, gains = measure.cycle_gain_db(
            time, vectors["v(rfout)"], post.CARRIER_HZ, post.source_amplitude(post.SOURCE_DBM),
            0.0, time[-1])
        gain_axis.plot(centres * 1e9, np.maximum(gains, -20), label=corner, linewidth=0.8)
        rail_axis.plot(time * 1e9, vectors["v(xdut.vreg)"], label=corner, linewidth=0.8)
    gain_axis.set_ylabel("gain per cycle (dB)")
    gain_axis.set_ylim(-20, 20)
    rail_axis.set_ylabel("VREG (V)")
    rail_axis.set_xlabel("time (ns); EN rises at 100 ns and falls at 1400 ns")
    gain_axis.set_title("Wake-up and power-down at 1 GHz, extracted core")
    for axis in (gain_axis, rail_axis):
        axis.grid(True, linewidth=0.3)
    gain_axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "wake.png"), dpi=80)


def model_record(corner):
    with open(run_file("model", corner, "model.json")) as handle:
        return json.load(handle)


def ripple_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        data = measure.read_wrdata(run_file("ripple", corner, "ripple.txt"))
        frequency = np.real(data["frequency"])
        rejection = -measure.db20(data["v(rfout)"] / data["v(vdd)"])
        line, = axis.semilogx(frequency / 1e6, rejection, label=corner)
        ripple = model_record(corner)["ripple"]
        axis.semilogx(np.array(ripple["frequency_hz"]) / 1e6, ripple["model_rejection_db"],
                      linestyle=":", color=line.get_color(),
                      label="model" if index == 0 else None)
    axis.axhline(26.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("VDD33 to RFOUT rejection (dB)")
    axis.set_title("Supply rejection, extracted core (solid) and model (dotted)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "ripple.png"), dpi=80)


def cascade_plot():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    mixer_nf = np.linspace(4, 20, 33)
    for corner in CORNERS:
        record = model_record(corner)
        at_test = record["at_test"]
        lna = (at_test["noise_factor"], at_test["available_gain"])
        cascade = [10 * math.log10(lna_model.friis([lna, (10 ** (nf / 10), 1.0)]))
                   for nf in mixer_nf]
        axis.plot(mixer_nf, cascade, label=corner)
    assumed = model_record(CORNERS[0])["mixer"]["nf_db"]
    axis.axvline(assumed, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("mixer noise figure (dB)")
    axis.set_ylabel("cascaded NF at 1 GHz (dB)")
    axis.set_title("LNA and mixer by Friis, model, five corners")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "cascade.png"), dpi=80)


if __name__ == "__main__":
    sparam_plot()
    noise_plot()
    wake_plot()
    ripple_plot()
    cascade_plot()
