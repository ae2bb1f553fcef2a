import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pool
from model import measure

ROOT = Path(__file__).resolve().parent.parent
STAGES = 31
# The ring is held by ring_en low for HOLD: every start state drains to one wavefront and the
# bias lines recover from the drain before the release (doc/accuracy.rst). The clock starts two
# clocks before the release, so rank A is clocking when the ring starts.
HOLD = 40e-9
CLOCK_START = 31.2e-9
FORCE_LOW = 35e-9
# After the release the bias lines settle with a time constant near 15 ns, and the forced-low rate
# creeps up by about 0.4 % over the first 50 ns; these settling times keep the two halves of each
# window within 0.3 % from any start.
SETTLE_HIGH = 20e-9
SETTLE_LOW = 50e-9
WINDOW_HIGH = 20e-9
WINDOW_LOW = 40e-9
LEAST_SPACINGS = 8
# a half period of the fastest ring is over 5 ns
KICK = 1e-9
START = 0.5e-9
INSTANTS = 6
FAILED_HIGH_MHZ = 999.0
# expected CPU-seconds of one run, its place in the queue for a core
PRIORITY = 250
ORDER = ["f_high_mhz", "f_low_mhz", "low_ratio_pct", "wavefronts", "vco_high_ua", "vco_low_ua",
         "rank_a_ua", "f_high_one_phase_mhz", "high_drift_pct", "low_drift_pct", "start_wavefronts",
         "drain_ns"]
THREE_WAVEFRONTS = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1,
                    0, 1, 0]
RANKS = {
    "clocked": """.param clock_start={clock_start}
.include {root}/spice/sampler.spice
.include {root}/benches/clock.spice
xrank {phases}
+ clk {samples}
+ vddd_rank 0 sampler""",
    "dload": """.include {root}/spice/rank_a_load.spice
xrank {phases}
+ vddd_rank 0 rank_a_load""",
}


def start_state(start):
    """Levels of ph0..ph30 at the start: three wavefronts, or a seeded draw of any state."""
    if start == "three":
        return THREE_WAVEFRONTS
    return list(np.random.default_rng(int(start)).integers(0, 2, STAGES))


def deck(name, rank, start):
    """The vco forced high, or forced low before the release, with rank A on its phases."""
    phases = " ".join(f"ph{k}" for k in range(STAGES))
    level = "{vddd}" if name == "high" else f"pwl(0 {{vddd}} {FORCE_LOW:.4g} {{vddd}} {FORCE_LOW + 0.1e-9:.4g} 0)"
    stop = HOLD + (SETTLE_HIGH + WINDOW_HIGH if name == "high" else SETTLE_LOW + WINDOW_LOW)
    initial = " ".join(f"v(ph{k})={{vdd}}" if high else f"v(ph{k})=0"
                       for k, high in enumerate(start_state(start)))
    saved = " ".join(f"v(ph{k})" for k in range(STAGES))
    circuit = RANKS[rank].format(root=ROOT, phases=phases, clock_start=CLOCK_START,
                                 samples=" ".join(f"a{k}" for k in range(STAGES)))
    return f"""vco forced {name}, rank A {rank}
{pool.header()}
.include {ROOT}/spice/adsm.spice
.include {ROOT}/spice/vco.spice
.include {ROOT}/benches/settings.spice

* supplies, metered for the vco and rank A
Vvdd vdd_source 0 {{vdd}}
Rvdd vdd_source vdd 0.5
Cvdd vdd 0 200p
Vvco vdd vdd_vco 0
Vvddd vddd_source 0 {{vddd}}
Rvddd vddd_source vddd 0.5
Cvddd vddd 0 200p
Vrank vddd vddd_rank 0

Ibias vdd ibias 10u
Rbias vdd ibias 10meg
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

* logic outputs, buffered on vddd
Vring_en ring_en_logic 0 pwl(0 0 {HOLD:.4g} 0 {HOLD + 0.1e-9:.4g} {{vddd}})
xring_en ring_en ring_en_logic vddd 0 sg13g2_buf_2
Vforce force_logic 0 {{vddd}}
xforce tm_force force_logic vddd 0 sg13g2_buf_2
Vlevel level_logic 0 {level}
xlevel tm_level level_logic vddd 0 sg13g2_buf_2

* vctl and vctlb through the modulator's own drivers, with the comparator held
xdriver 0 vdd tm_force tm_level vctl vctlb d db pwm vdd 0 adsm_driver

xvco vctl vctlb ring_en ibias
+ {phases}
+ vdd_vco 0 vco
{circuit}

.ic {initial}

.save {saved} v(vdd) v(ring_en) v(vctl) i(Vvco) i(Vrank)
.control
tran 0.1n {stop:.4g}
write {name}.raw {saved} v(vdd) v(ring_en) v(vctl) i(Vvco) i(Vrank)
rusage trantime
.endc
.end
"""


