Design review
=============

The plan of HURLA was read against the specification before any circuit was
drawn, by readers who had no part in it. They worked concrete cases through the
plan by hand and with short numerical calculations; nothing was simulated at
that stage. A second reading followed later, also without simulation. Each
case below gives the failing case, its severity, the fix now in the design or
the reason for none, and the testbench or run that covers it. "Waits" marks a
covering bench that is not built yet; such items stand on the pending list in
``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim target of 82 MHz with a residual of +3.5% and a drift of +6%
       gives 90 MHz, above the 88 MHz limit.
     - serious
     - Trim target at 80 MHz, the centre of the window, with +-4.5% residual
       and +-5% drift budgeted.
     - ``trim`` bench at every corner (asdm_frequency) and its mismatch
       samples (asdm_frequency_mismatch); the core sweep over supply and
       temperature at the three trim points (``doc/corners.rst``).
   * - 2
     - Three hys bits in 7% steps span 1.61:1, short of the 1.96:1 of
       hysteresis that the ss and ff trim points need.
     - serious
     - Bias currents from res_high_po so that the untrimmed hysteresis tracks
       R. The trim script reports an end code.
     - ``trim`` bench at ss_cold and ff_hot; trim script tests with end-code
       and dead-code cases (``tests/test_trim.py``); the core sweep with 8
       mismatch samples at each trim point. Not met: the steps reach 15% and
       the ff trim point still takes the end code (hys_trim_steps pending).
   * - 3
     - With codes held, the drift over supply and temperature is -11% to +12%
       under any single law for h, so asdm_frequency fails at ss_cold or
       ff_hot.
     - serious
     - Bias mixes VGS/R and (Vdd - VGS)/R so that h follows Vdd and is flat in
       temperature, with no feedback loop.
     - ``trim`` bench at every corner and the core sweep over 1.62/1.98 V and
       -40/85 C at the three trim points. Not met: with codes held fc moves by
       -14 to +11%, and the loop-free mixes tried rise with temperature
       (bias_mix and asdm_frequency_range pending).
   * - 4
     - Phase buffers on vdd fed by ring stages whose supply is ctrl never reach
       a valid low at ff_hot.
     - serious
     - Starving devices take their gate bias from ctrl, so every stage swings
       rail to rail.
     - ``convert`` bench at every corner (function), ``power`` bench.
   * - 5
     - Stopping a ring by cutting its supply races the gated stage, and the
       ring can restart on its third harmonic.
     - serious
     - en stops the ring through a gated stage with stage 0 low while ctrl is
       still biased, and every ring node is then held at its resting rail.
     - ``wakeup`` bench (run, 1 us stop, restart; it fails if a ring still
       toggles while en is low), ``powerdown`` bench after a real stop.
   * - 6
     - Selecting the coarse count with a quarter period is shorter than a
       flop's clock-to-Q plus setup, and the two counters' offset depends on
       the ring phase at reset.
     - serious
     - 8-flop Johnson counters cleared while the ring rests with stage 0 low;
       the counter whose last edge is between half a period and a period old
       is used.
     - ``logic`` bench (logic_bench): reset released at 32 ring phases, the
       counters' clock-to-output swept from 0.3 ns at 574 MHz to 1.2 ns at
       276 MHz, and 1.0 ns at 574 MHz, which must fail. It found wrong dout
       marked valid after a reset released while the rings run, which is
       fixed. ``flow`` bench (flow_slack_slow, flow_slack_fast) with the
       counter window timed at each corner.
   * - 7
     - The SNDR budget assumed a ring figure of merit of 158 dB; current-starved
       rings reach 150 to 155 dB.
     - serious
     - Budget at 154 dB with 0.5 mV of comparator noise, about 51.5 dB in all.
       The ring control low-pass is 2 ns and ring power is the lever.
     - ``sndr`` bench (sndr), with the comparator's noise and each ring's
       FM noise estimated from .noise of their own devices. Met at every
       corner on the model: 50.8, 50.8 and 51.4 dB at tt, ss_cold and ff_hot
       in the .ci/run of commit cadc918, with 0.57 mV of comparator noise at
       tt, after four recorded attempts on the rings' bias devices and the
       comparator (``doc/failures.rst``, from SNDR of 47 dB at tt, set by the ring
       bias's flicker noise, to SNDR of 49.9 dB at ss_cold with the lowest
       points read again).
   * - 8
     - Averaging dout over a window leaves a 2 to 4% gain error from the P
       minus N ripple, and extra reference VCOs made one run over 16 minutes.
     - serious
     - Gain from the least-squares slope of accumulated dout, f1 and f2 from
       short ftest runs, no reference VCO.
     - ``convert`` bench; the fit is tested in ``tests/test_measure.py``. CPU
       time per bench is recorded in the README.
   * - 9
     - A dead loop passes: a ring that never starts reads 0 ns of wake-up, and
       a flat transfer has 0% best-fit error.
     - serious
     - Every bench checks that the ASDM toggles and both rings run in their
       band before it measures; ``static`` also checks its fitted slope; the
       trim script drops codes that do not oscillate.
     - Band checks in every bench script; dead-trace and garbled-input cases
       in ``tests/test_measure.py`` and ``tests/test_trim.py``.
   * - 10
     - The longest runs, mismatch samples and two circuit faults at three
       corners need 161 to 280 core-minutes against 150.
     - serious
     - 200 core-minutes with faults; circuit faults aimed at short benches;
       bench lengths set from the measured ngspice rate.
     - CI wall time and per-bench CPU time in the README. Four planted
       faults are in CI (two circuit, one layout, one logic). The circuit
       fault of the model reruns ``sndr`` at three corners, and CI is over
       its time (ci_time on the pending list).
   * - 11
     - With the driver at high impedance, pwm sits at the input common mode
       and any gate it feeds draws current; codes at 1.8 V on a 1.98 V supply
       raise PMOS leakage.
     - moderate
     - Every gate fed by pwm has en in its stack; benches drive codes from
       the supply.
     - ``powerdown`` bench with inputs at common mode, from the operating
       point with en low and after a stop.
   * - 12
     - Supply power does not close: filter drive is 81 uW and loaded phase
       buffers take 0.29 to 0.52 mW.
     - moderate
     - Filter drive 0.08 mW in the budget; sampling flops beside the rings;
       phases loaded with a flop pin and 10 fF.
     - ``power`` bench, phases loaded as the readout loads them.
   * - 13
     - At ss_cold the first preamp's input common mode of 0.81 V leaves -90 to
       +30 mV against the planned 100 mV of headroom.
     - moderate
     - lvt PMOS diode loads, tails at Vdsat of 0.1 V or less, low pair
       overdrive.
     - Every row at ss_cold, and the core sweep's operating point at
       ss_cold: 107, 253 and 173 mV above the rule's floor at the first
       preamplifier, the second and the Schmitt.
   * - 14
     - A preamp gain of 2.25 puts the Schmitt's trip points beyond its pair's
       linear range, so the top hys code can stick the loop.
     - moderate
     - Preamp gain about 1.2 each and tau of 30 to 40 ns, so h is 0.11 to
       0.15 V.
     - The core sweep, which runs all eight codes at the three trim points
       (every code oscillates); the ``trim`` bench drops dead codes.
   * - 15
     - wakeup and sndr used middle codes; an untrimmed ss part lands near
       66.7 MHz, where the SNDR is 39 to 49 dB.
     - moderate
     - Both benches trim first.
     - ``wakeup`` and ``sndr`` benches trim first.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A part trimmed to 76.4 MHz that drifts by -2% runs at 75 MHz, where
       4 fc = 3 fs and the SNDR falls below 50 dB, while the ``sndr`` bench
       runs at one nominal fc per corner.
     - serious
     - The ``sndr`` bench must sweep the model's hysteresis so that fc covers
       72 to 88 MHz at every corner and report the worst SNDR; the ring
       filter and phase count follow from that sweep.
     - ``sndr`` bench: 43 target frequencies from 72 to 88 MHz, 0.25 MHz apart
       around 75, 80 and 83.3 MHz, the ten lowest single reads read again
       from four fresh seeds and pooled, the worst reported (sndr; 50.8 dB
       at 75.1 MHz at tt in the .ci/run of commit cadc918); the datasheet
       plots SNDR against fc from the same sweep.
   * - 2
     - In power-down the starving devices are off, so ring nodes float and can
       drift to mid-rail over about 100 us, where a phase buffer draws tens of
       uA. A 5 us transient does not see it.
     - serious
     - Every ring node is held at its resting rail by devices switched by en.
       Power-down current is also taken from the operating point with en low,
       and every converter run wakes from that operating point.
     - ``powerdown`` bench (idle_ua is the larger of the operating point and
       the stopped transient); ``wakeup`` bench (first wake from the
       operating point, second after a 1 us stop).
   * - 3
     - The readout gives only P minus N, which averages zero in both ftest
       modes, so a tester cannot measure f1 and f2 for the r1 trim.
     - serious
     - The readout brings one Johnson counter bit of each ring out (testp,
       testn), the ring frequency divided by 16.
     - The cosimulation deck ``benches/readout_cosim.sp``, and the ``logic``
       bench (logic_bench), which checks the testp and testn periods against
       16 periods of each ring, within 0.1%, at f1 and f2 in every ftest
       mode.
   * - 4
     - Rows that the specification wants extracted sit in a configuration
       that judges schematics; once the core is drawn and its wire estimates
       removed, they would run with no wiring capacitance.
     - serious
     - Once the core is drawn, ``trim`` and ``static`` include its extracted
       netlist and fail when it is missing; schematic runs keep the wire
       estimates.
     - ``trim`` and ``static`` list the drawn core, and signoff refuses to run
       a bench that lists it when its layout is missing. Tried once by hand
       on ``trim``: "layout of hurla_asdm_core: there is no file".
   * - 5
     - The loop delay appears four times in the period (4 td / T), 19 to 32%,
       not 12%; a td drift of 0.16 ns after trim uses the whole 5% drift
       allowance.
     - serious
     - The share is 4 td / T. The bias is to hold the whole period, with h/Vdd
       falling as td rises; a limit on td drift from the trim point comes with
       the corner work.
     - The core sweep prints td at the three trim points (2.0, 2.4 and
       1.7 ns, measured from the filter node crossing the Schmitt's slow-ramp
       trip to pwmp crossing Vdd/2). Not met; asdm_loop_delay stays pending
       with its attempts.

