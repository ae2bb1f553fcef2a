import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pool, test_pins, trim, vco
from model import measure

ROOT = Path(__file__).resolve().parent.parent
STAGES = 31
CLOCK_PERIOD = 5e-9
SETTLE_CLOCKS = 8
CLOCKS = 150
VCM = 0.3
FULL_SCALE = 0.25
# integrator output held while the operating point is solved, above the comparator's upper
# threshold at every corner, so that the comparator's state is unique
VINT_START = 0.35
LEAST_PERIODS = 1
# a cap on each run's CPU time, which no run may pass
LONGEST_RUN = 30 * 60
# expected CPU-seconds of one run, its place in the queue for a core
PRIORITY = 500
PHASES = " ".join(f"ph{k}" for k in range(STAGES))
SAVED = "v(vctl) v(vdd) " + " ".join(f"v(ph{k})" for k in range(STAGES))
RUNS = [
    ("forced_high", 1, 1, 0.0),
    ("forced_low", 1, 0, 0.0),
    ("negative", 0, 0, -0.5),
    ("zero", 0, 0, 0.0),
    ("positive", 0, 0, 0.5),
]
SHORT = {"negative": "neg", "zero": "zero", "positive": "pos"}


def integration_options(settings):
    """'gear-1e-4' is gear steps at reltol 1e-4; 'trap-1e-3' trapezoidal steps at 1e-3."""
    match = re.fullmatch(r"(gear|trap)-(\d+(?:\.\d+)?e-\d+)", settings)
    if not match:
        raise ValueError(f"integration settings '{settings}' are not METHOD-RELTOL, such as gear-1e-4")
    return f".options method={match[1]} reltol={match[2]}"


def deck(name, force, level, u, options, stop, code):
    """One run from a solved operating point, the ring's phases (one wavefront), the integrator
    output and the OTA's summing node held by .ic while it is solved."""
    wavefront = " ".join(f"v(ph{k})={{vdd}}" if k % 2 else f"v(ph{k})=0" for k in range(STAGES))
    return f"""agreement run {name}
{pool.header()}
.include {ROOT}/spice/integrator.spice
.include {ROOT}/spice/adsm.spice
.include {ROOT}/spice/vco.spice
.include {ROOT}/spice/rank_a_load.spice
.include {ROOT}/benches/fixture.spice
{options}
{trim.pins(code)}
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

Vin in_source 0 {VCM + FULL_SCALE * u:.6f}
Rin in_source vin 50

{test_pins(force, level)}
xadsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd 0 adsm
xvco vctl vctlb ring_en ibias
+ {PHASES}
+ vdd 0 vco
xload
+ {PHASES}
+ vddd 0 rank_a_load

.ic {wavefront}
.ic v(xadsm.vint)={VINT_START} v(xadsm.vsum)={VCM}
.options noinit
.save {SAVED}
.control
tran 0.1n {stop:.4e}
write {name}.raw {SAVED}
.endc
.end
"""


def whole_period_frequency(ring, instants):
    """Mean ring frequency between the first and the last instant, whole carrier periods apart.

    Returns the frequency and the carrier periods counted.
    """
    periods = len(instants) - 1
    if periods < LEAST_PERIODS:
        raise measure.MeasureError(f"{max(periods, 0)} whole carrier periods in the window, "
                                   f"{LEAST_PERIODS} needed")
    first, last = instants[0], instants[-1]
    if len(ring) < 2 or first < ring[0] or last > ring[-1]:
        raise measure.MeasureError("the ring makes no transition on one side of a window end")
    counted = vco.transitions_before(ring, last) - vco.transitions_before(ring, first)
    return counted / (2 * STAGES * (last - first)), periods


def span_fraction(frequency, low, high):
    """Where a frequency lies between the forced ones: 0 at f_low, 1 at f_high."""
    if not high > low:
        return float("nan")
    return (frequency - low) / (high - low)