def phases(waves):
    return [measure.trace(waves, f"v(ph{k})") for k in range(STAGES)]


def net_crossings(time, level, threshold):
    """Mid-supply crossings of one phase, both directions, each kicked pair dropped.

    A vctl edge that lands on a slow phase edge near mid-supply can kick it back across and forth
    again within about 0.2 ns; crossings of one phase closer than KICK are one net transition,
    which keeps its last crossing. Returns the crossings kept and the pairs dropped.
    """
    edges = np.sort(np.concatenate([measure.crossings(time, level, threshold, direction)
                                    for direction in (+1, -1)]))
    kept = []
    for edge in edges:
        if kept and edge - kept[-1] < KICK:
            kept.pop()
        else:
            kept.append(edge)
    return np.array(kept), (len(edges) - len(kept)) // 2


def net_transitions(time, levels, threshold):
    """Net mid-supply crossings of every phase in time order, and the kicked pairs dropped."""
    found = [net_crossings(time, level, threshold) for level in levels]
    return np.sort(np.concatenate([edges for edges, _ in found])), sum(kicked for _, kicked in found)


def transitions(time, levels, threshold):
    """Net mid-supply crossings of every phase, both directions, in time order."""
    return net_transitions(time, levels, threshold)[0]


def transitions_before(ring, instant):
    """Transitions of the ring before an instant, interpolated between the two around it."""
    return np.interp(instant, ring, np.arange(1, len(ring) + 1))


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


def rate_and_drift(edges, start, stop, label):
    try:
        return transition_rate(edges, start, stop)
    except measure.MeasureError as error:
        print(f"forced {label}: {error}", file=sys.stderr)
        return None, None, None


def figures(high, low):
    """Figures of the forced-high run and the forced-low run, each after the ring's release."""
    found = {}
    starts = []
    counts = []
    spans = []
    rates = {}
    for label, waves, settle in (("high", high, SETTLE_HIGH), ("low", low, SETTLE_LOW)):
        time = waves["time"]
        threshold = measure.trace(waves, "v(vdd)")[-1] / 2
        levels = phases(waves)
        edges = transitions(time, levels, threshold)
        release = measure.crossings(time, measure.trace(waves, "v(ring_en)"), threshold, +1)
        starts.append(wavefront_count(time, levels, threshold, START))
        if len(release) == 0:
            rates[label] = None
            continue
        start, stop = release[0] + settle, time[-1]
        rate, first, second = rate_and_drift(edges, start, stop, label)
        rates[label] = rate
        if rate is not None:
            found[f"{label}_drift_pct"] = 100 * (second / first - 1)
        instants = [release[0]] + list(np.linspace(start, stop, INSTANTS))
        counts += [wavefront_count(time, levels, threshold, instant) for instant in instants]
        current = measure.trace(waves, "i(vvco)")
        spans.append((f"vco_{label}_ua", time, current, start, stop))
        if label == "high":
            if rate is not None:
                pick = best_phase(time, levels, threshold, start)
                found["f_high_one_phase_mhz"] = 1e-6 * one_phase_frequency(
                    time, levels[pick], threshold, start, stop)
            before = edges[edges < release[0]]
            found["drain_ns"] = 1e9 * (before[-1] if len(before) else 0.0)
            spans.append(("rank_a_ua", time, measure.trace(waves, "i(vrank)"), start, stop))

    f_high, f_low = rates.get("high"), rates.get("low")
    found["f_high_mhz"] = FAILED_HIGH_MHZ if f_high is None else 1e-6 * f_high
    found["f_low_mhz"] = 0.0 if f_low is None else 1e-6 * f_low
    found["low_ratio_pct"] = 0.0 if f_high is None or f_low is None else 100 * f_low / f_high
    found["start_wavefronts"] = max(starts)
    found["wavefronts"] = max(counts) if counts else STAGES

    # supply currents
    for name, time, current, start, stop in spans:
        try:
            found[name] = 1e6 * mean(time, current, start, stop)
        except measure.MeasureError as error:
            print(f"{name}: {error}", file=sys.stderr)
    return found


def post(run):
    try:
        found = figures(measure.read_raw(run / "high.raw", "transient"),
                        measure.read_raw(run / "low.raw", "transient"))
    except measure.MeasureError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        if name in found:
            print(f"{name} = {found[name]:.6g}")
    return 0


def main():
    rank = sys.argv[1] if len(sys.argv) > 1 else "clocked"
    start = sys.argv[2] if len(sys.argv) > 2 else "three"
    run = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=2) as threads:
        passed = list(threads.map(lambda name: pool.simulate(run, name, deck(name, rank, start), PRIORITY),
                                  ("high", "low")))
    if not all(passed):
        print("# vco: a simulation failed (high.log, low.log)")
        return 1
    return post(run)


if __name__ == "__main__":
    sys.exit(main())