Third reading
-------------

After the first cut landed, the changes planned for the corner, layout and
model work were read by one reviewer who had no part in them, by reading and
with an ideal numerical model of the loop, without circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The readout's flow timed the 575 MHz ring of ff_hot against the slow
       library, where a flop's clock-to-output and setup with a 5% derate take
       about 1.05 ns against half a period of 0.87 ns, so a readout that works
       fails its slack.
     - serious
     - Each timing corner gets its own ring clocks: the slow library with the
       f2 of ss_cold, the fast library with the f2 of ff_hot. The logic bench
       sweeps the counter latency with the ring frequency that goes with it,
       and keeps one case past the limit that must fail.
     - ``flow`` bench (``flow/slow.sdc`` with ring clocks of 300 MHz on the
       slow library, ``flow/fast.sdc`` with 625 MHz on the fast one; rows
       flow_violations, flow_slack_slow, flow_slack_fast) and the ``logic``
       bench's latency sweep (logic_bench).
   * - 17
     - dout carries 25 to 47 counts peak to peak of PWM ripple at 14 to 26
       MHz, which a rectangular window leaks into the band (38 to 50 dB
       against 54 to 61 dB).
     - serious
     - Coherent tone and a window with sidelobes below about -90 dB; an
       estimator test where a strong out-of-band tone moves the answer by at
       most 0.5 dB.
     - ``hurla/spectrum.py`` (4-term Blackman-Harris, 9 tone cycles in 4550
       samples) and its tests in ``tests/test_spectrum.py``, among them 40
       counts peak to peak at 19 MHz moving the answer by at most 0.5 dB.
   * - 18
     - The CI budget does not close once the extracted core, the mismatch
       rows, the SNDR bench and four faults are added.
     - serious
     - Budget counted in CPU-minutes, from the OS's rusage of every ngspice
       run; each trim searches its codes; mismatch samples of the trim row
       run the ASDM only; ring runs simulate one ring.
     - The README's cost table (CPU time of each bench) and the wall time of
       the clean-clone CI run.
   * - 19
     - With ss and ff on end codes and five steps over a 1.64:1 range, the
       residual is +-5.1%, which with +-5% of drift reaches 88.3 MHz.
     - serious
     - A spread target for the loop (fc at ff over fc at ss at one code at
       most 1.5) and codes spanning 1.8:1 in steps of at most 9%.
     - The core sweep (``make core-sweep``, recorded in ``doc/corners.rst``).
       Not met: the spread is 1.86 and the steps reach 15%; the row
       asdm_loop_delay stays on the pending list with its attempts.
   * - 20
     - A model fault of a wrong filter capacitor only moves fc, which the
       SNDR sweep over fc hides.
     - serious
     - The model's fault must be one the sweep cannot hide, such as the ring
       control capacitor left out.
     - The ring control node has no capacitor in this design (its devices
       set its time constant), so that fault does not apply. The planted
       fault ``tests/faults/ring_mirror_small_area.patch`` shrinks the ring's
       pbias mirror device to a sixteenth of its area at the same W/L, which
       keeps f1, f2 and fc and raises the rings' FM noise at every fc, so the
       sweep cannot hide it; ``sndr`` catches it (46.4 dB at tt by hand on
       commit 69b3086; the fault run of the whole sign-off in the README).
   * - 21
     - Dropping the wake-up bench's stop would leave a restart from a real
       stop untested.
     - moderate
     - A stop of 100 ns and a restart are kept.
     - ``wakeup`` bench (first wake from the operating point with en low,
       restart after 100 ns).
   * - 22
     - A core row that measures delay from a step sees another delay than the
       loop's, where the Schmitt sees a slow ramp.
     - moderate
     - The core's row is its closed-loop ASDM frequency with the filter's kit
       R and C around it.
     - Row asdm_frequency_core of ``signoff/hurla_asdm_core.toml``.
   * - 23
     - Corner ring runs at 10 ps against converter runs at 20 ps bias the gain
       by the difference.
     - moderate
     - Every run whose ring frequencies are compared steps at 10 ps, chosen
       from a study at 20, 10 and 5 ps.
     - ``make timestep``; README section Simulation cost.

