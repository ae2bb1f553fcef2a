# seivco

seivco is a baseband ADC for a narrowband radio receiver, on IHP SG13G2 at 1.2 V. An asynchronous
delta-sigma modulator turns the input into a self-oscillating PWM wave near 38 MHz. The PWM switches a
31-stage current-starved ring VCO between two frequencies, so the curvature of the VCO's tuning curve
never reaches the output. Flip-flops sample the 31 ring phases at 200 MHz, and XOR gates difference
consecutive samples, so the popcount of `d[30:0]` counts ring transitions per clock. Full scale is
±0.25 V around a 0.3 V common mode and the band is 1.5 MHz.

```
          R_in     C_int (C0 + 3-bit trim)
 vin ────/\/\──┬──────┤├──────┐
               │ vsum  ┌────┐ │ vint  ┌──────┐ pwm  ┌─────────┐ vctl  ┌──────────┐ ph[30:0] ┌─────────┐ d[30:0]
 vdac ───/\/\──┴───────┤-   │ ├──────►│-     ├─────►│ test mux├──────►│ ring VCO ├─────────►│ rank A  ├────────►
   ▲      R_dac  vcm ─►│+OTA├─┘ vcm ─►│+comp │  │   │ drivers │ vctlb │ 31 stages│          │ rank B  │
 ┌─┴────┐              └────┘         └──────┘  │   └─────────┘       └──────────┘          │ 31 XOR  │
 │dacsw │◄── vrefh 0.55 V, vrefl 0.05 V ◄── dummy mux and drivers ◄─┘   ▲ ring_en           └────▲────┘
 └──────┘                                                               │ ibias               clk 200 MHz
```

A high `pwm` puts `vrefl` on `vdac` and selects the VCO's high frequency. Charge balance holds the
PWM high for (1 + u)/2 of each period, where u = (vin − 0.3 V)/0.25 V, and the mean code follows the
same line between the codes of the VCO forced low and forced high.

## Results

Every figure below comes from the schematic (the leaf cells with estimated wire loads). No layout
is extracted yet and the model is not built. Run E is `.ci/run` (so `signoff run signoff/seivco.toml`)
on a clean clone of commit 9089d55. Its convert bench at ff_cold was stopped by hand after every
input run there had collapsed with trapezoidal and gear steps, which is where the bench of commit
bc4a8ea stops by itself; bc4a8ea changes nothing else that a figure below rests on.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Run | State |
|---|---|---|---|---|---|---|---|
| loop_unity | ≥ 100 MHz | 186.4 | 201.5 | 137.9 | 237.3 | E | met |
| loop_pm | ≥ 55° | 67.8 | 72.3 | 71.4 | 62.8 | E | met |
| vco_high | ≤ 90 MHz | 78.28 | 56.50 | 62.48 | 83.07 | E | met |
| vco_low | ≥ 5 % of high, ss_cold | 9.80 | 13.61 | 13.07 | 8.32 | E | met |
| carrier | 32 to 45 MHz | 38.52 | 27.63 | 22.57 | 60.56 | E | pending |
| carrier_mismatch | 32 to 45 MHz, 8 samples at tt | 35.41 to 45.98 | | | | E | pending |
| duty_inl | ≤ 0.015 % of period | 0.0138 | 0.0345 | no figure | 0.0063 | E | pending |
| duty_inl_mismatch | ≤ 0.015 %, 8 samples at tt | 0.0063 to 0.0239 | | | | E | pending |
| startup | ≤ 5 µs | 0.381 | 0.381 | 0.381 | no figure | E | pending |
| power | ≤ 3.5 mW at tt | 1.47 | | | | E | met |
| function_typical | ≤ 2 % of full scale at tt | 2.11 | | | | E | pending |
| function | ≤ 2 % of full scale | 2.11 | 1.51 | 2.45 | no figure | E | pending |
| model_agreement, sfdr, sndr, count_match | | | | | | | not built (model) |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | | | | | | not built (logic) |

Planted faults in run E: `cc_halved` (Miller capacitor halved) fails `loop_pm` (34.7 to 43.8°), as
it must. `ring_en_stuck_high` gave f_high of 170 to 257 MHz, but its runs at tt and ff_cold stopped
with a collapsed time step after the figure was taken, so `vco_high` gave no value there rather than
a fail; `comp_tail_removed` can't show a pass turning to a
fail while `carrier` misses at three corners. Both stand in `signoff/pending`.

Other figures at tt (run E): OTA current 466 µA and DC loop gain 51.8 dB; f_low 7.67 MHz; duty gain
0.506 per unit of u and input offset −6.4 mV; VCO supply current 156 µA forced high and 94 µA forced
low (the bias branch takes 80 µA of it), rank A 188 µA from `vddd`. The converter's forced codes are
2.41 and 24.12 per clock, which put the ring at 7.8 and 77.8 MHz, as the vco bench has it. The codes
at u = −0.5, 0 and +0.5 lie 1.1, 1.9 and 2.1 % of full scale above the line between them: the OTA's
systematic input offset (−3.66 mV in a follower, hand run) moves the duty by +1.3 %
(`doc/attempts/function_typical.rst`). The hysteresis at tt is 23.1 mV, and the comparator decides
1.1 to 1.2 ns after its threshold is crossed (hand runs of the comparator alone).

![duty and INL at tt](doc/duty_tt.png)

