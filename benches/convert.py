import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pool, test_pins, trim, vco
from model import measure

ROOT = Path(__file__).resolve().parent.parent
STAGES = 31
CLOCK_PERIOD = 5e-9
FIRST_EDGE = 1.2e-9
# clocks before the count and counted, checked against longer runs (doc/accuracy.rst)
SETTLE_CLOCKS = 6
FORCED_SETTLE_CLOCKS = 4
FORCED_CLOCKS = 4
VCM = 0.3
# trial delays of rank A's sampling instant behind the clk crossing
SAMPLING_DELAY_MAX = 1e-9
SAMPLING_DELAY_STEP = 5e-12
FULL_SCALE = 0.25
# integrator output held while the operating point is solved, above the comparator's upper
# threshold at every corner, so that the comparator's state is unique
VINT_START = 0.35
SAMPLES = " ".join(f"a{k}" for k in range(STAGES))
# expected CPU-seconds of one run, its place in the queue for a core
PRIORITY = 600


def segments(clocks):
    """Name, tm_force, tm_level, u, the settling clocks and the clocks counted, for each run."""
    return [
        ("forced_low", 1, 0, 0.0, FORCED_SETTLE_CLOCKS, FORCED_CLOCKS),
        ("forced_high", 1, 1, 0.0, FORCED_SETTLE_CLOCKS, FORCED_CLOCKS),
        ("negative", 0, 0, -0.5, SETTLE_CLOCKS, clocks),
        ("zero", 0, 0, 0.0, SETTLE_CLOCKS, clocks),
        ("positive", 0, 0, 0.5, SETTLE_CLOCKS, clocks),
    ]


def deck(name, force, level, u, settle, clocks, code):
    """One run from a computed operating point.

    The ring's phases, the integrator output and the OTA's summing node are held by .ic while the
    operating point is solved, so the VCO bias, the OTA (its inputs balanced) and every device's
    inner charge start settled; only the modulator's first periods, the bias lines' answer to the
    running ring and rank A's first samples remain to settle.
    """
    stop = FIRST_EDGE + (settle + clocks + 1) * CLOCK_PERIOD
    wavefront = " ".join(
        f"v(xdut.ph{k})={{vdd}}" if k % 2 else f"v(xdut.ph{k})=0" for k in range(STAGES)
    )
    saved = " ".join(f"v({net})" for net in SAMPLES.split())
    saved += " " + " ".join(f"v(xdut.ph{k})" for k in range(STAGES))
    return f"""convert run {name}
{pool.header()}
.include {ROOT}/spice/integrator.spice
.include {ROOT}/spice/adsm.spice
.include {ROOT}/spice/vco.spice
.include {ROOT}/spice/sampler.spice
.include {ROOT}/spice/seivco.spice
.include {ROOT}/benches/fixture.spice
.param clock_start={FIRST_EDGE}
.include {ROOT}/benches/clock.spice
.include {ROOT}/benches/settings.spice
{trim.pins(code)}
Vin in_source 0 {VCM + FULL_SCALE * u:.6f}
Rin in_source vin 50

{test_pins(force, level)}
xdut vin vcm vdump vrefh vrefl ibias clk trim3 trim2 trim1 trim0 tm_force tm_level ring_en
+ {SAMPLES}
+ pwm vdd vddd 0 seivco

.ic {wavefront}
.ic v(xdut.xadsm.vint)={VINT_START} v(xdut.xadsm.vsum)={VCM}
.options noinit
.save v(clk) v(xdut.vctl) v(vdd) v(vddd) i(vvdd) i(vvddd) {saved}
.control
tran 0.1n {stop:.4e}
write {name}.raw v(clk) v(xdut.vctl) v(vdd) v(vddd) i(vvdd) i(vvddd) {saved}
.endc
.end
"""


def simulate(run, runs, code):
    """Names of the runs whose simulation failed."""
    with ThreadPoolExecutor(max_workers=len(runs)) as threads:
        passed = list(threads.map(
            lambda segment: pool.simulate(run, segment[0], deck(*segment, code), PRIORITY), runs))
    return [segment[0] for segment, ok in zip(runs, passed) if not ok]


