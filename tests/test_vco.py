import numpy as np
import pytest

from benches import vco
from model import measure

VDD = 1.2
EDGE = 0.3e-9


def ring_edges(start, stop, segments):
    """Transition times of a one-wavefront ring, stage 0 rising first.

    segments holds (from, rising_delay, falling_delay): each stage takes rising_delay to
    rise and falling_delay to fall from that time on, so the ring runs at
    1 / (31 * (rising_delay + falling_delay)).
    """
    times = []
    now = start
    n = 0
    while now < stop:
        times.append(now)
        rising, falling = [delays for begin, *delays in segments if begin <= now][-1]
        # transition n + 1 is a fall when n is even
        now += falling if n % 2 == 0 else rising
        n += 1
    return np.array(times)


def ring_waves(time, edges, release=1e-9, force_low=None):
    """Phases ph0..ph30 with linear edges through mid-supply at the given transition times."""
    waves = {"time": time}
    for stage in range(vco.STAGES):
        own = edges[stage::vco.STAGES]
        level = 0.0 if stage % 2 == 0 else VDD
        knots = [time[0]]
        values = [level]
        for instant in own:
            knots += [instant - EDGE / 2, instant + EDGE / 2]
            values += [level, VDD - level]
            level = VDD - level
        knots.append(time[-1])
        values.append(level)
        waves[f"v(ph{stage})"] = np.interp(time, knots, values)
    waves["v(vdd)"] = np.full_like(time, VDD)
    waves["v(ring_en)"] = np.where(time < release, 0.0, VDD)
    waves["v(vctl)"] = np.where(time < (force_low or np.inf), VDD, 0.0)
    waves["i(vvco)"] = np.where(waves["v(vctl)"] > VDD / 2, 150e-6, 90e-6)
    waves["i(vrank)"] = np.full_like(time, 190e-6)
    return waves


def grid(stop, step=0.1e-9, seed=1):
    # uneven steps, as a simulator takes them
    steps = step * np.random.default_rng(seed).uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def edges_of(waves):
    time = waves["time"]
    return vco.transitions(time, vco.phases(waves), VDD / 2)


@pytest.mark.parametrize("rising, falling", [(0.19e-9, 0.23e-9), (0.21e-9, 0.21e-9)])
def test_fast_ring_rate(rising, falling):
    expected = 1 / (31 * (rising + falling))
    time = grid(60e-9)
    waves = ring_waves(time, ring_edges(1e-9, 60e-9, [(0, rising, falling)]))
    f, first, second = vco.transition_rate(edges_of(waves), 5e-9, 55e-9)
    assert f == pytest.approx(expected, rel=1e-4)
    assert first == pytest.approx(expected, rel=1e-4)
    assert second == pytest.approx(expected, rel=1e-4)


def test_slow_ring_rate_in_less_than_a_period():
    # 4 MHz, a 250 ns period, counted over 60 ns with unequal rising and falling delays
    rising, falling = 1.6e-9, 2.4e-9
    expected = 1 / (31 * (rising + falling))
    time = grid(100e-9)
    waves = ring_waves(time, ring_edges(1e-9, 100e-9, [(0, rising, falling)]))
    f, first, second = vco.transition_rate(edges_of(waves), 30e-9, 90e-9)
    assert f == pytest.approx(expected, rel=1e-4)
    assert first == pytest.approx(second, rel=1e-4)


def test_rate_is_not_off_by_two():
    rising = falling = 0.2e-9
    time = grid(40e-9)
    waves = ring_waves(time, ring_edges(1e-9, 40e-9, [(0, rising, falling)]))
    f, _, _ = vco.transition_rate(edges_of(waves), 5e-9, 35e-9)
    expected = 1 / (31 * 0.4e-9)
    assert f / expected == pytest.approx(1, abs=1e-3)
    assert not f / expected == pytest.approx(2, abs=0.1)
    assert not f / expected == pytest.approx(0.5, abs=0.1)


def test_one_phase_frequency_over_whole_periods():
    rising, falling = 0.19e-9, 0.23e-9
    time = grid(60e-9)
    waves = ring_waves(time, ring_edges(1e-9, 60e-9, [(0, rising, falling)]))
    f = vco.one_phase_frequency(time, waves["v(ph0)"], VDD / 2, 5e-9, 55e-9)
    assert f == pytest.approx(1 / (31 * (rising + falling)), rel=1e-4)


def test_too_few_transitions_raise():
    with pytest.raises(measure.MeasureError):
        vco.transition_rate(np.array([1e-9, 2e-9, 3e-9]), 0, 10e-9)


def forced_run(name, stop=None, release=40e-9):
    """The forced-high or forced-low run, released from ring_en after the hold."""
    delays = (0.2e-9, 0.22e-9) if name == "high" else (2.0e-9, 2.4e-9)
    stop = stop or (100e-9 if name == "high" else 140e-9)
    time = grid(stop)
    edges = ring_edges(release + 0.1e-9, stop, [(0, *delays)])
    return ring_waves(time, edges, release, None if name == "high" else 35e-9)


