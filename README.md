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
extracted yet and the model is not built. Run V is `.ci/run` (so `signoff run signoff/seivco.toml`) on
a clean clone of commit 7146983, with CI=true and no HOME, at the six locked corners; it ended
SIGNOFF OPEN, every failing item standing in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ss_hot_hv | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|---|
| loop_unity | ≥ 100 MHz | 153.35 | 204.85 | 110.52 | 127.72 | 191.98 | 108.81 | met |
| loop_pm | ≥ 55° | 66.20 | 55.48 | 74.29 | 71.07 | 59.28 | 71.35 | met |
| vco_high | ≤ 90 MHz | 78.54 | 56.61 | 62.63 | 74.28 | 83.41 | 79.67 | met |
| vco_low | ≥ 5 % of high, ss_cold | | 13.61 | | | | | met |
| carrier | 32 to 45 MHz | 37.90 | 43.58 | 36.08 | 34.72 | 37.36 | 29.83 | pending (ff_hot) |
| carrier_mismatch | 32 to 45 MHz, 8 samples at tt | 37.50 to 38.54 | | | | | | met |
| duty_inl | ≤ 0.015 % of period | 0.0027 | 0.0068 | 0.0042 | 0.0036 | 0.0009 | 0.0019 | met |
| duty_inl_mismatch | ≤ 0.015 %, 8 samples at tt | 0.0009 to 0.0092 | | | | | | met |
| startup | ≤ 5 µs | 0.262 | 0.262 | 0.262 | 0.262 | 0.262 | 0.262 | met |
| power | ≤ 3.5 mW at tt | 1.50 | | | | | | met |
| function_typical | ≤ 2 % of full scale at tt | 0.29 | | | | | | met |
| function | ≤ 2 % of full scale | 0.29 | 0.55 | 0.59 | 0.37 | 0.61 | 1.01 | met |
| sfdr | ≥ 62 dB, −6 dBFS tone (model, worst corner) | | | | | | | missed by the ring's switching: HD2 −45.8 dBc at ff_cold and ff_hot (`switching_hd2`) alone holds it to 45.8 dB; the model, which will print it, is not built |
| sndr | ≥ 60 dB, −6 dBFS tone (model, worst corner) | | | | | | | missed by the ring's switching: HD2 −45.8 dBc at ff_cold and ff_hot (`switching_hd2`) alone holds it to 45.8 dB; the model, which will print it, is not built |
| model_agreement, count_match | | | | | | | | not built (model) |
| logic_bench, logic_setup_slack, logic_hold_slack, logic_route | | | | | | | | not built (logic) |

Rows of the project's own, from the budgets that the specification's rows rest on (run V):

| Row | Limit | tt | ss_cold | ss_hot | ss_hot_hv | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|---|
| skew: DAC steering behind `vctl`, rising less falling | ≤ 6 ps | 0.29 | 0.07 | 1.87 | 1.46 | 2.65 | 3.68 | met |
| dac_switch: steering switch on-resistance | ≤ 2 % of R | 0.94 | 1.63 | 1.55 | 0.77 | 0.71 | 0.82 | met |
| comp_hysteresis | 30 to 40 mV | 37.50 | 30.25 | 34.31 | 43.57 | 38.63 | 47.52 | pending (ss_hot_hv, ff_hot) |
| comp_delay | ≤ 0.8 ns | 1.51 | 1.57 | 1.86 | 1.67 | 1.32 | 1.53 | pending |
| integrator_noise: referred to `vin`, 1 kHz to 1.5 MHz | ≤ 26 µV | 21.97 | 20.82 | 25.65 | 25.53 | 19.05 | 23.51 | met |
| ota_noise: the OTA's noise power against the resistors' | ≤ 0.4 | 0.43 | 0.39 | 0.47 | 0.46 | 0.40 | 0.50 | pending |
| ota_unity_budget: loop unity, at ss_hot | ≥ 160 MHz | | | 110.52 | | | | pending |
| switching_hd2: the ring's switching, HD2 at −6 dBFS and 45 MHz | ≤ −73 dBc | −59.29 | −60.70 | −62.98 | −55.77 | −45.81 | −45.82 | pending |