def samples(waves, threshold, settle=SETTLE_CLOCKS):
    """Rank A's samples, half a clock after each rising edge; the first settle - 1 edges
    are dropped. Returns the clock edges and a row of 31 samples for each."""
    time = waves["time"]
    edges = measure.crossings(time, measure.trace(waves, "v(clk)"), threshold, +1)
    edges = edges[settle - 1:]
    instants = edges + CLOCK_PERIOD / 2
    kept = instants < time[-1]
    edges = edges[kept]
    instants = instants[kept]
    held = np.array([
        np.interp(instants, time, measure.trace(waves, f"v(a{k})")) > threshold
        for k in range(STAGES)
    ]).T
    return edges, held


def codes(waves, threshold, settle=SETTLE_CLOCKS):
    """Transitions counted in each clock: the popcount of a xor the previous a.

    Returns the clock edges, one more than the codes: code n counts the transitions between
    edges n and n + 1.
    """
    edges, held = samples(waves, threshold, settle)
    return edges, measure.popcount_codes(held[1:] ^ held[:-1])


def mean_code(waves, threshold, settle=SETTLE_CLOCKS):
    """Mean code of every counted clock: the forced runs' count, which the rate replaces."""
    _, values = codes(waves, threshold, settle)
    if len(values) < 2:
        raise measure.MeasureError("fewer than two counted clocks")
    return float(values.mean()), len(values)


def sampling_delay(ring, edges, values):
    """Delay of rank A's sampling instant behind the clk crossing, found from its own codes.

    The delay is the middle of the first run of trial delays at which the ring's transitions
    between the delayed clock edges match rank A's codes best. Returns the delay and the
    transitions by which the codes still differ from the ring there.
    """
    trials = np.arange(0, SAMPLING_DELAY_MAX, SAMPLING_DELAY_STEP)
    mismatch = np.array([
        np.sum(np.abs(values - np.diff(np.searchsorted(ring, edges + delay)))) for delay in trials
    ])
    best = np.flatnonzero(mismatch == mismatch.min())
    run = best[:np.argmax(np.diff(np.append(best, best[-1] + 2)) > 1) + 1]
    return float(trials[run].mean()), int(mismatch.min())


def ring_levels(waves):
    return [measure.trace(waves, f"v(xdut.ph{k})") for k in range(STAGES)]


def ring_transitions(waves, threshold):
    """Interpolated crossings of all 31 ring phases, both directions, in time order."""
    return vco.transitions(waves["time"], ring_levels(waves), threshold)


def whole_period_code(waves, threshold, settle=SETTLE_CLOCKS):
    """Mean code over the whole carrier periods inside the counted clocks.

    The window runs between two instants half the median high stretch of vctl after a rising edge,
    a whole number of carrier periods apart, the first and the last among the counted clocks; there
    the ring runs fast and steady, so its count is interpolated between two transitions a fraction
    of a code apart. A high stretch cut by the run's end still marks its instant. The
    clocks wholly inside the window count with rank A's codes. Each of the two clocks cut by a
    window end holds part of a fast and part of a slow stretch of the ring, so a share of its code
    would be wrong by up to a quarter of the code span; its part inside the window counts instead
    the ring's transitions there (the interpolated crossings of all 31 phases, up to the state that
    rank A sampled), which is what rank A would have counted had it sampled at the window end.
    Returns the mean code, the clocks in the window, the sampling delay and the transitions by
    which rank A's codes differ from the ring's over all counted clocks.
    """
    clock_edges, held = samples(waves, threshold, settle)
    values = measure.popcount_codes(held[1:] ^ held[:-1])
    if len(values) < 2:
        raise measure.MeasureError("fewer than two counted clocks")
    time = waves["time"]
    # the same carrier phase in every period: half the median high stretch after each rising edge
    ends = measure.carrier_instants(time, measure.trace(waves, "v(xdut.vctl)"), threshold,
                                    clock_edges[1], clock_edges[-1])
    if len(ends) < 2:
        raise measure.MeasureError("fewer than two carrier periods in the counting window")
    first, last = ends[0], ends[-1]
    levels = ring_levels(waves)
    ring = vco.transitions(time, levels, threshold)
    delay, mismatch = sampling_delay(ring, clock_edges, values)
    instants = clock_edges + delay
    # values[n] counts the ring's transitions between instants[n] and instants[n + 1]
    whole = (instants[:-1] >= first) & (instants[1:] <= last)
    if not np.any(whole):
        raise measure.MeasureError("no whole clock between the window's ends")
    inner = np.flatnonzero(whole)
    start, end = inner[0], inner[-1] + 1

    def seen(n):
        """Transitions before rank A's sample n: those after which the ring's state is the one
        that rank A holds. A transition within a few ps of the sampling instant is then counted
        on the side where rank A put it, as its codes do."""
        guess = int(np.count_nonzero(ring < instants[n]))
        candidates = [m for m in range(guess - 2, guess + 3) if 1 <= m < len(ring)]
        middles = np.array([(ring[m - 1] + ring[m]) / 2 for m in candidates])
        states = np.array([np.interp(middles, time, level) > threshold for level in levels]).T
        distance = np.sum(states != held[n], axis=1)
        return candidates[int(np.argmin(distance + 0.1 * np.abs(np.array(candidates) - guess)))]

    total = ((seen(start) - vco.transitions_before(ring, first)) + int(np.sum(values[whole]))
             + (vco.transitions_before(ring, last) - seen(end)))
    return total / ((last - first) / CLOCK_PERIOD), (last - first) / CLOCK_PERIOD, delay, mismatch


