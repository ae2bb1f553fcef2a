import numpy as np
import pytest

from benches import carrier, convert, startup, vco
from model import measure
from rawfiles import write_raw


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
        waves[startup.PHASE.format(k)] = np.full(instants, 1.2 * pattern[k])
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


def modulated_ring(clock, clocks, carrier, duty, fast, slow, delay, step=10e-12, phase=0.3):
    """A 31-stage ring whose wavefront moves fast transitions a clock while vctl is high and slow
    ones while it is low, with rank A sampling it delay after each rising clock edge (one delay,
    or one for each flip-flop).

    Returns the waves and the time of every ring transition.
    """
    time = np.arange(0, clocks * clock, step)
    vctl_high = ((time + phase * carrier) % carrier) < duty * carrier
    rate = np.where(vctl_high, fast, slow) / clock
    position = np.concatenate([[0.0], np.cumsum(rate[:-1] * step)])
    moves = np.floor(position).astype(int)
    transitions = np.interp(np.arange(1, moves[-1] + 1), position, time)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0),
             "v(xdut.vctl)": np.where(vctl_high, 1.2, 0.0)}
    start = np.array([k % 2 for k in range(31)], dtype=bool)
    # transition j toggles stage j mod 31
    level = np.array([start[k] ^ (((moves - k - 1) // 31 + 1) % 2 == 1) for k in range(31)])
    for k in range(31):
        waves[f"v(xdut.ph{k})"] = np.where(level[k], 1.2, 0.0)
    edges = np.arange(clock, clocks * clock, clock)
    delays = np.broadcast_to(delay, (31,))
    held = np.searchsorted(edges, time, side="right") - 1
    for k in range(31):
        sampled = np.searchsorted(time, edges + delays[k])
        samples = np.append(start[k], level[k][np.minimum(sampled, len(time) - 1)])
        waves[f"v(a{k})"] = np.where(samples[held + 1], 1.2, 0.0)
    return waves, transitions


def test_whole_period_code_counts_the_ring_over_whole_carrier_periods():
    clock = 5e-9
    waves, _ = modulated_ring(clock, 60, carrier=6.3 * clock, duty=0.4, fast=24.0, slow=2.4,
                              delay=0.2e-9)
    code, window, delay, mismatch = convert.whole_period_code(waves, 0.6)
    # whole carrier periods: the window is a whole number of them
    periods = window / 6.3
    assert periods == pytest.approx(round(periods), abs=1e-3)
    assert delay == pytest.approx(0.2e-9, abs=0.05e-9)
    assert mismatch == 0
    # the law: slow + duty * (fast - slow) transitions a clock, without a whole transition's
    # quantisation at the window ends (1 / window = 0.04 codes here)
    assert code == pytest.approx(2.4 + 0.4 * 21.6, abs=0.005)


# one delay for all flip-flops, or 40 to 160 ps apart, so that no one delay gives their codes
DELAYS = {"one": 0.2e-9, "spread": 40e-12 + 120e-12 * (np.arange(31) % 5) / 4}


@pytest.mark.parametrize("delay", ["one", "spread"])
@pytest.mark.parametrize("phase", [0.0, 0.13, 0.37, 0.61, 0.89])
def test_whole_period_code_does_not_depend_on_the_carrier_phase(phase, delay):
    clock = 5e-9
    waves, _ = modulated_ring(clock, 60, carrier=6.3 * clock, duty=0.3, fast=24.0, slow=2.4,
                              delay=DELAYS[delay], phase=phase)
    code, _, _, _ = convert.whole_period_code(waves, 0.6)
    assert code == pytest.approx(2.4 + 0.3 * 21.6, abs=0.005)


@pytest.mark.parametrize("phase", [0.0, 0.2, 0.4, 0.6, 0.8])
def test_whole_period_code_of_a_slow_carrier(phase):
    # 2.3 carrier periods in the 20 counted clocks, the last high stretch cut by the run's end
    clock = 5e-9
    clocks = convert.SETTLE_CLOCKS + 20 + 1
    # 5 ps steps: the window is one carrier period, over which a 10 ps crossing error is 0.006 codes
    waves, _ = modulated_ring(clock, clocks, carrier=8.8 * clock, duty=0.75, fast=24.0, slow=2.4,
                              delay=0.2e-9, phase=phase, step=5e-12)
    code, window, _, _ = convert.whole_period_code(waves, 0.6)
    assert window == pytest.approx(8.8 * round(window / 8.8), abs=1e-3)
    assert code == pytest.approx(2.4 + 0.75 * 21.6, abs=0.005)


def test_whole_period_code_needs_carrier_edges():
    clock = 5e-9
    waves, _ = modulated_ring(clock, 40, carrier=6.3 * clock, duty=0.4, fast=24.0, slow=2.4,
                              delay=0.2e-9)
    waves["v(xdut.vctl)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        convert.whole_period_code(waves, 0.6)


def test_mean_code_of_a_forced_run():
    clock = 5e-9
    time = np.arange(0, 60 * clock, clock / 20)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    add_rank_a(waves, time, clock, lambda n: 10 if n % 2 == 0 else 14)
    code, clocks = convert.mean_code(waves, 0.6)
    assert code == pytest.approx(12.0, abs=0.1)


def test_codes_difference_rank_a():
    clock = 5e-9
    settle = convert.SETTLE_CLOCKS
    time = np.arange(0, (settle + 10) * clock, clock / 20)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    add_rank_a(waves, time, clock, lambda n: n % 7)
    edges, values = convert.codes(waves, 0.6)
    # the clock starts high, so rising edge k lies at (k + 1) clocks and samples clock k + 1;
    # code n counts the phases that moved between edges n and n + 1
    assert list(values) == [n % 7 for n in range(settle + 1, settle + 1 + len(values))]
    assert len(edges) == len(values) + 1
    assert edges[0] == pytest.approx(settle * clock, abs=clock / 10)


def test_forced_code_from_the_transition_rate():
    clock = 5e-9
    spacing = 0.2e-9
    period = 2 * 31 * spacing
    time = np.arange(0, (convert.SETTLE_CLOCKS + 10) * clock, spacing / 10)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    for k in range(31):
        waves[f"v(xdut.ph{k})"] = np.where(((time - k * spacing) % period) < period / 2, 1.2, 0.0)
    # one transition every spacing: clock / spacing transitions a clock
    assert convert.forced_code(waves, 0.6) == pytest.approx(clock / spacing, rel=1e-3)


def test_forced_code_needs_the_settling_clocks():
    clock = 5e-9
    time = np.arange(0, convert.SETTLE_CLOCKS * clock, clock / 20)
    waves = {"time": time, "v(clk)": np.where((time % clock) < clock / 2, 1.2, 0.0)}
    with pytest.raises(measure.MeasureError):
        convert.forced_code(waves, 0.6)


def test_force_release_needs_the_modulator_after_it():
    time = np.linspace(0, 400e-9, 40001)
    force = np.where(time < 261.5e-9, 1.2, 0.0)
    carrier = 26e-9
    running = np.where((time % carrier) < carrier / 2, 1.2, 0.0)
    waves = {"time": time, "v(tm_force)": force,
             startup.VCTL: np.where(time < 261.5e-9, 1.2, running)}
    assert startup.force_released(waves, 0.6) == pytest.approx(261.5e-9, abs=0.02e-9)
    # vctl stuck high after the release: the force never let go
    waves[startup.VCTL] = np.full_like(time, 1.2)
    assert startup.force_released(waves, 0.6) is None


def ac_file(path):
    frequency = np.logspace(3, 9, 5)
    write_raw(path, ["frequency", "v(vctl)", "v(vdd)"], [frequency, np.ones(5), np.ones(5)],
              plot="AC Analysis")


def test_carrier_post_refuses_an_ac_file(tmp_path, monkeypatch, capsys):
    ac_file(tmp_path / "carrier.raw")
    assert carrier.post(tmp_path) == 1
    assert "not a transient analysis" in capsys.readouterr().err


def test_vco_post_refuses_an_ac_file(tmp_path, capsys):
    for name in ("high", "low"):
        ac_file(tmp_path / f"{name}.raw")
    assert vco.post(tmp_path) == 1
    assert "not a transient analysis" in capsys.readouterr().err


def test_startup_post_refuses_an_ac_file(tmp_path, monkeypatch, capsys):
    ac_file(tmp_path / "startup.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
    assert "not a transient analysis" in capsys.readouterr().err


def test_convert_post_refuses_an_ac_file(tmp_path, capsys):
    runs = convert.segments(20)
    for name, *_ in runs:
        ac_file(tmp_path / f"{name}.raw")
    assert convert.post(tmp_path, 20, runs) == 1
    assert "not a transient analysis" in capsys.readouterr().err
