"""Simulation cost of a sign-off run, from its run folders: the README's cost table.

The command benches (duty, convert) print the CPU-seconds of their ngspice runs, from getrusage.
The decks print ngspice's own analysis time, which this ngspice measures as elapsed time, so on a
loaded machine it overstates the CPU time; the table names which is which.

usage: python3 doc/cost.py build/signoff/seivco/spec
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

CIRCUITS = {
    "loop": "ota, intnet, comp, dacsw (AC)",
    "vco": "vco and clocked rank A",
    "carrier": "adsm and vco",
    "duty": "adsm and vco",
    "startup": "seivco (adsm, vco, rank A)",
    "convert": "seivco (adsm, vco, rank A)",
}


def deck_cost(folder):
    """CPU-seconds and simulated seconds of every transient in one run folder.

    The simulated time is read from the raw files, because the duty decks pause and resume their
    transient and stop before the end time that their tran line names.
    """
    cpu = 0.0
    elapsed = 0.0
    simulated = 0.0
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        elapsed += sum(float(value) for value in re.findall(r"(?:Transient|AC) analysis time = ([0-9.eE+-]+)", text))
        cpu += sum(float(value) for value in re.findall(r"^# ngspice cpu ([0-9.]+) s", text, re.M))
    for raw in sorted(folder.glob("*.raw")):
        waves = measure.read_raw(raw)
        if "time" in waves:
            simulated += waves["time"][-1] - waves["time"][0]
    if cpu > 0:
        return cpu, "CPU", simulated
    return elapsed, "elapsed", simulated


def main():
    spec = Path(sys.argv[1])
    if not spec.is_dir():
        sys.exit(f"{spec}: no such run folder")
    print("| Bench | Circuit | Runs | Seconds a run | Measured as | Simulated ns a run | Seconds a simulated ns |")
    print("|---|---|---|---|---|---|---|")
    for bench, circuit in CIRCUITS.items():
        runs = [path for path in sorted((spec / bench).glob("*")) if path.is_dir()]
        if not runs:
            sys.exit(f"{spec / bench}: no runs")
        costs = [deck_cost(run) for run in runs]
        seconds = [cost for cost, _, _ in costs]
        kinds = {kind for _, kind, _ in costs}
        simulated = [time for _, _, time in costs]
        if len(kinds) != 1 or min(seconds) <= 0:
            sys.exit(f"{bench}: a run without a time")
        kind = kinds.pop()
        if bench == "loop":
            print(f"| {bench} | {circuit} | {len(runs)} | {min(seconds):.1f} to {max(seconds):.1f} | {kind} | AC | |")
            continue
        if min(simulated) <= 0:
            sys.exit(f"{bench}: a run without a transient")
        rates = [c / (1e9 * s) for c, _, s in costs]
        print(f"| {bench} | {circuit} | {len(runs)} | {min(seconds):.0f} to {max(seconds):.0f} | {kind} "
              f"| {1e9 * min(simulated):.0f} to {1e9 * max(simulated):.0f} "
              f"| {min(rates):.2f} to {max(rates):.2f} |")


if __name__ == "__main__":
    main()