def forced_code(waves, threshold, settle=FORCED_SETTLE_CLOCKS):
    """Code of a forced run from the transition rate of all 31 phases over the counted clocks.

    Full scale may be taken as the frequency span between the VCO forced low and forced high: a
    clock holds 2 * 31 * f * T transitions on average, free of the one-transition quantisation
    of a count over a few clocks.
    """
    time = waves["time"]
    edges = measure.crossings(time, measure.trace(waves, "v(clk)"), threshold, +1)
    if len(edges) < settle + 2:
        raise measure.MeasureError(f"{len(edges)} clock edges, {settle + 2} needed")
    frequency, _, _ = vco.transition_rate(ring_transitions(waves, threshold),
                                          edges[settle - 1], time[-1])
    return 2 * STAGES * frequency * CLOCK_PERIOD


def power_mw(waves, clocks):
    time = waves["time"]
    start = time[-1] - clocks * CLOCK_PERIOD
    window = time >= start
    energy = 0.0
    for supply in ("vdd", "vddd"):
        watts = -measure.trace(waves, f"i(v{supply})") * measure.trace(waves, f"v({supply})")
        energy += np.trapezoid(watts[window], time[window])
    return 1e3 * energy / (time[-1] - start)


def post(run, clocks, runs):
    results = {}
    for name, _, _, u, settle, _ in runs:
        try:
            waves = measure.read_raw(run / f"{name}.raw", "transient")
        except measure.MeasureError as error:
            print(f"convert: {error}", file=sys.stderr)
            return 1
        threshold = measure.trace(waves, "v(vddd)")[-1] / 2
        try:
            if name.startswith("forced"):
                counted, clocks_counted = mean_code(waves, threshold, settle)
                print(f"# {name}: mean counted code {counted:.4f} over {clocks_counted} clocks")
                results[name] = (forced_code(waves, threshold, settle), clocks_counted)
            else:
                code, window, delay, missed = whole_period_code(waves, threshold, settle)
                print(f"# {name}: rank A samples {1e12 * delay:.0f} ps after the clk crossing; its codes "
                      f"differ from the ring's transitions by {missed} over the counted clocks")
                results[name] = (code, window)
        except measure.MeasureError as error:
            print(f"# {name}: {error}")
            results[name] = (float("nan"), 0)
        if name == "zero":
            print(f"power_mw = {power_mw(waves, clocks):.4f}")

    low = results["forced_low"][0]
    high = results["forced_high"][0]
    print(f"code_low = {low:.4f}")
    print(f"code_high = {high:.4f}")
    errors = []
    for name, _, _, u, _, _ in runs[2:]:
        code, counted = results[name]
        print(f"# u {u:+.2f}: mean code {code:.4f} over {counted:.1f} clocks")
        if not np.isfinite(code) or not high > low:
            errors.append(100.0)
        else:
            errors.append(measure.code_error_pct_fs(u, code, low, high))
    print(f"code_error_pct_fs = {measure.worst(errors):.4f}")
    return 0


def main():
    clocks = int(sys.argv[1])
    runs = segments(clocks)
    run = Path(os.environ["SIGNOFF_DIR"])
    code, status = trim.searched_code(run, len(runs) * PRIORITY, ["code_error_pct_fs = 100.0"])
    if code is None:
        return status
    failed = simulate(run, runs, code)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s for {len(runs)} runs of {clocks} clocks")
    if failed:
        print(f"# simulation failed: {' '.join(failed)}")
        return 1
    return post(run, clocks, runs)


if __name__ == "__main__":
    sys.exit(main())