Each bench that depends on the carrier searched the trim code first, at 25 °C and 1.2 V with the
corner's process: codes 6, 1, 1, 1, 14 and 14 at tt, ss_cold, ss_hot, ss_hot_hv, ff_cold and ff_hot
(37.91, 38.09, 38.09, 38.09, 38.07 and 38.07 MHz there). About half of the carrier period is loop
delay, which the trim does not scale: the comparator takes 1.3 to 1.9 ns against the 0.8 ns of its
budget and the OTA's loop unity is 110.5 MHz at ss_hot against 160, so the carrier moves from
38.1 MHz at the trim condition to 43.6 MHz at ss_cold and 36.1 MHz at ss_hot. The comparator's
hysteresis falls from the trim condition to the hot corner, which holds ss_hot inside the range.
The loop phase margin at ss_cold, trim code 15, is 0.48° above its limit. The OTA's noise power is
0.47 of the resistors' at ss_hot and 0.50 at ff_hot against the budget's 0.4.

### Hot corners at 1.32 V

The lock has two corners at 1.32 V and 85 °C, run by every bench: ff_hot (ff, best-case
passives) and ss_hot_hv (ss, worst-case passives). At ff_hot the carrier reads 29.83 MHz at code
14, pending; every other row of the specification's table that the sign-off measures is met at
both. Of the project's own rows, the hysteresis reads 47.52 mV at ff_hot and 43.57 mV at
ss_hot_hv, and comp_delay, ota_noise and switching_hd2 miss there as at the other corners (run V).

At ss_hot_hv the DAC's steering instant moves against `vctl`'s edges with the supply and the
temperature unless `d` and `db` cross together with mirrored edges. Both come from one node
through `phase_split`, and `db` copies `vctl`'s path through the same cells, so the duty INL reads
0.0036 % there and 0.0007 to 0.0049 % at seven supply and temperature crossings (`make
duty-range`, `doc/duty_range.rst`).

### The ring's switching

The `switching` bench drives the ring through its real driver path (test mux, inverters and
`phase_split` to `vctl`, test mux and inverters to `vctlb`, the dummy path on `dacsw`) with rank
A's D inputs, from `decision` and `decisionb` each buffered by a kit cell from its own source. The
runs use the period and duty that the modulator gives at u = −0.5, 0 and +0.5 for a 45 MHz carrier
at u = 0, plus forced high and forced low. Each high stretch is lengthened or shortened by a seeded
draw within the fast ring's time for two stages, so that the `vctl` edges meet the wavefront at
every place, as the modulator's do. The bench measures e(u) = (f(u) − f_low − (f_high −
f_low)·duty(u)) / (f_high − f_low) over 20 periods, with the duty of `vctl` read in the same run.
The ring's phase is read in the middle of each high stretch from a line through its transitions,
with an alternating term for the rising and falling stage delays. e is the constant of a fit of the
per-period errors in two harmonics of the wavefront's place at each of the period's edges, and its
spread the larger of the fit's standard error and half the difference of its two halves. It prints
`curvature_pct`, `hd2_db` (twice the curvature, in dBc) and `phase_error_ps`. Comment lines split e
into the state frequencies and the edges. The row `switching_hd2` (≤ −73 dBc) is pending.

| Corner | f_high, f_low (MHz) | Curvature, % of span | HD2 | Phase error a period |
|---|---|---|---|---|
| tt | 77.22, 7.647 | −0.054 ± 0.100 | −59.3 dBc | +38.5 ps |
| ss_cold | 55.93, 7.632 | +0.046 ± 0.027 | −60.7 dBc | −47.6 ps |
| ss_hot | 61.79, 8.104 | +0.035 ± 0.034 | −63.0 dBc | −57.4 ps |
| ss_hot_hv | 73.08, 6.894 | −0.081 ± 0.060 | −55.8 dBc | +42.6 ps |
| ff_cold | 81.81, 6.927 | −0.256 ± 0.019 | −45.8 dBc | +159.5 ps |
| ff_hot | 78.42, 6.434 | −0.256 ± 0.032 | −45.8 dBc | +167.3 ps |

