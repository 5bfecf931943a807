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

RESULTS_TABLE

## Tools

The project needs these tools on the path: ngspice 45 (with XSPICE and its Icarus shim), xschem, Icarus Verilog, Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. `signoff` judges every figure against the locked limits in `signoff/hurla.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make typical` | Installs what is missing, netlists the schematics, builds the readout, and runs the whole converter with its readout at the typical corner, printing its figures |
| `make check` | The test command. Unit tests, then `signoff run signoff/hurla.toml` over every corner, then the pending list. `.ci/run` calls it |

Other targets: `make netlist` (xschem netlists into `build/xschem`), `make readout` (the readout for Icarus), `make test` (unit tests only). Single benches run with `signoff sim signoff/hurla.toml BENCH --corner tt --samples 0`.

## Repository

| Path | Contents |
|---|---|
| `schematic/` | Leaf cells in xschem: bias, preamplifier, Schmitt trigger, driver, filter, VCO input network, ring |
| `spice/` | Hand-written levels: `hurla_asdm_core`, `hurla_asdm`, `hurla_vco`, `hurla` |
| `rtl/` | `hurla_readout.sv`, the readout |
| `hurla/` | Python: measurement code, the production-trim script (`python3 -m hurla.trim FILE.json`), testbench circuits and ngspice runs |
| `benches/` | Testbenches: one command per locked figure, plus block and cosimulation decks |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests; inputs written for them are in `tests/cases/` |
| `doc/` | Design review and design failures |

## Simulation cost

COST_TABLE
