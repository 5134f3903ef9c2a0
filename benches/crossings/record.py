# ------------------------------------------------------------------------------
# record.py
# Writes doc/crossings.md from the crossing results
# ------------------------------------------------------------------------------

import json
import math
import os
import sys
import tomllib

CROSSINGS_DIR = "benches/crossings"
RESULTS_DIR = os.path.join(CROSSINGS_DIR, "results")
RECORD = "doc/crossings.md"
PART_ORDER = ["blocks", "small_signal", "macro", "stress", "large_signal"]
VCE_LIMIT_V = 1.5
SPEC = "specification"
OWN = "project"

# ------------------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------------------

# name: (label, unit, low, high, whose)
FIGURES = {
    "s21_min_db":            ("S21, worst 0.3 to 3 GHz", "dB", 13, None, SPEC),
    "s11_max_db":            ("S11, worst 0.3 to 3 GHz", "dB", None, -10, SPEC),
    "s22_max_db":            ("S22, worst 0.3 to 3 GHz", "dB", None, None, None),
    "ivreg_ma":              ("Current from VREG", "mA", None, None, None),
    "nf_max_db":             ("Noise figure, worst 0.3 to 3 GHz", "dB", None, 4.0, SPEC),
    "core_rejection_min_db": ("VREG to RFOUT rejection, 1 to 100 MHz", "dB", None, None, None),
    "ldo_pm_deg":            ("Regulator phase margin", "deg", 45, None, SPEC),
    "crossover_mhz":         ("Regulator crossover", "MHz", None, None, None),
    "vreg_dc_v":             ("VREG, operating point", "V", 1.95, 2.05, SPEC),
    "rejection_min_db":      ("Regulator rejection, 1 to 100 MHz", "dB", None, None, None),
    "pin_rejection_db":      ("Supply rejection, 1 to 100 MHz", "dB", 26, None, SPEC),
    "lna_pm_deg":            ("Pair's loop phase margin", "deg", 45, None, SPEC),
    "mu_min":                ("Stability factor mu, 0.1 to 10 GHz", "", None, None, None),
    "fb_threshold_pct":      ("FB threshold, share of VREF", "%", None, None, None),
    "i_pd_ua":               ("Power-down current", "uA", None, 2, OWN),
    "gain_db":               ("Gain at 1 GHz after wake-up", "dB", 13, None, SPEC),
    "t_wake_ns":             ("Wake-up to within 0.5 dB", "ns", None, 1000, SPEC),
    "vce_max_v":             ("Largest HBT Vce", "V", None, VCE_LIMIT_V, SPEC),
    "vreg_v":                ("VREG after wake-up", "V", 1.95, 2.05, SPEC),
    "vreg_peak_v":           ("VREG, highest in the run", "V", None, 2.05, OWN),
    "p_active_mw":           ("Active power", "mW", None, None, None),
    "pre_at_first_fall_v":   ("PRE as EN first falls", "V", None, None, None),
    "t_pre_end_ns":          ("PRE's last fall, time in the run", "ns", None, None, None),
}

# figures whose printed name another bench prints with another meaning
PRINTED = {"pin_rejection_db": "rejection_min_db"}

SHOWN = {
    "stability": ["lna_pm_deg", "ldo_pm_deg"],
    "sparam": ["s21_min_db", "s11_max_db", "vce_max_v", "mu_min"],
    "noise": ["nf_max_db"],
    "ripple": ["pin_rejection_db"],
    "core_sparam": ["s21_min_db", "s11_max_db", "s22_max_db", "ivreg_ma"],
    "core_sp": ["s21_min_db", "s11_max_db", "vce_max_v"],
    "core_noise": ["nf_max_db"],
    "core_ripple": ["core_rejection_min_db"],
    "ldo_loop": ["ldo_pm_deg", "crossover_mhz", "vreg_dc_v"],
    "ldo_pd": ["i_pd_ua"],
    "ldo_ripple": ["rejection_min_db"],
    "control_comp": ["fb_threshold_pct"],
    "control_pd": ["i_pd_ua"],
    "wake": ["gain_db", "t_wake_ns", "vce_max_v", "vreg_v", "p_active_mw"],
    "power_down": ["i_pd_ua"],
}
WAKE_STRESS = ["gain_db", "t_wake_ns", "vce_max_v", "vreg_v", "vreg_peak_v",
               "pre_at_first_fall_v", "t_pre_end_ns"]