The table is from the switching bench in run V (gear, reltol 1e-4). At the fast corners the high
state runs faster under switching than forced high, by 2.0 % at u = −0.5 and 0.3 to 0.4 % at
u = +0.5; of e, the state frequencies give +0.17 to +0.56 % of the span and the edges +0.07 to
+0.22 %. In the driver of run V, `vctlb` crosses mid-rail 60 ps ahead of `vctl` at `vctl`'s
rising edge and 122 ps ahead at its falling one at tt, 44 and 77 ps at ff_cold (the median over
the edges of the u = 0 run after 60 ns, read off its raw file).

Seven stage and driver variants, all on the driver before `phase_split`, are in
`doc/attempts/switching_hd2.rst`, and none met the row at every corner, so the stage is unchanged.
The best, follower drivers with a steered stage and short bias diodes, read −67.3 dBc at ff_cold
and −78.8 dBc at tt, where its spread bounds it only at −72.3 dBc. It was not run at the other
corners.

In carrier, duty and every trim search, the held ring is replaced by its switch devices in their
held states. `benches/held.py` writes them from the netlist that the run simulates. Against the
held ring at tt and ff_cold, the carrier moved by at most 0.011 MHz, the skew by 0.15 ps and the duty
INL by 0.0007 % of period, at less than half the CPU (`doc/accuracy.rst`).

Mismatch (run V: eight fixed-seed samples at tt, each with its own trim search in the carrier and
the duty bench):

| Figure | Over the eight samples |
|---|---|
| untrimmed input offset, referred to `vin` (the duty bench's `offset_mv`) | mean −1.04 mV, one sigma 0.69 mV, −2.00 to +0.01 mV |
| searched trim code | 4 (sample 3), 5 (samples 2 and 4) or 6, the same in both benches |
| carrier | 37.50 MHz (sample 8) to 38.54 MHz (sample 3) |
| duty INL | 0.0009 to 0.0092 % of period, worst sample 4 |
| skew (a row at the corners only) | 0.08 to 5.79 ps |

No trim acts on the offset; the sign-off's corner runs read −0.60 to −1.88 mV. Every stage of the
modulator's driver paths is two kit cells side by side, each with its own mismatch draw: with one
cell a stage, sample 3 read 0.0175 % of INL in run Q (`doc/failures.rst`, Driver timing over
mismatch).

Planted faults (run V):

| Fault | Must fail | tt | ss_cold | ss_hot | ss_hot_hv | ff_cold | ff_hot | State |
|---|---|---|---|---|---|---|---|---|
| `cc_halved`: Miller capacitor halved | loop_pm ≥ 55° | 44.63 | 42.32 | 50.08 | 49.20 | 39.07 | 43.38 | caught |
| `ring_en_stuck_high`: three wavefronts kept | vco_high ≤ 90 MHz | 235.70 | 170.47 | 188.04 | 222.71 | no value | 77.82 | pending |
| `comp_tail_removed`: the latch's tail opened | carrier | 0 | 0 | 0 | 0 | 0 | 0 | pending |
| `trim_pinned`: the searched code never loaded, the part measured at the nominal code 6 | carrier | 37.90 | 37.55 | 31.34 | 29.27 | 46.12 | 36.90 | pending |
| `ibias_open`: the modulator's bias pin open in the corner run after a good search | carrier | 0 | 0 | 0 | 0 | 0 | 0 | pending |
| `driver_unbalanced`: the db path's dummy mux one kit size up (mux2_2) | skew ≤ 6 ps | 10.55 | 16.85 | 16.79 | 10.67 | 8.63 | 8.81 | caught |

The three carrier faults fail their row at every corner they can, but carrier also misses at ff_hot
without them, so the sign-off counts no catch and they stand in `signoff/pending` until the carrier
is mended there. With three wavefronts kept, the ring fails its row at tt, ss_cold, ss_hot and
ss_hot_hv, runs at 77.8 MHz at ff_hot, inside its row, and its vco run at ff_cold stopped on a NaN
in a Newton iterate (the open `nan_stops` item); the sign-off counts no catch while a run of the
fault gives no value.

With the latch's tail opened the comparator has no hysteresis and the search finds no trim that
acts; with the bias pin open the modulator does not oscillate. Both benches then print a failing
0 MHz, not the search's carrier.

Crossed corners: `make crossed` runs each block's shortest bench once, outside CI, at six
crossings that the specification's ranges allow beyond the locked corners (slow and cold at
1.32 V, fast and hot at 1.08 V, slow transistors with fast passives and the reverse, and the two
mixed n/p processes cold at 1.08 V), and writes `doc/crossed.rst`. Every block works at every
crossing, and the carrier reads 37.7 to 41.9 MHz, f_high at most 87.6 MHz (fast and hot at 1.08
V). The OTA's loop misses 100 MHz (91.7 MHz, slow transistors with fast passives) and 55° (46.2°,
fast transistors with slow passives), the hysteresis leaves 30 to 40 mV where the passives'
corner crosses the transistors', and the skew reads 6.12 ps with slow nMOS and fast pMOS; these
stand in `signoff/pending`.