Fourth reading
--------------

With the whole specification built, the landed design was read again and its
extracted ASDM was taken apart stage by stage in simulation at tt (hys codes
0, 4 and 7, zero input, and the same core with its driver replaced by an ideal
one at the three trim points). The planned changes were then read by one
reviewer who had no part in them, by reading and with an ideal numerical
model of the loop, without circuit simulation (cases 29 to 36). The driver
was resized and the filter moved to 40 kohm after this reading. "Waits" marks
an item that the trim and bias rework takes up next; such items stand on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The filter's R and C corners alone move fc at one code by 1.67 between
       the ss and ff trim points, and the drawn core with an ideal driver
       spreads 2.1:1. The Schmitt's hysteresis is a tail current times a poly
       degeneration resistor, so it does not fall as R rises.
     - serious
     - Waits. The hysteresis must fall as R rises (a square-law trip point at a
       poly-referred current gives R^-1/2), for a one-code spread of at most
       1.6 and eight codes over at least 1.9:1 in steps of at most 10%.
     - ``trim`` at the three corners (it prints fc at every code it runs) and
       the core sweep, which gives a spread of 1.87 and a span of 1.51:1 with
       the resized driver; pending hys_trim_steps.
   * - 25
     - The driver took 1.5 to 1.6 ns from the Schmitt's decision to pwm at
       Vdd/2 on the extracted core, half of the loop's delay, because its first
       stage is a mirror with 1 um legs whose nodes carry 5 to 9 fF of wiring.
     - serious
     - First stage resized (1.5 um legs, mirror ratio 4, 7 um pull-ups) and
       output devices halved with the 40 kohm filter. The driver now takes
       0.90 ns on the falling edge of pwmp and 0.62 ns on the rising one at
       tt. The 0.3 ns budget is not met: the Schmitt's outputs cross at
       0.23 V/ns, and four recorded attempts at the driver are in
       ``doc/failures.rst`` (Driver half of the extracted loop's delay).
     - ``trim`` prints td and each stage's share at every corner
       (``delay_driver_fall_ns``, ``delay_driver_rise_ns``); pending
       asdm_loop_delay.
   * - 26
     - At hys code 0 the Schmitt does not regenerate, so that code is a slow
       linear stage and the trim's fast end is set by delay.
     - serious
     - Waits. Every code must regenerate at every trim point.
     - Trip points of the core ramp at every code and trim point (core sweep).
   * - 27
     - The schematic was designed with 2 to 3 fF on each node, while the drawn
       core has 10 to 16 fF on the preamplifier and Schmitt outputs, and the
       loop slowed from 123 to 72 MHz on code 0.
     - moderate
     - The driver was designed in a deck that keeps the extracted
       preamplifiers and Schmitt and gives the driver's nodes 3 to 6 fF of
       estimated wiring. The redrawn driver's nodes carry 3 to 9 fF. Every
       signed-off run simulates the extracted core.
     - asdm_frequency (met at tt on code 1, 78.4 MHz) and asdm_frequency_core
       on the extracted core.
   * - 28
     - Power had 25 uW of slack, so a faster loop had no room of its own.
     - moderate
     - Rin = Rfb = 40 kohm with half the capacitance keeps tau and halves the
       filter's drive. The README gives the measured split by block.
     - supply_power (1.551 mW at tt); the ``power_split`` bench.
   * - 29
     - With codes held, 2 td grows by about 0.55 ns from the ss trim point to
       ss_cold, which alone moves fc by 8 to 9%, and the bias holds h/s rather
       than h/s + 2 td.
     - serious
     - Waits. The half period h/s + 2 td within +-4% at every core-sweep
       point; a self-biased bias is allowed with a start-up circuit and a row
       that shows its start-up.
     - Core sweep (-15 to +16% with the resized driver); asdm_frequency at
       ss_cold and ff_hot; pending asdm_frequency_range and bias_mix.
   * - 30
     - A span of 2.3:1 cannot be trimmed with eight codes that all regenerate,
       so the ss part sits on end code 0 and the ff part on end code 7.
     - serious
     - Waits, with case 24: R-tracking hysteresis, so that a span of 1.9:1 is
       enough.
     - ``trim`` at the three corners; core sweep. Today the ss part takes end
       code 0 and the ff part code 6.
   * - 31
     - The gain budget left out the ring control node, which takes 2 to 3%, so
       the listed terms exceed +-5%.
     - serious
     - Waits. A ring-node line of at most 1.5% at 80 MHz at every corner, sized
       against the SNDR sweep, and the function rows with 1% of margin.
     - function_typical and function (-6.8% at tt); sndr.
   * - 32
     - Power cannot pay for the delay budget with class-A stages, an inverter
       on a Schmitt output draws static current, and a recorded faster
       variant cost 0.59 mW for the core.
     - serious
     - The 40 kohm filter saves about 40 uW. The driver's only static current
       is one mirror leg of 1.5 um on the low Schmitt output.
     - supply_power; the README's power breakdown.
   * - 33
     - Regeneration checked only at the trim points misses a held code that
       goes soft at 1.62 V and -40 C or latches at ff with low supply and heat.
     - serious
     - Waits. Every code regenerates without latching at every core-sweep
       point and crossing.
     - Core sweep; crossing runs.
   * - 34
     - tau up to 80 ns at tt is 103 ns at the high R and C corner, a corner
       frequency inside the 2 MHz channel.
     - moderate
     - tau stays near 40 ns at tt with the 40 kohm filter.
     - The filter block run of the ``sndr`` bench, which prints tau.
   * - 35
     - Smaller driver output devices raise their on-resistance against Rfb, a
       gain term that differs by corner, and save little time.
     - moderate
     - The output devices are sized by their share of Rfb: 10 and 4 um against
       40 kohm keep the share that 20 and 8 um had against 20 kohm.
     - function_typical and function.
   * - 36
     - CI was capped at the present 280 CPU-minutes while the plan budgets
       200, and 280 would pass the 120-minute limit on 2 cores.
     - moderate
     - The loop work adds no bench to CI. The trim bench adds one slow ramp and
       one operating point at each corner, about 18 s of CPU each.
     - The README's cost table; pending ci_time.

After the trim rework
~~~~~~~~~~~~~~~~~~~~~

The Schmitt got a short degeneration resistor and a wider code span, the
filter a 2.9 pF capacitor on each side (tau about 58 ns at tt) and the ring's
control diode three quarters of its area. Each case of the fourth reading is
now covered by these runs and rows. "The CI run" below is the ``.ci/run`` of
commit 0c5cbb4, and the core sweep and crossing runs are those of
``doc/corners.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - #
     - Covered by
     - Where it stands
   * - 24
     - ``trim`` at the three corners (fc at every code it runs); the core
       sweep at the three trim points; pending hys_trim_steps
     - The one-code spread is 1.75 to 1.93 against 1.6. Four recorded
       attempts at a hysteresis that falls as R rises are in
       ``doc/failures.rst``.
   * - 25
     - ``trim`` prints td and each stage's share at every corner
       (``delay_driver_fall_ns``, ``delay_driver_rise_ns``) in the CI run; pending
       asdm_loop_delay
     - Open: the driver takes 0.83 and 0.67 ns at tt and 1.76 and 1.11 ns at
       ss_cold.
   * - 26
     - The core sweep's ``schmitt_slope_code*_v_per_ns``; pending
       hys_trim_steps
     - Open by choice: code 0 sits at the Schmitt's fold so that the ss trim
       point reaches 80 MHz.
   * - 27
     - asdm_frequency and asdm_frequency_core on the extracted core in the CI run
     - The sizes were chosen on the drawn core itself, extracted with changed
       parameters, because the wired schematic read up to 13% fast.
   * - 28
     - supply_power in the CI run; the ``power_split`` bench in the README
     - Met.
   * - 29
     - The core sweep's held points; asdm_frequency at ss_cold and ff_hot in
       the CI run; pending asdm_frequency_range and bias_mix
     - The locked corners are met (74.0 and 80.4 MHz); the held code drifts
       by -18 to +22% over the whole range.
   * - 30
     - ``trim`` at the three corners; the core sweep; pending hys_trim_steps
     - The codes span 1.8 to 2.0:1, and the ss and ff parts take end codes 0
       and 7.
   * - 31
     - function_typical and function in the CI run; sndr in the CI run; the ring
       control node's share from a fixed-duty PWM deck (``doc/failures.rst``,
       Converter gain of -5 to -7%)
     - Met with the 72 um2 control diode: the ring's share is 1.34% at ff_hot
       and 0.9% at tt at 80 and 76 MHz.
   * - 32
     - supply_power and the README's power breakdown
     - Met; the loop's speed was not bought with current.
   * - 33
     - The core sweep's slope at every held point; the crossing runs; pending
       crossing_benches and hys_trim_steps
     - No held code latches; code 0 never regenerates.
   * - 34
     - The filter block run of ``sndr`` in the CI run, which prints tau
     - tau is about 58 ns at tt, under 60 ns.
   * - 35
     - function_typical and function in the CI run
     - Met.
   * - 36
     - The README's cost table
     - Met in the CI run: 21 minutes and about 129 CPU-minutes on 8 cores.


