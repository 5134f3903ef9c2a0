# ------------------------------------------------------------------------------
# measure.py
# Figures of the macro's benches from ngspice output
# ------------------------------------------------------------------------------
"""Measurements shared by the bench post scripts.

Every function raises MeasureError on input that it cannot read, so that a
broken run never turns into a plausible figure.
"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice raw and wrdata files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the last plot in an ngspice raw file, ascii or binary."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    plots = {}
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise MeasureError(f"{path}: header ends early")
            line = data[position:end].decode("ascii", "replace")
            position = end + 1
            if line.startswith("Variables:"):
                break
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}: bad header") from error
        for _ in range(count):
            end = data.find(b"\n", position)
            fields = data[position:end].decode("ascii", "replace").split()
            position = end + 1
            if len(fields) < 2:
                raise MeasureError(f"{path}: bad variable line")
            names.append(fields[1].lower())
        end = data.find(b"\n", position)
        kind = data[position:end].decode("ascii", "replace").strip()
        position = end + 1
        is_complex = "complex" in header.get("Flags", "")

        if kind == "Binary:":
            width = 16 if is_complex else 8
            size = count * points * width
            if position + size > len(data):
                raise MeasureError(f"{path}: binary data cut short")
            values = np.frombuffer(data[position:position + size], dtype="<f8")
            position += size
            if is_complex:
                values = values[0::2] + 1j * values[1::2]
            table = values.reshape(points, count)
        elif kind == "Values:":
            text = data[position:].decode("ascii", "replace")
            next_plot = text.find("Title:")
            body = text if next_plot < 0 else text[:next_plot]
            position = len(data) if next_plot < 0 else position + next_plot
            numbers = []
            for token in body.split():
                if "," in token:
                    real, _, imag = token.partition(",")
                    numbers.append(complex(float(real), float(imag)))
                else:
                    try:
                        numbers.append(float(token))
                    except ValueError as error:
                        raise MeasureError(f"{path}: bad value {token}") from error
            numbers = np.array(numbers)
            if numbers.size != points * (count + 1):
                raise MeasureError(f"{path}: expected {points} points of {count} values")
            table = numbers.reshape(points, count + 1)[:, 1:]
        else:
            raise MeasureError(f"{path}: unknown data section {kind!r}")

        if points == 0:
            raise MeasureError(f"{path}: no points")
        plots = {name: table[:, index] for index, name in enumerate(names)}
        while position < len(data) and data[position:position + 1] in (b"\n", b" "):
            position += 1
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: empty")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"vector {name} missing") from None


# ------------------------------------------------------------------------------
# Netlist: every HBT of the macro and the nets at its terminals
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_subcircuits(text):
    """Ports and instances of each subcircuit, names in lower case."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = {"ports": ports, "instances": []}
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise MeasureError(f"instance without a subcircuit: {line}")
            current["instances"].append((words[0], plain[:-1], plain[-1]))
    return subcircuits


def hbt_terminals(text, top, instance, connections):
    """(path, collector, emitter) of every npn13G2 below one instance.

    Nets come out as the simulator names them: a port is the net that it is
    wired to above, an inner net carries its instance path, and ground is '0'.
    """
    subcircuits = parse_subcircuits(text)
    found = []

    def walk(cell, path, netmap):
        if cell not in subcircuits:
            raise MeasureError(f"subcircuit {cell} missing")
        for name, nodes, model in subcircuits[cell]["instances"]:
            def net(node):
                if node in netmap:
                    return netmap[node]
                if node in ("0", "gnd"):
                    return "0"
                return f"{path}.{node}"

            child = f"{path}.{name}"
            if model in ("npn13g2", "npn13g2l", "npn13g2v"):
                if len(nodes) < 3:
                    raise MeasureError(f"{child}: HBT with {len(nodes)} nodes")
                found.append((child, net(nodes[0]), net(nodes[2])))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{child}: {len(nodes)} nodes for {len(ports)} ports")
                walk(model, child, {port: net(node) for port, node in zip(ports, nodes)})

    ports = subcircuits.get(top, {}).get("ports")
    if ports is None:
        raise MeasureError(f"subcircuit {top} missing")
    if len(ports) != len(connections):
        raise MeasureError(f"{top} has {len(ports)} ports")
    walk(top, instance, {port: net.lower() for port, net in zip(ports, connections)})
    if not found:
        raise MeasureError(f"no HBT below {top}")
    return found