def test_forced_run_figures():
    found = vco.figures(forced_run("high"), forced_run("low"))
    assert found["f_high_mhz"] == pytest.approx(1e-6 / (31 * 0.42e-9), rel=1e-4)
    assert found["f_low_mhz"] == pytest.approx(1e-6 / (31 * 4.4e-9), rel=1e-4)
    assert found["low_ratio_pct"] == pytest.approx(100 * 0.42 / 4.4, rel=1e-4)
    assert found["wavefronts"] == 1
    assert found["vco_high_ua"] == pytest.approx(150, rel=1e-3)
    assert found["vco_low_ua"] == pytest.approx(90, rel=1e-3)
    assert found["rank_a_ua"] == pytest.approx(190, rel=1e-3)


def stopped(waves, after=0.0):
    time = waves["time"]
    for stage in range(vco.STAGES):
        trace = waves[f"v(ph{stage})"]
        waves[f"v(ph{stage})"] = np.where(time < after, trace, np.interp(after, time, trace))
    return waves


def test_stopped_ring_prints_failing_figures():
    found = vco.figures(stopped(forced_run("high")), stopped(forced_run("low")))
    assert found["f_high_mhz"] == vco.FAILED_HIGH_MHZ
    assert found["f_low_mhz"] == 0
    assert found["low_ratio_pct"] == 0


def test_ring_stopped_when_forced_low():
    found = vco.figures(forced_run("high"), stopped(forced_run("low"), 45e-9))
    assert found["f_high_mhz"] < 90
    assert found["low_ratio_pct"] == 0


def test_run_cut_short_prints_failing_figures():
    waves = forced_run("low")
    kept = waves["time"] <= 62e-9
    found = vco.figures(forced_run("high"), {name: trace[kept] for name, trace in waves.items()})
    assert found["f_high_mhz"] < 90
    assert found["f_low_mhz"] == 0
    assert found["low_ratio_pct"] == 0


def test_random_start_is_seeded():
    assert vco.start_state("7") == vco.start_state("7")
    assert vco.start_state("7") != vco.start_state("8")
    assert vco.start_state("three") == vco.THREE_WAVEFRONTS


def test_three_wavefronts_read_three_times_fast():
    # three wavefronts stay when ring_en does not hold stage 0: every node toggles three times as often
    rising, falling = 0.2e-9, 0.22e-9
    time = grid(40e-9)
    edges = ring_edges(1e-9, 40e-9, [(0, rising, falling)])
    shifted = [edges + offset for offset in (0.0, 31 * 0.42e-9 / 3, 2 * 31 * 0.42e-9 / 3)]
    combined = np.sort(np.concatenate(shifted))
    f, _, _ = vco.transition_rate(combined, 15e-9, 38e-9)
    assert f == pytest.approx(3 / (31 * (rising + falling)), rel=2e-3)


def pattern_levels(wavefronts):
    pattern = [k % 2 for k in range(vco.STAGES)]
    for place in range(1, wavefronts):
        position = 6 * place
        pattern = pattern[:position] + [1 - bit for bit in pattern[position:]]
    return [np.full(3, VDD * bit) for bit in pattern]


@pytest.mark.parametrize("count", [1, 3, 5])
def test_wavefront_count(count):
    time = np.array([0, 1e-9, 2e-9])
    assert vco.wavefront_count(time, pattern_levels(count), VDD / 2, 0.5e-9) == count


def test_missing_raw_fails(tmp_path):
    assert vco.post(tmp_path) != 0


def test_garbled_raw_fails(tmp_path):
    header = (
        "Title: vco\nPlotname: Transient Analysis\nFlags: real\n"
        "No. Variables: 2\nNo. Points: 4\nVariables:\n"
        "\t0\ttime\ttime\n\t1\tv(ph0)\tvoltage\nBinary:\n"
    )
    body = np.array([[0, 0], [1e-9, 0.6], [0.5e-9, 1.2], [3e-9, 1.2]], dtype="<f8").tobytes()
    for name in ("high", "low"):
        (tmp_path / f"{name}.raw").write_bytes(header.encode() + body)
    assert vco.post(tmp_path) != 0
    (tmp_path / "high.raw").write_bytes(header.encode() + body[:40])
    assert vco.post(tmp_path) != 0


def test_a_kicked_edge_is_one_transition():
    # a slow rise through mid-supply, kicked back below it by 30 mV and released 0.15 ns later
    time = np.arange(0, 40e-9, 5e-12)
    knots = [0, 10e-9, 10.25e-9, 10.3e-9, 10.45e-9, 10.6e-9, 20e-9, 20.3e-9, 30e-9, 30.3e-9]
    values = [0, 0, 0.61, 0.58, 0.62, 1.2, 1.2, 0, 0, 1.2]
    edges, kicked = vco.net_crossings(time, np.interp(time, knots, values), VDD / 2)
    assert kicked == 1
    assert len(edges) == 3
    assert edges[0] == pytest.approx(10.3e-9 + 0.15e-9 / 2, abs=1e-12)
    assert edges[1:] == pytest.approx([20.15e-9, 30.15e-9], abs=1e-12)


def test_ring_at_its_fastest_loses_no_transition():
    # 90 MHz: a phase crosses mid-supply every 5.6 ns
    time = np.arange(0, 200e-9, 10e-12)
    period = 1 / 90e6
    levels = [VDD * (np.sin(2 * np.pi * (time / period - k / 31)) > 0) for k in range(31)]
    ring, kicked = vco.net_transitions(time, levels, VDD / 2)
    assert kicked == 0
    assert len(ring) == pytest.approx(2 * 31 * 200e-9 / period, abs=31)
