import numpy as np
import pytest

from benches import convert, duty, startup
from model import measure


def test_duty_windows_follow_the_source():
    time = np.linspace(0, 300e-9, 3001)
    source = np.where(time < 100e-9, 0.2, np.where(time < 200e-9, 0.3, 0.4))
    bounds = duty.windows(time, source)
    assert len(bounds) == 3
    assert bounds[0][0] == 0
    assert bounds[1][0] == pytest.approx(100e-9, abs=0.2e-9)
    assert bounds[2][1] == pytest.approx(300e-9)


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


def test_mean_code_over_whole_carrier_periods():
    clock = 5e-9
    time = np.arange(0, 200 * clock, clock / 20)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    code_of_clock = np.where((time // clock) % 2 == 0, 10, 14)
    for k in range(31):
        waves[f"v(d{k})"] = np.where(code_of_clock > k, 1.2, 0.0)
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
    for k in range(31):
        waves[f"v(d{k})"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        convert.mean_code(waves, 0.6, whole_periods=True)


def test_mean_code_weights_the_window_ends():
    clock = 5e-9
    settle = convert.SETTLE_CLOCKS
    time = np.arange(0, (settle + 28) * clock, clock / 200)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    # one odd clock right at the window's start: with weights it counts only a quarter
    code_of_clock = np.where(time // clock == settle + 2, 31, 10)
    for k in range(31):
        waves[f"v(d{k})"] = np.where(code_of_clock > k, 1.2, 0.0)
    carrier = 10 * clock
    waves["v(xdut.vctl)"] = np.where(((time - (settle + 1.75) * clock) % carrier) < carrier / 2, 1.2, 0.0)
    code, clocks = convert.mean_code(waves, 0.6, whole_periods=True)
    assert clocks == pytest.approx(20.0, abs=0.01)
    assert code == pytest.approx(10 + 21 * 0.25 / 20, abs=0.01)
