import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import held, pool, trim
from model import measure

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "benches/duty_settings.spice"
VCM = 0.3
FULL_SCALE = 0.25
INPUTS = [-0.5 + 0.125 * k for k in range(9)]
SETTLE_PERIODS = 3
PERIODS = 4
IRREGULAR = 0.1
# integrator output held while the operating point is solved, above the comparator's upper
# threshold at every corner, so that the comparator's state is unique
VINT_START = 0.35

# pauses of the transient while it counts carrier edges
PAUSE = 5e-9
PATIENCE = 60
LONGEST = 20e-6
# expected CPU-seconds of one input's run, its place in the queue for a core
PRIORITY = 50


def deck(index, u, periods, settle, settings, code):
    """One input from a solved operating point, run until settle + periods whole periods are seen.

    The integrator output and the OTA's summing node (and the held ring's levels, where the ring
    itself is the load) are held by .ic while the operating point is solved: the VCO bias and the
    OTA start settled, the OTA's inputs balanced, and the first edge comes within a half period.
    """
    edges = settle + periods + 1
    return f"""duty at u = {u:+.3f}
{pool.header()}
.include {ROOT}/spice/integrator.spice
.include {ROOT}/spice/adsm.spice
.include {ROOT}/benches/fixture.spice
.include {settings}
{trim.pins(code)}
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

Vin in_source 0 {VCM + FULL_SCALE * u:.6f}
Rin in_source vin 50
Rforce tm_force 0 200
Rlevel tm_level 0 200

xadsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd 0 adsm
{held.block()}
.ic v(xadsm.vint)={VINT_START} v(xadsm.vsum)={VCM}
.options noinit

.save v(vctl) v(vdd)
.control
let needed = {edges}
let limit = {PAUSE:.3e}
let counted = 0
let idle = 0
stop when time > $&limit
tran 0.1n {LONGEST:.3e}

* Each pause counts the rising edges at vctl so far, and the run ends once it holds enough:
* every corner's carrier gets the same count of whole periods. Until the period is known the
* pauses come every few ns; then each goes half a period past the edge still missing, as a
* pause restarts the integration with short steps.
while counted < needed
  let points = length(time)
  let final = time[points - 1]
  let half = v(vdd)[points - 1] / 2
  let high = v(vctl) gt half
  let rising = (points - 1) * mean(high[1, points - 1] gt high[0, points - 2])
  if rising > counted
    let counted = rising
    let idle = 0
  else
    let idle = idle + 1
  end
  if counted >= needed
    break
  end
  if idle > {PATIENCE}
    echo duty: no carrier edge in the last {PATIENCE} pauses
    break
  end
  if final >= {LONGEST:.3e}
    break
  end
  let limit = final + {PAUSE:.3e}
  if counted >= 3
    let previous = counted - 1
    meas tran edge_last when v(vctl)=$&half rise=$&counted
    meas tran edge_previous when v(vctl)=$&half rise=$&previous
    let ahead = edge_last + (needed - counted + 0.5) * (edge_last - edge_previous)
    if ahead > limit
      let limit = ahead
    end
  end
  delete all
  stop when time > $&limit
  resume
end
write duty{index}.raw v(vctl) v(vdd)
.endc
.end
"""


def simulate(run, code, periods=PERIODS, settle=SETTLE_PERIODS, settings=SETTINGS):
    """Indices of the inputs whose simulation failed."""
    with ThreadPoolExecutor(max_workers=len(INPUTS)) as threads:
        passed = list(threads.map(
            lambda item: pool.simulate(run, f"duty{item[0]}", deck(*item, periods, settle, settings, code),
                                       PRIORITY),
            enumerate(INPUTS)))
    return [index for index, ok in enumerate(passed) if not ok]


def mean_duty(waves, periods, settle):
    """Mean duty at vctl and mean period over the given count of whole periods, after the settling ones."""
    time = waves["time"]
    vdd = measure.trace(waves, "v(vdd)")[-1]
    vctl = measure.trace(waves, "v(vctl)")
    rising = measure.crossings(time, vctl, vdd / 2, +1)
    falling = measure.crossings(time, vctl, vdd / 2, -1)
    if len(rising) < settle + periods + 1:
        raise measure.MeasureError(f"{max(len(rising) - 1 - settle, 0)} whole periods after settling, "
                                   f"{periods} needed")
    edges = rising[settle:settle + periods + 1]
    duty, period = measure.duty_cycles(edges, falling[(falling > edges[0]) & (falling < edges[-1])])
    if np.any(np.abs(period / np.median(period) - 1) > IRREGULAR):
        raise measure.MeasureError("a counted period is far from the others: a runt or a lost edge")
    return float(np.mean(duty)), float(np.mean(period))


def figures(duties):
    """inl_pct, gain and offset_mv of the mean duties; a failing inl_pct alone if any is missing."""
    if any(duty is None for duty in duties):
        return {"inl_pct": 100.0}
    inl, gain, offset = measure.best_fit_inl(INPUTS, duties)
    return {"inl_pct": 100 * inl, "gain": gain, "offset_mv": 1e3 * FULL_SCALE * (0.5 - offset) / gain}


def post(run, periods=PERIODS, settle=SETTLE_PERIODS):
    duties = []
    for index, u in enumerate(INPUTS):
        try:
            duty, period = mean_duty(measure.read_raw(run / f"duty{index}.raw", "transient"), periods, settle)
            print(f"# u {u:+.3f} duty {100 * duty:.5f} % over {periods} periods of {1e9 * period:.3f} ns")
        except measure.MeasureError as error:
            duty = None
            print(f"# u {u:+.3f} {error}")
        duties.append(duty)

    results = figures(duties)
    print(f"inl_pct = {results['inl_pct']:.6f}")
    if "gain" in results:
        print(f"gain = {results['gain']:.5f}")
        print(f"offset_mv = {results['offset_mv']:.3f}")
    return results


def main():
    # the counted and settling periods may be given, for the accuracy runs
    periods, settle = (int(value) for value in sys.argv[1:3]) if len(sys.argv) > 2 else (PERIODS, SETTLE_PERIODS)
    run = Path(os.environ["SIGNOFF_DIR"])
    failing = [f"inl_pct = {figures([None])['inl_pct']}"]
    code, status = trim.searched_code(run, len(INPUTS) * PRIORITY, failing)
    if code is None:
        sys.exit(status)
    failures = simulate(run, code, periods, settle)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s for {len(INPUTS)} inputs of "
          f"{settle} settling and {periods} counted periods")
    if failures:
        print(f"# simulation failed at u {' '.join(f'{INPUTS[index]:+.3f}' for index in failures)}")
        sys.exit(1)
    post(run, periods, settle)


if __name__ == "__main__":
    main()
