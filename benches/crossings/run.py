# ------------------------------------------------------------------------------
# run.py
# Crossing-corner and stress runs outside CI
# ------------------------------------------------------------------------------
"""Run as `python3 benches/crossings/run.py [PART ...]` from the project root,
or `make crossings PART=...`. With no part every part runs. Each part's
results go to benches/crossings/results/PART.json, and doc/crossings.md is
written again from every part's results. `run.py --reread PART ...` reads
the figures and netlists of a part's kept runs again, at full precision."""

import concurrent.futures
import datetime
import glob
import json
import os
import re
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import record  # noqa: E402

CROSSINGS_DIR = "benches/crossings"
RESULTS_DIR = os.path.join(CROSSINGS_DIR, "results")
OUT_DIR = "build/crossings"
MACRO_CONFIG = os.path.join(CROSSINGS_DIR, "cross_macro.toml")
CORE_CONFIG = os.path.join(CROSSINGS_DIR, "cross_core.toml")
MIRRORS = {MACRO_CONFIG: "signoff/lna.toml", CORE_CONFIG: "signoff/lna_core.toml"}
# two runs at a time unless CROSSINGS_WORKERS says otherwise
WORKERS = int(os.environ.get("CROSSINGS_WORKERS", "2"))

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

CROSSINGS = ["ff_cold", "ff_hot_low", "ss_cold_high", "ss_rcbcs_hot", "ff_rcwcs_cold"]
BLOCK_BENCHES = ["core_sp", "core_noise", "core_ripple", "ldo_loop", "ldo_pd",
                 "ldo_ripple", "control_comp", "control_pd"]
STRESS_BENCHES = ["wake_ramp_slow", "wake_vref_low", "wake_vref_step", "wake_ramp_fast",
                  "power_down_ramp_slow", "power_down_toggle_slow", "power_down_ramp_fast",
                  "power_down_toggle_fast", "power_down_vref_step"]
LEVEL_CORNERS = ["ss_cold", "ff_cold"]
LEVELS_DBM = [-30, -27, -24, -21, -18, -15, -12, -9, -6]
VCE_LIMIT_V = 1.5


def case(config, bench, corner, at=None):
    return {"config": config, "bench": bench, "corner": corner, "at": at}


def block_cases():
    cases = [case(CORE_CONFIG, "core_sparam", corner) for corner in CROSSINGS]
    cases += [case(MACRO_CONFIG, bench, corner)
              for bench in BLOCK_BENCHES for corner in CROSSINGS]
    return cases


def small_signal_cases():
    return [case(MACRO_CONFIG, bench, corner)
            for bench in ("stability", "sparam", "noise", "ripple") for corner in CROSSINGS]


def macro_cases():
    return [case(MACRO_CONFIG, bench, corner)
            for bench in ("wake", "power_down") for corner in CROSSINGS]


def stress_cases():
    return [case(MACRO_CONFIG, bench, "ss_cold") for bench in STRESS_BENCHES]


PARTS = {
    "blocks": block_cases,
    "small_signal": small_signal_cases,
    "macro": macro_cases,
    "stress": stress_cases,
    "large_signal": None,
}


# ------------------------------------------------------------------------------
# One signoff sim call
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(\S+?)(?:,|$)")


def parse_figures(output, bench, corner):
    """Figures from the line that signoff sim prints for one run."""
    prefix = f"{bench} {corner}"
    for line in output.splitlines():
        if not line.startswith(prefix) or ": " not in line:
            continue
        head, _, body = line.partition(": ")
        if head.split()[:2] != [bench, corner]:
            continue
        figures = {}
        for name, text in FIGURE.findall(body.strip()):
            try:
                figures[name] = float(text)
            except ValueError:
                continue
        return figures
    return {}


PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def full_precision(figures, folder):
    """Figures as the deck or post script printed them.

    signoff sim rounds to five digits, which can put a figure just past a
    limit onto the limit itself. Each figure takes the printed value that
    rounds to it, from the run's own logs.
    """
    printed = {}
    for name in ("run.log", "post.log"):
        for path in glob.glob(os.path.join(folder, "spec", "*", "*", name)):
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = PRINTED.match(line)
                    if match:
                        try:
                            printed.setdefault(match.group(1), []).append(float(match.group(2)))
                        except ValueError:
                            continue
    exact = dict(figures)
    for name, rounded in figures.items():
        candidates = [value for value in printed.get(name, [])
                      if abs(value - rounded) <= 1e-4 * abs(rounded) + 1e-30]
        if candidates:
            exact[name] = min(candidates, key=lambda value: abs(value - rounded))
    return exact


def netlists_in(folder):
    """Which cells a run simulated as extracted and which as schematic.

    signoff keeps the netlists of each run, a schematic as CELL.schematic.spice
    and an extracted layout as CELL.spice.
    """
    names = sorted(os.listdir(os.path.join(folder, "netlists")))
    schematic = [name[:-len(".schematic.spice")] for name in names
                 if name.endswith(".schematic.spice")]
    extracted = [name[:-len(".spice")] for name in names
                 if name.endswith(".spice") and not name.endswith(".schematic.spice")]
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    if not parts:
        raise FileNotFoundError(f"no netlist in {folder}/netlists")
    return " and ".join(parts)


