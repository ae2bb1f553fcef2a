import os
import sys
from pathlib import Path

import numpy as np

from model import measure

STAGES = 31
# Each start and force edge kicks vbp and vbn by a few mV, and the bias lines recover with a
# time constant near 15 ns; these settling times keep the two halves of each window within 0.3 %.
SETTLE_HIGH = 15e-9
SETTLE_LOW = 30e-9
GUARD = 0.5e-9
LEAST_SPACINGS = 8
START = 0.5e-9
INSTANTS = 6
FAILED_HIGH_MHZ = 999.0
ORDER = ["f_high_mhz", "f_low_mhz", "low_ratio_pct", "wavefronts", "vco_high_ua", "vco_low_ua",
         "rank_a_ua", "f_high_one_phase_mhz", "high_drift_pct", "low_drift_pct", "start_wavefronts",
         "drain_ns"]


def phases(waves):
    return [measure.trace(waves, f"v(ph{k})") for k in range(STAGES)]


def transitions(time, levels, threshold):
    """Interpolated mid-supply crossings of every phase, both directions, in time order."""
    edges = [measure.crossings(time, level, threshold, direction)
             for level in levels for direction in (+1, -1)]
    return np.sort(np.concatenate(edges))


def transition_rate(edges, start, stop):
    """Ring frequency from the transitions of all phases between start and stop.

    The window runs from one transition to a later one over a multiple of four spacings:
    rising and falling stage delays alternate, so an even count in each half cancels them.
    Returns the frequency over the window and over its first and second halves.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    spacings = 4 * ((len(inside) - 1) // 4)
    if spacings < LEAST_SPACINGS:
        raise measure.MeasureError(f"{max(len(inside), 0)} transitions between {start:.3g} and {stop:.3g} s")
    half = spacings // 2

    def rate(first, last):
        return (last - first) / (2 * STAGES * (inside[last] - inside[first]))

    return rate(0, spacings), rate(0, half), rate(half, spacings)


def one_phase_frequency(time, level, threshold, start, stop):
    """Frequency of one phase over its whole periods between start and stop."""
    rising = measure.crossings(time, level, threshold, +1)
    return measure.frequency(rising[(rising >= start) & (rising <= stop)])


def best_phase(time, levels, threshold, start):
    """The phase that rises first after start, so that the most whole periods fit."""
    first = [np.append(rising[rising >= start], np.inf)[0]
             for rising in (measure.crossings(time, level, threshold, +1) for level in levels)]
    return int(np.argmin(first))


def wavefront_count(time, levels, threshold, instant):
    """Equal neighbouring phases at an instant: one for a single wavefront."""
    high = np.array([np.interp(instant, time, level) > threshold for level in levels])
    return int(np.sum(high == np.roll(high, 1)))


def mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no points between {start:.3g} and {stop:.3g} s")
    return np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def figures(waves):
    time = waves["time"]
    vdd = measure.trace(waves, "v(vdd)")
    threshold = vdd[-1] / 2
    levels = phases(waves)
    edges = transitions(time, levels, threshold)
    found = {}

    release = measure.crossings(time, measure.trace(waves, "v(ring_en)"), threshold, +1)
    force_low = measure.crossings(time, measure.trace(waves, "v(vctl)"), threshold, -1)
    start_high = release[0] + SETTLE_HIGH if len(release) else None
    start_low = force_low[-1] + SETTLE_LOW if len(force_low) else None
    stop_high = force_low[-1] - GUARD if len(force_low) else None

    # forced high
    f_high = None
    if start_high is not None and stop_high is not None:
        try:
            f_high, f_first, f_second = transition_rate(edges, start_high, stop_high)
            found["high_drift_pct"] = 100 * (f_second / f_first - 1)
            pick = best_phase(time, levels, threshold, start_high)
            found["f_high_one_phase_mhz"] = 1e-6 * one_phase_frequency(
                time, levels[pick], threshold, start_high, stop_high)
        except measure.MeasureError as error:
            print(f"forced high: {error}", file=sys.stderr)

    # forced low
    f_low = None
    if start_low is not None:
        try:
            f_low, f_first, f_second = transition_rate(edges, start_low, time[-1])
            found["low_drift_pct"] = 100 * (f_second / f_first - 1)
        except measure.MeasureError as error:
            print(f"forced low: {error}", file=sys.stderr)

    found["f_high_mhz"] = FAILED_HIGH_MHZ if f_high is None else 1e-6 * f_high
    found["f_low_mhz"] = 0.0 if f_low is None else 1e-6 * f_low
    found["low_ratio_pct"] = 0.0 if f_high is None or f_low is None else 100 * f_low / f_high

    # wavefronts
    found["start_wavefronts"] = wavefront_count(time, levels, threshold, START)
    instants = [release[0]] if len(release) else []
    if start_high is not None and stop_high is not None:
        instants += list(np.linspace(start_high, stop_high, INSTANTS))
    if start_low is not None:
        instants += list(np.linspace(start_low, time[-1], INSTANTS))
    counts = [wavefront_count(time, levels, threshold, instant) for instant in instants]
    found["wavefronts"] = max(counts) if counts else STAGES
    if len(release):
        before = edges[edges < release[0]]
        found["drain_ns"] = 1e9 * (before[-1] if len(before) else 0.0)

    # supply currents
    vco = measure.trace(waves, "i(vvco)")
    rank = measure.trace(waves, "i(vrank)")
    spans = [("vco_high_ua", vco, start_high, stop_high),
             ("vco_low_ua", vco, start_low, time[-1]),
             ("rank_a_ua", rank, start_high, time[-1])]
    for name, current, start, stop in spans:
        if start is None or stop is None:
            continue
        try:
            found[name] = 1e6 * mean(time, current, start, stop)
        except measure.MeasureError as error:
            print(f"{name}: {error}", file=sys.stderr)
    return found


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(measure.read_raw(run / "vco.raw"))
    except measure.MeasureError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        if name in found:
            print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
