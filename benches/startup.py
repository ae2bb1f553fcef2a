import os
import sys
from pathlib import Path

import numpy as np

from model import measure

STAGES = 31
TOLERANCE = 0.02
FINAL_PERIODS = 3
UNSETTLED_US = 99.0
FAILING = (f"settle_us = {UNSETTLED_US}",)
# probes: adsm, vco and the rank A load sit at the deck's top level
PHASE = "v(ph{})"
VCTL = "v(vctl)"


def wavefront_counts(waves, instants, threshold):
    time = waves["time"]
    levels = np.array([
        np.interp(instants, time, measure.trace(waves, PHASE.format(k))) > threshold
        for k in range(STAGES)
    ])
    equal = levels == np.roll(levels, 1, axis=0)
    return equal.sum(axis=0)


def carrier_settled(rising):
    periods = np.diff(rising)
    if len(periods) < FINAL_PERIODS + 2:
        return None
    final = periods[-FINAL_PERIODS:].mean()
    outside = np.nonzero(np.abs(periods / final - 1) > TOLERANCE)[0]
    if len(outside) == 0:
        return rising[0]
    if outside[-1] >= len(periods) - FINAL_PERIODS:
        return None
    return rising[outside[-1] + 1]


def ring_settled(waves, threshold):
    time = waves["time"]
    release = measure.crossings(time, measure.trace(waves, "v(ring_en)"), threshold, +1)
    if len(release) == 0:
        return None
    instants = np.arange(release[0] + 1e-9, time[-1], 2.5e-9)
    counts = wavefront_counts(waves, instants, threshold)
    wrong = np.nonzero(counts != 1)[0]
    if len(wrong) == 0:
        return instants[0]
    if wrong[-1] >= len(instants) - 20:
        return None
    return instants[wrong[-1] + 1]


def force_released(waves, threshold):
    """End of the forced-high hold, once vctl follows the modulator again."""
    time = waves["time"]
    release = measure.crossings(time, measure.trace(waves, "v(tm_force)"), threshold, -1)
    if len(release) == 0:
        return None
    rising = measure.crossings(time, measure.trace(waves, VCTL), threshold, +1)
    if np.count_nonzero(rising > release[-1]) < 2:
        return None
    return release[-1]


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = measure.read_raw(run / "startup.raw", "transient")
    except measure.MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    time = waves["time"]
    vdd = measure.trace(waves, "v(vdd)")[-1]
    rising = measure.crossings(time, measure.trace(waves, "v(pwm)"), vdd / 2, +1)

    carrier = carrier_settled(rising)
    ring = ring_settled(waves, vdd / 2)
    released = force_released(waves, vdd / 2)
    for name, instant in (("carrier", carrier), ("ring", ring), ("release", released)):
        print(f"{name}_settle_us = {UNSETTLED_US if instant is None else 1e6 * instant:.4f}")
    if carrier is None or ring is None or released is None:
        print(f"settle_us = {UNSETTLED_US}")
    else:
        print(f"settle_us = {1e6 * max(carrier, ring, released):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
