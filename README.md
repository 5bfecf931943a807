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

Every analog block is designed at transistor level. The ASDM core (two preamplifiers, the Schmitt trigger and the driver) is drawn in Magic, is DRC-clean and matches its schematic, and every converter bench simulates its extracted layout. The bias, the filter, the VCO input networks and the rings are schematics with the kit's junction areas and estimated wire loads. The behavioural model, the SNDR row, the readout's own testbench and flow, and the datasheet are not built yet.

The design does not yet meet its specification over the whole range. The ASDM's loop delay is about 2 ns at tt, more than half of each half period at 80 MHz, so process, supply and temperature move the ASDM frequency through the delay rather than through the trimmed hysteresis. With the core extracted, the ss_cold part reaches only 52.5 MHz on its fastest code, below the 72 MHz limit. The core sweep in `doc/corners.rst` shows the same loop drifting by -14 to +11% over supply and temperature with codes held. Every row that is unmet or not built stands in `signoff/pending` with its reason, and doc/failures.rst records what was tried.

FIGURES

## Tools

The project needs these tools on the path: ngspice 45 (with XSPICE and its Icarus shim), xschem, Magic, Icarus Verilog, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. `signoff` judges every figure against the locked limits in `signoff/hurla.limits.toml`, and runs DRC, LVS and extraction of the drawn core. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make typical` | Installs what is missing, netlists the schematics, builds the readout and the core's layout, and runs the whole converter with its readout at the typical corner, printing its figures |
| `make check` | The test command. Unit tests, then `signoff run` on `signoff/hurla.toml` (every row over every corner) and on `signoff/hurla_asdm_core.toml` (the drawn core), then the pending list. `.ci/run` calls it |

Other targets: `make netlist` (xschem netlists into `build/xschem`), `make readout` (the readout for Icarus), `make layout` (the drawn ASDM core from its Magic script into `build/layout`), `make lvs` (the core's schematic netlist), `make picture` (the core's layout as a PNG in `doc/`, made by `layout/picture.py`), `make test` (unit tests only). Design runs outside CI, whose results are recorded in `doc/corners.rst` and below: `make timestep` (the time-step study), `make core-sweep` (the ASDM over codes, supply, temperature and mismatch at the three trim points) and `make crossings` (the shortest benches at corners that the locked ones do not visit). Single benches run with `signoff sim signoff/hurla.toml BENCH --corner tt --samples 0`.

## Testbenches

The testbench circuits are plain ngspice files in `benches/tb`, with their codes and levels as parameters (`hys`, `r1`, `ftest`, `diff` for the differential input in volts, `ton`, `toff` and `tback` for the enable edges). The command benches in `benches/` include them, set the parameters and run the transients. To run one by hand, run `make netlist lvs` and then, in `benches/tb`, `ngspice converter.sp` (or `asdm.sp`, `vco.sp`). Its `.spiceinit` there carries the settings that signoff gives every run (`set ngbehavior=hsa`, `set ng_nomodcheck`, one thread), without which the rings read about 5% slow.

| File | Circuit |
|---|---|
| `asdm.cir` | Bias and ASDM at a DC input, loaded by both VCO input networks (trim and corner runs of the ASDM) |
| `vco.cir` | VCO P held at f1 or f2 by ftest, pwm toggling at 80 MHz through 100 ohm, phases loaded as the readout loads them |
| `converter.cir` | The whole converter with its phase loads |
| `readout.cir` | The readout in Icarus through d_cosim, on the converter's phases |
| `core_ramp.cir` | Bias and core with the input ramped slowly, for the Schmitt's trip points and the core's operating point |

Each bench first trims the part as production test does: at the corner's process, 1.8 V and 27 C, it searches the hys code whose zero-input ASDM frequency is nearest 80 MHz and then the r1 code whose f2/f1 is nearest 2, three to five runs a code since both are monotonic. The codes are then held at the corner.

## Repository

| Path | Contents |
|---|---|
| `schematic/` | Leaf cells in xschem: bias, preamplifier, Schmitt trigger, driver, filter, VCO input network, ring and its stage |
| `spice/` | Hand-written levels: `hurla_asdm_core`, `hurla_asdm`, `hurla_vco`, `hurla` |
| `layout/` | The Magic script that draws the ASDM core, and the script for its picture |
| `rtl/` | `hurla_readout.sv`, the readout |
| `hurla/` | Python: measurement code, the production-trim script (`python3 -m hurla.trim FILE.json`) and ngspice runs |
| `benches/` | Testbenches: one command per locked figure, design benches, and the testbench circuits in `benches/tb` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | Unit tests; inputs written for them are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design review, design failures, the corner record and a picture of the core's layout |

## Simulation cost

COST
