# HURLA

HURLA is a pseudo-differential VCO ADC for a 2 MHz baseband channel on the SKY130 PDK (sky130A). A passive, op-amp-less asynchronous sigma-delta modulator (ASDM) turns the differential input into two complementary duty-cycle signals. Each one switches a current-starved ring oscillator between f1 and f2, and a readout clocked at 100 MHz turns the ring phases into a P minus N count. The converter runs from 1.8 V (1.62 to 1.98 V), is enabled between packets of a duty-cycled receiver, and is trimmed per part with a 3-bit hysteresis code and a 3-bit ring code.

```
 inp --Rs--+--Rin--+ xp    hurla_asdm_core                       pwmn --> hurla_vco P --> php[14:0] --+
           |       C       preamp -> preamp -> schmitt -> driver                                       |
 inn --Rs--+--Rin--+ xn              (hys[2:0])       (tristate) pwmp --> hurla_vco N --> phn[14:0] --+
              xp, xn <-- Rfb -- fbp, fbn (on vfb)                           (r1[2:0], ftest[1:0])     |
 en --> hurla_bias (vfb), every block                         clk 100 MHz --> hurla_readout <---------+--> dout[7:0]
```

## Status

Every analog block is designed at transistor level. The ASDM core (two preamplifiers, the Schmitt trigger and the driver) is drawn in Magic, is DRC-clean and matches its schematic, and every converter bench simulates its extracted layout. The bias, the filter, the VCO input networks and the rings are schematics with the kit's junction areas and estimated wire loads. The real-number model of the ASDM and the rings, the SNDR bench that stands on it, the readout's self-checking testbench, reset test and OpenROAD flow, and the datasheet (`doc/datasheet.rst`) are built.

Both configurations end in SIGNOFF OPEN. The filter is fed back from two inverters on vfb, a rail of the bias that falls as the supply rises and rises about 0.3%/K, so that the slope of the filter node follows the loop's delay; with codes held, the ASDM then stays within 72.8 to 85.6 MHz at the twelve ends of the supply and temperature range (-8.1 to +8.1% from the trim point, against -18 to +22% with the filter fed from vdd), clear of the 100 MHz sample clock. The SNDR with held codes is 50.8 to 54.5 dB there in the model, and 50.5 dB with the loop itself on transistors at the end where the ss part's Schmitt regenerates slowest (1.98 V, -40 C). The ss part trims to its fastest code, code 0, at 79.2 MHz, so 5 of the 8 ss_cold mismatch samples, slower than the nominal part and with no faster code, run below 72 MHz; and the converter gain, -3.4 to -4.4% against +-5%, has less than 0.8% to spare at tt and ff_hot, where the loop delay over the filter's time constant takes most of it. The mismatch rows and the loop's budgets stand in `signoff/pending` with their best figures (`doc/failures.rst`, SNDR of 25 to 29 dB with codes held next to the readout clock, The ss part's held code below 72 MHz at 1.62 V, SNDR of 49 dB with codes held where the ss part's Schmitt regenerates slowest, and Held codes out of the window at the ends of the range).

The figures below come from one `.ci/run` (which runs `make check`, so `signoff run` on both configurations) on a clean clone of commit 2946d4f with an empty HOME, on 2026-12-26 on 8 cores. Every transistor figure has the core extracted and every other block as a schematic, and SNDR comes from the model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Converter gain against the design equation (convert) | within +-5% | -4.44% | -3.40% | -4.29% | met |
| ASDM frequency at zero input after trim, codes held at 1.62 and 1.98 V and -40 and 85 C (trim) | 72 to 88 MHz | 73.6 to 83.9 (code 2) | 72.8 to 85.6 (code 0) | 75.5 to 84.6 (code 7) | met |
| ASDM frequency after trim, eight mismatch samples at each corner | 72 to 88 MHz | 75.7 to 82.7 | 65.3 to 75.3, 5 of 8 outside | 75.8 to 83.3 | missed at ss_cold |
| Static transfer, best-fit error as a share of f2 - f1 (static) | at most 0.5% | 0.068% | 0.123% | 0.057% | met |
| Model against transistors on the static transfer (static) | at most 1% | 0.316% | 0.876% | 0.083% | met |
| The same two rows on the core's own configuration (`signoff run signoff/hurla_asdm_core.toml`) | 72 to 88 MHz | as above | as above | as above | mismatch row missed at ss_cold |
| SNDR at -6 dBFS, 200 kHz, in 2 MHz, worst over fc from 72 to 88 MHz (sndr, model) | at least 50 dB | 51.9 dB | 52.8 dB | 52.0 dB | met |
| SNDR at the held codes with stage 0 late at the readout by six ring steps (sndr, model) | at least 50 dB | 52.4 dB | 53.3 dB | 52.4 dB | met |
| SNDR with the codes held at 1.62 and 1.98 V and -40 and 85 C (sndr_held, model) | at least 50 dB | 51.3 to 53.5 dB | 50.8 to 53.2 dB | 52.5 to 54.5 dB | met |
| SNDR with the codes held, ss part at 1.98 V and -40 C, the loop on transistors into the model's rings and readout (sndr_loop, a row of the project's own) | at least 50 dB | | 50.5 dB | | met |
| SNDR, stretch | at least 58 dB | 51.9 dB | 52.8 dB | 52.0 dB | missed |
| Wake-up to within 1% of the final ring frequency (wakeup) | at most 1000 ns | 106 ns | 262 ns | 87 ns | met |
| Supply power (power) | at most 1.6 mW | 1.599 mW (1.5986) | | | met |
| Power-down current (powerdown) | at most 2 uA | | | 1.20 uA | met |
| Readout testbench, failed checks (logic) | 0 | 0 of 444 | | | met |
| Readout outputs unknown after reset (logic) | 0 | 0 of 2222 samples | | | met |
| Readout testbench with stage 0 late at the readout, failed checks (logic) | 0 | 0 of 168 | | | met |
| Readout flow: routing violations, slack at the slow and fast corners with a 5% derate (flow) | 0, at least 0 ns | 0, 0.085 ns, 0.190 ns | | | met |
| Routed readout: margin of stage 0's lag against six ring steps, slow and fast corners (flow) | at least 0 ns | 0.298 ns, 0.193 ns | | | met |
| Readout against ideal rings, accumulated count error (readout_cosim) | at most 2 counts | 1 | | | met |
| Trimmed f2/f1, stretch | 1.9 to 2.1 | 2.00 | 2.21 | 1.99 | missed at ss_cold |

