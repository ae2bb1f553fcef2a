# seivco

seivco is a baseband ADC for a narrowband radio receiver, on IHP SG13G2 at 1.2 V. An asynchronous
delta-sigma modulator turns the input into a self-oscillating PWM wave near 38 MHz. The PWM switches a
31-stage current-starved ring VCO between two frequencies, so the curvature of the VCO's tuning curve
never reaches the output. Flip-flops (rank A) sample the 31 ring phases at 200 MHz. The logic, which is
not built yet, differences consecutive samples (d = a xor previous a) and counts the ring transitions
of each clock as the output code. Full scale is ±0.25 V around a 0.3 V common mode and the band is
1.5 MHz.

```
            R_in           C_int (C0 + 4-bit trim)
 vin ──────/\/\──┬────────────┤├────────────┐
                 │ vsum      ┌─────┐        │ vint  ┌──────┐ pwm  ┌──────────┐ vctl  ┌──────────┐ ph[30:0] ┌────────┐ a[30:0]
        ┌────────┤           │-    │        ├──────►│-     ├─────►│ test mux ├──────►│ ring VCO ├─────────►│ rank A ├────────► logic
        │ dacsw  ├──► vdump  │ OTA ├────────┘ vcm ─►│+ comp│  │   │ drivers  │ vctlb │ 31 stages│          │ 31 DFF │
        │ steers │    vcm ──►│+    │                └──────┘  │   └──────────┘       └────▲─────┘          └───▲────┘
        └─▲───▲──┘           └─────┘                          └─► dummy mux and drivers   │ ring_en, ibias     clk 200 MHz
   R_dacH │   │ R_dacL                                            to d and db of dacsw
 vrefh ─/\/\  /\/\─ vrefl
```

Both DAC resistors carry their current all the time. A high `pwm` steers R_dacL's current (from
`vrefl`) into `vsum` and R_dacH's into `vdump`, and selects the VCO's high frequency; a low `pwm`
does the reverse. Both ends of every steering switch sit near 0.3 V, so the switches keep 0.78 V of
gate drive at 1.08 V. Charge balance holds the PWM high for (1 + u)/2 of each period, where u =
(vin − 0.3 V)/0.25 V, and the mean code follows the same line between the codes of the VCO forced
low and forced high.

## Results

Every figure below comes from the schematic (the leaf cells with estimated wire loads). No layout is
extracted yet and the model is not built. Run Q is `.ci/run` (so `signoff run signoff/seivco.toml`) on
a clean clone of commit 4edb6fc, with CI=true and no HOME. It ended SIGNOFF FAIL only because the
hysteresis, noise and dacsw benches timed out in the queue (below, Simulation cost); their figures
here are run P's. Run P, `make signoff` on the tree of 6a550b6, ended SIGNOFF OPEN and read every
other figure as run Q, but with the duty bench at reltol 1e-4, where its
INL read 0.0046, 0.0034, 0.0106 and 0.0122 % and 0.0036 to 0.0124 % over the samples. The duty
bench has run at reltol 1e-5 since then, because at 1e-4 its INL at tt moved by more than the
accuracy rule allows (`doc/accuracy.rst`).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| loop_unity | ≥ 100 MHz | 153.35 | 204.85 | 110.52 | 191.98 | met |
| loop_pm | ≥ 55° | 66.20 | 55.48 | 74.29 | 59.28 | met |
| vco_high | ≤ 90 MHz | 78.55 | 56.62 | 62.62 | 83.40 | met |
| vco_low | ≥ 5 % of high, ss_cold | | 13.61 | | | met |
| carrier | 32 to 45 MHz | 38.15 | 43.76 | 36.22 | 37.59 | met |
| carrier_mismatch | 32 to 45 MHz, 8 samples at tt | 37.58 to 38.38 | | | | met |
| duty_inl | ≤ 0.015 % of period | 0.0066 | 0.0075 | 0.0122 | 0.0107 | met |
| duty_inl_mismatch | ≤ 0.015 %, 8 samples at tt | 0.0030 to 0.0175 | | | | pending (sample 3) |
| startup | ≤ 5 µs | 0.262 | 0.262 | 0.262 | 0.262 | met |
| power | ≤ 3.5 mW at tt | 1.50 | | | | met |
| function_typical | ≤ 2 % of full scale at tt | 0.21 | | | | met |
| function | ≤ 2 % of full scale | 0.21 | 0.50 | 0.34 | 0.82 | met |
| model_agreement, sfdr, sndr, count_match | | | | | | not built (model) |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | | | | | not built (logic) |

