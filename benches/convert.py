import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STAGES = 31
CLOCK_PERIOD = 5e-9
SETTLE_CLOCKS = 24
FORCED_CLOCKS = 16
VCM = 0.3
FULL_SCALE = 0.25


def segments(clocks):
    """Name, tm_force, tm_level, u and the clocks counted, for each run."""
    return [
        ("forced_low", 1, 0, 0.0, FORCED_CLOCKS),
        ("forced_high", 1, 1, 0.0, FORCED_CLOCKS),
        ("negative", 0, 0, -0.5, clocks),
        ("zero", 0, 0, 0.0, clocks),
        ("positive", 0, 0, 0.5, clocks),
    ]

LEVELS = " ".join(f"d{k}" for k in range(STAGES))


def bias_point(run):
    """Operating point of the VCO bias alone, the start of its nodes in each segment.

    The segments start with uic. The gates of the ring's current sources start discharged all
    the same, so the bias still settles for about 100 ns; SETTLE_CLOCKS covers that.
    """
    (run / "bias.sp").write_text(f"""bias point
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/benches/fixture.spice
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1
xbias ibias vbp vbn vdd 0 vco_bias
.control
op
print all
.endc
.end
""")
    with open(run / "bias.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=run, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    text = (run / "bias.log").read_text(errors="replace")
    nodes = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("ibias", "vbp", "vbn"):
            nodes[parts[0].strip()] = float(parts[1])
        elif len(parts) == 2 and parts[0].strip().startswith("xbias."):
            nodes[parts[0].strip()] = float(parts[1])
    if code != 0 or not {"ibias", "vbp", "vbn"} <= nodes.keys():
        raise measure.MeasureError(f"bias point not found; see {run / 'bias.log'}")
    where = {"ibias": "ibias", "vbp": "xdut.xvco.vbp", "vbn": "xdut.xvco.vbn"}
    return " ".join(
        f"v({where.get(node, 'xdut.xvco.' + node)})={value:.6f}" for node, value in sorted(nodes.items())
    )


def deck(name, force, level, u, clocks, method, bias):
    stop = (SETTLE_CLOCKS + clocks + 1) * CLOCK_PERIOD + 1.2e-9
    single_wavefront = " ".join(
        f"v(xdut.ph{k})={{vdd}}" if k % 2 else f"v(xdut.ph{k})=0" for k in range(STAGES)
    )
    saved = " ".join(f"v({net})" for net in LEVELS.split())
    return f"""convert segment {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {STANDARD_CELLS}
.include {ROOT}/spice/integrator.spice
.include {ROOT}/spice/adsm.spice
.include {ROOT}/spice/vco.spice
.include {ROOT}/spice/sampler.spice
.include {ROOT}/spice/seivco.spice
.include {ROOT}/benches/fixture.spice

Vin in_source 0 {VCM + FULL_SCALE * u:.6f}
Rin in_source vin 50
Vforce force_source 0 {'{vdd}' if force else 0}
Rforce force_source tm_force 200
Vlevel level_source 0 {'{vdd}' if level else 0}
Rlevel level_source tm_level 200
Ren vdd ring_en 200

xdut vin vcm vrefh vrefl ibias clk trim2 trim1 trim0 tm_force tm_level ring_en
+ {LEVELS}
+ pwm vdd vddd 0 seivco

.ic v(vdd)={{vdd}} v(vddd)={{vddd}}
.ic {single_wavefront}
.ic {bias}
.options method={method}
.save v(clk) v(xdut.vctl) v(vdd) v(vddd) i(vvdd) i(vvddd) {saved}
.control
tran 0.1n {stop:.4e} uic
write {name}.raw v(clk) v(xdut.vctl) v(vdd) v(vddd) i(vvdd) i(vvddd) {saved}
.endc
.end
"""


# integration methods, tried in turn while the time step collapses
METHODS = ("trap", "gear")


def run_segment(run, segment, bias):
    """One segment, with the next of METHODS whenever the time step collapses."""
    name = segment[0]
    for method in METHODS:
        (run / f"{name}.sp").write_text(deck(*segment, method=method, bias=bias))
        with open(run / f"{name}.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                                  stderr=subprocess.STDOUT).returncode
        text = (run / f"{name}.log").read_text(errors="replace")
        if code == 0 and "simulation(s) aborted" not in text and "simulation interrupted" not in text.lower():
            return name, method
        (run / f"{name}.{method}.log").write_text(text)
    return name, None


def simulate(run, runs):
    bias = bias_point(run)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = list(pool.map(lambda segment: run_segment(run, segment, bias), runs))
    for name, method in results:
        if method is not None and method != METHODS[0]:
            print(f"# {name}: the trapezoidal run aborted, the {method} run passed")
    return [name for name, method in results if method is None]


def codes(waves, threshold):
    """Popcount at each clock edge, sampled half a clock later."""
    time = waves["time"]
    edges = measure.crossings(time, measure.trace(waves, "v(clk)"), threshold, +1)
    edges = edges[SETTLE_CLOCKS:]
    instants = edges + CLOCK_PERIOD / 2
    instants = instants[instants < time[-1]]
    bits = np.array([
        np.interp(instants, time, measure.trace(waves, f"v(d{k})")) > threshold
        for k in range(STAGES)
    ]).T
    return edges[:len(instants)], measure.popcount_codes(bits)


def mean_code(waves, threshold, whole_periods):
    """Mean code; over whole carrier periods, each clock weighted by its share of the window.

    The code at edge n counts the transitions since edge n - 1, so a clock whose interval holds a
    window end counts in proportion to the part inside.
    """
    edges, values = codes(waves, threshold)
    if not whole_periods:
        return float(values.mean()), len(values)
    time = waves["time"]
    rising = measure.crossings(time, measure.trace(waves, "v(xdut.vctl)"), threshold, +1)
    rising = rising[(rising >= edges[0]) & (rising <= edges[-1])]
    if len(rising) < 2:
        raise measure.MeasureError("fewer than two carrier edges in the counting window")
    starts = edges[:-1]
    ends = edges[1:]
    inside = np.clip(np.minimum(ends, rising[-1]) - np.maximum(starts, rising[0]), 0, None)
    weights = inside / (ends - starts)
    return float(np.sum(weights * values[1:]) / np.sum(weights)), float(np.sum(weights))


def power_mw(waves, clocks):
    time = waves["time"]
    start = time[-1] - clocks * CLOCK_PERIOD
    window = time >= start
    energy = 0.0
    for supply in ("vdd", "vddd"):
        watts = -measure.trace(waves, f"i(v{supply})") * measure.trace(waves, f"v({supply})")
        energy += np.trapezoid(watts[window], time[window])
    return 1e3 * energy / (time[-1] - start)


def main():
    clocks = int(sys.argv[1])
    runs = segments(clocks)
    run = Path(os.environ["SIGNOFF_DIR"])
    failed = simulate(run, runs)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s for {len(runs)} runs of {clocks} clocks")
    if failed:
        print(f"# simulation failed: {' '.join(failed)}")
        sys.exit(1)

    results = {}
    for name, _, _, u, _ in runs:
        waves = measure.read_raw(run / f"{name}.raw")
        threshold = measure.trace(waves, "v(vddd)")[-1] / 2
        try:
            results[name] = mean_code(waves, threshold, whole_periods=not name.startswith("forced"))
        except measure.MeasureError as error:
            print(f"# {name}: {error}")
            results[name] = (float("nan"), 0)
        if name == "zero":
            print(f"power_mw = {power_mw(waves, clocks):.4f}")

    low = results["forced_low"][0]
    high = results["forced_high"][0]
    print(f"code_low = {low:.4f}")
    print(f"code_high = {high:.4f}")
    errors = []
    for name, _, _, u, _ in runs[2:]:
        code, counted = results[name]
        print(f"# u {u:+.2f}: mean code {code:.4f} over {counted:.1f} clocks")
        if not np.isfinite(code) or high <= low:
            errors.append(100.0)
        else:
            errors.append(measure.code_error_pct_fs(u, code, low, high))
    print(f"code_error_pct_fs = {measure.worst(errors):.4f}")


if __name__ == "__main__":
    main()