POWER_DOWN_STRESS = ["i_pd_ua", "vce_max_v", "vreg_peak_v", "pre_at_first_fall_v",
                     "t_pre_end_ns"]

CASES = {
    "core_sparam": "drawn core alone, S-parameters",
    "core_sp": "core block, S-parameters",
    "core_noise": "core block, noise",
    "core_ripple": "core block, rail ripple",
    "ldo_loop": "regulator block, loop",
    "ldo_pd": "regulator block, power-down",
    "ldo_ripple": "regulator block, ripple",
    "control_comp": "power control, comparator",
    "control_pd": "power control, power-down",
    "stability": "macro loops",
    "sparam": "macro S-parameters",
    "noise": "macro noise",
    "ripple": "macro supply ripple",
    "wake": "macro wake",
    "power_down": "macro power-down",
    "wake_ramp_fast": "wake, 100 ns ramp, EN toggled",
    "wake_ramp_slow": "wake, 10 us ramp, EN toggled",
    "wake_vref_low": "wake, VREF low at EN rise",
    "wake_vref_step": "wake, VREF 1.1 to 1.2 V after PRE",
    "power_down_ramp_fast": "power-down, 100 ns ramp",
    "power_down_ramp_slow": "power-down, 10 us ramp",
    "power_down_toggle_fast": "power-down, 100 ns ramp, EN toggled",
    "power_down_toggle_slow": "power-down, 10 us ramp, EN toggled",
    "power_down_vref_step": "power-down, VREF 1.1 to 1.2 V",
}


def shown(bench):
    if bench in SHOWN:
        return SHOWN[bench]
    if bench.startswith("wake_"):
        return WAKE_STRESS
    if bench.startswith("power_down_"):
        return POWER_DOWN_STRESS
    raise KeyError(f"no figures listed for bench {bench}")


def judge(name, value):
    """True or False against the figure's limit, None where it has none."""
    _, _, low, high, _ = FIGURES[name]
    if low is None and high is None:
        return None
    if value is None or not math.isfinite(value):
        return False
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False
    return True


def limit_text(name):
    _, _, low, high, _ = FIGURES[name]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return ""


def number(value):
    if value is None:
        return "missing"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 0.1:
        return f"{value:.3f}"
    return f"{value:.3g}"


# ------------------------------------------------------------------------------
# Large-signal summary
# ------------------------------------------------------------------------------

def largest_safe_level(outcomes):
    """(level, reason) for one corner's sweep.

    The level is the highest input of the sweep at which, and at every lower
    step, every Vce stayed at or below the limit; None when the lowest step
    already missed. A failed run ends the sweep as a miss does.
    """
    steps = sorted(outcomes, key=lambda outcome: outcome["level_dbm"])
    if not steps:
        raise ValueError("no large-signal steps")
    safe = None
    for outcome in steps:
        vce = outcome.get("figures", {}).get("vce_max_v")
        if outcome.get("error") or vce is None:
            return safe, f"the run at {outcome['level_dbm']:g} dBm failed"
        if vce > VCE_LIMIT_V:
            return safe, f"Vce reached {vce:.5f} V at {outcome['level_dbm']:g} dBm"
        safe = outcome["level_dbm"]
    return safe, f"no step up to {safe:g} dBm passed {VCE_LIMIT_V:g} V"


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def load_results(results_dir=RESULTS_DIR):
    results = {}
    for part in PART_ORDER:
        path = os.path.join(results_dir, f"{part}.json")
        if os.path.exists(path):
            with open(path) as handle:
                results[part] = json.load(handle)
    return results