Rows of the project's own, from the budgets that the specification's rows rest on (skew from run Q, the others from run P):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| skew: DAC steering behind `vctl`, rising less falling | ≤ 6 ps | 4.10 | 3.82 | 4.14 | 2.01 | met |
| dac_switch: steering switch on-resistance | ≤ 2 % of R | 0.94 | 1.63 | 1.55 | 0.71 | met |
| comp_hysteresis | 30 to 40 mV | 37.50 | 30.24 | 34.31 | 38.62 | met |
| comp_delay | ≤ 0.8 ns | 1.51 | 1.56 | 1.86 | 1.32 | pending |
| integrator_noise: referred to `vin`, 1 kHz to 1.5 MHz | ≤ 26 µV | 21.97 | 20.82 | 25.65 | 19.05 | met |

Each bench that depends on the carrier searched the trim code first, at 25 °C and 1.2 V with the
corner's process: codes 6, 1, 1 and 14 at tt, ss_cold, ss_hot and ff_cold (38.15, 38.33, 38.33 and
38.33 MHz there), and 5 or 6 over the eight mismatch samples. About half of the carrier period is
loop delay, which the trim does not scale: the comparator takes 1.3 to 1.9 ns against the 0.8 ns of
its budget and the OTA's loop unity is 110.5 MHz at ss_hot against 160, so the carrier moves from
38.3 MHz at the trim condition to 43.8 MHz at ss_cold and 36.2 MHz at ss_hot. The comparator's
hysteresis falls from the trim condition to the hot corner, which holds ss_hot inside the range. The
loop phase margin at ss_cold, trim code 15, is 0.48° above its limit. The OTA's noise power is 0.47
of the resistors' at ss_hot against the budget's 0.4 (resistors alone 21.12 µV).

Planted faults (run Q):

| Fault | Must fail | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| `cc_halved`: Miller capacitor halved | loop_pm ≥ 55° | 44.63 | 42.32 | 50.08 | 39.07 | caught |
| `ring_en_stuck_high`: three wavefronts kept | vco_high ≤ 90 MHz | 235.73 | 170.49 | 188.02 | 151.22 | caught |
| `comp_tail_removed`: the latch's tail opened | carrier | 0 | 0 | 0 | 0 | caught |

With the latch's tail opened the comparator has no hysteresis; the carrier runs near 75 MHz at
codes 2 and 12 alike (76.76 and 71.54 MHz at tt), the search finds no trim that acts, and the bench
prints a failing 0 MHz.

Other figures at tt (run Q): OTA current 700 µA, DC loop gain 51.7 dB and systematic offset
0.32 mV; duty gain 0.504 per unit of u and input offset −0.94 mV; comparator power 0.155 mW and
threshold −0.17 mV; R_dac 6.44 kΩ; full scale 2.394 to 24.421 codes a clock from the forced runs'
transition rates, and mean codes 7.927, 13.453 and 18.957 at u = −0.5, 0 and +0.5.

![duty and INL at tt](doc/duty_tt.png)

