import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError
from rawfiles import write_raw

CASES = Path(__file__).parent / "cases"


def pwm(duty, period=25e-9, periods=12, step=5e-12, delay=1.3e-9, edge=50e-12):
    """Trapezoidal PWM whose mid-level crossings lie exactly at the intended times."""
    corners_t = [0.0]
    corners_v = [0.0]
    for k in range(periods):
        rise = delay + k * period
        fall = rise + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.2, 1.2, 0.0]
    time = np.arange(0, periods * period, step)
    return time, np.interp(time, corners_t, corners_v)


# raw files

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-9, 50)
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(vctl)"], [time, np.sin(time * 1e10)], binary)
    waves = measure.read_raw(path)
    assert np.allclose(waves["time"], time)
    assert np.allclose(measure.trace(waves, "V(VCTL)"), np.sin(time * 1e10))


def test_raw_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, check=True, capture_output=True)
    for name in ("rc.raw", "rc_ascii.raw"):
        waves = measure.read_raw(tmp_path / name)
        time = waves["time"]
        out = measure.trace(waves, "v(out)")
        # 1 kOhm and 1 pF: 63.2 % one time constant after the 1 ns step
        t63 = measure.crossings(time, out, 1 - math.exp(-1), +1)[0]
        assert t63 - 1e-9 == pytest.approx(1e-9, rel=0.02)


def test_raw_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        measure.read_raw(tmp_path / "none.raw")


def test_raw_truncated(tmp_path):
    path = tmp_path / "cut.raw"
    time = np.linspace(0, 1e-9, 100)
    write_raw(path, ["time", "v(a)"], [time, time])
    path.write_bytes(path.read_bytes()[:-80])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(path)


def test_raw_truncated_ascii(tmp_path):
    path = tmp_path / "cut.raw"
    time = np.linspace(0, 1e-9, 100)
    write_raw(path, ["time", "v(a)"], [time, time], binary=False)
    path.write_text(path.read_text()[:-200])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(path)


def test_raw_garbled(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(MeasureError):
        measure.read_raw(path)
    path.write_bytes(b"\x00\x13garbage without a header")
    with pytest.raises(MeasureError):
        measure.read_raw(path)


def test_raw_time_running_backwards(tmp_path):
    path = tmp_path / "flip.raw"
    time = np.linspace(0, 1e-9, 100)
    write_raw(path, ["time", "v(a)"], [time, time])
    data = bytearray(path.read_bytes())
    # the sign bit of the 41st time value
    data[len(data) - 100 * 16 + 40 * 16 + 7] ^= 0x80
    path.write_bytes(bytes(data))
    with pytest.raises(MeasureError, match="does not increase"):
        measure.read_raw(path)


def test_raw_time_repeated(tmp_path):
    path = tmp_path / "repeat.raw"
    time = np.array([0.0, 1e-10, 1e-10, 2e-10])
    write_raw(path, ["time", "v(a)"], [time, time], binary=False)
    with pytest.raises(MeasureError, match="does not increase"):
        measure.read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_raw_non_finite(tmp_path, binary, bad):
    path = tmp_path / "nan.raw"
    time = np.linspace(0, 1e-9, 20)
    values = np.ones(20)
    values[7] = bad
    write_raw(path, ["time", "v(a)"], [time, values], binary)
    with pytest.raises(MeasureError, match="non-finite value of v\\(a\\) at point 7"):
        measure.read_raw(path)


def test_raw_trace_named_twice(tmp_path):
    path = tmp_path / "twice.raw"
    write_raw(path, ["time", "v(a)", "v(a)"], [np.arange(3.0), np.zeros(3), np.ones(3)])
    with pytest.raises(MeasureError, match="names v\\(a\\) twice"):
        measure.read_raw(path)


def test_raw_of_another_analysis(tmp_path):
    path = tmp_path / "loop.raw"
    write_raw(path, ["frequency", "v(a)"], [np.logspace(3, 9, 5), np.ones(5)], plot="AC Analysis")
    assert set(measure.read_raw(path, "ac")) == {"frequency", "v(a)"}
    with pytest.raises(MeasureError, match="not a transient analysis"):
        measure.read_raw(path, "transient")


def test_missing_trace(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(3.0), np.arange(3.0)])
    with pytest.raises(MeasureError, match="no trace"):
        measure.trace(measure.read_raw(path), "v(b)")


# duty and frequency

@pytest.mark.parametrize("duty", [0.25, 0.5, 0.6137, 0.75])
def test_duty_of_synthetic_pwm(duty):
    time, wave = pwm(duty)
    rising = measure.crossings(time, wave, 0.6, +1)
    falling = measure.crossings(time, wave, 0.6, -1)
    duties, periods = measure.duty_cycles(rising, falling)
    assert np.allclose(duties, duty, atol=1e-9)
    assert np.allclose(periods, 25e-9, rtol=1e-9)
    assert measure.frequency(rising) == pytest.approx(40e6, rel=1e-9)