def measured(waves, name, start, stop):
    """Frequency of one run and the carrier periods it was counted over (none for a forced run)."""
    time = waves["time"]
    threshold = measure.trace(waves, "v(vdd)")[-1] / 2
    ring, kicked = vco.net_transitions(time, vco.phases(waves), threshold)
    if kicked:
        print(f"# {name}: {kicked} phase edges kicked back across mid-supply, each counted once")
    if name.startswith("forced"):
        frequency, first, second = vco.transition_rate(ring, start, stop)
        print(f"# {name}: {1e-6 * first:.4f} and {1e-6 * second:.4f} MHz in the window's halves")
        return frequency, None
    instants = measure.carrier_instants(time, measure.trace(waves, "v(vctl)"), threshold, start, stop)
    frequency, periods = whole_period_frequency(ring, instants)
    if periods >= 2:
        parts = instants[: periods // 2 + 1], instants[periods // 2:]
        halves = [whole_period_frequency(ring, part)[0] for part in parts]
        print(f"# {name}: {1e-6 * halves[0]:.4f} and {1e-6 * halves[1]:.4f} MHz in the window's halves")
    return frequency, periods


def simulate(folder, options, stop, code):
    """Run the five decks through the pool. Returns the names of the failed runs."""
    decks = [(name, deck(name, force, level, u, options, stop, code)) for name, force, level, u in RUNS]
    with ThreadPoolExecutor(max_workers=len(decks)) as threads:
        passed = list(threads.map(
            lambda item: pool.simulate(folder, *item, PRIORITY, cpu_limit=LONGEST_RUN), decks))
    for name, _ in decks:
        text = (folder / f"{name}.log").read_text(errors="replace")
        # the warnings that came before the NaN stops at reltol 1e-3; a run that finished is good
        warned = text.count("greater than specified by vmax")
        if warned:
            print(f"# {name}: {warned} vmax warnings from the rppd resistors")
        for line in pool.stop_lines(text):
            print(f"# {name}: {line}")
    return [name for (name, _), ok in zip(decks, passed) if not ok]


def post(folder, clocks, failed=()):
    """Print the figures of the runs that finished. Returns the runs whose raw file is unreadable."""
    start = SETTLE_CLOCKS * CLOCK_PERIOD
    stop = start + clocks * CLOCK_PERIOD
    frequencies = {name: float("nan") for name, *_ in RUNS}
    periods = {}
    unreadable = []
    for name, *_ in RUNS:
        if name in failed:
            continue
        try:
            waves = measure.read_raw(folder / f"{name}.raw", "transient")
        except measure.MeasureError as error:
            print(f"# {name}: {error}")
            unreadable.append(name)
            continue
        try:
            frequencies[name], periods[name] = measured(waves, name, start, stop)
        except measure.MeasureError as error:
            print(f"# {name}: {error}")

    high = frequencies["forced_high"]
    low = frequencies["forced_low"]
    print(f"f_high_mhz = {1e-6 * high:.4f}")
    print(f"f_low_mhz = {1e-6 * low:.4f}")
    for name, *_ in RUNS[2:]:
        print(f"f_{SHORT[name]}_mhz = {1e-6 * frequencies[name]:.4f}")
    for name, _, _, u in RUNS[2:]:
        fraction = span_fraction(frequencies[name], low, high)
        print(f"# u {u:+.2f}: {fraction:.5f} of the span, {(1 + u) / 2:.5f} by the ideal PWM law")
        print(f"fraction_{SHORT[name]} = {fraction:.6f}")
    for name, *_ in RUNS[2:]:
        print(f"periods_{SHORT[name]} = {periods.get(name, 0)}")
    return unreadable


def main():
    settings = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        options = integration_options(settings)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    clocks = int(sys.argv[2]) if len(sys.argv) > 2 else CLOCKS
    folder = Path(os.environ["SIGNOFF_DIR"])

    print(f"# {settings}: {options[1:]}")
    searched = trim.search(folder, PRIORITY)
    searched.report()
    if not searched.found:
        return 1
    failed = simulate(folder, options, (SETTLE_CLOCKS + clocks + 1) * CLOCK_PERIOD, searched.code)
    failed = list(failed) + post(folder, clocks, failed)
    if failed:
        print(f"# simulation failed: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