![carrier at tt](doc/carrier_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from run Q.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vin` | in | input, 0.3 V ± 0.25 V full scale |
| `vcm` | in | 0.3 V common mode |
| `vdump` | in | 0.3 V, takes the DAC current steered away from `vsum` (a pin of its own, so that it does not ripple `vcm`) |
| `vrefh`, `vrefl` | in | DAC references, 0.55 V and 0.05 V |
| `ibias` | in | 10 µA into the pin, taken by an nMOS diode |
| `clk` | in | 200 MHz sampling clock, on `vddd` |
| `trim3`..`trim0` | in | C_int trim: C0 = 0.66 C_nom and units of 0.06, 0.12, 0.24 and 0.48 C_nom (C_nom 6.7 pF), code 6 nominal |
| `tm_force`, `tm_level` | in | test mode: force the VCO to the level of `tm_level` |
| `ring_en` | in | low holds ring stage 0 low; released once after reset |
| `a0`..`a30` | out | rank A's samples of the ring phases, on `vddd` |
| `pwm` | out | modulator output, for the carrier count |
| `vdd`, `vddd`, `vss` | supply | analog 1.2 V, digital 1.2 V, ground |

Rank B, the XOR gates and the popcount belong to the logic (`seivco_logic`), which is not built yet.
Until it is, the convert bench forms d = a xor previous a and the popcount from rank A's samples in
its post (`benches/convert.py`), and the benches drive `tm_force`, `tm_level` and `ring_en` through
kit buffers on `vddd` from sources, as the logic's outputs will reach the analog pins.

Leaf schematics use the kit's sg13_lv_nmos and sg13_lv_pmos, rppd and cap_cmim, with estimated wire
loads as the kit's `cparasitic`. The MOS subcircuits compute their junction areas and perimeters from
`w` and `ng` when none are given, so every device carries its junctions. The 10 µA reference diode of
`ibias` is one device in `spice/seivco.spice` (and in each bench that has no `seivco`).

## Blocks

| Cell | Circuit | Power at tt |
|---|---|---|
| `ota` | pMOS input pair 1200/0.5 µm on a 360 µA tail, nMOS mirror 84/1.4 µm with about 290 Ω of rppd degeneration; push-pull output (the pMOS source driven from the first stage through 0.94 pF, biased through 76 kΩ of rppd); Rz 700 Ω, Cc 3.7 pF | 0.84 mW |
| `intnet` | R_in, R_dacH and R_dacL of four 1.62 kΩ rppd units each, interleaved with a dummy at each end; C_int of 26 cap_cmim units of 0.40 pF (C0 = 11 units, trim groups of 1, 2, 4 and 8), each group switched at `vsum` by 18 µm of nMOS a unit, an unused group's plate held at `vint` | |
| `comp` | pMOS inputs whose sources are held by flipped followers, so that the rppd between them carries the input difference; the followers' currents copied into `la` and `lb`, which are loaded by nMOS sinks biased from their common mode (sensed through rhigh) and by a cross-coupled pair on its own 30 µA tail, so that the latch flips when the difference reaches that tail current (V_h = I·R); two equal output chains to `out` and `outb` | 0.155 mW |
| `dacsw` | four nMOS switches of 18/0.13 µm: `d` puts R_dacH on `vsum` and R_dacL on `vdump`, `db` the reverse | |
| `adsm_driver` (in `spice/adsm.spice`) | the test mux, an inverter and an 8× inverter to each of `vctl` and `vctlb`; the dummy path of the same cells to `db`, and to `d` with a `nor2_2` as one more inverting stage, with 19.3 and 9.2 µm of cap_cmim on `d` and `db`; every stage two kit cells side by side, each with its own mismatch draw | |

## Set-up and use

The project needs the sign-off command `signoff`, ngspice 45, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest (matplotlib for `make plots`). Only the last
line `SIGNOFF PASS` of `signoff run` counts as signed off; `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`.

```
make signoff      # netlist the leaf cells, then signoff run on every configuration in signoff/
make test         # pytest, make signoff, then print signoff/pending
make sim BENCH=carrier CORNER=tt    # one bench at one corner, without mismatch samples
make agreement CORNER=tt SETTINGS=gear-1e-4   # the agreement runs, outside CI
make vco-dload    # the vco bench with rank A's D inputs at every corner, outside CI
make vco-start CORNER=ff_cold SEED=2026       # the vco bench from a seeded random start
make crossed      # each block's shortest bench at the crossed corners, outside CI; writes doc/crossed.rst
make accuracy     # every bench at tt at its own settings and with reltol ten times tighter
make cost         # the cost table below, from the last sign-off run
make plots        # the plots in doc/, from the last sign-off run
```

`.ci/run` installs the Python packages, runs `make test` and prints its own wall time last.

Every ngspice run, whatever bench, corner, sample or fault copy starts it, waits for one of the
machine's cores in `benches/pool.py` (a slot file locked for the run; `SEIVCO_CORES` and
`SEIVCO_SLOTS` override the count and the folder). The sign-off starts all its jobs at once, and
the pool gives a freed core to the waiting run with the largest expected CPU time, so no more
ngspice processes run than there are cores and the longest runs start first.

## Benches

Each bench carries the circuit that its figure depends on. The vco and convert benches carry rank
A clocked, because its flip-flops load the ring and the codes are theirs. The carrier and duty
benches hold the ring by `ring_en` low, with the VCO on `vctl` as its load, since the DAC has its own
driver path and the ring reaches the duty only through `pwm`'s load. The start-up bench and the
agreement runs load each phase with rank A's D input (`spice/rank_a_load.spice`: the first stage of
`sg13g2_dfrbpq_1`, a 0.42/0.13 µm gate pair). Each stand-in is checked against the running circuit
in `doc/accuracy.rst`.

Every bench whose figure depends on the carrier (carrier, duty, startup, convert and the agreement
runs) first searches the trim code as the production test does (`benches/trim.py`). Two carrier
runs at codes 2 and 12, at 25 °C and 1.2 V with the corner's process and mismatch sample, give the
code nearest 38 MHz by the trim law (the period is linear in the code), and a third run at that
code gives `fc_trim_mhz`. Periods that differ by less than 12 % between the two codes (half the 24
to 29 % that the trim gives) mean a trim that does not act, and the bench prints a failing figure.
Search and measurement runs have their own names and raw files, and every raw file is removed
before its run. The loop bench needs no search: it runs at code 0 and code 15 and prints the worse.

Each bench takes the cheapest integration settings that pass the accuracy rule of
`doc/accuracy.rst`: gear with reltol 1e-4 (`benches/settings.spice`) for loop, noise, vco and
convert, 1e-4 for hysteresis and dacsw in their decks, 1e-5 for duty (`benches/duty_settings.spice`),
1e-3 for carrier and startup, steps of at most 0.1 ns everywhere. Every
bench that clocks rank A takes its clock from `benches/clock.spice`: a 50 Ω source into a 100 fF
pad node and a kit buffer, as the chip is clocked.

| Bench | Circuit | Run | Figures |
|---|---|---|---|
| loop | ota, intnet, comp, dacsw | AC loop gain at `vint` by two injections at trim codes 0 and 15, an inductor across C_int for the DC point | unity_mhz, pm_deg, dc_gain_db, offset_mv |
| noise | ota, intnet, dacsw | `.noise` of the integrator at code 6, referred to `vin` over 1 kHz to 1.5 MHz; the same network around an ideal amplifier gives the resistors' share | noise_uv, resistor_share, ota_to_resistors |
| hysteresis | comp, the modulator's drivers | a 0.5 mV/ns triangle at `inn` for the static thresholds, then ramps of 6.5 mV/ns each way | vh_mv, delay_ns, threshold_mv, power_mw |
| dacsw | intnet, dacsw | operating point in both steering states | ron_pct, r_dac_kohm |
| vco | vco, clocked rank A, the modulator's drivers | two runs: three wavefronts held by `ring_en` low for 40 ns, the clock from 31.2 ns; forced high, 20 ns settling and 20 ns counted; forced low from 35 ns, 50 ns settling and 40 ns counted | f_high_mhz, f_low_mhz, low_ratio_pct, wavefronts |
| carrier | adsm, vco held | the trim search (its runs 150 ns), then u = 0 at the corner from a solved operating point, 180 ns, periods after 40 ns | code, fc_trim_mhz, fc_mhz, skew_ps |
| duty | adsm, vco held | the trim search, then nine inputs from −0.5 to +0.5, one run each from a solved operating point, each until 3 settling and 4 counted whole periods are seen | inl_pct, gain, offset_mv |
| startup | adsm, vco, rank A's D inputs | the trim search, then supplies ramp in 50 ns; reset sequence through kit buffers (VCO forced high and `ring_en` low for 32 clocks, `ring_en` released, the force released 8 clocks later); 400 ns | settle_us |
| convert | seivco | the trim search, then five runs from a solved operating point: forced low and forced high (4 settling and 4 counted clocks), u = −0.5, 0, +0.5 (6 settling and 20 counted clocks) | code_error_pct_fs, power_mw, code_low, code_high |
| agreement (outside CI) | adsm, vco, rank A's D inputs | the trim search, then forced high and low, then u = −0.5, 0, +0.5 for 150 clocks each | mean VCO frequencies |

`skew_ps` is the delay of the DAC's steering instant (`d` crossing `db`) behind `vctl`'s rising
edge less that behind its falling edge. A delay that repeats every carrier period bows the duty by
about 0.146·δ·fc over the nine inputs, so a row of the project's own holds it within 6 ps. The
charge that the switches steer into `vsum` turns 20 to 28 ps later on the rising edge than the
crossing says (hand runs with meters inside `dacsw`), so the steering loads were set by the duty
bow itself (`doc/failures.rst`). Over mismatch the skew row does not follow the bow either: in run
Q it read 1.0 to 10.7 ps over the eight samples with no relation to their INL. The duty bench's
mismatch row is the guard there.

The kit draws a MOS device's mismatch (threshold, mobility, and 2 nm of length and 4 nm of width)
once a device, whatever its fingers, and copies made with `m` share one draw. Devices that must
match are separate instances in every leaf cell (the OTA's pair and mirrors, the comparator's
halves, the resistor and capacitor units), and no cell uses `m` above 1. The driver paths pair two
kit cells a stage for the same reason.

The vco bench takes each frequency from the transition rate of all 31 phases: the interpolated
mid-supply crossings of every phase, both directions, over a window of a multiple of four
transition spacings. A window then needs no whole period of the slow ring. The 40 ns hold lets any
start state drain to one wavefront and the bias lines recover before the release, so the two
halves of each window agree within 0.3 % from a random start too (`make vco-start`).

The carrier, duty and convert runs start from a solved operating point in which `.ic` holds the
ring's phases (one wavefront, which is also the held ring's state), the integrator output (0.35 V,
above the comparator's upper threshold, so its state is unique) and the OTA's summing node (at
`vcm`, so the OTA starts balanced); the bias circuits then start settled and the first carrier edge
comes within half a period.

In the convert bench, full scale is the frequency span between the VCO forced low and forced high,
as the specification allows: `code_low` and `code_high` are 2·31·f·T, from the transition rate of
all phases over the counted clocks, free of the one-transition quantisation of a short count (the
post prints the counted mean codes beside them). The codes at u = −0.5, 0 and +0.5 are rank A's,
averaged over the whole carrier periods inside the counted clocks. The window runs between two
instants half the median high stretch of `vctl` after a rising edge, where the ring runs fast and
steady; the clocks wholly inside it count with their codes, and the two clocks cut by its ends count
the ring's transitions (all phases' interpolated crossings) between the window end and rank A's
sample: the fraction of a transition at the window end is interpolated between the two transitions
around it, and at the sample the transitions counted are those after which the ring's state is the
one that rank A holds. The counts are the shortest whose figure stays within the accuracy rule of
a count of 40 clocks, and 20 counted clocks hold one whole period of a 22.7 MHz carrier (44 ns)
whatever its phase (`doc/accuracy.rst`).

## Simulation cost

The kit's PSP transistor model costs about 13 µs of CPU for each transistor at each Newton
iteration, so the cost of a run follows the transistors it carries and the time steps its edges
force. Rank A's 31 clocked flip-flops are most of the converter's devices. The table is written by
`doc/cost.py` (`make cost`) from run Q, from the CPU-seconds that `benches/pool.py` records for
every ngspice process; each job's runs include its trim search.

| Bench | Circuit | Jobs | ngspice runs | CPU-s a job | CPU-s in all | Simulated ns a job | CPU-s a simulated ns |
|---|---|---|---|---|---|---|---|
| loop | ota, intnet, comp, dacsw (AC) | 4 | 4 | 0.8 to 1.0 | 4 | AC | |
| vco | vco and clocked rank A | 4 | 8 | 326 to 386 | 1425 | 210 to 210 | 1.55 to 1.84 |
| carrier | adsm and vco, ring held | 12 | 48 | 77 to 86 | 993 | 720 to 720 | 0.11 to 0.12 |
| duty | adsm and vco, ring held | 12 | 144 | 621 to 693 | 7911 | 2413 to 2802 | 0.23 to 0.26 |
| startup | adsm, vco and rank A's D inputs | 4 | 16 | 119 to 130 | 494 | 940 to 940 | 0.13 to 0.14 |
| convert | seivco (adsm, vco, clocked rank A) | 4 | 32 | 1462 to 1739 | 6476 | 1041 to 1041 | 1.40 to 1.67 |
| hysteresis | comp and the modulator's drivers | 4 | 0 | no timed ngspice run: the bench gave no value | | | |
| noise | ota, intnet, dacsw (noise) | 4 | 0 | no timed ngspice run: the bench gave no value | | | |
| dacsw | intnet, dacsw (operating point) | 4 | 0 | no timed ngspice run: the bench gave no value | | | |
| loop | fault cc_halved | 4 | 4 | 0.7 to 1.1 | 4 | AC | |
| carrier | fault comp_tail_removed | 4 | 8 | 55 to 58 | 227 | 360 to 360 | 0.15 to 0.16 |
| vco | fault ring_en_stuck_high | 4 | 8 | 426 to 606 | 2075 | 210 to 210 | 2.03 to 2.89 |

Run Q took 2656 s of wall time (44.3 minutes, as `.ci/run` printed) on an otherwise idle machine.
The sign-off took 2652 s and 20,485 CPU-seconds (20,279 user and 206 system): the ngspice runs of
the specification's rows 17,303 CPU-seconds, the planted faults 2305. That is 2.4 % over the
20,000 CPU-seconds that the plan allows for what is built now, and its wall time is 0.7 minutes
under the 45 allowed. The duty bench is the cause: at reltol 1e-5, which the accuracy rule asks of
it, it costs 7911 CPU-seconds against 4946 at 1e-4 in run P (2075 s and 16,001 CPU-seconds in
all). In run Q the hysteresis, noise and dacsw benches waited in the pool behind every longer run
past their 30 minutes and gave no value, so run Q ended SIGNOFF FAIL; they now take 90 minutes, as
every other bench does (`doc/failures.rst`), and cost under 40 CPU-seconds together (run P). The
commits after 4edb6fc make that change, change documents, and fold the benches' four copies of the
trim search's exit handling into one helper (`trim.searched_code`); after it the carrier, startup,
duty and convert benches read run Q's figures at tt (`signoff sim`, hand runs). No whole CI run
was made after 4edb6fc.

## Files

| Folder | Contents |
|---|---|
| `design/` | leaf cells as xschem schematics: `ota`, `intnet`, `comp`, `dacsw`, `vco_stage`, `vco_bias` |
| `spice/` | hand-written levels above the leaves: `integrator`, `adsm`, `vco`, `sampler`, `seivco`, and `rank_a_load`, rank A's D inputs |
| `benches/` | ngspice decks and command benches with their posts: `loop`, `noise`, `hysteresis`, `dacsw`, `vco`, `carrier`, `duty`, `startup`, `convert`, `agreement`; the trim search `trim.py`, the pool of cores `pool.py` and the deck runner `deck.py`; shared `settings.spice`, `clock.spice` and `fixture.spice`; the crossed corners `crossed.toml` and their runner `crossed.py` |
| `model/measure.py` | raw-file reader, edges and duty, INL, codes, SFDR and SNDR |
| `signoff/` | the locked limits, the configuration `seivco.toml` and the pending list |
| `tests/` | pytest tests of the measurement code and the posts, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures, the recorded attempts, the accuracy table, the crossed corners (`crossed.rst`, written by `make crossed`), and the generators of the plots and the cost table |
