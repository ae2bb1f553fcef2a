import numpy as np
import pytest

from benches import switching
from model import measure


def places(count, seed):
    return np.random.default_rng(seed).random(count)


def test_placed_mean_takes_out_the_edges_places():
    falling, rising = places(20, 1), places(20, 2)
    errors = (0.002 + 0.0015 * np.cos(2 * np.pi * falling) - 0.0007 * np.sin(4 * np.pi * rising)
              + 0.0004 * np.sin(2 * np.pi * rising))
    constant, spread = switching.placed_mean(errors, falling, rising)
    assert constant == pytest.approx(0.002, abs=1e-12)
    assert spread < 1e-10


def test_placed_mean_gives_the_standard_error_of_noise():
    count = 400
    falling, rising = places(count, 3), places(count, 4)
    noise = 1e-4 * np.random.default_rng(5).standard_normal(count)
    constant, spread = switching.placed_mean(0.001 + noise, falling, rising)
    assert spread == pytest.approx(1e-4 / np.sqrt(count), rel=0.25)
    assert abs(constant - 0.001) < 4 * spread


def test_placed_mean_refuses_edges_at_one_place():
    with pytest.raises(measure.MeasureError):
        switching.placed_mean(np.full(20, 0.001), np.full(20, 0.3), np.full(20, 0.7))


def test_dither_is_seeded_centred_and_within_two_stages():
    first, second = switching.dither(200), switching.dither(200)
    pair = 2 / (switching.TRANSITIONS * switching.LOWEST_HIGH)
    assert np.array_equal(first, second)
    assert np.all(np.abs(first) <= pair / 2)
    assert abs(np.mean(first)) < pair / 10


def test_stimulus_keeps_the_period_and_the_duty():
    u = 0.5
    text = switching.stimulus(u, 6)
    line = next(row for row in text.splitlines() if row.startswith("Vdecision "))
    values = line[line.index("pwl(") + 4:-1].split()
    times = np.array([float(value) for value in values[0::2]])
    rising = times[1::4]
    falling = times[3::4]
    assert np.allclose(np.diff(rising), switching.period(u))
    high = falling - rising
    assert np.mean(high) == pytest.approx((1 + u) / 2 * switching.period(u), rel=0.01)