![carrier at tt](doc/carrier_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from run A, `signoff run` at commit ca14b94, before the VCO bias change; they have not been redrawn from run E.

## Set-up and use

The project needs the sign-off command `signoff`, ngspice 45, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest. Only the last line `SIGNOFF PASS` of
`signoff run` counts as signed off; `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

```
make signoff      # netlist the leaf cells, then signoff run on every configuration in signoff/
make test         # pytest, make signoff, then print signoff/pending
```

`make sim BENCH=carrier CORNER=tt` runs one bench at one corner, without the mismatch samples.
`make convert-long CORNER=tt` runs the convert bench with 150 counted clocks for each input, and
`make plots` redraws the plots in `doc/` from the last sign-off run. `.ci/run` installs the Python
packages and runs `make test`.

## Simulation cost

The kit's PSP transistor model costs about 13 µs of CPU for each transistor at each Newton iteration,
so a nanosecond of the whole converter (about 2,800 transistors, most of them in the 62 flip-flops of
the sampler) takes 2.4 to 3.6 CPU-seconds. The benches are cut to the shortest runs that still
resolve their figures:

| Bench | Circuit | Simulated | Runs in CI |
|---|---|---|---|
| loop | ota, intnet, comp, dacsw (AC) | 1 mHz to 10 GHz | 4 corners, and the Cc fault |
| vco | vco and clocked rank A, reltol 1e-4 | 256 ns | 4 corners, and the ring_en fault |
| carrier | adsm and vco | 180 ns | 4 corners, 8 mismatch samples, and the comparator fault |
| duty | adsm and vco | 1107 ns, nine inputs | 4 corners and 8 mismatch samples |
| startup | seivco | 460 ns from a supply ramp, `ring_en` released at 380 ns | 4 corners |
| convert | seivco, five runs in parallel, from the VCO bias point | 24 settling clocks, then 16 clocks forced low, 16 forced high, and 40 clocks at each input | 4 corners |

In CI the convert bench counts 40 clocks for each input, and weights the clocks at the ends of its
window of whole carrier periods by the share that lies inside. `make convert-long` counts the 150
clocks of the plan; it takes about 40 CPU-minutes for each input at one corner.
The carrier and duty benches carry the VCO as the load of `vctl` but not rank A, which loads only the
ring phases; with rank A they cost about three times as much. The vco, startup and convert benches
carry the sampler. Run A still had rank A in the carrier bench. The vco bench runs at reltol 1e-4:
at 1e-3 the ring_en fault's runs stopped with a collapsed time step at two corners in CI. The convert
runs start from the operating point of the VCO bias, settle for 24 clocks (the ring's bias settles
in about 100 ns after a start with `uic`), and run once more with gear steps when the time step
collapses with trapezoidal ones. At ff_cold four of the five runs collapse with both, and the
bench prints no figure there (`doc/failures.rst`).

Run E took 7205 s of wall time and 38,404 CPU-seconds on an 8-core machine that was also running
hand simulations for part of the time: the spec check 5162 s, the faults 2042 s. By bench, from the
run folders: duty about 16 minutes for its 12 runs, carrier about one minute a run, vco 17 to 29
minutes a run, startup 38 to 40 minutes a run (from 16:42 to 17:31, sharing the cores), convert
3750 to 5090 CPU-seconds a corner (its own count), and the ring_en fault's vco runs 11 to 20 minutes
each. The convert runs at ff_cold took their third and fourth settings in run E and were stopped by
hand after about 50 minutes; commit bc4a8ea stops them after the second. This is far over the
30 minutes that CI aims at, and close to its 120-minute limit.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vin` | in | input, 0.3 V ± 0.25 V full scale |
| `vcm` | in | 0.3 V common mode |
| `vrefh`, `vrefl` | in | DAC references, 0.55 V and 0.05 V |
| `ibias` | in | 10 µA into the pin, taken by an nMOS diode |
| `clk` | in | 200 MHz sampling clock, on `vddd` |
| `trim2`..`trim0` | in | C_int trim, code 3 nominal |
| `tm_force`, `tm_level` | in | test mode: force the VCO to the level of `tm_level` |
| `ring_en` | in | low holds ring stage 0 low; released once after reset |
| `d0`..`d30` | out | XOR of consecutive ring samples, on `vddd` |
| `pwm` | out | modulator output, for the carrier count |
| `vdd`, `vddd`, `vss` | supply | analog 1.2 V, digital 1.2 V, ground |

The ports are those of the plan. The logic that drives `tm_force`, `tm_level`, `ring_en` and the
trim, and forms the code from `d[30:0]`, is not built yet; the benches drive those pins from sources
with a 200 Ω source impedance.

Leaf schematics use the kit's sg13_lv_nmos and sg13_lv_pmos, rppd and cap_cmim, with estimated wire
loads as the kit's `cparasitic`. The MOS subcircuits compute their junction areas and perimeters from
`w` and `ng` when none are given, so every device carries its junctions. The 10 µA reference diode of
`ibias` is one device in `spice/seivco.spice` (and in each bench that has no `seivco`).

## Files

| Folder | Contents |
|---|---|
| `design/` | leaf cells as xschem schematics: `ota`, `intnet`, `comp`, `dacsw`, `vco_stage`, `vco_bias` |
| `spice/` | hand-written levels above the leaves: `integrator`, `adsm`, `vco`, `sampler`, `seivco` |
| `benches/` | ngspice decks and their posts: `loop`, `vco`, `carrier`, `duty`, `startup`, `convert` |
| `model/measure.py` | raw-file reader, edges and duty, INL, codes, SFDR and SNDR |
| `signoff/` | the locked limits, the configuration `seivco.toml` and the pending list |
| `tests/` | pytest tests of the measurement code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures and the recorded attempts |
