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
       samples (asdm_frequency_mismatch).
   * - 2
     - Three hys bits in 7% steps span 1.61:1, short of the 1.96:1 of
       hysteresis that the ss and ff trim points need.
     - serious
     - Bias currents from res_high_po so that the untrimmed hysteresis tracks
       R. The trim script reports an end code.
     - ``trim`` bench at ss_cold and ff_hot; trim script tests with end-code
       and dead-code cases (``tests/test_trim.py``). Step sizing from
       mismatch runs at the ss and ff trim points waits for the corner work.
   * - 3
     - With codes held, the drift over supply and temperature is -11% to +12%
       under any single law for h, so asdm_frequency fails at ss_cold or
       ff_hot.
     - serious
     - Bias mixes VGS/R and (Vdd - VGS)/R so that h follows Vdd and is flat in
       temperature, with no feedback loop.
     - ``trim`` bench at every corner. The core sweep over 1.62/1.98 V and
       -40/85 C at the ss and ff trim points waits for the corner work.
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
     - ``convert`` bench with the readout in the loop. The logic bench with
       reset at many ring phases and swept counter latency, and the flow's
       slack rows, wait.
   * - 7
     - The SNDR budget assumed a ring figure of merit of 158 dB; current-starved
       rings reach 150 to 155 dB.
     - serious
     - Budget at 154 dB with 0.5 mV of comparator noise, about 51.5 dB in all.
       The ring control low-pass is 2 ns and ring power is the lever.
     - Waits for the behavioural model and the ``sndr`` bench.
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
     - CI wall time and per-bench CPU time in the README. The planted faults
       wait.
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
     - Every row at ss_cold.
   * - 14
     - A preamp gain of 2.25 puts the Schmitt's trip points beyond its pair's
       linear range, so the top hys code can stick the loop.
     - moderate
     - Preamp gain about 1.2 each and tau of 30 to 40 ns, so h is 0.11 to
       0.15 V.
     - ``trim`` bench, which runs all eight codes and drops dead ones.
   * - 15
     - wakeup and sndr used middle codes; an untrimmed ss part lands near
       66.7 MHz, where the SNDR is 39 to 49 dB.
     - moderate
     - Both benches trim first.
     - ``wakeup`` bench trims first; ``sndr`` waits.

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
     - Waits for the behavioural model and the ``sndr`` bench.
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
     - The cosimulation deck ``benches/readout_cosim.sp``; the check in the
       logic bench waits.
   * - 4
     - Rows that the specification wants extracted sit in a configuration
       that judges schematics; once the core is drawn and its wire estimates
       removed, they would run with no wiring capacitance.
     - serious
     - Once the core is drawn, ``trim`` and ``static`` include its extracted
       netlist and fail when it is missing; schematic runs keep the wire
       estimates.
     - Waits for the layout of hurla_asdm_core.
   * - 5
     - The loop delay appears four times in the period (4 td / T), 19 to 32%,
       not 12%; a td drift of 0.16 ns after trim uses the whole 5% drift
       allowance.
     - serious
     - The share is 4 td / T. The bias is to hold the whole period, with h/Vdd
       falling as td rises; a limit on td drift from the trim point comes with
       the corner work.
     - ``trim`` bench at ss_cold and ff_hot shows the drift; the td row waits
       for the corner work.