def test_duty_refuses_swapped_edges():
    time, wave = pwm(0.3)
    rising = measure.crossings(time, wave, 0.6, +1)
    falling = measure.crossings(time, wave, 0.6, -1)
    # swapped: the falling list read as rising gives the complement, and must not pass silently
    duties, _ = measure.duty_cycles(falling, rising)
    assert np.allclose(duties, 0.7, atol=1e-9)
    with pytest.raises(MeasureError):
        measure.duty_cycles(rising, np.sort(np.concatenate([falling, falling[1:3] + 2e-9])))
    with pytest.raises(MeasureError):
        measure.duty_cycles(rising, falling[::-1])
    with pytest.raises(MeasureError):
        measure.duty_cycles(rising[:1], falling)


def test_duty_refuses_missing_fall():
    time, wave = pwm(0.4)
    rising = measure.crossings(time, wave, 0.6, +1)
    falling = measure.crossings(time, wave, 0.6, -1)
    with pytest.raises(MeasureError):
        measure.duty_cycles(rising, np.delete(falling, 4))


def test_crossing_directions_differ():
    time, wave = pwm(0.3)
    rising = measure.crossings(time, wave, 0.6, +1)
    falling = measure.crossings(time, wave, 0.6, -1)
    assert rising[0] == pytest.approx(1.3e-9, abs=6e-12)
    assert falling[0] == pytest.approx(1.3e-9 + 0.3 * 25e-9, abs=6e-12)


# linearity and worst picks

def test_best_fit_inl():
    x = np.linspace(-0.5, 0.5, 9)
    bow = 1e-4 * (1 - 4 * x ** 2)
    inl, gain, offset = measure.best_fit_inl(x, 0.5 + 0.5 * x + bow)
    # a parabola's largest residual from its own best line
    expected = np.max(np.abs(bow - np.polyval(np.polyfit(x, bow, 1), x)))
    assert inl == pytest.approx(expected, rel=1e-6)
    assert inl > 0.5e-4
    assert gain == pytest.approx(0.5, rel=1e-3)
    assert offset == pytest.approx(0.5 + np.mean(bow), abs=1e-9)
    with pytest.raises(MeasureError):
        measure.best_fit_inl([0, 1], [0, 1])


@pytest.mark.parametrize("values", [[0.2, -0.9, 0.5], [0.5, -0.9, 0.2], [-0.9, 0.2, 0.5]])
def test_worst_in_any_order(values):
    assert measure.worst(values) == -0.9


def test_worst_of_nothing():
    with pytest.raises(MeasureError):
        measure.worst([])


# codes

def test_popcount_and_code_error():
    bits = np.zeros((4, 31), dtype=int)
    bits[0, :5] = 1
    bits[1, 3:20] = 1
    assert list(measure.popcount_codes(bits)) == [5, 17, 0, 0]
    assert measure.ideal_pwm_code(0.5, 2.0, 22.0) == pytest.approx(17.0)
    assert measure.code_error_pct_fs(0.5, 17.4, 2.0, 22.0) == pytest.approx(2.0)
    assert measure.code_error_pct_fs(-0.5, 6.6, 2.0, 22.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.code_error_pct_fs(0.0, 10.0, 22.0, 2.0)


# spectra

def test_tone_amplitude_and_sndr():
    fs = 200e6
    n = 8192
    t = np.arange(n) / fs
    f_tone = 37 * fs / n
    rng = np.random.default_rng(7)
    noise = 1e-3 * rng.standard_normal(n)
    result = measure.tone_metrics(0.5 * np.sin(2 * np.pi * f_tone * t) + noise, fs, f_tone, 1.5e6)
    assert result["amplitude"] == pytest.approx(0.5, rel=0.01)
    # white noise of 1e-3 rms in the band's bins that are neither DC nor the tone's own
    kept_bins = int(1.5e6 / (fs / n)) + 1 - 2 * 4 - 1 - (4 + 1)
    expected = 10 * math.log10(0.125 / (1e-6 * kept_bins * 2 / n))
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert 69 < result["sndr_db"] < 72


def test_tone_spur_found():
    fs = 200e6
    n = 8192
    t = np.arange(n) / fs
    f_tone = 23 * fs / n
    rng = np.random.default_rng(11)
    record = np.sin(2 * np.pi * f_tone * t) + 1e-3 * np.sin(2 * np.pi * 2 * f_tone * t)
    record += 1e-6 * rng.standard_normal(n)
    result = measure.tone_metrics(record, fs, f_tone, 1.5e6)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.2)
    half = measure.tone_metrics(0.5 * record, fs, f_tone, 1.5e6)
    assert half["amplitude"] == pytest.approx(0.5 * result["amplitude"], rel=1e-3)


def test_tone_outside_band():
    with pytest.raises(MeasureError):
        measure.tone_metrics(np.zeros(1024), 200e6, 2e6, 1.5e6)
