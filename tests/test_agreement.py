import numpy as np
import pytest

from benches import agreement
from model import measure

VDD = 1.2
F_HIGH = 78e6
F_LOW = 7.7e6


def modulated_ring(carrier, duty, stop, phase=0.0, ramp=20e-12, step=5e-12):
    """vctl high for duty of each carrier period, and the ring's transitions: 2 * 31 * F_HIGH a
    second while vctl is high, 2 * 31 * F_LOW while it is low.

    Returns the time, vctl with linear edges through mid-supply at the switching instants, and the
    transition times.
    """
    first = -phase * carrier
    rises = first + carrier * np.arange(int(stop / carrier) + 2)
    switches = np.sort(np.concatenate([rises, rises + duty * carrier]))
    high = np.arange(len(switches)) % 2 == 0
    rate = 2 * agreement.STAGES * np.where(high, F_HIGH, F_LOW)
    position = np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(switches))])
    ring = np.interp(np.arange(1, int(position[-1]) + 1), position, switches)
    ring = ring[(ring > 0) & (ring < stop)]

    time = np.arange(0, stop, step)
    knots = np.repeat(switches, 2) + np.tile([-ramp / 2, ramp / 2], len(switches))
    levels = np.where(np.repeat(high, 2), [0.0, VDD] * len(switches), [VDD, 0.0] * len(switches))
    return time, np.interp(time, knots, levels), ring


def test_settings_names():
    assert agreement.integration_options("gear-1e-4") == ".options method=gear reltol=1e-4"
    assert agreement.integration_options("gear-1e-3") == ".options method=gear reltol=1e-3"
    assert agreement.integration_options("trap-2.5e-4") == ".options method=trap reltol=2.5e-4"


@pytest.mark.parametrize("settings", ["", "gear", "1e-4", "gear-1e4", "gear-0.001", "euler-1e-4",
                                      "gear-1e-4 reltol=1e-2"])
def test_settings_of_another_form_are_refused(settings):
    with pytest.raises(ValueError):
        agreement.integration_options(settings)


@pytest.mark.parametrize("phase", [0.0, 0.17, 0.41, 0.66, 0.93])
@pytest.mark.parametrize("duty", [0.25, 0.7])
def test_frequency_over_whole_carrier_periods(duty, phase):
    carrier = 26.3e-9
    start, stop = 40e-9, 340e-9
    time, vctl, ring = modulated_ring(carrier, duty, stop + 5e-9, phase)
    instants = measure.carrier_instants(time, vctl, VDD / 2, start, stop)
    frequency, periods = agreement.whole_period_frequency(ring, instants)

    assert instants[0] >= start and instants[-1] <= stop
    # 11.4 carrier periods fit in the window
    assert periods in (10, 11)
    assert np.diff(instants) == pytest.approx(np.full(periods, carrier), abs=1e-13)
    # half the high stretch after a rising edge
    assert (instants[0] + phase * carrier) % carrier == pytest.approx(duty * carrier / 2, abs=1e-13)
    # the law, without a whole transition's quantisation at the window ends
    assert frequency == pytest.approx(F_LOW + duty * (F_HIGH - F_LOW), rel=1e-6)


def test_too_few_carrier_periods():
    time, vctl, ring = modulated_ring(26.3e-9, 0.5, 80e-9)
    instants = measure.carrier_instants(time, vctl, VDD / 2, 40e-9, 60e-9)
    assert len(instants) == 1
    with pytest.raises(measure.MeasureError):
        agreement.whole_period_frequency(ring, instants)


def test_carrier_stuck_low():
    time = np.linspace(0, 340e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.carrier_instants(time, np.zeros_like(time), VDD / 2, 40e-9, 340e-9)


def test_ring_stopped_before_the_window_end():
    time, vctl, ring = modulated_ring(26.3e-9, 0.5, 345e-9)
    instants = measure.carrier_instants(time, vctl, VDD / 2, 40e-9, 340e-9)
    with pytest.raises(measure.MeasureError):
        agreement.whole_period_frequency(ring[ring < 200e-9], instants)


def test_span_fraction():
    assert agreement.span_fraction(43e6, 8e6, 78e6) == pytest.approx(0.5)
    assert agreement.span_fraction(25.5e6, 8e6, 78e6) == pytest.approx(0.25)
    # forced runs swapped or equal: no span
    assert np.isnan(agreement.span_fraction(43e6, 78e6, 8e6))
    assert np.isnan(agreement.span_fraction(43e6, 8e6, 8e6))
