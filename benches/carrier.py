import os
import sys
from pathlib import Path

import numpy as np

from benches import pool, trim
from model import measure

SETTLE = 40e-9
LEAST_PERIODS = 2
# a steering edge belongs to the vctl edge it follows or leads by less than this
PAIRING = 2e-9
PRIORITY = 40
FAILING = ("fc_mhz = 0.0", "skew_ps = 1000.0")


def frequency(waves):
    """Carrier frequency at vctl after the settling time, and the whole periods it was taken over."""
    time = waves["time"]
    vdd = measure.trace(waves, "v(vdd)")[-1]
    rising = measure.crossings(time, measure.trace(waves, "v(vctl)"), vdd / 2, +1)
    rising = rising[rising > SETTLE]
    if len(rising) < LEAST_PERIODS + 1:
        raise measure.MeasureError(f"{max(len(rising) - 1, 0)} whole carrier periods after "
                                   f"{1e9 * SETTLE:.0f} ns, {LEAST_PERIODS} needed")
    return measure.frequency(rising), len(rising) - 1


def steering_delays(waves, direction):
    """Delay of the DAC's steering instant (d crossing db) behind each vctl edge of one direction.

    On a rising vctl, db rises and d falls.
    """
    time = waves["time"]
    vdd = measure.trace(waves, "v(vdd)")[-1]
    edges = measure.crossings(time, measure.trace(waves, "v(vctl)"), vdd / 2, direction)
    edges = edges[edges > SETTLE]
    steering = measure.crossings(time, measure.trace(waves, "v(xadsm.d)") - measure.trace(waves, "v(xadsm.db)"),
                                 0.0, -direction)
    delays = []
    for edge in edges:
        if len(steering) == 0:
            break
        nearest = steering[np.argmin(np.abs(steering - edge))]
        if abs(nearest - edge) < PAIRING:
            delays.append(nearest - edge)
    if len(delays) < LEAST_PERIODS:
        raise measure.MeasureError(f"{len(delays)} steering edges paired with vctl edges, {LEAST_PERIODS} needed")
    return np.array(delays)


def post(run, name="carrier"):
    try:
        waves = measure.read_raw(run / f"{name}.raw", "transient")
    except measure.MeasureError as error:
        print(f"carrier: {error}", file=sys.stderr)
        return 1
    try:
        fc_hz, periods = frequency(waves)
    except measure.MeasureError as error:
        print(f"# carrier: {error}")
        print("\n".join(FAILING))
        return 0
    print(f"periods = {periods}")
    print(f"fc_mhz = {1e-6 * fc_hz:.4f}")
    try:
        rising, falling = steering_delays(waves, +1), steering_delays(waves, -1)
    except measure.MeasureError as error:
        print(f"# steering: {error}")
        print("skew_ps = 1000.0")
        return 0
    print(f"# steering behind vctl: {1e12 * rising.mean():.2f} ps rising, {1e12 * falling.mean():.2f} ps falling")
    print(f"skew_ps = {1e12 * abs(rising.mean() - falling.mean()):.3f}")
    return 0


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    code, status = trim.searched_code(run, PRIORITY, FAILING)
    if code is None:
        return status
    if not pool.simulate(run, "carrier", trim.carrier_deck("carrier", pool.header(), code), PRIORITY):
        print("# carrier: the simulation failed (carrier.log)")
        return 1
    return post(run)


if __name__ == "__main__":
    sys.exit(main())
