"""Simulation cost of a sign-off run, from its run folders: the README's cost table.

Every ngspice run goes through benches/pool.py, which ends its log with the CPU-seconds that the
process used (wait4). The simulated time is read from the raw files, because the duty decks pause
and resume their transient and stop before the end time that their tran line names.

usage: python3 doc/cost.py build/signoff/seivco
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

CIRCUITS = {
    "loop": "ota, intnet, comp, dacsw (AC)",
    "vco": "vco and clocked rank A",
    "carrier": "adsm and the held ring's switch devices",
    "duty": "adsm and the held ring's switch devices",
    "startup": "adsm, vco and rank A's D inputs",
    "convert": "seivco (adsm, vco, clocked rank A)",
    "switching": "adsm's drivers, dacsw, vco and rank A's D inputs",
    "hysteresis": "comp and the modulator's drivers",
    "noise": "ota, intnet, dacsw (noise)",
    "dacsw": "intnet, dacsw (operating point)",
}
# benches without a transient, and the analysis named in their row
NOT_TRANSIENT = {"loop": "AC", "noise": "noise", "dacsw": "operating point"}
CPU = re.compile(r"^# cpu ([0-9.]+) s, wall ([0-9.]+) s$", re.M)


def job_cost(folder):
    """CPU-seconds, ngspice runs and simulated seconds of one job (a corner or a sample)."""
    cpu = []
    for log in sorted(folder.glob("*.log")):
        cpu += [float(value) for value, _ in CPU.findall(log.read_text(errors="replace"))]
    simulated = 0.0
    for raw in sorted(folder.glob("*.raw")):
        waves = measure.read_raw(raw)
        if "time" in waves:
            simulated += waves["time"][-1] - waves["time"][0]
    return sum(cpu), len(cpu), simulated


def bench_row(bench, circuit, folder):
    jobs = [path for path in sorted(folder.glob("*")) if path.is_dir()]
    if not jobs:
        sys.exit(f"{folder}: no runs")
    costs = [job_cost(job) for job in jobs]
    if max(runs for _, runs, _ in costs) == 0:
        return 0.0, f"| {bench} | {circuit} | {len(jobs)} | 0 | no timed ngspice run: the bench gave no value | | | |"
    if min(runs for _, runs, _ in costs) == 0:
        sys.exit(f"{folder}: a job without a timed ngspice run")
    seconds = [cpu for cpu, _, _ in costs]
    runs = sum(count for _, count, _ in costs)
    if bench in NOT_TRANSIENT:
        return sum(seconds), (f"| {bench} | {circuit} | {len(jobs)} | {runs} | {min(seconds):.1f} to "
                              f"{max(seconds):.1f} | {sum(seconds):.0f} | {NOT_TRANSIENT[bench]} | |")
    simulated = [time for _, _, time in costs]
    if min(simulated) <= 0:
        sys.exit(f"{folder}: a job without a transient")
    rates = [cpu / (1e9 * time) for cpu, _, time in costs]
    return sum(seconds), (f"| {bench} | {circuit} | {len(jobs)} | {runs} | {min(seconds):.0f} to "
                          f"{max(seconds):.0f} | {sum(seconds):.0f} | {1e9 * min(simulated):.0f} to "
                          f"{1e9 * max(simulated):.0f} | {min(rates):.2f} to {max(rates):.2f} |")


def main():
    signoff = Path(sys.argv[1])
    if not (signoff / "spec").is_dir():
        sys.exit(f"{signoff}: no sign-off run folder")
    print("| Bench | Circuit | Jobs | ngspice runs | CPU-s a job | CPU-s in all | Simulated ns a job "
          "| CPU-s a simulated ns |")
    print("|---|---|---|---|---|---|---|---|")
    rows = 0.0
    for bench, circuit in CIRCUITS.items():
        cpu, line = bench_row(bench, circuit, signoff / "spec" / bench)
        rows += cpu
        print(line)
    faults = 0.0
    for fault in sorted(path for path in (signoff / "faults").glob("*") if path.is_dir()):
        for folder in sorted((fault / "run" / "spec").glob("*")):
            cpu, line = bench_row(folder.name, f"fault {fault.name}", folder)
            faults += cpu
            print(line)
    print(f"\nngspice CPU-seconds: {rows:.0f} for the specification's rows, {faults:.0f} for the faults")


if __name__ == "__main__":
    main()
