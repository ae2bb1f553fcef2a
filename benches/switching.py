import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import agreement, pool, test_pins, vco
from model import measure

ROOT = Path(__file__).resolve().parent.parent
STAGES = 31
TRANSITIONS = 2 * STAGES
# the top of the carrier's range at u = 0; the period follows 1/(1 - u^2)
CARRIER = 45e6
INPUTS = {"negative": -0.5, "zero": 0.0, "positive": 0.5}
FIRST_EDGE = 2e-9
EDGE = 50e-12
SETTLE = 60e-9
PERIODS = 20
FORCED = {"forced_high": (1, 20e-9, 24e-9), "forced_low": (0, 30e-9, 60e-9)}
# transitions this close after a vctl edge carry the edge itself, not the state
AFTER_EDGE = 0.4e-9
BEFORE_EDGE = 0.1e-9
LEAST_POINTS = 6
FAILED_HD2_DB = 0.0
# The error a period gains at its edges depends on where the wavefront stands when vctl switches,
# and repeats when it has moved on by two stages. Each high stretch is lengthened or shortened by a
# seeded draw within the time that the fast ring takes for two stages (at the 56 MHz that the VCO
# budget sets as the lowest f_high), so that the edges fall at every place, as the modulator's do; e is then the
# constant of a fit in harmonics of that place, not a plain mean, which beats where the period is
# near a whole number of stage pairs. The rising edges keep the period.
DITHER_SEED = 22
LOWEST_HIGH = 56e6
HARMONICS = 2
# expected CPU-seconds of one run, its place in the queue for a core
PRIORITY = 500
PHASES = " ".join(f"ph{k}" for k in range(STAGES))
SAVED = "v(vctl) v(vctlb) v(vdd) v(xvco.vbp) v(xvco.vbn) " + " ".join(f"v(ph{k})" for k in range(STAGES))


def period(u):
    return 1 / (CARRIER * (1 - u * u))


def dither(count):
    """Seeded change of each high stretch, centred, within the fast ring's time for two stages."""
    pair = 2 / (TRANSITIONS * LOWEST_HIGH)
    return pair * (np.random.default_rng(DITHER_SEED).random(count) - 0.5)


LEVELS = ("0", "{vdd}")


def stimulus(u, count):
    """decision and decisionb from two complementary sources, each through a kit buffer."""
    length = period(u)
    high = (1 + u) / 2 * length - EDGE
    points = [(0.0, 0)]
    for index, change in enumerate(dither(count)):
        start, stretch = FIRST_EDGE + index * length, high + change
        points += [(start, 0), (start + EDGE, 1), (start + EDGE + stretch, 1), (start + 2 * EDGE + stretch, 0)]
    wave = " ".join(f"{time:.6e} {LEVELS[level]}" for time, level in points)
    inverse = " ".join(f"{time:.6e} {LEVELS[1 - level]}" for time, level in points)
    return f"""* decision and decisionb, each from a source through a kit buffer
Vdecision decision_source 0 pwl({wave})
Rdecision decision_source decision_in 200
xdecision decision decision_in vdd 0 sg13g2_buf_1
Vdecisionb decisionb_source 0 pwl({inverse})
Rdecisionb decisionb_source decisionb_in 200
xdecisionb decisionb decisionb_in vdd 0 sg13g2_buf_1
"""


def deck(name, options, periods=PERIODS):
    if name in FORCED:
        level, settle, window = FORCED[name]
        pins, source, stop = test_pins(True, level), "", settle + window
    else:
        u = INPUTS[name]
        stop = FIRST_EDGE + SETTLE + (periods + 2) * period(u)
        pins, source = test_pins(False, False), stimulus(u, int(stop / period(u)) + 2)
    wavefront = " ".join(f"v(ph{k})={{vdd}}" if k % 2 else f"v(ph{k})=0" for k in range(STAGES))
    return f"""switching run {name}
{pool.header()}
.include {ROOT}/spice/adsm.spice
.include {ROOT}/spice/vco.spice
.include {ROOT}/spice/rank_a_load.spice
.include {ROOT}/benches/fixture.spice
{options}
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

{source}
{pins}
* the modulator's drivers, the dummy path on the DAC switches as in the modulator
xdriver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd 0 adsm_driver
Rdach vrefh dach 6.4k
Rdacl vrefl dacl 6.4k
Vsum sum_source 0 0.3
Rsum sum_source vsum 50
xdacsw d db dach dacl vsum vdump vdd 0 dacsw
Cpwm pwm 0 5f

xvco vctl vctlb ring_en ibias
+ {PHASES}
+ vdd 0 vco
xload
+ {PHASES}
+ vddd 0 rank_a_load

.ic {wavefront}
.options noinit
.save {SAVED}
.control
tran 0.1n {stop:.4e}
write {name}.raw {SAVED}
rusage trantime
.endc
.end
"""