Fifth reading
-------------

With every locked row met at the three corners, the landed design was read
again and its trimmed ASDM was run with the codes held at the four ends of
the supply and temperature range at each process corner (the trim bench
through ``signoff sim`` at 12 points, and with 8 mismatch samples at each
corner, cases 37 to 40). The planned changes to the loop's regime, the
second channel and the calibrated gain were then read by one reviewer who had
no part in them, by reading and hand arithmetic (cases 41 to 45). The loop's
new regime was not reached, so the fixes of cases 39, 40, 44 and 45 stand as
attempts, and cases 41 to 43 wait for the second channel and the calibrated
gain. "The trim runs" below are the trim bench at the 12 ends and with 8
samples at each corner on the working tree after commit 05b7911
(``doc/corners.rst``, The locked row at the ends of the range).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The three locked corners sit where supply and temperature pull against
       each other. With the codes held, tt runs at 62.2 MHz at 1.62 V and
       85 C and at 90.1 MHz at 1.98 V and -40 C, and 7 of the 12 ends leave
       72 to 88 MHz while the row passes at its corners.
     - serious
     - The row holds the codes at 1.62 and 1.98 V and -40 and 85 C at each
       corner, and so does the core's own row.
     - asdm_frequency and asdm_frequency_core, missed at 7 of the 12 ends
       (pending).
   * - 38
     - The mismatch row ran at tt only. At ss_cold 6 of the 8 samples run
       below 72 MHz (64.4 to 74.2 MHz).
     - serious
     - The mismatch rows run 8 samples at each of the three corners.
     - asdm_frequency_mismatch and asdm_frequency_core_mismatch, missed at
       ss_cold (pending).
   * - 39
     - 2 td is 4.2 to 6.1 ns of the half period at tt and h/s only 1.3 to
       1.9 ns, so the loop is a delay oscillator that neither code nor bias
       holds, and the bias makes h/s rise with temperature.
     - serious
     - A trip that follows Vdd and is flat in temperature, so that the period
       follows tau. The trim bench prints td, each stage's share, hs and the
       Schmitt's output slope at every point. A Vdd/R bias with a trip set by
       degeneration was built and tried, and h then follows Vdd, but td is
       still 2.3 ns and fc drifts as before.
     - The trim runs; ``doc/failures.rst``, Held codes out of the window at
       the ends of the range; pending bias_mix and asdm_frequency_range.
   * - 40
     - td drifts by about 20% over the range, which at td = 1 ns is already
       6% of the half period next to a trim residual of 5%.
     - serious
     - td near 0.5 ns, or a trip tilted against the delay. Neither was
       reached: a tilted current slows the stages as much as it moves h, and
       the Schmitt alone takes about 0.75 ns through its fold with no load.
     - The trim runs (td 1.71 to 3.07 ns); pending asdm_loop_delay.
   * - 41
     - A gain word of 1 + (g - 128)/1024 cannot reach a common gain, because
       f1 is not trimmed and R2's corners alone spread the counts per volt
       1.34:1 between the ss and ff trim points.
     - serious
     - Waits for the calibrated gain. The word's range follows f1 at the ss
       and ff trim points with mismatch, with the nominal gain at or below the
       slowest part.
     - Not built.
   * - 42
     - First-order shaped rounding to one count costs about 0.5 dB of SNDR at
       ss_cold, and plain rounding to one count gives about 36 dB.
     - serious
     - Waits for the calibrated gain. At least 5 fractional bits rounded
       plainly, or 2 with first-order shaping, and the SNDR bench converts
       through the scaled readout.
     - Not built.
   * - 43
     - Raising the ASDM's power would take it from the VCO input networks and
       the ring bias, which carry 97% of the FM noise.
     - serious
     - The ASDM stays at most 0.41 mW. More current was tried only on the
       design deck (40 uA of bias, about 0.58 mW), where it still did not hold
       fc.
     - supply_power and sndr in the CI run; ``doc/failures.rst``.
   * - 44
     - The Schmitt's output node is spent before the Schmitt is counted: the
       driver's input, about 11 fF, and 10 to 16 fF of wiring.
     - serious
     - The node lightened on the design deck (8 fF of wiring, 2 to 3 um of
       driver input). The Schmitt gained 0.1 to 0.3 ns and the driver lost
       more, and the Schmitt's delay does not follow C over its net
       transconductance.
     - ``doc/failures.rst``, Held codes out of the window at the ends of the
       range; pending asdm_loop_delay.
   * - 45
     - At tau = 30 ns the ff part's top code needs a trip where the Schmitt
       sticks.
     - moderate
     - tau stays 57.5 ns at tt. The 40 to 45 ns of the plan goes with the new
       regime, which was not reached, and the held codes were not changed.
     - The core sweep's slope at every code (``doc/corners.rst``); no code
       latches at the trim points or the ends.
   * - 46
     - Held codes put the loop at the 100 MHz readout clock at 1.98 V and
       -40 C; its PWM ripple folds into the band.
     - critical
     - Filter fed from a bias rail falling with Vdd, rising with temperature.
     - ``sndr_held``, 12 ends.
   * - 47
     - Stage 0 reaches its flop through the ring clock's tree; a decoder
       taking the half cycle from it misreads samples near its edges.
     - serious
     - The half cycle comes from stages 1 to 14.
     - ``logic``, stage 0 late; the flow's stage-0 margin.
   * - 48
     - The ss part trims to code 0, 3.4% slow; held, it drifts under
       72 MHz at 1.62 V.
     - moderate
     - Fixed cross-coupled load 3.3 um, bit 1 1.3 um (row 49): code 0 at 79.2 MHz.
     - Trim bench, 12 ends.
   * - 49
     - Held at 1.98 V and -40 C, the ss part's code 0 barely regenerates, so
       the loop delay follows the input and the PWM carries a third harmonic.
     - serious
     - Fixed cross-coupled load 3.3 um, bit 1 1.3 um.
     - ``sndr_loop`` at that end.
