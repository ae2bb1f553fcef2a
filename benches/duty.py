import os
from pathlib import Path

import numpy as np

from model import measure

VCM = 0.3
FULL_SCALE = 0.25
SETTLE_SHARE = 0.3


def windows(time, source):
    """Intervals over which the bench holds its input constant."""
    steps = np.nonzero(np.abs(np.diff(source)) > 1e-3)[0]
    bounds = [time[0]]
    for index in steps:
        if time[index] - bounds[-1] > 5e-9:
            bounds.append(time[index])
    bounds.append(time[-1])
    return list(zip(bounds[:-1], bounds[1:]))


def duty_points(waves):
    """Input u and mean duty at vctl over the whole periods of each settled window."""
    time = waves["time"]
    vdd = measure.trace(waves, "v(vdd)")[-1]
    source = measure.trace(waves, "v(in_source)")
    vctl = measure.trace(waves, "v(vctl)")
    rising = measure.crossings(time, vctl, vdd / 2, +1)
    falling = measure.crossings(time, vctl, vdd / 2, -1)

    inputs = []
    duties = []
    for start, end in windows(time, source):
        begin = start + SETTLE_SHARE * (end - start)
        edges = rising[(rising > begin) & (rising < end)]
        if len(edges) < 2:
            continue
        level = source[np.searchsorted(time, 0.5 * (start + end))]
        window_falls = falling[(falling > edges[0]) & (falling < edges[-1])]
        duty, _ = measure.duty_cycles(edges, window_falls)
        inputs.append((level - VCM) / FULL_SCALE)
        duties.append(float(np.mean(duty)))
    return inputs, duties


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    inputs, duties = duty_points(measure.read_raw(run / "duty.raw"))

    print(f"points = {len(inputs)}")
    if len(inputs) != 9:
        # too few whole periods: a failing figure, not a crash
        print("inl_pct = 100")
        return
    inl, gain, offset = measure.best_fit_inl(inputs, duties)
    for u, duty in zip(inputs, duties):
        print(f"# u {u:+.4f} duty {100 * duty:.5f} %")
    print(f"inl_pct = {100 * inl:.6f}")
    print(f"gain = {gain:.5f}")
    print(f"offset_mv = {1e3 * FULL_SCALE * (0.5 - offset) / gain:.3f}")


if __name__ == "__main__":
    main()
