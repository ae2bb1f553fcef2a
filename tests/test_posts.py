import numpy as np
import pytest

from benches import convert, startup
from model import measure


def test_carrier_settled_time():
    periods = [40e-9, 33e-9, 30e-9, 26.8e-9] + [26.3e-9] * 8
    rising = np.concatenate([[0.0], np.cumsum(periods)])
    settled = startup.carrier_settled(rising)
    # 26.8 ns is within 2 % of 26.3 ns, 30 ns is not
    assert settled == pytest.approx(rising[3])


def test_carrier_never_settles():
    periods = [26e-9, 30e-9] * 6
    rising = np.concatenate([[0.0], np.cumsum(periods)])
    assert startup.carrier_settled(rising) is None
    assert startup.carrier_settled(rising[:4]) is None


def ring_waves(wavefronts, instants=200):
    """Phases of a 31-stage inverting ring holding the given number of wavefronts."""
    time = np.linspace(0, 100e-9, instants)
    waves = {"time": time}
    pattern = [k % 2 for k in range(31)]
    for place in range(1, wavefronts):
        position = 10 * place
        pattern = pattern[:position] + [1 - bit for bit in pattern[position:]]
    for k in range(31):
        waves[f"v(xdut.ph{k})"] = np.full(instants, 1.2 * pattern[k])
    return waves


@pytest.mark.parametrize("count", [1, 3])
def test_wavefront_count(count):
    waves = ring_waves(count)
    counts = startup.wavefront_counts(waves, np.array([10e-9, 50e-9]), 0.6)
    assert list(counts) == [count, count]


def add_rank_a(waves, time, clock, code_of_clock):
    """Rank A samples that toggle code_of_clock[n] phases in clock n, as a running ring does."""
    clocks = int(time[-1] // clock) + 1
    state = np.zeros(31, dtype=bool)
    levels = np.zeros((clocks, 31), dtype=bool)
    for n in range(clocks):
        state = state ^ (np.arange(31) < code_of_clock(n))
        levels[n] = state
    index = (time // clock).astype(int)
    for k in range(31):
        waves[f"v(a{k})"] = np.where(levels[index, k], 1.2, 0.0)


def test_mean_code_over_whole_carrier_periods():
    clock = 5e-9
    time = np.arange(0, 200 * clock, clock / 20)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    add_rank_a(waves, time, clock, lambda n: 10 if n % 2 == 0 else 14)
    carrier = 8 * clock
    waves["v(xdut.vctl)"] = np.where(((time + 1e-9) % carrier) < carrier / 2, 1.2, 0.0)
    code, clocks = convert.mean_code(waves, 0.6, whole_periods=True)
    assert code == pytest.approx(12.0, abs=1e-3)
    # whole carrier periods of eight clocks each
    assert clocks / 8 == pytest.approx(round(clocks / 8), abs=0.01)
    forced, _ = convert.mean_code(waves, 0.6, whole_periods=False)
    assert forced == pytest.approx(12.0, abs=0.05)


def test_mean_code_needs_carrier_edges():
    clock = 5e-9
    time = np.arange(0, 60 * clock, clock / 20)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0),
             "v(xdut.vctl)": np.zeros_like(time)}
    add_rank_a(waves, time, clock, lambda n: 0)
    with pytest.raises(measure.MeasureError):
        convert.mean_code(waves, 0.6, whole_periods=True)


def test_mean_code_weights_the_window_ends():
    clock = 5e-9
    settle = convert.SETTLE_CLOCKS
    time = np.arange(0, (settle + 28) * clock, clock / 200)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    # one odd clock right at the window's start: with weights it counts only a quarter
    add_rank_a(waves, time, clock, lambda n: 31 if n == settle + 2 else 10)
    carrier = 10 * clock
    waves["v(xdut.vctl)"] = np.where(((time - (settle + 1.75) * clock) % carrier) < carrier / 2, 1.2, 0.0)
    code, clocks = convert.mean_code(waves, 0.6, whole_periods=True)
    assert clocks == pytest.approx(20.0, abs=0.01)
    assert code == pytest.approx(10 + 21 * 0.25 / 20, abs=0.01)


def test_codes_difference_rank_a():
    clock = 5e-9
    settle = convert.SETTLE_CLOCKS
    time = np.arange(0, (settle + 10) * clock, clock / 20)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    add_rank_a(waves, time, clock, lambda n: n % 7)
    edges, values = convert.codes(waves, 0.6)
    # the clock starts high, so rising edge k lies at (k + 1) clocks and samples clock k + 1;
    # its code counts the phases that moved since the edge before
    assert list(values) == [n % 7 for n in range(settle + 1, settle + 1 + len(values))]
    assert edges[0] == pytest.approx((settle + 1) * clock, abs=clock / 10)


def test_force_release_needs_the_modulator_after_it():
    time = np.linspace(0, 400e-9, 40001)
    force = np.where(time < 261.5e-9, 1.2, 0.0)
    carrier = 26e-9
    running = np.where((time % carrier) < carrier / 2, 1.2, 0.0)
    waves = {"time": time, "v(tm_force)": force,
             "v(xdut.vctl)": np.where(time < 261.5e-9, 1.2, running)}
    assert startup.force_released(waves, 0.6) == pytest.approx(261.5e-9, abs=0.02e-9)
    # vctl stuck high after the release: the force never let go
    waves["v(xdut.vctl)"] = np.full_like(time, 1.2)
    assert startup.force_released(waves, 0.6) is None
