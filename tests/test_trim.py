import numpy as np
import pytest

from benches import carrier, trim
from model import measure


def linear_law(period_zero, slope):
    return lambda code: period_zero + slope * code


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_by_the_trim_law(order):
    # 38 MHz (26.316 ns) lies at code 9.26: code 9 is 38.07 MHz and code 10 is 37.24 MHz
    law = linear_law(20e-9, 0.682e-9)
    periods = dict(sorted({code: law(code) for code in trim.SEARCH_CODES}.items(), reverse=order < 0))
    code, reason = trim.choose(periods)
    assert (code, reason) == (9, "")


def test_nearest_code_is_a_code_of_the_trim():
    assert trim.choose({2: 10e-9, 12: 14e-9})[0] == 15
    assert trim.choose({2: 40e-9, 12: 60e-9})[0] == 0


def test_a_pinned_trim_gives_no_code():
    code, reason = trim.choose({2: 26.3e-9, 12: 26.31e-9})
    assert code is None
    assert "does not act" in reason


@pytest.mark.parametrize("code, high", [(0, []), (6, [2, 1]), (9, [3, 0]), (15, [3, 2, 1, 0])])
def test_trim_pins(code, high):
    lines = trim.pins(code).splitlines()[1:]
    assert len(lines) == 4
    for line in lines:
        bit = int(line.split()[0][len("Rtrim"):])
        assert line.split()[2] == ("vdd" if bit in high else "0")


def test_search_header_sets_the_test_conditions(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp -20\n.param vdd=1.08\n.param vddd=1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    trim.search_header(tmp_path)
    text = (tmp_path / "search_header.spice").read_text()
    assert ".lib models.lib mos_ss" in text
    assert ".temp 25" in text and ".param vdd=1.2" in text and ".param vddd=1.2" in text
    assert "-20" not in text and "1.08" not in text


def test_search_header_needs_its_temperature_line(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.08\n.param vddd=1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(measure.MeasureError):
        trim.search_header(tmp_path)


def steering_waves(period=26e-9, rise_delay=50e-12, fall_delay=30e-12, periods=10, step=2e-12):
    """vctl a square wave; d and db cross rise_delay after each rising vctl edge and fall_delay
    after each falling one, db following vctl."""
    time = np.arange(0, periods * period, step)
    phase = time % period
    high = period / 2
    vctl = np.where(phase < high, 1.2, 0.0)
    db = np.where((phase >= rise_delay) & (phase < high + fall_delay), 1.2, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(vctl)": vctl,
            "v(xadsm.db)": db, "v(xadsm.d)": 1.2 - db}


@pytest.mark.parametrize("rise, fall", [(50e-12, 30e-12), (30e-12, 50e-12)])
def test_steering_delays_by_direction(rise, fall):
    waves = steering_waves(rise_delay=rise, fall_delay=fall)
    rising, falling = carrier.steering_delays(waves, +1), carrier.steering_delays(waves, -1)
    assert rising.mean() == pytest.approx(rise, abs=3e-12)
    assert falling.mean() == pytest.approx(fall, abs=3e-12)


def test_steering_delays_need_steering_edges():
    waves = steering_waves()
    waves["v(xadsm.db)"] = np.zeros_like(waves["time"])
    waves["v(xadsm.d)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        carrier.steering_delays(waves, +1)


def test_carrier_frequency_needs_whole_periods():
    waves = steering_waves(period=26e-9, periods=10)
    fc_hz, periods = carrier.frequency(waves)
    assert fc_hz == pytest.approx(1 / 26e-9, rel=1e-3)
    short = {name: values[waves["time"] < 100e-9] for name, values in waves.items()}
    with pytest.raises(measure.MeasureError):
        carrier.frequency(short)


@pytest.mark.parametrize("searched, expected, printed", [
    (trim.Search(code=7, fc_trim_hz=38e6), (7, 0), ""),
    (trim.Search(reason="the trim does not act"), (None, 0), "fc_mhz = 0.0"),
    (trim.Search(failed=True, reason="a search run failed"), (None, 1), ""),
])
def test_searched_code(monkeypatch, capsys, searched, expected, printed):
    monkeypatch.setattr(trim, "search", lambda run, priority: searched)
    assert trim.searched_code(None, 40, ["fc_mhz = 0.0"]) == expected
    output = capsys.readouterr().out
    assert f"code = {searched.code}" in output
    assert (printed in output) if printed else ("fc_mhz" not in output)
