"""Writes the datasheet plots doc/duty_tt.png and doc/carrier_tt.png from a signoff run.

usage: python3 doc/plots.py build/signoff/seivco/spec
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import duty  # noqa: E402
from model import measure  # noqa: E402

HERE = Path(__file__).resolve().parent


def duty_plot(run):
    inputs = np.array(duty.INPUTS)
    duties = np.array([duty.mean_duty(measure.read_raw(run / f"duty{index}.raw"), duty.PERIODS,
                                      duty.SETTLE_PERIODS)[0] for index in range(len(inputs))])
    gain, offset = np.polyfit(inputs, duties, 1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    top.plot(inputs, 100 * duties, "o-")
    top.set_ylabel("duty at vctl (%)")
    top.grid(True)
    bottom.plot(inputs, 100 * (duties - (gain * inputs + offset)), "o-")
    bottom.axhline(0.015, color="r", linestyle="--")
    bottom.axhline(-0.015, color="r", linestyle="--")
    bottom.set_ylabel("INL (% of period)")
    bottom.set_xlabel("u = (vin - 0.3 V) / 0.25 V")
    bottom.grid(True)
    figure.suptitle("duty bench, tt, schematic")
    figure.tight_layout()
    figure.savefig(HERE / "duty_tt.png", dpi=90)


def carrier_plot(run):
    waves = measure.read_raw(run / "carrier.raw")
    time = waves["time"] * 1e9
    figure, axis = plt.subplots(figsize=(6, 2.6))
    axis.plot(time, measure.trace(waves, "v(vctl)"), label="vctl")
    axis.plot(time, measure.trace(waves, "v(pwm)"), label="pwm", alpha=0.7)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="upper right")
    axis.grid(True)
    axis.set_title("carrier bench, u = 0, tt, schematic")
    figure.tight_layout()
    figure.savefig(HERE / "carrier_tt.png", dpi=90)


if __name__ == "__main__":
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/seivco/spec")
    duty_plot(spec / "duty" / "tt")
    carrier_plot(spec / "carrier" / "tt")