def line_at(times, phase, instant):
    """Ring phase at an instant from a line through the transitions, rising and falling stage
    delays taken out by an alternating term."""
    alternating = (-1.0) ** np.arange(len(times))
    if len(times) >= LEAST_POINTS:
        basis = np.column_stack([np.ones_like(times), times - instant, alternating])
    else:
        basis = np.column_stack([np.ones_like(times), times - instant])
    fitted, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    return fitted[0], fitted[1]


def segments(ring, rising, falling, start):
    """Whole carrier periods after start, each from the middle of one high stretch to the next.

    The middle of a high stretch is where the fast ring is furthest from both edges, so the phase
    there is read from many transitions. Returns, for each stretch, its middle, the phase there,
    the high state's frequency, its length, and the low state's frequency after it (nan where
    too few transitions fall inside).
    """
    phase = np.arange(len(ring)) / TRANSITIONS
    found = []
    for k, rise in enumerate(rising):
        if rise < start:
            continue
        later = falling[falling > rise]
        if len(later) == 0:
            break
        fall = later[0]
        inside = (ring > rise + AFTER_EDGE) & (ring < fall - BEFORE_EDGE)
        if np.count_nonzero(inside) < LEAST_POINTS:
            raise measure.MeasureError(f"{np.count_nonzero(inside)} ring transitions in the high "
                                       f"stretch at {1e9 * rise:.2f} ns")
        middle = (rise + fall) / 2
        at_middle, high_rate = line_at(ring[inside], phase[inside], middle)
        low_rate = float("nan")
        if k + 1 < len(rising):
            low = (ring > fall + AFTER_EDGE) & (ring < rising[k + 1] - BEFORE_EDGE)
            if np.count_nonzero(low) >= 3:
                low_rate = line_at(ring[low], phase[low], fall)[1]
        found.append((middle, at_middle, high_rate, fall - rise, low_rate))
    return found


def placed_mean(errors, falling, rising, harmonics=HARMONICS):
    """The constant of a fit of the per-period errors in harmonics of the wavefront's place (in
    stage pairs) at the period's falling and rising vctl edge, and its standard error."""
    columns = [np.ones(len(errors))]
    for harmonic in range(1, harmonics + 1):
        for places in (falling, rising):
            angle = 2 * np.pi * harmonic * np.asarray(places)
            columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    freedom = len(errors) - basis.shape[1]
    fitted, residual, rank, _ = np.linalg.lstsq(basis, errors, rcond=None)
    if freedom < 3 or rank < basis.shape[1]:
        raise measure.MeasureError(f"{len(errors)} periods at too few places of the wavefront for "
                                   f"{harmonics} harmonics at each edge")
    variance = float(residual[0]) / freedom
    return fitted[0], np.sqrt(variance * np.linalg.inv(basis.T @ basis)[0, 0])


def switching_error(waves, high, low, periods=PERIODS):
    """e over whole periods, its spread from period to period, and its parts.

    e = (f - f_low - (f_high - f_low) duty) / (f_high - f_low), with the duty of vctl itself.
    """
    time = waves["time"]
    threshold = measure.trace(waves, "v(vdd)")[-1] / 2
    ring, kicked = vco.net_transitions(time, vco.phases(waves), threshold)
    vctl = measure.trace(waves, "v(vctl)")
    rising = measure.crossings(time, vctl, threshold, +1)
    falling = measure.crossings(time, vctl, threshold, -1)
    found = segments(ring, rising, falling, FIRST_EDGE + SETTLE)
    if len(found) < periods + 1:
        raise measure.MeasureError(f"{max(len(found) - 1, 0)} whole carrier periods, {periods} needed")
    found = np.array(found[: periods + 1])
    middle, at_middle, high_rate, high_time, low_rate = found.T
    span = high - low

    # every period from one middle to the next holds half of each of its two high stretches
    lengths = np.diff(middle)
    duties = (high_time[:-1] + high_time[1:]) / 2 / lengths
    rates = np.diff(at_middle) / lengths
    errors = (rates - low - span * duties) / span

    length = middle[-1] - middle[0]
    duty = np.sum((high_time[:-1] + high_time[1:]) / 2) / length
    rate = (at_middle[-1] - at_middle[0]) / length
    state_high = np.mean(high_rate)
    state_low = np.nanmean(low_rate) if np.any(np.isfinite(low_rate)) else float("nan")
    at_falling = (STAGES * (at_middle + high_rate * high_time / 2)) % 1
    at_rising = (STAGES * (at_middle - high_rate * high_time / 2)) % 1
    error, spread = placed_mean(errors, at_falling[:-1], at_rising[1:])
    # The per-period error also jumps where an edge meets a stage inside its transition, which no
    # few harmonics follow, so the fit's own standard error understates the spread. The two
    # halves, each fitted in the first harmonic, give the larger of the two.
    half = len(errors) // 2
    halves = [placed_mean(errors[part], at_falling[:-1][part], at_rising[1:][part], 1)[0]
              for part in (slice(0, half), slice(half, None))]
    return {
        "error": error,
        "spread": max(spread, abs(halves[1] - halves[0]) / 2),
        "halves": halves,
        "mean": (rate - low - span * duty) / span,
        "duty": duty,
        "period": length / periods,
        "rate": rate,
        "state_high": state_high,
        "state_low": state_low,
        "kicked": kicked,
    }


