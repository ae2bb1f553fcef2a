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

RESULTS_TABLE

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
`.ci/run` installs the Python packages and runs `make test`.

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