Other figures at tt (run V): OTA current 700 µA, DC loop gain 51.7 dB and systematic offset
0.32 mV; duty gain 0.504 per unit of u and input offset −1.10 mV; comparator power 0.155 mW and
threshold −0.17 mV; R_dac 6.44 kΩ; full scale 2.394 to 24.422 codes a clock from the forced runs'
transition rates, and mean codes 7.920, 13.461 and 18.979 at u = −0.5, 0 and +0.5.

![duty and INL at tt](doc/duty_tt.png)

![carrier at tt](doc/carrier_tt.png)

The plots are drawn by `doc/plots.py` (`make plots`) from run V.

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
| `phase_split` | a pass gate (2.2/4 µm, always on) and an inverter (2.6/6.5 µm) from one input, of equal delay at tt, to an output in phase and one inverted | |
| `adsm_driver` (in `spice/adsm.spice`) | to `vctl`: the test mux, an inverter, `phase_split` and an 8× inverter on its in-phase output (the inverted output unloaded); to `vctlb`: the test mux, an inverter and an 8× inverter; the dummy path, a copy of `vctl`'s, to `db` from the splitter's in-phase output and to `d` from its inverted one; every kit-cell stage two cells side by side, each with its own mismatch draw | |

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
make duty-range   # the duty bench at the supply and temperature crossings, outside CI; writes doc/duty_range.rst
make accuracy     # every bench at tt at its own settings and with reltol ten times tighter
make held-check   # carrier and duty at tt and ff_cold with the switch devices and with the held ring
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
benches, and every trim search, load `vctl` and `vctlb` with the held ring's switch devices (each
`vco_stage` device gated by either, 31 times, its channel ends on its bulk, and `vco_bias`), since
the DAC has its own driver path and the ring reaches the duty only through `pwm`'s load
(`benches/held.py`; `SEIVCO_HELD=ring` runs the held ring itself). The start-up bench and the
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
1e-3 for carrier and startup, steps of at most 0.1 ns everywhere. The switching bench takes gear
with reltol 1e-4 from its command (`switching_settings`). Every
bench that clocks rank A takes its clock from `benches/clock.spice`: a 50 Ω source into a 100 fF
pad node and a kit buffer, as the chip is clocked.