The supply power sits 1.4 uW under its limit: the bias's PTAT core runs at 3.8 uA, four times its first current, so that vfb's noise stays under the converter's own (below, Bias).

The drawn core is DRC-clean in KLayout's deck and Magic's full rules and matches its schematic. Its area is 4101 um2 as signoff measures it (98.3 x 41.5 um drawn), and its extracted wiring puts 10 to 16 fF on each preamplifier and Schmitt output, 1 to 10 fF on the driver's nodes, 3.2 fF on each feedback output and 15.2 fF on vfb. Four planted faults are part of the sign-off: the power-down row fails with the bias's follower supply switch left on (103 uA at ff_hot, `signoff sim` of the powerdown bench on a patched copy of the working tree after commit 0a4e3d3), the readout testbench with the coarse count read from the counter of the latest stage 0 edge (93 failed checks), and the SNDR row with the ring's pbias mirror device at a sixteenth of its area (46.9 to 47.1 dB over the three corners in the `.ci/run` of commit 558e55b; main configuration), and LVS fails with the second preamplifier's inputs swapped (the core's configuration).

The gain came within its limit from two changes, and it has less than 0.8% to spare at tt and ff_hot; at ff_hot tau is shortest (about 44 ns) and the loop delay's share, about td/tau, is 4.8 to 5.3%. Each level's gain is read from 30 samples, and the ff_hot figure read -5.24% on the working tree after commit 0a4e3d3 and -4.40% once the readout's decoder took two clk cycles more, which moves that window, so the figure scatters by nearly 1% with it. The loop delay lowers the duty-cycle slope roughly as td/tau, so the filter's capacitors went from 2 to 2.9 pF (tau 57.5 ns at tt, under the 60 ns that keeps the high R and C corner's filter corner at the channel edge). The ring's control node loses gain at every PWM edge, more at a higher fc, so its diode went from 96 to 72 um2 at the same W/L, which took its time constants at tt from 1.3 and 2.2 ns to 1.2 and 1.9 ns. With a fixed-duty PWM at 80 MHz the node's share of the gain is now 1.34% at ff_hot, against 2.37% before (`doc/failures.rst`, Converter gain of -5 to -7%).

## ASDM loop

The loop's delay sets how far the trim can reach and how much of the converter's gain is lost, so the trim bench breaks it down at every corner with the held code. td runs from the differential filter node crossing the Schmitt's trip point (taken from a slow ramp of the core) to pwmp crossing Vdd/2. Each stage's share runs from its input reaching the level it has at the trip on the slow ramp to its own output reaching its level, and the Schmitt's share ends at sp = sn, so the four shares add up to td. The figures come from the trim bench in the `.ci/run` of commit 2946d4f, with the core extracted.

| Figure | tt (code 2) | ss_cold (code 0) | ff_hot (code 7) |
|---|---|---|---|
| td (`loop_delay_ns`) | 2.49 ns | 2.53 ns | 2.30 ns |
| First preamplifier | 0.28 ns | 0.35 ns | 0.29 ns |
| Second preamplifier | 0.24 ns | 0.23 ns | 0.19 ns |
| Schmitt, to sp = sn | 1.14 ns | 0.48 ns | 1.25 ns |
| Driver, sp = sn to pwmp at Vdd/2, falling and rising edge of pwmp | 1.00 and 0.66 ns | 1.91 and 1.05 ns | 0.63 and 0.50 ns |
| Headroom of the two preamplifiers' and the Schmitt's tails | 132, 652, 542 mV | -22, 272, 150 mV | 316, 1040, 928 mV |
| fc at the codes the trim searched (1.8 V, 27 C) | 89.3, 79.5, 68.6 MHz (codes 1, 2, 4) | 79.2, 67.3, 57.9, 48.7 MHz (codes 0, 1, 2, 4) | 97.8, 86.4, 81.4 MHz (codes 4, 6, 7) |

The driver's first stage is a pair of current mirrors, one for each output. A 1.5 um PMOS leg on one Schmitt output feeds an NMOS diode whose mirror, four times wider, pulls the stage's node down, and a 7 um PMOS on the other Schmitt output pulls it up, so that the two pulls are about equal at sp = sn. The leg on the low Schmitt output carries the driver's only static current. An inverter, a nand and a nor that put the outputs at high impedance when en is low follow, and then two pairs of inverters on each side: the PWM inverters (3 and 1.5 um) drive only the VCO input networks, and the feedback inverters drive the filter. Each feedback inverter has a 16/0.35 um lvt PMOS whose source and body sit on vfb, in an n-well of its own, and a 4 um NMOS, so the feedback switches between vss and vfb; standard PMOS were too weak at the cold rail of about 0.95 V. Rin and Rfb are 40 kohm with 2.9 pF on each side, so tau is about 58 ns at tt, and the filter's drive current is half what 20 kohm would take.

The feedback rail vfb comes from the bias. A weak-inversion PTAT core (3.8 uA at tt) and a CTAT branch give a flat current for the tails (18.8 uA into the tail reference) and a reference fb of PTAT and flat currents in a resistor, and an error amplifier with a native follower drives vfb = 2.48 fb - 0.43 Vdd through a divider. vfb is 1.20 V at tt, 0.98 V at ss_cold and 1.41 V at ff_hot; it falls about 0.29 of its level per volt of supply and rises about 0.30%/K (the `bias_block` bench's fit at tt), which cancels most of the delay's drift: the delay shrinks with the supply and grows with temperature, and the filter's slope, proportional to vfb, moves with it. 6.8 pF of gate oxide holds vfb within a few mV through each feedback edge, and 82 fF of compensation keeps it from ringing at start-up. The rail's noise scales the fed-back signal, so the core runs at four times its first current on four times the area, which took vfb's noise over 0.1 to 2 MHz from 2.56 to 1.51 mV rms at tt; the model draws it as the reference noise. The bias takes 69 uW and brings vfb within 0.2% of its level about 190 ns after en at tt and 320 ns at ss_cold (`bias_block` bench at the three corners, working tree after commit 0a4e3d3).

The Schmitt's pair has a 2 um degeneration resistor, so its pair's overdrive sets most of the trip point, and its code weights are 0.6, 1.3 and 2.8 um of cross-coupled PMOS over a 3 um diode with 3.3 um of fixed cross-coupled load, so that code 0 sits just past the fold (1.1 times the diode's weight). The fixed load sets code 0, the ss part's code, between two limits. It must run near 80 MHz at the ss trim point, because the ss part drifts by about -8.1 to +8.1% with code 0 held, so its four ends fit in 72 to 88 MHz only with code 0 at about 78.3 to 81.4 MHz there (`doc/failures.rst`, The ss part's held code below 72 MHz at 1.62 V). It must also regenerate where the ss part runs fastest, at 1.98 V and -40 C, or the Schmitt's delay follows the input there and the PWM carries a third harmonic that takes the SNDR under 50 dB (`doc/failures.rst`, SNDR of 49 dB with codes held where the ss part's Schmitt regenerates slowest). At 3.3 um code 0 runs at 79.2 MHz at the ss trim point, and the `sndr_loop` bench reads 50.5 dB at that end. Bit 1 keeps the tt part's code 2 at 4.6 um and the three bits keep code 7, the ff part's, at 8 um. The core sweep gives every code's fc and slope on these sizes (`doc/corners.rst`, With the present Schmitt): the codes span 1.83, 1.99 and 1.67:1 at the tt, ss and ff trim points, in steps of up to 17.6% next to code 0, and the ff trim point runs 1.72 to 2.05 times as fast as the ss one at one code, so the trim reaches 80 MHz only with end codes at ss and ff (pending hys_trim_steps). Four recorded attempts at a hysteresis that falls as R rises, and why they failed, are in `doc/failures.rst`.

The driver misses its budget of 0.3 ns at tt and 0.5 ns at ss_cold, and the cause is the Schmitt. Its outputs cross at 0.6 V/ns at best, and the rising one starts to move only at the crossing, so every node of a first stage driven from it has one fast edge and one slow one. The attempts are in `doc/failures.rst` (Driver half of the extracted loop's delay). The delay still drifts with supply and temperature (2.18 to 2.81 ns at tt over the 12 ends), the driver carrying most of the drift with supply and the Schmitt and the preamplifiers most of the drift with temperature, but the feedback rail moves the filter's slope with it, so with codes held fc drifts by -8.1 to +8.1% at the 12 ends, against -18 to +22% with the filter fed from vdd. The trim bench prints td, each stage's share, hs and the Schmitt's output slope at every point (`doc/corners.rst`, The locked row at the ends of the range).

The `core_wired` bench (`signoff sim signoff/hurla.toml core_wired --corner tt --schematic`) adds the drawn core's extracted wiring, net by net, to the schematic core and runs the loop at every code at the trim point. It read about 6% fast on the previous Schmitt, but on the present one it reads up to 13% fast on the fast codes (92.2 against 80.0 MHz on code 0 at the ss trim point), because the extraction also couples the two sides of each differential node. The Schmitt's sizes were therefore chosen on the drawn core itself, by running the Magic script with changed parameters and extracting it as signoff does.

### Power

The `power_split` bench (`signoff sim signoff/hurla.toml power_split --corner tt`) runs the converter at zero input with each block on its own supply. On the working tree after commit 0a4e3d3 at tt (hys code 2, r1 code 5):

| Block | Power |
|---|---|
| Bias, with the feedback rail's load | 107 uW |
| ASDM: preamplifiers, Schmitt, driver and the PWM inverters | 351 uW |
| The two VCO input networks | 327 uW |
| The two rings with their phase loads | 813 uW |
| Total | 1.598 mW |

The rings' phase loads are the total on each phase, the readout's own port load included: 12 fF on each of stages 1 to 14 and 40 fF on stage 0. The project's routed readout presents 2.3 to 4.7 fF at each of stages 1 to 14 and 27 to 29 fF at stage 0 (`doc/datasheet.rst`, Layout), so less than 10 fF of route is left on each of stages 1 to 14; longer routes take the supply power over its limit. The bias's supply now carries the filter's drive through vfb, which the driver's supply carried before, and its PTAT core runs at 3.8 uA for vfb's noise; the total is 2 uW under the limit of 1.6 mW. The power-down current at ff_hot is 1.20 uA, against the limit of 2 uA and over the 1 uA of leakage that the plan budgets (pending powerdown_leakage).

## Tools

The project needs these tools on the path: ngspice 45 (with XSPICE and its Icarus shim), xschem, Magic, Icarus Verilog, Python 3 with NumPy, pytest and matplotlib (installed by `make` when missing: from apt for Debian's own python3, which refuses pip installs, and from pip for any other), GNU make, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME` (for the readout's flow), and `signoff`, the project's sign-off command. `signoff` judges every figure against the locked limits in `signoff/hurla.limits.toml`, and runs DRC, LVS and extraction of the drawn core. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Commands

| Command | What it does |
|---|---|
| `make typical` | Installs what is missing, netlists the schematics, builds the readout and the core's layout, and runs the whole converter with its readout at the typical corner, printing its figures |
| `make check` | The test command. Unit tests, then `signoff run` on `signoff/hurla.toml` (every row over every corner) and on `signoff/hurla_asdm_core.toml` (the drawn core), then the pending list. `.ci/run` calls it |

Other targets: `make netlist` (xschem netlists into `build/xschem`, with the project's `xschemrc`, which loads the kit's and puts `schematic/` on the library path; open a schematic with `xschem --rcfile xschemrc`), `make readout` (the readout for Icarus), `make layout` (the drawn ASDM core from its Magic script into `build/layout`), `make lvs` (the core's schematic netlist), `make picture` (the core's layout as a PNG in `doc/`, made by `layout/picture.py`), `make test` (unit tests only), `make flow` (the readout through the OpenROAD flow, below), `make logic` (the readout's testbench and reset test), `make plots` (the datasheet's plots from the last whole sign-off run, by `doc/plots.py`). Design runs outside CI, whose results are recorded in `doc/corners.rst` and below: `make timestep` (the time-step study), `make core-sweep` (the ASDM over codes, supply, temperature and mismatch at the three trim points), `make core-wired` (the schematic core with the drawn core's wiring, over its codes at tt), `make power-split` (supply power by block at tt) and `make crossings` (the shortest benches at corners that the locked ones do not visit). Single benches run with `signoff sim signoff/hurla.toml BENCH --corner tt --samples 0`.

## Testbenches

The testbench circuits are plain ngspice files in `benches/tb`, with their codes and levels as parameters (`hys`, `r1`, `ftest`, `diff` for the differential input in volts, `amp` and `tone` for a differential sine on it, `ton`, `toff` and `tback` for the enable edges). The command benches in `benches/` include them, set the parameters and run the transients. To run one by hand, run `make netlist lvs` and then, in `benches/tb`, `ngspice converter.sp` (or `asdm.sp`, `vco.sp`). Its `.spiceinit` there carries the settings that signoff gives every run (`set ngbehavior=hsa`, `set ng_nomodcheck`, one thread), without which the rings read about 5% slow.

| File | Circuit |
|---|---|
| `asdm.cir` | Bias and ASDM at a DC input or a tone, loaded by both VCO input networks (trim and corner runs of the ASDM, and the `sndr_loop` transient); the bias is enabled from the start at its operating point, so the loop starts on a settled vfb |
| `vco.cir` | VCO P held at f1 or f2 by ftest, pwm toggling at 80 MHz through 100 ohm, each phase loaded with the total that the power figure assumes (12 fF, 40 fF on stage 0) |
| `converter.cir` | The whole converter with its phase loads |
| `converter_split.cir` | The same converter with each block on its own supply, for the power breakdown |
| `readout.cir` | The readout in Icarus through d_cosim, on the converter's phases; its outputs stay event nodes, written by `eprvcd` and read from the VCD file |
| `core_ramp.cir` | Bias and core with the input ramped slowly, for the Schmitt's trip points and the core's operating point; the bias is enabled from the start |
| `bias.cir` | The bias with the filter as vfb's load, for the rail's noise |
| `filter.cir` | The filter with its feedback pins stepped, for tau and the input and feedback weights |
| `ring_bias.cir` | A VCO input network and the ring's bias devices, for the rings' FM noise |

Each bench first trims the part as production test does: at the corner's process, 1.8 V and 27 C, it searches the hys code whose zero-input ASDM frequency is nearest 80 MHz and then the r1 code whose f2/f1 is nearest 2, three to five runs a code since both are monotonic. The codes are then held at the corner.

### Converter model and SNDR

The SNDR rows are judged on a real-number SystemVerilog model in Icarus (`model/`), with the readout's own RTL sampling the model rings at 100 MHz (`benches/hurla_model_tb.sv`). Between events, the ASDM model moves the differential filter node along its exact exponential toward the level that the input and the fed-back PWM set, and flips the Schmitt when the node crosses a trip point drawn afresh with the comparator's noise. The PWM follows one loop delay later. Each ring model integrates a frequency f1 + (f2 - f1) s, where the control state s follows its PWM with a rising and a falling time constant, and adds white frequency noise as a seeded phase walk. Stage 0 of each model ring switches at its own instants, and the other stages are brought up to date just before each sample.

The `sndr` bench trims the part, measures f1 and f2 at the corner with the held r1 code, and takes every other parameter from block runs at the corner with the held codes (`hurla/characterise.py`):

| Parameter | Block run |
|---|---|
| tau, input and feedback weights | The filter stepped from its feedback pins, inputs at Vdd/2 through 100 ohm |
| Trip points | Bias and core with the input ramped at 1.5 mV/ns, filter on the core's outputs |
| Loop delays (pwmp falling, rising) | The ASDM at zero input, from the filter node crossing each trip point to pwmp crossing Vdd/2 |
| Feedback levels | The same run, medians of the high and low halves of fbp and fbn |
| Feedback rail noise | .noise of vfb on the bias loaded by the filter, relative to its level, averaged over 0.1 to 2 MHz, with the frequency where it falls to half |
| Ring control time constants | VCO P with its pwm at 25 MHz, 10 to 90% of the control node |
| Comparator noise | .noise of both preamplifiers at the balanced operating point, referred to the filter node, over 1 kHz to 10 GHz, with the filter's kT/C added |
| Ring FM noise | .noise of the input network and the ring's bias devices at f1 and at f2, through gm/I of the starving mirrors, averaged over 0.1 to 2 MHz |

ngspice has no periodic noise analysis and its devices are silent in transient, so both noise figures are estimates from .noise at an operating point, drawn in the model from seeded sequences, and every SNDR figure carries that caveat. The ring FM estimate leaves out the stages' own starving devices, which average over 30 of them, and takes the two starving sides as one coherent sum.

The model then converts a -6 dBFS tone (0.25 V) of 197.8 kHz, 9 whole cycles in 4550 samples, through the 100 ohm source. The SNDR in 2 MHz comes from dout with a 4-term Blackman-Harris window (`hurla/spectrum.py`). Because a part may run anywhere from 72 to 88 MHz, the bench sweeps the model's hysteresis over 43 target frequencies across that window, 0.25 MHz apart around 75, 80 and 83.3 MHz where PWM harmonics fold into the band and 0.5 MHz apart elsewhere, and reads each point from one record. One record's SNDR scatters by 0.5 to 1 dB with its noise draw, so the lowest of 43 reads sits below the points' own SNDR; the bench therefore reads its ten lowest points again from four fresh seeds, pools each point's tone and noise powers over them (`spectrum.pooled_sndr_db`), and reports the worst pooled point (`sndr_db`), with the lowest single read beside it (`sndr_single_read_db`; `doc/failures.rst`, SNDR read 1.3 dB low from the lowest of single records). Where the loop delay alone holds the model below 88 MHz, the sweep takes the trip points past each other, so that the comparator switches ahead of the crossing. The bench also prints the SNDR at the held codes (`sndr_held_db`) and the model's zero-input fc against the transistors' (`model_fc_error_pct`).

The `sndr_held` bench holds the trimmed codes at the four ends of the supply and temperature range and converts the same tone in the model, with the block parameters taken at that end and the model's hysteresis scaled so that its zero-input fc matches the transistors'. The model's loop delay is constant, so it cannot show a delay that moves with the input, as the Schmitt's does where it barely regenerates. The `sndr_loop` bench therefore runs the ASDM itself on transistors (`asdm.cir`, with the extracted core) through 5 whole cycles of a 199.92 kHz tone at -6 dBFS, 2501 samples at 100 MHz after 100 settling samples, for 26.2 us at a 20 ps step, and replays its pwmp and pwmn edges into the model's rings and the readout (the model bench's `+pwm` file), pooled over four noise seeds. A transient has no device noise, so the noise that the comparator and the feedback rail add is taken from the model at the same parameters, as the difference in noise power between a record with all its noise and one with the rings' alone, and is added as power. The fitted rings rise and fall at different rates (1.03 and 1.62 ns at the ss part's fast end), and that cancels part of the loop's third harmonic, which nothing shows the transistor rings to do. The bench therefore also reads the loop through rings that follow their PWM at once, and the lower of the two SNDRs is its figure (`doc/failures.rst`, SNDR of 49 dB with codes held where the ss part's Schmitt regenerates slowest). The bench costs 37.4 CPU-minutes, nearly all of it the transient (the `.ci/run` of commit 2946d4f), so it runs at one point, the ss part held at 1.98 V and -40 C, where the Schmitt crosses slowest of the 12 ends (`sndr_held_loop`, a row of the project's own).

The model is event-driven, so it has no time step of its own except the hold of the input tone, 1 ns. At 0.25 ns the SNDR at the held codes at tt moved from 51.15 to 51.21 dB on average over four seeds (the parameters of the `.ci/run` of commit 57476f9, by hand), well inside the 0.6 to 0.8 dB scatter of one record, so 1 ns is kept.

The block runs that give the model its parameters were checked against smaller steps on the same header and netlist (tt, the run of commit bb726a4, by hand): the ring control node's time constants read 1.952 and 3.097 ns at the 20 ps step the bench uses and 1.938 and 3.068 ns at 5 ps (within 1%), and on the widened VCO input network 1.328 and 2.158 ns at 20 ps against 1.336 and 2.140 ns at 5 ps (within 1%; the block run of the `sndr` bench at tt in the `.ci/run` of commit 70fd485, repeated by hand at 5 ps), and the filter's tau 40.884 ns at both 100 and 25 ps. The trip and loop-delay runs step at 20 ps, where the ASDM alone is converged to 0.01% (time-step study above).

The `static` bench runs the same model, without noise, at its nine DC levels with the parameters of its own corner, and prints the largest difference of (fP - fN)/2 from the transistors as a share of f2 - f1 (`model_error_pct`).

The ring control node has no filter capacitor. Its time constants come from the diode, the mirror devices and the starving gates on it: 1.17 ns rising and 1.93 ns falling at tt with the 72 um2 diode (block runs of the `sndr` bench in the `.ci/run` of commit 0c5cbb4; 1.3 and 2.2 ns with the 96 um2 diode before). The worst pooled points of the sweep are 51.6 dB at tt, 52.8 dB at ss_cold and 51.7 dB at ff_hot (the `.ci/run` of commit 15bdaa6), against 50.8, 50.4 and 50.4 dB with the filter fed from vdd (the `.ci/run` of commit 558e55b), a rise whose cause was not separated out; the fed-back level falling from Vdd to vfb, which deepens the modulation, is the likely one. The tone lowers a record's mean fc by 1 - m^2/2 for a modulation depth m (3% at ss_cold), so the sweep judges each record's fc against the window after that factor, which the held codes give, and `sndr_worst_fc_mhz` is the worst point's zero-input fc. The node is where gain and SNDR are traded: a slower node lifts the dip and takes more of the converter's gain, and a smaller diode does the reverse and adds flicker noise. Half the area would take the node's share of the gain at ff_hot to 0.5%, so 72 um2 was taken, and no capacitor was added.

What stands between the design and the stretch SNDR of 58 dB is noise, and then the loop itself. In the model at the held codes at tt, with the parameters that the `sndr` bench printed at tt in the `.ci/run` of commit 70fd485 (the same in that of cadc918) and each figure pooled over six seeds (`model` runs by hand), the noise-free loop with its quantisation and PWM aliasing gives 58.4 dB, the comparator's 0.57 mV alone takes it to 55.3 dB and the rings' FM noise alone to 52.9 dB, and both together give 52.2 dB. Halving the FM noise power gives 53.6 dB, since the comparator then weighs almost as much. The FM noise comes from the rings' bias devices (the ctrl diode of the VCO input network, the ring's pbias mirror and its diode); each halving costs roughly their current again, and the last one took the supply power from 1.42 to 1.57 mW against the limit of 1.6 mW. The stretch row would need both noises some ten times lower and a loop whose noise-free SNDR is well above 58 dB, so it needs a ring bias whose noise does not move every stage at once, a quieter comparator and a differently divided power budget.

### Readout testbench

The `logic` bench (`benches/logic.py`) runs two Icarus testbenches on the readout RTL with model rings. `benches/hurla_readout_tb.sv` checks every valid sample exactly against the rings' own quantised phases, over all four ftest settings at f1 and f2, with en raised at 32 ring phases and rst_n released at 32, and with the counters' clock-to-output swept with the ring frequency that goes with it (0.3 ns at 574 MHz to 1.2 ns at 276 MHz). One case, 1.0 ns at 574 MHz, is past the half-period limit and must fail. It also checks the accumulated dout against 30 (fP - fN) N Ts within 2 counts, the testp and testn periods against 16 ring periods within 0.1%, and that valid stays low while en is low. `benches/hurla_readout_reset_tb.sv` counts unknown outputs after reset with the rings stopped and running. The counters' clock-to-output is a simulation-only parameter of the RTL (`COUNTER_DELAY`, 0 by default), which synthesis ignores. Four more harnesses make stage 0 of both rings late at the readout, at its counters and its sampling flop alike, as a route through the ring clock's tree does: by 0.34 and 0.12 ns with rings at the slow and fast corners' frequencies (about what the routed readout shows), and by six ring steps near 300 and 625 MHz (0.66 and 0.32 ns), the datasheet's limit. There a sample read a step off moves two differences by a count each, so each dout may miss the reference by 2 counts, and the accumulated count must still hold within 2; their failed checks are the `stage0_skew_failures` figure. The decoder before the present one took the half cycle from stage 0 alone and failed 29 of these 168 checks, with dout off by up to 12 counts. The `sndr` bench also reads the SNDR at the held codes with stage 0 late by six steps at each ring's own f2 (`sndr_stage0_late_db`): with the parameters of its tt run on the working tree after commit f8e69eb, by hand, the earlier decoder gave 52.5, 51.2 and 41.9 dB at 0, 2 and 6 steps over four seeds and the present one 52.5, 52.3 and 52.3 dB.

### Readout flow

The readout is taken through the stock OpenROAD flow on sky130hd by the `flow` bench (`benches/flow.py`, or `make flow`). It runs the installed OpenROAD-flow-scripts on `flow/config.mk` in the bench's own run folder (`build/flow` when started by hand), with seed 1 on at most four cores. The flow repairs at the slow and fast libraries together, against the slow constraints. The bench then times the routed design in a fresh OpenROAD session for each corner (`flow/timing.tcl`), with that corner's Liberty, constraints and RC extracted by the kit's rules, and a 5% derate.

| Corner | Library | Ring clocks | Crossing bound | RC rules |
|---|---|---|---|---|
| slow | ss_n40C_1v60 | 300 MHz (f2 at ss_cold was 276 MHz on the first cut and is 201.5 MHz at the held codes) | 1.50 ns | max |
| fast | ff_100C_1v95 | 625 MHz (f2 at ff_hot was 575 MHz on the first cut and is 511 MHz at the held codes) | 0.72 ns | min |

clk runs at 100 MHz at both corners, and stage 0 of each ring (`php[0]`, `phn[0]`) clocks that ring's two counters. The phases, en, and the path from the en synchroniser to the counter clear are asynchronous, so each is held to a max delay of 0.45 ring period without clock latency and has no hold check; the counters' paths to the sampling flops are held to 0.40 ring period, since the ring clock's tree takes more of the period to the counters than to stage 0's own flop. The bench also times the counter window in full: the counter that the decoder reads must settle at its sampling flop before the next edge of stage 0 reaches stage 0's own sampling flop, counted from the ring's edge at the port, clock tree included. Stage 0 reaches its sampling flop through the ring clock's tree as well, so the bench also times where in the ring's phase each sampling flop samples (its D arrival less its clk arrival, both from the ports, late arrivals at the 5% derate) and prints how far stage 0 lies behind the mean of stages 1 to 14, against the six ring steps at the declared ring clock that the decoder tolerates.

| Figure | What it is | Value |
|---|---|---|
| `route_violations` | The detailed router's DRC faults and nets with antenna faults | 0 |
| `slack_slow_ns` | The worst of setup (with recovery), hold (with removal) and the counter window, slow corner | 0.085 ns (window of ring P, ring N 0.097; setup 0.136, hold 0.584) |
| `slack_fast_ns` | The same at the fast corner | 0.190 ns (hold; setup 0.312, window 0.325) |
| `stage0_margin_slow_ns` | Six ring steps at 300 MHz (0.666 ns) less stage 0's lag behind stages 1 to 14, slow corner | 0.298 ns (ring P 0.368 ns late, ring N 0.352; stages 1 to 14 within 0.048 ns) |
| `stage0_margin_fast_ns` | The same with six steps at 625 MHz (0.320 ns), fast corner | 0.193 ns (ring P 0.127 ns late, ring N 0.120; stages 1 to 14 within 0.016 ns) |

The figures come from `signoff sim signoff/hurla.toml flow --corner tt` on the working tree after commit f8e69eb (340 s, 999 CPU-seconds on 4 cores, on a loaded machine). The block is 12328 um2 of cells at 47% utilisation. The decoder's two register stages, one after the stage count and one after the first difference, came in because the added stage count took the slow corner's setup slack to -2.0 ns, and the tighter counter bound because the window of ring N read -0.05 ns (`doc/failures.rst`, Readout misread samples near stage 0's edges).

## Repository

| Path | Contents |
|---|---|
| `schematic/` | Leaf cells in xschem: bias, preamplifier, Schmitt trigger, driver, filter, VCO input network, ring and its stage |
| `spice/` | Hand-written levels: `hurla_asdm_core`, `hurla_asdm`, `hurla_vco`, `hurla` |
| `layout/` | The Magic script that draws the ASDM core, and the script for its picture |
| `rtl/` | `hurla_readout.sv`, the readout |
| `model/` | The real-number SystemVerilog models of the ASDM and of a VCO |
| `flow/` | The readout's OpenROAD flow: design configuration, slow and fast constraints, and the per-corner timing script |
| `hurla/` | Python: measurement code, the production-trim script (`python3 -m hurla.trim FILE.json`), ngspice and model runs, the block characterisation for the model and the SNDR estimator |
| `benches/` | Testbenches: one command per locked figure, design benches, and the testbench circuits in `benches/tb` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | Unit tests; inputs written for them are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | The datasheet (`datasheet.rst`, its results table made by `results.py` and its plots by `plots.py`), design review, design failures, the corner record and a picture of the core's layout |

## Simulation cost

Simulation cost is the CPU time of the ngspice runs and of the model's Icarus runs, from the OS's rusage (user time) of each run, which every bench prints as `cpu_s`. ngspice 45's own `rusage` command reports elapsed time on this machine, even under its `cputime` keyword, so it is not used. Every run uses one thread and the KLU solver, which took about a fifth less CPU than the default solver on the converter.

### Time step

A simulated ring frequency depends on the maximum time step, so the step was chosen from a study at 20, 10 and 5 ps (`make timestep`, run at tt on the first-cut circuits of commit fc37bf7 with the study bench as committed in 2602cc0, which then simulated both rings and the default solver). Each figure is given against the 5 ps run.

| Figure | 20 ps | 10 ps |
|---|---|---|
| ASDM frequency at zero input | -0.010% | -0.004% |
| Ring at f1 (199.3 MHz) | -0.12% | -0.02% |
| Ring at f2 (398.0 MHz) | -0.39% | -0.06% |
| Span f2 - f1 | -0.65% | -0.11% |
| P minus N at -0.25 and +0.25 V, share of the span | 0.009 and 0.034% | 0.007 and -0.002% |
| Slope of P minus N against the input | +0.09% | -0.03% |

At 20 ps the span from the ring runs reads 0.65% low while the converter's own P minus N hardly moves, so the gain against the design equation read about 0.75% high. The static figure depends on the step too: on the resized ASDM with the first-cut VCO (commit 1b265b4, schematic core, `signoff sim ... static --corner tt --schematic`), it was 0.078% at 20 ps and 0.038% at 10 ps. Every run whose ring frequencies are compared therefore steps at 10 ps. The ASDM alone is within 0.01% at 20 ps, so its trim runs step at 20 ps, and so do the wake-up and power benches, whose figures compare a ring only with its own final value or hardly depend on its frequency.

The trim bench's breakdown of the loop delay steps at 20 ps, as the ASDM runs do. Its closed loop and slow ramp at tt with the held code, repeated by hand at 5 ps with signoff's ngspice settings on the header and netlist of the `.ci/run` of commit d337276, gave td = 2.8192 ns against 2.8195 ns at 20 ps, the driver's share 0.7585 against 0.7587 ns (0.9001 and 0.6168 ns on its two edges against 0.9002 and 0.6171 ns), the other shares to within 0.1 ps, and fc 78.420 against 78.411 MHz. The `sndr_loop` transient also steps at 20 ps: at 10 ps its SNDR moved from 50.51 to 50.70 dB, the third harmonic through prompt rings from -56.4 to -56.5 dBc and the loop's fc with the tone from 84.04 to 84.03 MHz (its deck on the kept sizes, stepped by hand; `doc/corners.rst`, SNDR with the codes held). The core sweep's slope of the Schmitt's output at its crossing is converged at 20 ps as well: on code 3 at tt the loop gave 0.4027 V/ns and 75.493 MHz at 20 ps and 0.4022 V/ns and 75.503 MHz at 5 ps (the sweep's run deck on the working tree of commit 1e816e4, stepped by hand).

### Benches

Each bench trims its part first, by searching the two codes in three to five runs each, where the first cut swept all seventeen. On the first cut at tt the search and the sweep picked the same codes (hys 4 at 78.68 MHz, r1 4 at f2/f1 1.996). A mismatch sample of the trim row runs the ASDM alone, because that row needs only the ASDM frequency. The ring runs simulate ring P alone, since both VCOs are the same circuit on the same pwm, and the run lengths follow measured settling: a ring settles to 0.01% within 25 ns at f1 and 15 ns at f2 at tt, and the converter's ring means settle within about 60 ns of the enable.

The shortened benches were run once more at tt at their first-cut lengths, on the same circuits (`signoff sim signoff/hurla.toml static convert wakeup --corner tt` on commit f3f8969 with the old lengths put back by hand):

| Bench | Length now | Figure now | First-cut length | Figure there | CPU now and there |
|---|---|---|---|---|---|
| static | 80 ns settling, 220 ns a level | 0.079% | 100 and 300 ns | 0.060% | 50 and 64 min |
| convert | 100 ns settling, 400 ns a level | -6.40% | 150 and 460 ns | -6.63% | 21 and 26 min |
| wakeup | 250 ns, stop 100 ns, 300 ns | 71 and 69 ns | 300 ns, stop 1 us, 900 ns | 71 and 70 ns | 10 and 25 min |

The static figure moves by 0.02% of the span, which is the scatter of a mean over ten ASDM periods, and far from the 0.5% limit. The gain moves by 0.23%.

CPU time of each bench in the `.ci/run` of commit 2946d4f, with signoff running the benches side by side on 8 cores and one single-thread simulation of the time-step check running beside it on the machine.

| Bench | Corners, points and samples | CPU each | CPU in all |
|---|---|---|---|
| trim | tt, ss_cold, ff_hot; the 4 ends of the range at each; 8 samples at each | 1.7 to 2.2 min, samples 0.8 to 1.9 min | 52.1 min |
| convert | tt, ss_cold, ff_hot | 11.4 to 13.5 min | 37.0 min |
| static | tt, ss_cold, ff_hot | 35.6 to 41.2 min | 115.9 min |
| sndr | tt, ss_cold, ff_hot | 5.7 to 8.3 min | 20.5 min |
| sndr_held | the 4 ends of the range at each of tt, ss_cold, ff_hot | 2.0 to 2.5 min | 27.5 min |
| sndr_loop | ss_cold at 1.98 V and -40 C | 37.4 min | 37.4 min |
| wakeup | tt, ss_cold, ff_hot | 5.9 to 6.5 min | 18.5 min |
| power | tt | 5.6 min | 5.6 min |
| powerdown | ff_hot | 2.4 min | 2.4 min |
| planted faults | sndr at three corners, powerdown at ff_hot, logic | as their benches | 21.8 min |
| core (the core's configuration) | the 4 ends of the range at each corner; 8 samples at each | 0.7 to 1.6 min | 29.5 min |

The static bench is the largest part: nine levels of the whole converter over 440 ns at a 10 ps step, of which the first 300 ns wait for the bias, whose feedback rail now takes up to 320 ns to settle after en, and a shorter run did not hold its figure (`doc/failures.rst`, Static figure twice as large over a shorter run). The same wait took convert from 400 to 600 ns a level and the wake-up runs from 250 to 450 ns, `sndr_held` adds 27.5 CPU-minutes and `sndr_loop` 37.4 in one thread. The `.ci/run` of commit 2946d4f took 86 minutes on 8 cores and about 386 CPU-minutes (the user time of `time` over it) for both configurations, with the time-step check beside it; `sndr_loop` started about 40 minutes into the run and set its end. The run of commit 61ea965 took 46 minutes and about 310 CPU-minutes, and that of commit fe6fc47 with Debian's python3 first on the path, which installed pytest and matplotlib from apt, 54 minutes and about 360 CPU-minutes, against the 30 minutes on 8 cores and the 200 CPU-minutes that CI aims at (pending ci_time); the `.ci/run` of commit 558e55b took 25 minutes and about 171 CPU-minutes for both configurations. No study of shorter windows with the present bias was run.