def post(folder, periods=PERIODS):
    forced = {}
    for name, (_, settle, _) in FORCED.items():
        waves = measure.read_raw(folder / f"{name}.raw", "transient")
        threshold = measure.trace(waves, "v(vdd)")[-1] / 2
        edges = vco.transitions(waves["time"], vco.phases(waves), threshold)
        forced[name], first, second = vco.transition_rate(edges, settle, waves["time"][-1])
        print(f"# {name}: {1e-6 * first:.4f} and {1e-6 * second:.4f} MHz in the window's halves")
    high, low = forced["forced_high"], forced["forced_low"]
    print(f"f_high_mhz = {1e-6 * high:.4f}")
    print(f"f_low_mhz = {1e-6 * low:.4f}")

    errors = {}
    for name, u in INPUTS.items():
        try:
            part = switching_error(measure.read_raw(folder / f"{name}.raw", "transient"), high, low, periods)
        except measure.MeasureError as error:
            print(f"# {name}: {error}")
            continue
        errors[name] = part
        span = high - low
        state = ((part["state_high"] - high) * part["duty"]
                 + (part["state_low"] - low) * (1 - part["duty"])) / span
        print(f"# u {u:+.2f}: duty {part['duty']:.5f}, period {1e9 * part['period']:.3f} ns, "
              f"f {1e-6 * part['rate']:.4f} MHz, e {100 * part['error']:+.4f} % "
              f"(+-{100 * part['spread']:.4f}; halves {100 * part['halves'][0]:+.4f}, {100 * part['halves'][1]:+.4f}; "
              f"plain mean {100 * part['mean']:+.4f}), high state {1e-6 * part['state_high']:.3f} MHz, "
              f"low state {1e-6 * part['state_low']:.3f} MHz, states {100 * state:+.4f} %, "
              f"edges {100 * (part['error'] - state):+.4f} %, {part['kicked']} kicked edges")
        print(f"e_{agreement.SHORT[name]}_pct = {100 * part['error']:.5f}")

    if len(errors) < len(INPUTS):
        print(f"hd2_db = {FAILED_HD2_DB}")
        return 1
    curvature = (errors["positive"]["error"] + errors["negative"]["error"]) / 2 - errors["zero"]["error"]
    spread = np.sqrt((errors["positive"]["spread"] ** 2 + errors["negative"]["spread"] ** 2) / 4
                     + errors["zero"]["spread"] ** 2)
    print(f"# curvature {100 * curvature:+.5f} % of the span, +-{100 * spread:.5f} (from the fits and their halves)")
    print(f"curvature_pct = {100 * curvature:.5f}")
    print(f"hd2_db = {20 * np.log10(2 * abs(curvature)):.2f}")
    print(f"phase_error_ps = {1e12 * errors['zero']['error'] * errors['zero']['period']:.3f}")
    return 0


def main():
    settings = sys.argv[1] if len(sys.argv) > 1 else "gear-1e-4"
    # more counted periods may be given, for the accuracy runs
    periods = int(sys.argv[2]) if len(sys.argv) > 2 else PERIODS
    options = agreement.integration_options(settings)
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"# {settings}: {options[1:]}")
    names = list(FORCED) + list(INPUTS)
    with ThreadPoolExecutor(max_workers=len(names)) as threads:
        passed = list(threads.map(
            lambda name: pool.simulate(folder, name, deck(name, options, periods), PRIORITY), names))
    for name, ok in zip(names, passed):
        if not ok:
            for line in pool.stop_lines((folder / f"{name}.log").read_text(errors="replace")):
                print(f"# {name}: {line}")
    if not all(passed):
        print(f"hd2_db = {FAILED_HD2_DB}")
        print("# switching: a simulation failed")
        return 1
    try:
        return post(folder, periods)
    except measure.MeasureError as error:
        print(f"# switching: {error}")
        print(f"hd2_db = {FAILED_HD2_DB}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