def corner_table():
    with open(os.path.join(CROSSINGS_DIR, "cross_macro.toml"), "rb") as handle:
        macro = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    with open(os.path.join(CROSSINGS_DIR, "cross_core.toml"), "rb") as handle:
        core = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    lines = ["| Corner | MOS | Resistors, capacitors | HBT | VDD33 (V) | VREG, core alone (V) | Temperature (C) |",
             "|---|---|---|---|---|---|---|"]
    for name, corner in macro.items():
        alone = core.get(name)
        lines.append(
            f"| {name} | {corner['process']} | {corner['res']}, {corner['cap']} | {corner['hbt']} "
            f"| {corner['vdd']:.1f} | {alone['vdd']:.2f} | {corner['temp']:g} |" if alone else
            f"| {name} | {corner['process']} | {corner['res']}, {corner['cap']} | {corner['hbt']} "
            f"| {corner['vdd']:.1f} | not run | {corner['temp']:g} |")
    return lines


def limit_table():
    lines = ["| Figure | Unit | Limit | Whose |", "|---|---|---|---|"]
    for name, (label, unit, low, high, whose) in FIGURES.items():
        if whose:
            lines.append(f"| {label} | {unit} | {limit_text(name)} | {whose} |")
    return lines


def run_line(results):
    line = (f"Run on {results['date']} by `{results['command']}`, "
            f"in {results['minutes']:g} min with {results.get('workers', 2)} runs at a time.")
    notes = sorted({outcome.get("netlists") or "not recorded by the run"
                    for outcome in results["cases"]})
    line += f" Netlists, from the run folders: {'; '.join(notes)}."
    if results.get("reread"):
        line += (f" Its figures were read again from the runs' own logs at full precision on "
                 f"{results['reread']} (`benches/crossings/run.py --reread`).")
    return line


def short_error(outcome):
    """The simulator's own words, without the run folder and the preamble."""
    text = outcome["error"].split("; see ")[0].split(" / ")[0]
    prefix = f"{outcome['bench']} {outcome['corner']}: "
    return text[len(prefix):] if text.startswith(prefix) else text


def figure_rows(outcome, misses):
    bench = outcome["bench"]
    where = f"{CASES.get(bench, bench)}"
    if outcome.get("error"):
        error = short_error(outcome)
        misses.append(f"{where}, {outcome['corner']}: the run failed ({error})")
        return [f"| {where} | {outcome['corner']} | run | failed: {error} | | **no** |"]
    rows = []
    for name in shown(bench):
        label, unit, *_ = FIGURES[name]
        unit_text = f" ({unit})" if unit else ""
        value = outcome["figures"].get(PRINTED.get(name, name))
        verdict = judge(name, value)
        if value is None and verdict is None:
            verdict = False
        mark = {True: "yes", False: "**no**", None: ""}[verdict]
        if verdict is False and value is None:
            misses.append(f"{where}, {outcome['corner']}: {label} was not printed by the run")
        elif verdict is False:
            misses.append(f"{where}, {outcome['corner']}: {label} {number(value)} {unit} "
                          f"against {limit_text(name)}")
        rows.append(f"| {where} | {outcome['corner']} | {label}{unit_text} | {number(value)} "
                    f"| {limit_text(name)} | {mark} |")
    return rows


def part_table(results, misses):
    lines = ["| Case | Corner | Figure | Value | Limit | Meets |", "|---|---|---|---|---|---|"]
    for outcome in results["cases"]:
        lines += figure_rows(outcome, misses)
    return lines


