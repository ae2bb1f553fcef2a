import os
import sys
from pathlib import Path

from model import measure

SETTLE = 60e-9


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = measure.read_raw(run / "carrier.raw", "transient")
    except measure.MeasureError as error:
        print(f"carrier: {error}", file=sys.stderr)
        return 1
    time = waves["time"]
    vdd = measure.trace(waves, "v(vdd)")[-1]
    rising = measure.crossings(time, measure.trace(waves, "v(vctl)"), vdd / 2, +1)
    rising = rising[rising > SETTLE]

    fc_mhz = 0.0
    if len(rising) >= 3:
        fc_mhz = measure.frequency(rising) / 1e6
    print(f"periods = {max(len(rising) - 1, 0)}")
    print(f"fc_mhz = {fc_mhz:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