def vce_max(hbts, vectors):
    """Largest collector-emitter voltage over every HBT and every point."""
    worst = -math.inf
    for path, collector, emitter in hbts:
        def voltage(net):
            if net == "0":
                return 0.0
            return column(vectors, f"v({net})")

        vce = np.max(np.real(voltage(collector) - voltage(emitter)))
        worst = max(worst, float(vce))
    return worst


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------

def band(frequency, values, low, high):
    frequency = np.asarray(frequency, dtype=float)
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two points in {low:g} to {high:g} Hz")
    return np.asarray(values)[mask]


def db20(values):
    magnitude = np.abs(values)
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("zero or non-finite magnitude")
    return 20 * np.log10(magnitude)


def edwards_sinsky_mu(s11, s12, s21, s22):
    """Stability factor mu: above one is unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def noise_figure_db(input_noise, source_ohm):
    """NF from the input-referred noise density in V/sqrt(Hz), source at 290 K."""
    input_noise = np.asarray(np.real(input_noise), dtype=float)
    if np.any(input_noise <= 0) or not np.all(np.isfinite(input_noise)):
        raise MeasureError("input noise not positive")
    source = 4 * BOLTZMANN * T0_KELVIN * source_ohm
    return 10 * np.log10(input_noise ** 2 / source)


# ------------------------------------------------------------------------------
# Loop gain by Tian's method and its phase margin
# ------------------------------------------------------------------------------

def tian_loop_gain(v_return, v_forward, probe_current):
    """Loop gain from the two injections at one break.

    v_return and v_forward are the voltages either side of the probe source
    under voltage injection. probe_current is the current through the probe,
    from the return side to the forward side, under a unit current injected
    into the return side.
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if np.any(v_forward == 0) or np.any(probe_current == 0):
        raise MeasureError("probe reads zero")
    voltage_ratio = -v_return / v_forward
    current_ratio = (1 - probe_current) / probe_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def wrap_degrees(angle):
    return (np.asarray(angle) + 180.0) % 360.0 - 180.0


def unity_crossings(frequency, loop_gain):
    """(frequency, phase margin) at every unity crossing of |T|.

    The phase is unwrapped over the sweep and taken as zero, not 360 degrees
    away, where |T| peaks, so that a lag beyond 180 degrees reads as a
    negative margin. A loop that is positive feedback at its peak fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise MeasureError("loop gain sweep too short or misshaped")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies not rising")
    level = np.log(np.abs(loop_gain))
    if not np.all(np.isfinite(level)):
        raise MeasureError("loop gain not finite")
    if level[-1] >= 0:
        raise MeasureError("loop gain still at or above unity at the end of the sweep")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    peak = int(np.argmax(level))
    phase -= 360.0 * np.round(phase[peak] / 360.0)
    if abs(phase[peak]) > 90.0:
        raise MeasureError("loop gain is positive feedback where it peaks")

    crossings = []
    for index in range(frequency.size - 1):
        a, b = level[index], level[index + 1]
        if a == 0 or (a > 0) != (b > 0):
            share = 0.0 if a == 0 else a / (a - b)
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            log_f = math.log(frequency[index]) + share * (
                math.log(frequency[index + 1]) - math.log(frequency[index]))
            crossings.append((math.exp(log_f), 180.0 - abs(angle)))
    return crossings


def phase_margin_deg(frequency, loop_gain):
    """Smallest margin over every unity crossing, 180 where there is none."""
    crossings = unity_crossings(frequency, loop_gain)
    if not crossings:
        return 180.0
    return min(margin for _, margin in crossings)


# ------------------------------------------------------------------------------
# Transient: gain per carrier cycle and settling
# ------------------------------------------------------------------------------

def first_rising_edge(time, signal, threshold, after=0.0):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    for index in range(time.size - 1):
        if time[index + 1] <= after:
            continue
        if signal[index] < threshold <= signal[index + 1]:
            share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
            return time[index] + share * (time[index + 1] - time[index])
    raise MeasureError(f"no rising edge through {threshold:g}")


def first_falling_edge(time, signal, threshold, after=0.0):
    return first_rising_edge(time, -np.asarray(signal, dtype=float), -threshold, after)


def cycle_gain_db(time, output, carrier_hz, source_amplitude, start, stop, samples=64):
    """Gain per carrier cycle, 20 log10(2 |Vout| / Vs), with cycle mid-times.

    Cycles are counted from time zero, where the source tone starts.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time not rising")
    if source_amplitude <= 0:
        raise MeasureError("source amplitude not positive")
    period = 1.0 / carrier_hz
    first = math.ceil(start / period - 1e-9)
    last = math.floor(stop / period + 1e-9)
    if last - first < 1 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("window holds no whole cycle of the run")

    offsets = (np.arange(samples) + 0.5) / samples * period
    phasor = np.exp(-2j * np.pi * carrier_hz * offsets)
    centres = []
    gains = []
    for cycle in range(first, last):
        begin = cycle * period
        values = np.interp(begin + offsets, time, output)
        amplitude = 2 * abs(np.dot(values, phasor)) / samples
        if amplitude <= 0:
            gains.append(-math.inf)
        else:
            gains.append(20 * math.log10(2 * amplitude / source_amplitude))
        centres.append(begin + period / 2)
    return np.array(centres), np.array(gains)