def level_section(results, misses):
    lines = ["| Corner | Input (dBm) | Largest Vce (V) | Gain (dB) | Compression (dB) | VREG (V) | Vce ≤ 1.5 V |",
             "|---|---|---|---|---|---|---|"]
    summary = []
    corners = []
    for outcome in results["cases"]:
        if outcome["corner"] not in corners:
            corners.append(outcome["corner"])
    for corner in corners:
        steps = sorted((outcome for outcome in results["cases"] if outcome["corner"] == corner),
                       key=lambda outcome: outcome["level_dbm"])
        reference = steps[0]["figures"].get("gain_db")
        for outcome in steps:
            figures = outcome["figures"]
            if outcome.get("error"):
                error = short_error(outcome)
                misses.append(f"large signal, {corner}, {outcome['level_dbm']} dBm: "
                              f"the run failed ({error})")
                lines.append(f"| {corner} | {outcome['level_dbm']} | failed: {error} | | | | **no** |")
                continue
            gain = figures.get("gain_db")
            vce = figures.get("vce_max_v")
            compression = (reference - gain) if reference is not None and gain is not None else None
            verdict = judge("vce_max_v", vce)
            vce_text = "missing" if vce is None else f"{vce:.5f}"
            if not verdict:
                misses.append(f"large signal, {corner}, {outcome['level_dbm']} dBm: "
                              f"largest HBT Vce {vce_text} V against ≤ 1.5")
            lines.append(f"| {corner} | {outcome['level_dbm']} | {vce_text} | {number(gain)} "
                         f"| {number(compression)} | {number(figures.get('vreg_v'))} "
                         f"| {'yes' if verdict else '**no**'} |")
        level, reason = largest_safe_level(steps)
        shown_level = "below the lowest step" if level is None else f"{level:g} dBm"
        summary.append(f"| {corner} | {shown_level} | {reason} |")
    return lines, ["| Corner | Largest input with every Vce ≤ 1.5 V | Sweep ended because |",
                   "|---|---|---|"] + summary


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

HEAD = """# Crossing corners and stress runs

This record is generated. `make crossings` (`benches/crossings/run.py`) runs the cases and keeps each part's results in `benches/crossings/results/`, and `benches/crossings/record.py` writes this file from them, so every part keeps the date of its own run. The runs are outside CI and are not a sign-off. Each part names the netlists that it simulated, schematic or extracted, from its run folders. Every run is one nominal sample, and no mismatch is run at the crossings.

## {corners} Corners

The crossings pair the ends of the specification's ranges that CI does not pair. Slow transistors against fast passives lose the most gain, so that pair runs hot at low supply. Fast transistors against slow passives have the most gain and the least headroom, so that pair runs cold at high supply. The stress runs and the large-signal steps also use ss_cold (ss, wcs, 3.0 V, -40 C) of the sign-off corners. The corners are the following.
"""

LIMITS = """
## {limits} Limits

Each figure is held to the limit below. A limit of the specification is its row in the sign-off configuration. The project's own are the power-down current at every crossing (the specification states it at fast, 85 C and 3.6 V only) and the highest VREG in a stress run, which must stay within the regulated range. Figures with no limit are shown for comparison with the sign-off corners.
"""

