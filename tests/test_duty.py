import numpy as np
import pytest

from benches import duty, pool
from model import measure
from rawfiles import write_raw

VDD = 1.2


def pwm(duties, period, step=10e-12, delay=1.3e-9, edge=40e-12):
    """vctl and vdd of a trapezoidal PWM, one duty a period, crossing mid-supply at the intended times."""
    corners_t = [0.0]
    corners_v = [0.0]
    for k, share in enumerate(duties):
        rise = delay + k * period
        fall = rise + share * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    time = np.arange(0, (len(duties) + 0.5) * period, step)
    return {"time": time, "v(vctl)": np.interp(time, corners_t, corners_v), "v(vdd)": np.full(len(time), VDD)}


def write_waves(path, waves):
    names = list(waves)
    write_raw(path, names, [waves[name] for name in names])


def count():
    return duty.SETTLE_PERIODS + duty.PERIODS


def bowed(u):
    """Duty of a gain of 0.5, with a bow of 0.01 % of period at the ends against the middle."""
    return 0.5 + 0.5 * u + 1e-4 * (4 * u * u - 1)


def write_run(folder, period, law=bowed):
    for index, u in enumerate(duty.INPUTS):
        write_waves(folder / f"duty{index}.raw", pwm([law(u)] * (count() + 2), period))


# mean duty of one input

@pytest.mark.parametrize("period", [26e-9, 44.2e-9])
@pytest.mark.parametrize("share", [0.25, 0.5, 0.75])
def test_mean_duty_of_known_pwm(period, share):
    waves = pwm([share] * (count() + 2), period)
    value, mean_period = duty.mean_duty(waves, duty.PERIODS, duty.SETTLE_PERIODS)
    assert value == pytest.approx(share, abs=1e-7)
    assert mean_period == pytest.approx(period, rel=1e-7)


def test_counted_periods_follow_the_settling_ones():
    settle, periods = 3, 5
    shares = [0.2] * settle + [0.3, 0.4, 0.5, 0.6, 0.7] + [0.9] * 4
    value, _ = duty.mean_duty(pwm(shares, 30e-9), periods, settle)
    assert value == pytest.approx(0.5, abs=1e-7)


def test_counted_periods_in_a_slower_carrier():
    # the same count of periods, whatever the period, and nothing after the last
    shares = [0.1] * 2 + [0.4, 0.6] * 4 + [0.95] * 6
    for period in (16.5e-9, 36.2e-9):
        value, _ = duty.mean_duty(pwm(shares, period), 8, 2)
        assert value == pytest.approx(0.5, abs=1e-7)
        with pytest.raises(measure.MeasureError):
            duty.mean_duty(pwm(shares[:10], period), 8, 2)


def glitched(waves, instant):
    """A short low pulse inside a high phase, as a runt would leave it."""
    time = waves["time"]
    waves["v(vctl)"] = np.where((time > instant) & (time < instant + 1e-9), 0.0, waves["v(vctl)"])
    return waves


def test_a_runt_pulse_is_refused():
    waves = glitched(pwm([0.5] * 12, 26e-9), 1.3e-9 + 7.1 * 26e-9)
    with pytest.raises(measure.MeasureError):
        duty.mean_duty(waves, 8, 2)


def test_a_missing_edge_is_refused():
    # a period left high throughout, as if its falling edge were swapped past the next rising one
    shares = [0.5] * 12
    waves = pwm(shares, 26e-9)
    time = waves["time"]
    held = (time > 1.3e-9 + 6.4 * 26e-9) & (time < 1.3e-9 + 7.1 * 26e-9)
    waves["v(vctl)"] = np.where(held, VDD, waves["v(vctl)"])
    with pytest.raises(measure.MeasureError):
        duty.mean_duty(waves, 8, 2)


# the post's figures

@pytest.mark.parametrize("period", [26e-9, 44.2e-9])
def test_post_figures_of_a_known_bow(tmp_path, period, capsys):
    write_run(tmp_path, period)
    results = duty.post(tmp_path)
    # residual of a parabola against its best line over nine evenly spaced points
    u = np.array(duty.INPUTS)
    line = np.polyval(np.polyfit(u, bowed(u), 1), u)
    assert results["inl_pct"] == pytest.approx(100 * np.max(np.abs(bowed(u) - line)), rel=1e-3)
    assert results["inl_pct"] == pytest.approx(0.0058333, abs=1e-6)
    assert results["gain"] == pytest.approx(0.5, abs=1e-6)
    # the best line passes 5.83e-5 below mid-period at u = 0: 0.0292 mV at the input
    assert results["offset_mv"] == pytest.approx(0.029167, abs=1e-5)
    printed = capsys.readouterr().out
    assert printed.count("# u ") == len(duty.INPUTS)
    assert "inl_pct = " in printed


def test_too_few_periods_fail(tmp_path, capsys):
    write_run(tmp_path, 26e-9)
    write_waves(tmp_path / "duty3.raw", pwm([0.4] * (count() - 2), 26e-9))
    assert duty.post(tmp_path)["inl_pct"] == 100
    assert "inl_pct = 100" in capsys.readouterr().out


def test_runt_pulse_fails(tmp_path):
    write_run(tmp_path, 26e-9)
    waves = glitched(pwm([0.4] * (count() + 2), 26e-9), 1.3e-9 + (count() - 1.9) * 26e-9)
    write_waves(tmp_path / "duty5.raw", waves)
    assert duty.post(tmp_path)["inl_pct"] == 100


def test_missing_raw_fails(tmp_path):
    write_run(tmp_path, 26e-9)
    (tmp_path / "duty8.raw").unlink()
    assert duty.post(tmp_path)["inl_pct"] == 100


def test_garbled_raw_fails(tmp_path):
    write_run(tmp_path, 26e-9)
    path = tmp_path / "duty0.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    assert duty.post(tmp_path)["inl_pct"] == 100
    path.write_bytes(b"Title: duty test\nNo. Variables: x\n")
    assert duty.post(tmp_path)["inl_pct"] == 100


def test_operating_point_found_by_source_stepping_is_a_start(tmp_path):
    log = tmp_path / "duty0.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                   "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert not pool.failed(log.read_text())


@pytest.mark.parametrize("text", ["Warning: source stepping failed\nNote: Transient op started\n",
                                  "Note: Transient op started\nNote: Transient op finished successfully\n"])
def test_operating_point_fallback_fails(tmp_path, text):
    log = tmp_path / "duty0.log"
    log.write_text(text)
    assert pool.failed(log.read_text())