def out_folder(part, entry):
    name = f"{entry['bench']}.{entry['corner']}"
    if entry["at"]:
        name += "." + entry["at"].replace("=", "_")
    return os.path.join(OUT_DIR, part, name)


def simulate(part, entry):
    command = ["signoff", "sim", entry["config"], entry["bench"],
               "--corner", entry["corner"], "-j", "1",
               "--out", out_folder(part, entry)]
    if entry["at"]:
        command += ["--at", entry["at"]]
    started = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = full_precision(parse_figures(result.stdout, entry["bench"], entry["corner"]),
                             out_folder(part, entry))
    outcome = dict(entry)
    outcome["minutes"] = round((time.monotonic() - started) / 60, 2)
    outcome["figures"] = figures
    try:
        outcome["netlists"] = netlists_in(out_folder(part, entry))
    except OSError:
        outcome["netlists"] = None
    if result.returncode != 0 or not figures:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        outcome["error"] = " / ".join(lines[-4:]) or f"exit status {result.returncode}"
    print(f"{entry['bench']} {entry['corner']} {entry['at'] or ''}: "
          f"{outcome.get('error') or figures} ({outcome['minutes']} min)", flush=True)
    return outcome


def run_all(part, entries):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda entry: simulate(part, entry), entries))


def run_levels(part):
    """Each corner's steps up to the first whose Vce passes the limit.

    Every level runs at once, so the sweep takes as long as its slowest step,
    and the steps above the first failing one are dropped from the record.
    """
    def step(corner, level):
        outcome = simulate(part, case(MACRO_CONFIG, "wake_level", corner, f"pin_dbm={level}"))
        outcome["level_dbm"] = level
        return outcome

    pairs = [(corner, level) for corner in LEVEL_CORNERS for level in LEVELS_DBM]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        steps = list(pool.map(lambda pair: step(*pair), pairs))

    kept = []
    for corner in LEVEL_CORNERS:
        for outcome in sorted((o for o in steps if o["corner"] == corner),
                              key=lambda o: o["level_dbm"]):
            kept.append(outcome)
            vce = outcome["figures"].get("vce_max_v")
            if outcome.get("error") or vce is None or vce > VCE_LIMIT_V:
                break
    return kept


# ------------------------------------------------------------------------------
# Checks before a run
# ------------------------------------------------------------------------------

def check_mirrors(mirrors=MIRRORS):
    """Each configuration must simulate the views that its sign-off one does."""
    for own, signoff_config in mirrors.items():
        with open(own, "rb") as handle:
            ours = tomllib.load(handle)
        with open(signoff_config, "rb") as handle:
            theirs = tomllib.load(handle)
        for key in ("library", "cell"):
            if ours.get(key) != theirs.get(key):
                raise SystemExit(f"{own}: [{key}] differs from {signoff_config}; "
                                 "copy it over before running")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run_part(part):
    started = time.monotonic()
    date = datetime.datetime.now(datetime.timezone.utc)
    if part == "large_signal":
        outcomes = run_levels(part)
    else:
        outcomes = run_all(part, PARTS[part]())
    results = {
        "part": part,
        "written_by": "benches/crossings/run.py",
        "command": f"make crossings PART={part}",
        "date": date.strftime("%Y-%m-%d %H:%M UTC"),
        "minutes": round((time.monotonic() - started) / 60, 1),
        "workers": WORKERS,
        "cases": outcomes,
    }
    os.makedirs(RESULTS_DIR, exist_ok=True)
    with open(os.path.join(RESULTS_DIR, f"{part}.json"), "w") as handle:
        json.dump(results, handle, indent=1)
        handle.write("\n")
    return results


def reread(part):
    """Figures of a part's kept runs read again at full precision."""
    path = os.path.join(RESULTS_DIR, f"{part}.json")
    with open(path) as handle:
        results = json.load(handle)
    changed = False
    for outcome in results["cases"]:
        folder = out_folder(part, outcome)
        outcome["netlists"] = netlists_in(folder)
        if not outcome.get("error"):
            exact = full_precision(outcome["figures"], folder)
            changed |= exact != outcome["figures"]
            outcome["figures"] = exact
    if changed:
        results["reread"] = datetime.datetime.now(datetime.timezone.utc).strftime(
            "%Y-%m-%d %H:%M UTC")
    with open(path, "w") as handle:
        json.dump(results, handle, indent=1)
        handle.write("\n")


def main(argv):
    if argv[1:2] == ["--reread"]:
        for part in argv[2:]:
            reread(part)
        record.write()
        return 0
    parts = argv[1:] or list(PARTS)
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        print(f"unknown part {', '.join(unknown)}; parts are {', '.join(PARTS)}",
              file=sys.stderr)
        return 2
    check_mirrors()

    failed = False
    for part in parts:
        results = run_part(part)
        failed |= any(outcome.get("error") for outcome in results["cases"])
        record.write()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