| Bench | Circuit | Run | Figures |
|---|---|---|---|
| loop | ota, intnet, comp, dacsw | AC loop gain at `vint` by two injections at trim codes 0 and 15, an inductor across C_int for the DC point | unity_mhz, pm_deg, dc_gain_db, offset_mv |
| noise | ota, intnet, dacsw | `.noise` of the integrator at code 6, referred to `vin` over 1 kHz to 1.5 MHz; the same network around an ideal amplifier gives the resistors' share | noise_uv, resistor_share, ota_to_resistors |
| hysteresis | comp, the modulator's drivers | a 0.5 mV/ns triangle at `inn` for the static thresholds, then ramps of 6.5 mV/ns each way | vh_mv, delay_ns, threshold_mv, power_mw |
| dacsw | intnet, dacsw | operating point in both steering states | ron_pct, r_dac_kohm |
| vco | vco, clocked rank A, the modulator's drivers | two runs: three wavefronts held by `ring_en` low for 40 ns, the clock from 31.2 ns; forced high, 20 ns settling and 20 ns counted; forced low from 35 ns, 50 ns settling and 40 ns counted | f_high_mhz, f_low_mhz, low_ratio_pct, wavefronts |
| carrier | adsm, held ring's switch devices | the trim search (its runs 150 ns), then u = 0 at the corner from a solved operating point, 180 ns, periods after 40 ns | code, fc_trim_mhz, fc_mhz, skew_ps |
| duty | adsm, held ring's switch devices | the trim search, then nine inputs from −0.5 to +0.5, one run each from a solved operating point, each until 3 settling and 4 counted whole periods are seen | inl_pct, gain, offset_mv |
| startup | adsm, vco, rank A's D inputs | the trim search, then supplies ramp in 50 ns; reset sequence through kit buffers (VCO forced high and `ring_en` low for 32 clocks, `ring_en` released, the force released 8 clocks later); 400 ns | settle_us |
| convert | seivco | the trim search, then five runs from a solved operating point: forced low and forced high (4 settling and 4 counted clocks), u = −0.5, 0, +0.5 (6 settling and 20 counted clocks) | code_error_pct_fs, power_mw, code_low, code_high |
| switching | adsm's drivers, dacsw, vco, rank A's D inputs | forced high (20 ns settling, 24 ns counted) and forced low (30 and 60 ns), then u = −0.5, 0, +0.5 from kit-buffered sources at the modulator's period and duty for a 45 MHz carrier, dithered high stretches, 60 ns settling and 20 counted periods | f_high_mhz, f_low_mhz, e_neg_pct, e_zero_pct, e_pos_pct, curvature_pct, hd2_db, phase_error_ps |
| agreement (outside CI) | adsm, vco, rank A's D inputs | the trim search, then forced high and low, then u = −0.5, 0, +0.5 for 150 clocks each | mean VCO frequencies |

`skew_ps` is the delay of the DAC's steering instant (`d` crossing `db`) behind `vctl`'s rising
edge less that behind its falling edge. A delay that repeats every carrier period bows the duty by
about 0.146·δ·fc over the nine inputs, so a row of the project's own holds it within 6 ps. When
`d` and `db` do not cross together with mirrored edges, the charge that the switches steer into
`vsum` turns at another instant than the crossing, and that instant moves with the supply and the
temperature. `d` and `db` therefore come from one node through `phase_split`, and `db` copies
`vctl` through the same cells (`doc/failures.rst`, Steering instant over the supply and temperature
range). Over mismatch the skew row does not follow the bow: in run Q it read 1.0 to 10.7 ps over
the eight samples with no relation to their INL. The duty bench's mismatch row is the guard there.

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
`doc/cost.py` (`make cost`) from run V, from the CPU-seconds that `benches/pool.py` records for
every ngspice process; each job's runs include its trim search.

