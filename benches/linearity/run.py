# ------------------------------------------------------------------------------
# run.py
# Two-tone intercept runs outside CI
# ------------------------------------------------------------------------------
"""Run as `python3 benches/linearity/run.py [CORNER ...]` from the project
root, or `make two_tone`. With no corner, tt and ss_cold run, two at a time.
Every corner goes to benches/linearity/results/two_tone.json, failures with
their figures."""

import concurrent.futures
import datetime
import importlib.util
import json
import os
import subprocess
import sys
import time

LINEARITY_DIR = os.path.dirname(os.path.abspath(__file__))
CONFIG = "benches/linearity/two_tone.toml"
SIGNOFF_CONFIG = "signoff/lna.toml"
BENCH = "two_tone"
CORNERS = ["tt", "ss_cold"]
OUT_DIR = "build/linearity"
RESULTS = "benches/linearity/results/two_tone.json"
WORKERS = 2

# target and tolerance of each check
CHECKS = {
    "im3_slope": (3.0, 0.3),
    "fund_slope": (1.0, 0.1),
}
FLOOR_MARGIN_MIN_DB = 20.0


def crossings_run():
    """The crossing script, for its parsing of signoff sim's output and its
    check of a configuration against sign-off's."""
    path = os.path.join(LINEARITY_DIR, "..", "crossings", "run.py")
    spec = importlib.util.spec_from_file_location("crossings_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def failures(figures):
    """Each missed check as a sentence with its figure."""
    missed = []
    for name, (target, tolerance) in CHECKS.items():
        value = figures.get(name)
        if value is None:
            missed.append(f"{name} missing")
        elif abs(value - target) > tolerance:
            missed.append(f"{name} {value:.4g} outside {target:g} +/- {tolerance:g}")
    margin = figures.get("floor_margin_db")
    if margin is None:
        missed.append("floor_margin_db missing")
    elif margin < FLOOR_MARGIN_MIN_DB:
        missed.append(f"floor_margin_db {margin:.4g} below {FLOOR_MARGIN_MIN_DB:g}")
    return missed


def tree_state():
    """Commit of the tree and the paths that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"],
                            capture_output=True, text=True, check=True).stdout
    changed = sorted(line[3:] for line in status.splitlines() if line[3:] != RESULTS)
    return commit, changed


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def simulate(corner, parser):
    out = os.path.join(OUT_DIR, corner)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", out]
    started = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
        returncode, output = result.returncode, result.stdout + result.stderr
        printed = result.stdout
    except OSError as error:
        returncode, output, printed = None, str(error), ""
    figures = parser.full_precision(parser.parse_figures(printed, BENCH, corner), out)

    outcome = {"corner": corner, "out": out,
               "minutes": round((time.monotonic() - started) / 60, 2),
               "figures": figures}
    try:
        outcome["netlists"] = parser.netlists_in(out)
    except OSError:
        outcome["netlists"] = None
    if returncode != 0 or not figures:
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        outcome["status"] = "error"
        outcome["error"] = " / ".join(lines[-4:]) or f"exit status {returncode}"
    else:
        missed = failures(figures)
        outcome["status"] = "fail" if missed else "pass"
        if missed:
            outcome["failures"] = missed
    print(f"{BENCH} {corner}: {outcome['status']} {outcome.get('error') or figures} "
          f"({outcome['minutes']} min)", flush=True)
    return outcome


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    corners = argv[1:] or list(CORNERS)
    parser = crossings_run()
    parser.check_mirrors({CONFIG: SIGNOFF_CONFIG})
    commit, changed = tree_state()
    date = datetime.datetime.now(datetime.timezone.utc)
    started = time.monotonic()

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        outcomes = list(pool.map(lambda corner: simulate(corner, parser), corners))

    command = "make two_tone" if corners == CORNERS else \
        "python3 benches/linearity/run.py " + " ".join(corners)
    results = {
        "generated": "by benches/linearity/run.py, do not edit",
        "command": command,
        "config": CONFIG,
        "bench": BENCH,
        "commit": commit,
        "tree": ("clean" if not changed else
                 "uncommitted changes in " + ", ".join(changed)),
        "date": date.strftime("%Y-%m-%d %H:%M UTC"),
        "minutes": round((time.monotonic() - started) / 60, 1),
        "workers": WORKERS,
        "checks": {**{name: f"{target:g} +/- {tolerance:g}"
                      for name, (target, tolerance) in CHECKS.items()},
                   "floor_margin_db": f">= {FLOOR_MARGIN_MIN_DB:g}"},
        "corners": outcomes,
    }
    os.makedirs(os.path.dirname(RESULTS), exist_ok=True)
    with open(RESULTS, "w") as handle:
        json.dump(results, handle, indent=1)
        handle.write("\n")
    return 0 if all(outcome["status"] == "pass" for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