def tone_phasor(time, signal, frequency_hz, start, stop, samples=64):
    """Complex amplitude of one tone over the whole periods in a window.

    The signal is resampled onto a uniform grid, so that a simulator's
    uneven steps do not leak into the bin. A cos(wt + p) reads A exp(jp).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time not rising")
    period = 1.0 / frequency_hz
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1 or start < time[0] or start + periods * period > time[-1] * (1 + 1e-12):
        raise MeasureError("window holds no whole period of the run")

    grid = start + np.arange(periods * samples) * period / samples
    values = np.interp(grid, time, signal)
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * frequency_hz * grid)))


def compression_point_dbm(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain first falls drop_db below its value at the
    lowest level, interpolated between the two levels either side."""
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if levels_dbm.size != gains_db.size or levels_dbm.size < 2:
        raise MeasureError("one gain per level, two levels at least")
    if not np.all(np.isfinite(gains_db)) or np.unique(levels_dbm).size != levels_dbm.size:
        raise MeasureError("gain not finite or a level repeated")
    order = np.argsort(levels_dbm)
    levels_dbm, gains_db = levels_dbm[order], gains_db[order]
    drop = gains_db[0] - gains_db
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise MeasureError(f"gain never falls {drop_db} dB over the levels")
    index = beyond[0]
    share = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(levels_dbm[index - 1] + share * (levels_dbm[index] - levels_dbm[index - 1]))


def settling_time(centres, gains, final, tolerance, edge, period):
    """Time from the edge to the end of the last cycle outside the band.

    Returns the whole span from the edge to the last cycle when even the last
    cycle is outside, so that a gain that never settles reads as too slow.
    """
    centres = np.asarray(centres, dtype=float)
    gains = np.asarray(gains, dtype=float)
    after = centres > edge
    if not np.any(after):
        raise MeasureError("no cycle after the edge")
    outside = after & ~(np.abs(gains - final) <= tolerance)
    if not np.any(outside):
        return 0.0
    last = centres[outside][-1]
    return last + period / 2 - edge


def settled_error_pct(time, values, final_start, final_stop, after):
    """Largest deviation from the final mean after a time, in percent of it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    final = window_mean(time, values, final_start, final_stop)
    if not np.isfinite(final) or final <= 0:
        raise MeasureError("final value not positive")
    if after >= final_stop:
        raise MeasureError("nothing to judge after the wake window")
    grid = np.union1d(time[(time > after) & (time < final_stop)], [after, final_stop])
    samples = np.interp(grid, time, values)
    return float(np.max(np.abs(samples - final)) / final * 100)


def window_max(time, values, start, stop):
    """Largest value of a waveform over a window, its edges interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.real(np.asarray(values))
    if stop <= start or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("window outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    if not np.all(np.isfinite(samples)):
        raise MeasureError("waveform not finite in the window")
    return float(np.max(samples))


def window_mean(time, values, start, stop):
    """Time average of a waveform over a window, trapezoidal."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("averaging window outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))