| Bench | Circuit | Jobs | ngspice runs | CPU-s a job | CPU-s in all | Simulated ns a job | CPU-s a simulated ns |
|---|---|---|---|---|---|---|---|
| loop | ota, intnet, comp, dacsw (AC) | 6 | 6 | 0.6 to 1.1 | 5 | AC | |
| vco | vco and clocked rank A | 6 | 12 | 297 to 362 | 2000 | 210 to 210 | 1.41 to 1.73 |
| carrier | adsm and the held ring's switch devices | 14 | 56 | 29 to 34 | 435 | 630 to 630 | 0.05 to 0.05 |
| duty | adsm and the held ring's switch devices | 14 | 168 | 212 to 252 | 3175 | 2329 to 3206 | 0.08 to 0.10 |
| startup | adsm, vco and rank A's D inputs | 6 | 24 | 73 to 80 | 458 | 850 to 850 | 0.09 to 0.09 |
| convert | seivco (adsm, vco, clocked rank A) | 6 | 48 | 1233 to 1468 | 8143 | 951 to 951 | 1.30 to 1.54 |
| switching | adsm's drivers, dacsw, vco and rank A's D inputs | 6 | 30 | 489 to 769 | 3855 | 2113 to 2113 | 0.23 to 0.36 |
| hysteresis | comp and the modulator's drivers | 6 | 6 | 36 to 38 | 224 | 500 to 500 | 0.07 to 0.08 |
| noise | ota, intnet, dacsw (noise) | 6 | 6 | 0.4 to 0.7 | 3 | noise | |
| dacsw | intnet, dacsw (operating point) | 6 | 6 | 0.3 to 0.4 | 2 | operating point | |
| loop | fault cc_halved | 6 | 6 | 0.7 to 1.0 | 5 | AC | |
| carrier | fault comp_tail_removed | 6 | 12 | 17 to 22 | 117 | 300 to 300 | 0.06 to 0.07 |
| carrier | fault driver_unbalanced | 6 | 24 | 26 to 31 | 166 | 630 to 630 | 0.04 to 0.05 |
| carrier | fault ibias_open | 6 | 24 | 24 to 26 | 151 | 630 to 630 | 0.04 to 0.04 |
| vco | fault ring_en_stuck_high | 6 | 12 | 391 to 477 | 2624 | 180 to 210 | 1.86 to 2.66 |
| carrier | fault trim_pinned | 6 | 24 | 25 to 29 | 159 | 630 to 630 | 0.04 to 0.05 |

Run V (Results) ran on an otherwise idle machine of 8 cores. It printed a wall time of 2937 s (49.0 minutes) and
took 23,045 CPU-seconds (22,683 user and 362 system): the ngspice runs of the specification's rows
18,299 CPU-seconds, the planted faults 3,222. The sign-off's spec check took 2486 s and its faults
check 445 s. Spread over 8 cores, the ngspice CPU time alone comes to 2690 s.

## Files

| Folder | Contents |
|---|---|
| `design/` | leaf cells as xschem schematics: `ota`, `intnet`, `comp`, `dacsw`, `phase_split`, `vco_stage`, `vco_bias` |
| `spice/` | hand-written levels above the leaves: `integrator`, `adsm`, `vco`, `sampler`, `seivco`, and `rank_a_load`, rank A's D inputs |
| `benches/` | ngspice decks and command benches with their posts: `loop`, `noise`, `hysteresis`, `dacsw`, `vco`, `carrier`, `duty`, `startup`, `convert`, `switching`, `agreement`; the trim search `trim.py`, the held ring's stand-in `held.py`, the pool of cores `pool.py` and the deck runner `deck.py`; shared `settings.spice`, `clock.spice` and `fixture.spice`; the crossed corners `crossed.toml`, the duty bench's crossings `duty_range.toml` and their runner `crossed.py` |
| `model/measure.py` | raw-file reader, edges and duty, INL, codes, SFDR and SNDR |
| `signoff/` | the locked limits, the configuration `seivco.toml` and the pending list |
| `tests/` | pytest tests of the measurement code and the posts, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures, the recorded attempts, the accuracy table, the crossed corners (`crossed.rst`, written by `make crossed`, and `duty_range.rst`, written by `make duty-range`), and the generators of the plots and the cost table |