PART_TEXT = {
    "blocks": """
## {number} Blocks

Each block runs its short benches from the design bench set once at every crossing, those that finish in a few seconds, together with the drawn core's own S-parameter bench. The core block benches feed the core from an ideal 2.0 V rail, and the regulator and power-control benches drive their blocks from bench fixtures, as the block benches do at the sign-off corners. The drawn core alone is fed at the edge of the VREG range that goes with the crossing's supply. The three longer block benches (core_wake, ldo_start and control_seq, 20 s to a minute each) are not run here, because the macro's wake and power-down runs cover the same transients. The results are the following.
""",
    "small_signal": """
## {number} Macro, small signal

The macro's loop, S-parameter, noise and supply-ripple benches run unchanged at every crossing, with the sign-off post scripts. Each is an operating point and an AC analysis and takes seconds. The results are the following.
""",
    "macro": """
## {number} Macro, wake and power-down

The macro's wake and power-down benches run unchanged at every crossing, with the sign-off post script. The results are the following.
""",
    "stress": """
## {number} Stress runs at ss_cold

The wake and power-down benches run at ss_cold with the fastest and slowest VDD33 ramps taken as realistic, 100 ns and 10 us. The 10 us ramp is ten times the longest internal settling (the precharge timeout of about 500 ns and the soft start), so a slower ramp is quasi-static and behaves as it does. While the rail ramps EN comes from logic on the same rail, so its high level follows the ramp. EN is toggled before the rail settles, low again during the precharge and then high again. In the wake runs the wake-up time counts from the later of the last EN rise and VDD33 reaching 99 % of its level, and the 10 us wake run takes a 50 ps step limit, which reads the gain about 0.07 dB low. The power-down current is the larger of the settled averages in the 2 us before and after the last aborted burst. PRE's level as EN first falls shows whether that fall came during the precharge (PRE high, at VDD33), and the time of PRE's last fall places the VREF step after it. The cases are the following.

| Case | VDD33 ramp | EN | VREF |
|---|---|---|---|
| wake, 100 ns ramp, EN toggled | 100 ns | rises at 60 ns, low from 200 to 300 ns, falls at 1600 ns | 1.2 V |
| wake, 10 us ramp, EN toggled | 10 us | rises at 9.3 us, low from 9.5 to 9.7 us, falls at 11.4 us | 1.2 V |
| wake, VREF low at EN rise | none | 100 to 2400 ns | 0 V until 300 ns, 1.2 V from 400 ns |
| wake, VREF 1.1 to 1.2 V after PRE | none | 100 to 2400 ns | 1.1 V, 1.2 V from 810 ns |
| power-down, 100 ns ramp | 100 ns | 150 ns burst at 4 us | 1.2 V |
| power-down, 10 us ramp | 10 us | 150 ns burst at 14 us | 1.2 V |
| power-down, 100 ns ramp, EN toggled | 100 ns | high 60 to 200 ns and 300 to 450 ns, 150 ns burst at 4 us | 1.2 V |
| power-down, 10 us ramp, EN toggled | 10 us | high 7 to 7.2 us and 7.4 to 7.55 us, 150 ns burst at 14 us | 1.2 V |
| power-down, VREF 1.1 to 1.2 V | 1 us | 150 ns burst at 6 us | 1.1 V, 1.2 V from 7.01 us |

The results are the following.
""",
    "large_signal": """
## {number} Large signal

The wake bench runs at ss_cold and at ff_cold with the 1 GHz tone stepped up from -30 dBm in 3 dB steps, until a Vce passes 1.5 V or the tone reaches -6 dBm. Each step gives the largest Vce over the whole run and the gain after wake-up, whose drop from the -30 dBm step is the compression. The steps are the following.
""",
}


def render(results):
    misses = []
    lines = (HEAD.format(corners=1).splitlines() + [""] + corner_table()
             + LIMITS.format(limits=2).splitlines() + [""] + limit_table())
    for number, part in enumerate(PART_ORDER, start=3):
        lines += PART_TEXT[part].format(number=number).splitlines() + [""]
        if part not in results:
            lines.append("This part has not been run yet.")
            continue
        lines.append(run_line(results[part]))
        lines.append("")
        if part == "large_signal":
            table, summary = level_section(results[part], misses)
            lines += table
            lines += ["", "The largest input at which every Vce stays at or below 1.5 V is the following."]
            lines += [""] + summary
        else:
            lines += part_table(results[part], misses)

    lines += ["", f"## {len(PART_ORDER) + 3} Misses", ""]
    if misses:
        lines.append("Every figure that misses its limit, and every run that failed, is listed below.")
        lines.append("")
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("No figure of the runs above misses its limit.")
    return "\n".join(lines) + "\n"


def write(record=RECORD, results_dir=RESULTS_DIR):
    text = render(load_results(results_dir))
    with open(record, "w") as handle:
        handle.write(text)
    return text


if __name__ == "__main__":
    write()
    sys.exit(0)
