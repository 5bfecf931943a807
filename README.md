# HURLA

HURLA is a pseudo-differential VCO ADC for a 2 MHz baseband channel on the SKY130 PDK (sky130A). A passive, op-amp-less asynchronous sigma-delta modulator (ASDM) turns the differential input into two complementary duty-cycle signals. Each one switches a current-starved ring oscillator between f1 and f2, and a readout clocked at 100 MHz turns the ring phases into a P minus N count. The converter runs from 1.8 V (1.62 to 1.98 V), is enabled between packets of a duty-cycled receiver, and is trimmed per part with a 3-bit hysteresis code and a 3-bit ring code.

```
 inp --Rs--+--Rin--+ xp    hurla_asdm_core                       pwmn --> hurla_vco P --> php[14:0] --+
           |       C       preamp -> preamp -> schmitt -> driver                                       |
 inn --Rs--+--Rin--+ xn              (hys[2:0])       (tristate) pwmp --> hurla_vco N --> phn[14:0] --+
              xp, xn <-- Rfb -- pwmp, pwmn                                  (r1[2:0], ftest[1:0])     |
 en --> hurla_bias, every block                               clk 100 MHz --> hurla_readout <---------+--> dout[7:0]
```

## Status

This is the first cut of every block, simulated as transistor-level schematics with the kit's device models, junction areas and estimated wire loads. The ASDM core is not drawn yet, so no figure here comes from an extracted layout. The behavioural model, the SNDR row, the readout's own testbench and flow, and the planted faults are not built yet. Every row that is unmet or not built stands in `signoff/pending` with its reason.

The figures below come from one run of `signoff run signoff/hurla.toml` by `.ci/run` on a clean clone of commit 9e8f0a6, on 2026-12-20 (8 cores). Every figure is from the transistor-level schematics ("schematic"); none is from an extracted layout or from the behavioural model yet.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Converter gain against the design equation (convert) | within +-5% | -4.37% | -2.87% | -3.51% | schematic | met |
| ASDM frequency at zero input after trim (trim) | 72 to 88 MHz | 78.7 | 83.2 | 80.7 | schematic | met |
| ASDM frequency after trim, eight mismatch samples at tt | 72 to 88 MHz | 77.5 to 82.2 | | | schematic | met |
| Static transfer, best-fit error as a share of f2 - f1 (static) | at most 0.5% | 0.082% | 0.101% | 0.048% | schematic | met |
| Wake-up to within 1% of the final ring frequency (wakeup) | at most 1000 ns | 58 ns | 74 ns | 53 ns | schematic | met, see below |
| Supply power (power) | at most 1.6 mW | 1.30 mW | | | schematic | met |
| Power-down current (powerdown) | at most 2 uA | | | 0.77 uA | schematic | met |
| SNDR at -6 dBFS, 200 kHz, in 2 MHz (sndr) | at least 50 dB | | | | model | not built |
| Model against transistors on the static transfer | at most 1% | | | | model | not built |
| Readout bench, reset test and flow | | | | | | not built |
| Trimmed f2/f1, stretch | 1.9 to 2.1 | 2.00 | 2.31 | 1.96 | schematic | missed at ss_cold |

In that run the wake-up bench stopped with an error at every corner, because its mean over one ASDM period started before the ring's first edge. The bench now takes the mean ring frequency over four ASDM periods, because stage 0's edges alone misread a single period's mean by up to 1% at ss_cold, and counts periods that start before the ring's first edge as not settled. The wake-up figures above come from design-mode runs of that bench (`signoff sim signoff/hurla.toml wakeup --corner C`) at each corner, with the bench of commit 26be9df, on the same day. The first wake from the operating point with en low and the restart after a 1 us stop agree within 1 ns.

The codes picked by the production trim were hys 4 and r1 4 at tt, hys 0 and r1 4 at ss, and hys 7 and r1 2 at ff. Note that the ss and ff parts need the end codes of the hys trim. In the mismatch samples the two rings of one part trim to f2/f1 between 1.72 and 2.33, because the minimum-size ctrl diode lets f1 move by up to 12%. The static slope is 2.8 to 4.3% below the design gain at the three corners, mostly from the ASDM's 1.67 ns loop delay. The readout, run in ngspice through d_cosim against ideal rings, gives the accumulated count within 0.84 counts of 30 (fP - fN) N Ts for four frequency pairs, and testp and testn at the ring frequency divided by 16.

## Tools

The project needs these tools on the path: ngspice 45 (with XSPICE and its Icarus shim), xschem, Icarus Verilog, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. `signoff` judges every figure against the locked limits in `signoff/hurla.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make typical` | Installs what is missing, netlists the schematics, builds the readout, and runs the whole converter with its readout at the typical corner, printing its figures |
| `make check` | The test command. Unit tests, then `signoff run signoff/hurla.toml` over every corner, then the pending list. `.ci/run` calls it |

Other targets: `make netlist` (xschem netlists into `build/xschem`), `make readout` (the readout for Icarus), `make layout` (the drawn ASDM core from its Magic script into `build/layout`), `make lvs` (the core's netlist for LVS), `make picture` (the core's layout as a PNG in `doc/`), `make test` (unit tests only). The drawn core has its own sign-off, `signoff run signoff/hurla_asdm_core.toml`. Single benches run with `signoff sim signoff/hurla.toml BENCH --corner tt --samples 0`.

## Repository

| Path | Contents |
|---|---|
| `schematic/` | Leaf cells in xschem: bias, preamplifier, Schmitt trigger, driver, filter, VCO input network, ring |
| `spice/` | Hand-written levels: `hurla_asdm_core`, `hurla_asdm`, `hurla_vco`, `hurla` |
| `rtl/` | `hurla_readout.sv`, the readout |
| `hurla/` | Python: measurement code, the production-trim script (`python3 -m hurla.trim FILE.json`), testbench circuits and ngspice runs |
| `benches/` | Testbenches: one command per locked figure, plus block and cosimulation decks |
| `layout/` | The Magic script that draws the ASDM core, and the script for its picture |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | Unit tests; inputs written for them are in `tests/cases/` |
| `doc/` | Design review, design failures and a picture of the core's layout |

## Simulation cost

The whole converter (two rings of 15 stages, the ASDM, bias and the readout in Icarus) is 407 transistors. In the run above, with eight benches at once on 8 cores, one 460 ns converter run with its readout took 11 to 17 minutes of wall time, so about 25 to 35 minutes per simulated microsecond under that load. The same deck run while the machine was less loaded took 10.5 minutes (about 23 minutes per microsecond). This is beyond the 2 to 10 minutes that the plan assumed, and it sets the bench lengths.

| Bench | Corners and samples | Wall time of one run in the CI run |
|---|---|---|
| trim | tt, ss_cold, ff_hot, and 8 mismatch samples at tt | 10 to 11 min |
| convert | tt, ss_cold, ff_hot | 21 to 28 min |
| static | tt, ss_cold, ff_hot | 34 to 35 min |
| wakeup | tt, ss_cold, ff_hot | 40 to 45 min |
| power | tt | 14 min |
| powerdown | ff_hot | 17 min |
| readout_cosim | tt | 3 min |

Each bench runs its own production trim first (eight ASDM runs and nine ring runs, about 5 CPU-minutes). The sign-off part of the CI run took 65 minutes and the whole `.ci/run` about 67 minutes on 8 cores, over the 30-minute aim. The cause is the transient cost above, with the static bench's nine levels and the wake-up bench's 2.2 us run as the longest. On a 2-core machine the same run would take well over the 120 minutes that CI allows, so the bench lengths must come down before the project moves to a smaller machine.
