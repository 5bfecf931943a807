Design failures
===============

Each entry is a failure met while the design was built, with its cause and the
fix that went in. Entries are grouped by block. The figures come from
design-mode runs (``signoff sim``) at tt unless a corner is named. Most of them
were block decks written for the purpose and not kept; the converter figures
come from the ``convert`` and ``static`` benches, and the ring-gain figures from
a deck that drove the VCO with a fixed-duty PWM at 77.5 MHz.

ASDM
----

Preamplifier gain of 2 to 3
   The lvt NMOS pair at low overdrive has a gm/Id of about 23, against 10 to 15
   for the lvt PMOS loads, so the gain stayed at 2 to 3 even with a small
   cross-coupled weight. Fixed with a res_high_po degeneration resistor
   between the two halves of a split tail, which brings the gain to 1.28.

Schmitt hysteresis of about 10 mV at the filter node
   The Schmitt pair ran in weak inversion, where the cross-coupled loads trip
   after a few tens of millivolts. Fixed with source degeneration in the
   Schmitt as well.

Loop delay of 1.7 ns at tt
   The Schmitt switches over softly: at its fold the output node's net
   conductance goes to zero, so its time constant is set by C/gm, which
   headroom limits and current does not change. With 3, 4, 6 and 8 tail units
   the Schmitt alone took 0.79, 0.99, 0.72 and 0.74 ns. A second pass removed
   one driver stage, halved the preamplifier delay and resized the Schmitt,
   and reached 1.2 to 1.4 ns at tt, but it narrowed the hys trim range from
   1.64:1 to 1.36:1, so it was not taken. Only a faster input ramp (a preamp
   gain of 1.88, 0.50 ns) helped, and that puts the Schmitt's trip points
   outside its pair's linear range. A third pass on scratch copies combined a
   6 pF filter capacitor (tau about 60 ns), preamplifiers of gain 1.6 and the
   shorter driver: td fell to 1.0 to 1.1 ns at tt and the duty-slope error to
   -1.84%, but h became so small that td set most of the period, the codes
   spread 2.1:1 between the ss and ff trim points and the ss trim point fell
   between two codes (88.2 and 74.2 MHz). Not taken either. The duty-cycle
   slope stays 3.1% low at tt, and the 0.6 ns budget stays open.

Loop delay still 2 ns after the corner work
   Measured from the filter node crossing the Schmitt's slow-ramp trip to
   pwmp crossing Vdd/2, td is 2.0 ns at tt, 2.4 ns at the ss trim point and
   1.7 ns at the ff trim point (the 1.67 ns above came from another measure).
   The Schmitt's high output falls linearly for about 2.4 ns at tt (4 ns at
   ss) before it regenerates, because the cross-coupled load that holds it is
   in triode and the node integrates at C over a small net conductance. So
   current, widths and the driver hardly move td. These variants were tried
   in scratch netlists and measured with the core sweep, td at tt:

   =========================================================  ===========  =========================
   Variant                                                    td (ns)      Result
   =========================================================  ===========  =========================
   Schmitt tail doubled                                       1.87
   Preamplifier degeneration halved                           1.84         code span 1.55
   Driver differential stage twice as wide                    2.04
   Schmitt loads halved                                       1.83
   Schmitt loads at L = 0.3 um                                             codes 4 to 7 latch
   Schmitt B/A = 3                                                         codes latch
   Schmitt degeneration halved                                1.83         code span 1.55
   Filter C halved (tau 20 ns)                                1.82         code span 1.42
   Driver buffer removed, inputs swapped                      1.70
   Cross loads at L = 0.3 um, W doubled                       2.25         code 0 dead
   Loads halved, tail doubled, degeneration halved            1.58         ff/ss 2.07, 0.59 mW
   =========================================================  ===========  =========================

   None was taken: the best one raised the ff/ss spread to 2.07 and the core's
   power over its 0.5 mW budget. These variants moved the Schmitt and left
   the driver, which the stage-by-stage run below shows to be half of the
   extracted loop's delay.

Driver half of the extracted loop's delay
   With the core extracted, the driver took 1.5 to 1.6 ns at tt from the
   Schmitt's decision (sp = sn) to pwmp at Vdd/2, 0.9 ns of it in its first
   stage, a current mirror with 1 um legs whose nodes carry 5 to 9 fF of
   wiring. The driver was redesigned in a design deck that keeps the
   extracted preamplifiers and Schmitt and puts a schematic driver with
   estimated wiring behind them (the drawn driver of commit 499d716 read
   1.43 ns and 73.8 MHz there at code 0, against 1.57 ns and 71.7 MHz
   extracted). Attempts, at tt:

   .. list-table::
      :header-rows: 1
      :widths: 50 16 34

      * - Variant
        - Driver (ns)
        - Result
      * - Mirror legs 0.42 to 1.5 um, mirror ratio 4 to 8, pull-up sized to
          balance it, inverter kept or removed, outputs halved
        - 0.62 to 1.2
        - taken at 1.5 um legs, ratio 4, 7 um pull-up, outputs halved
      * - Weak cross-coupled NMOS, PMOS or both on the first stage (0.42 um,
          L = 0.15 to 2 um)
        - 0.78 to 1.0
        - no gain, adds hysteresis
      * - A skewed or split-gate inverter on each Schmitt output behind an
          NMOS follower, no mirror
        - loop dead or at 37 to 60 MHz
        - the threshold must sit in the 130 mV between the low level and the
          crossing
      * - Falling-edge pulses from each side into an SR latch
        - 0.70 to 1.3
        - two more gates in the path

   The 0.3 ns budget is not reached, and the cause is the Schmitt, not the
   driver. At the crossing each Schmitt output moves only about 0.23 V/ns, at
   code 7 as at code 4, and the rising output starts to move only at the
   crossing. A differential first stage needs about 100 mV of its input to
   swing, and the node that must rise waits for the rising Schmitt output to
   turn its mirror off. Every node of a first stage driven by the Schmitt
   therefore has one fast edge and one slow one, and no gate after it can
   tell the two transitions apart inside the window without a latch that
   adds its own delay. The resized mirror stage takes 0.7 to 0.8 ns on the
   falling edge of pwmp and 0.5 ns on the rising one at tt on the design
   deck, and the trimmed loop runs at 78.4 MHz on code 1 at tt on the
   extracted core (core configuration, ``signoff run`` by hand on the working
   tree after commit 499d716). Rin = Rfb = 40 kohm with half the capacitance
   keeps tau and halves the filter's drive current, which pays for the
   first stage's 1.5 um legs and lets the output devices be half as wide for
   the same share of Rfb. The driver's budget stays on the pending list
   (asdm_loop_delay) until the Schmitt regenerates faster.

Bias that holds fc over temperature
   A long PMOS as the supply switch, used as a MOS resistor, cut the current
   to 10.7 uA and made the drift worse (-15.7% at 1.62 V and 85 C). Probes
   with ideal sources showed that a current proportional to Vdd and falling
   by 0.3%/K would flatten the tt drift to about +-5.4% with a faster Schmitt,
   but every loop-free mix of a resistor current and a diode's tried here
   comes out as (Vdd - VGS)/R1 - VGS/R2, which rises with temperature. The
   mix stays on the pending list (bias_mix).

Wider preamplifier tails gave no headroom
   Widening the tails alone raised their current 1.5 times, so VGS did not
   fall. The bias diode and every tail unit are widened together (W = 12 um),
   which keeps the currents and gives 107 mV over the headroom rule at the
   first preamplifier at ss_cold.

Headroom read at the wrong operating point
   With the loop closed the operating point lands on the driver's balance
   with the filter node at 0.4 V and en low. Headroom is read at the core's
   balanced operating point instead, inputs at Vdd/2 and en high.

Headroom of 95 mV at ss with low R and C
   The trim bench, which now prints each pair's headroom, gave the first
   preamplifier's tail 95 mV above its saturation voltage at the crossing of
   ss devices with low R and C at 1.62 V and -40 C, against 100 mV by the
   rule. The bias is a (Vdd - VGS)/R reference, so low R raises every tail's
   current and the pair's VGS with it, which the locked ss_cold corner with
   high R does not show (107 mV there). Not fixed yet: the bias is reworked
   with the trim (pending bias_mix and crossing_benches).

Hysteresis that falls as R rises
   The one-code spread (fc at the ff trim point over fc at the ss trim point,
   same code) must be at most 1.6 for eight codes in 10% steps to cover the
   process. Four attempts were run on a design deck, the schematic core with
   the drawn core's wiring added net by net (as in the ``core_wired`` bench),
   at the three trim points; none is kept:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - One-code spread
        - What went wrong
      * - No degeneration, 2 um pair, so the trip is set by the pair's
          square-law overdrive at a poly-referred current
        - 1.77 to 1.88
        - the trip follows R, but the delays do not
      * - Schmitt loads at L = 0.25 to 0.5 um
        - 1.6 to 2.1
        - trip at ss over trip at ff at equal current fell from 1.76 to 1.15
          to 1.3, but the loads' gate area slowed the Schmitt to 1.8 ns at the
          ss trim point and code 7 latched there
      * - Preamplifier gain of 1.75 (cross-coupled weight 3 of 8) with a 1 um
          Schmitt pair
        - 1.38 to 1.55
        - the filter-referred hysteresis shrank so far that the eight codes
          spanned only 1.2:1
      * - The same tail current at every process (ideal source)
        - 1.57 at code 0, 1.84 at code 7
        - the trip still spreads with the PMOS loads

   The cause is the loop delay. At 80 MHz 2 td is about 70% of the half
   period, td alone spreads 1.35 to 1.45 between the ss and ff trim points,
   and with short PMOS loads the Schmitt's trip is 1.76 times larger at ss
   than at ff at equal current, so it adds to the filter's 1.67 instead of
   taking from it. The spread falls to 1.6 only with td near its 1 ns budget.
   The design keeps the short loads, a 1.5 um degeneration resistor and a
   wider code span, and takes end codes at the ss and ff trim points
   (pending hys_trim_steps).

Half period with codes held
   With ideal tail current sources the ASDM frequency moves only 0.18% for 1%
   of tail current at tt (78.0, 82.1 and 84.4 MHz at 0.8, 1 and 1.25 times
   18.3 uA, design deck), because the hysteresis grows as fast as the
   preamplifiers and the Schmitt speed up. With the current held constant the
   held code still drifts by -16 to +19% over 1.62 and 1.98 V and -40 and
   85 C. No bias current can hold h/s + 2 td while td is 2 ns and most of it
   is in the driver and the Schmitt's slow edge (pending bias_mix and
   asdm_frequency_range).

Held codes out of the window at the ends of the range
   With the codes trimmed at 1.8 V and 27 C and held at 1.62 and 1.98 V and
   -40 and 85 C, the loop leaves 72 to 88 MHz at 7 of the 12 ends (62.2 MHz at
   tt, 1.62 V, 85 C and 90.1 MHz at tt, 1.98 V, -40 C; trim bench through
   ``signoff sim`` on the working tree after commit 05b7911). The half period
   is h/s + 2 td, and 2 td is three quarters of it, so fc follows the speed of
   the Schmitt and the driver. Five attempts were run on a design deck, the
   schematic core with the drawn core's wiring added net by net (the netlist
   of the ``core_wired`` bench) in the trim bench's loop, at tt with hys code 3
   unless named. The deck reads fast against the drawn core, so a drift it
   shows is not smaller there. The table gives fc at the trim point and then at
   1.62 V and -40 C, 1.62 V and 85 C, 1.98 V and -40 C, 1.98 V and 85 C.

   .. list-table::
      :header-rows: 1
      :widths: 34 30 36

      * - Attempt
        - fc (MHz) and drift
        - What went wrong
      * - None (the design as drawn)
        - 77.3, then 76.1, 63.9, 90.8, 75.9 (-1.6, -17.3, +17.5, -1.8%)
        - td is 2.33 ns, of which the Schmitt takes 1.25 and the driver 0.63
      * - A trip that follows Vdd: a tail current of Vdd/R with R of
          res_high_po, a 6 um degeneration resistor in the Schmitt so that
          I Rdeg sets most of its trip, tau 42.5 ns (2.1 pF)
        - 76.3, then 76.9, 65.0, 87.7, 73.9 (+0.8, -14.8, +14.9, -3.2%)
        - h now follows Vdd (with a 12 um resistor h/Vdd moves by +1.6 to
          +8.7% at the four ends, against -7.3 to +18.9% today), but td is
          still 2.34 ns and drifts by -17 to +18%
      * - The same with the current tilted against the delay (rising as
          Vdd^1.5, falling 0.3%/K)
        - 76.3, then 76.8, 62.7, 83.5, 73.6 (+0.6, -17.9, +9.5, -3.5%)
        - at 1.62 V and 85 C the smaller current slows the preamplifiers and
          the Schmitt (td 3.02 ns against 2.77), which takes back what the
          smaller h gives
      * - The Schmitt's output node lightened: 8 fF of wiring on sp and sn
          instead of 15.7, and the driver's input cut from 8.5 to 2 um of
          gate (mirror legs of 0.42 to 0.8 um with mirror ratios of 8 to 10,
          pull-ups of 1.2 to 1.6 um)
        - td 2.88 to 3.07 ns against 2.40 (6 um degeneration)
        - the Schmitt gained 0.25 to 0.29 ns and the driver lost 0.7 to 0.9
          ns. The wiring cut alone took td from 2.33 to 2.19 ns.
      * - The same node with 3 um of gate on each Schmitt output: 1.8 um
          pull-ups and 1.2 um mirror legs over a 1.5 times mirror, both of
          the driver's edges matched
        - td 2.93, 2.43 and 2.52 ns at ss 1.62 V -40 C, ss 1.98 V -40 C and
          tt, against 2.64, 2.22 and 2.33
        - the Schmitt gained 0.12 to 0.18 ns, and the first stage lost more
          on a third of the current and drifts more with supply
      * - More current: the Vdd/R source at 25, 32 and 40 uA instead of 19,
          with I Rdeg held, code 2
        - -13.8 and +11.6%, -11.9 and +8.6%, -10.0 and +5.9% at 1.62 V and
          85 C and at 1.98 V and -40 C (-15.5 and +14.9% at 19 uA)
        - 40 uA would take the core to about 0.58 mW against its 0.41 mW,
          and the Schmitt's share stays 1.3 to 1.6 ns

   The bias of the second attempt was also built as a block, a (Vdd - VGS)/R
   branch with a self-biased VGS/R loop and a start-up device, whose VGS terms
   cancel. It gave 18.9 uA at tt, I R/Vdd within +-0.34% over three processes,
   three supplies and three temperatures, 55 uW and a start-up within 85 ns.
   The second attempt was also drawn and extracted: the Magic script with the
   6 um resistor, the built bias and 2.1 pF, trimmed at the three corners with
   the trim bench (``signoff sim`` on a copy of the working tree after commit
   05b7911). The tt part trims to code 2 at 79.3 MHz and drifts by -16.3% at
   1.62 V and 85 C and +17.9% at 1.98 V and -40 C, and 6 of the 12 ends leave
   the window (66.4 to 99.6 MHz). Neither the bias nor the resistor was taken,
   because the loop gains little from them while the delay sets the period.

   With no wiring on any net of the core and every tail doubled (about
   0.55 mW), td is still 1.29 ns at tt and code 5 drifts by -12.2 and +8.5%.
   The plan takes the Schmitt's delay as its regeneration, C over the
   difference of the cross-coupled and diode transconductances, but the delay
   does not follow it. With the filter node driven by a ramp of 30 mV/ns the
   core took 1.61, 1.63 and 1.62 ns from the slow-ramp trip to sp = sn at
   codes 1, 4 and 7, whose regenerative transconductances at balance differ
   3.6:1, and 1.87 and 1.56 ns at 15 and 60 mV/ns. The pair is linear, so
   through the half period the high output's cross-coupled load moves from
   deep triode toward saturation and the output droops all the way. It leaves
   the fold at the pace of its input, with a conductance that goes to zero
   there, so neither current nor capacitance moves it much. Driven from ideal
   sources with no driver and no wiring, the Schmitt alone still takes 0.75 to
   0.94 ns from its trip to sp = sn at 30 mV/ns. With every device a third as
   wide it takes 0.72 and 0.67 ns at codes 4 and 7, and 1.40 and 1.30 ns once
   the driver and 8 fF of wiring load it. The half period's drift must stay within about 5% next to
   a trim residual of 5%, which with td drifting by 20% needs td near 0.5 ns.
   No design of this topology within the power budget was found that holds
   80 MHz inside the window at the ends of the range, so none was taken
   (pending asdm_frequency and asdm_loop_delay).

SNDR of 25 to 29 dB with codes held next to the readout clock
   With the codes trimmed at 1.8 V and 27 C and held, the loop ran on its
   delay and rose with the supply, and at 1.98 V and -40 C it reached the
   100 MHz sample clock: the ff part at 101.0 MHz on the trim bench. The ring
   phase carries a ripple at fc of a few counts, and sampling at 100 MHz
   folds it to |fc - 100 MHz|, inside the band, where the first difference
   does not remove it. The ``sndr_held`` bench runs the model at each of the
   12 ends with the block parameters taken there and its hysteresis scaled
   so that its fc matches the transistor loop's; on the landed design
   (commit 0a4e3d3) it gave 25.6 dB for the ff part at 1.98 V and -40 C.
   The SNDR bench had swept the model's fc over 72 to 88 MHz at the three
   locked corners only, so it never met fc next to 100 MHz.

   The filter was fed from vdd through the driver, so the slope of the
   filter node, and with it fc, followed the supply. It is now fed from a
   rail of the bias, vfb = 2.48 fb - 0.43 Vdd, where fb is a reference made
   of PTAT and flat currents in a resistor: vfb falls as Vdd rises and rises
   about 0.3%/K, against the loop's delay, which shrinks with Vdd and grows
   with temperature. Two feedback inverters, with lvt PMOS on their own
   n-well whose source and body sit on vfb, drive the filter, and the PWM
   inverters drive only the VCO inputs. The tails take a current that is
   flat in temperature and supply. The attempts, at tt unless named:

   .. list-table::
      :header-rows: 1
      :widths: 34 30 36

      * - Attempt
        - Figure
        - What went wrong, what was kept
      * - The rail from ideal sources on the design deck, before any circuit
        - held drift about -9 to +10% against -18 to +22%
        - kept as the target of the bias
      * - Feedback inverters with standard PMOS on vfb
        - too weak at the cold rail of about 0.95 V; the model's fc missed
          the transistors' by more than 5%
        - lvt PMOS of 16/0.35 um; the model now misses by -0.8 to +1.4%
      * - The bias with a PTAT core of 0.95 uA
        - vfb noise 2.56 mV rms over 0.1 to 2 MHz at tt; ``sndr_held``
          49.6 to 51.7 dB, failing at the 85 C ends
        - vfb's noise scales the fed-back signal, so it sets an SNR of about
          1/(relative noise); the core went to 3.8 uA on four times the area
          at the same density, 1.51 mV rms
      * - The rail decoupled by 0.66 pF of MIM alone
        - vfb dipped about 50 mV at each feedback edge; with 1.36 pF of
          gate oxide and the error amplifier's 20 fF the converter gain at
          ff_hot read -5.63%
        - 6.8 pF of gate oxide (MCD) with 82 fF of compensation (CG), so
          that vfb starts without ringing: -5.24% at ff_hot
      * - Bench windows of 30 to 130 ns after en
        - the bias now takes about 190 ns at tt and 320 ns at ss_cold to
          reach 0.2% of vfb, and at ss the trim found no live code
        - the ASDM and core benches start the bias at its operating point;
          the converter benches settle for 300 ns, the wake-up runs 450 ns

   With codes held, ``sndr_held`` now gives 50.7 to 54.8 dB at the 12 ends
   (worst at tt, 1.62 V and 85 C) and fc stays within 71.4 to 84.6 MHz, with
   only the ss part at 1.62 V (71.6 and 71.4 MHz) below 72 MHz (``signoff
   sim`` of ``sndr_held`` and ``trim`` at the three corners on the working
   tree after commit 0a4e3d3). The gain at ff_hot, where tau is shortest,
   read -5.24% on that tree and -4.40% in the ``.ci/run`` of commit 1720efb,
   whose only change on the converter's path is the readout's decoder, two
   clk cycles longer, which moves the 30 samples that each level's gain is
   read from; the figure therefore scatters by nearly 1% with the window,
   and the loop delay's share, about td/tau, is 4.8 to 5.3% there. The
   first preamplifier's tail has -22 mV of headroom at ss, 1.62 V and -40 C
   and 22 mV at tt there, because the filter's common mode now sits halfway
   between Vdd/2 and vfb/2 (pending crossing_benches).

The ss part's held code below 72 MHz at 1.62 V
   The ss part trims to end code 0, and with the Schmitt sized for the
   feedback rail (3.4 um of fixed cross-coupled load over a 3 um diode) code
   0 ran at 77.3 MHz at the ss trim point, 3.4% slow with no faster code. Held
   at 1.62 V the loop drifts by about -7.7%, so the ss part ran at 71.6 MHz at
   -40 C, the ss_cold corner itself, and 71.4 MHz at 85 C (trim bench at the
   12 ends, ``signoff sim`` on the working tree after commit 0a4e3d3). Before
   the rail, with the load at 3 um, code 0 ran at 87.1 MHz there. The ss part
   drifts by -7.7 to +7.8% at code 0, so its four ends fit in 72 to 88 MHz
   only if code 0 runs at 78.0 to 81.6 MHz at its trim point. The fixed load
   went to 3.25 um and bit 1 to 1.35 um, so that code 2, where the tt part trims,
   keeps its 4.6 um and code 7, where the ff part trims, its 8 um. Trim bench
   at the 12 ends with eight samples at each corner, on the drawn and
   extracted core (``signoff sim`` on the working tree after commit 2596aea):

   .. list-table::
      :header-rows: 1
      :widths: 30 20 50

      * - Fixed load and bit 1
        - ss code 0 at its trim point
        - Held at the 12 ends
      * - 3.4 and 1.2 um (as before)
        - 77.3 MHz
        - 71.4 to 84.6 MHz, the ss part's two ends at 1.62 V outside
      * - 3.3 and 1.3 um (ss and tt only)
        - 79.2 MHz
        - ss 72.8 to 85.6 MHz, tt 73.6 to 83.9 MHz: met, 0.8 MHz above 72 MHz
      * - 3.25 and 1.35 um, taken (then 3.3 and 1.3 um, next entry)
        - 80.2 MHz
        - 73.4 to 86.7 MHz, all met; ss_cold samples 65.8 to 75.9 MHz with 4
          of 8 below 72 MHz, against 64.3 to 74.1 MHz with 6 of 8 before

   The tt and ff trim points moved by less than 0.1 MHz at their codes, and
   the held drift of the ss part grew to -8.5 to +8.2%, because code 0 then
   sat closer to the Schmitt's fold, where the period is more of the delay.
   The model's SNDR with codes held stayed 50.5 to 54.7 dB and the supply
   power at tt 1.5988 mW (same tree).

SNDR of 49 dB with codes held where the ss part's Schmitt regenerates slowest
   With the fixed cross-coupled load at 3.25 um, 1.08 times the 3 um diode,
   the ss part's code 0 barely regenerates when held at 1.98 V and -40 C. The
   loop runs at 86.7 MHz there and the Schmitt's output crosses at 0.08 V/ns,
   the slowest of the 12 ends, so its delay follows the slope of the filter
   node, which the input sets, and the PWM carries a third harmonic. The model
   has a constant delay and cannot show this, and ``sndr_held`` read 52.0 dB
   at that end.

   The ``sndr_loop`` bench was built to catch it. It runs the ASDM on
   transistors through five cycles of the -6 dBFS tone and replays the PWM
   edges into the model's rings and readout, with the comparator's and the
   rail's noise from the model added as power. Read through the fitted rings
   the loop gave 51.7 dB, because the rings' unequal rise and fall (1.03 and
   1.62 ns) cancel about 8 dB of the loop's third harmonic. Read through rings
   that follow their PWM at once it gave 49.0 dB, with -51.8 dBc of third
   harmonic. Nothing shows that the transistor rings cancel it as the fitted
   ones do, so the bench reports the lower figure. The bench's transients
   came from ``signoff sim`` of ``sndr_loop`` at ss_cold, 1.98 V and -40 C on
   the working tree after commit 1c1c335 with each size below drawn and
   extracted. The replay was then redone by hand with the bench's own
   judging code, because the first runs stopped at a fault in the replay's
   end check, which is now fixed.

   .. list-table::
      :header-rows: 1
      :widths: 20 16 16 16 14 18

      * - Fixed load and bit 1
        - ss code 0 at its trim point
        - Held at 1.98 V, -40 C
        - Third harmonic, prompt rings
        - ``sndr_loop``
        - ss part at 1.62 V
      * - 3.25 and 1.35 um
        - 80.2 MHz
        - 86.7 MHz
        - -51.8 dBc
        - 48.96 dB
        - 73.4 MHz and up
      * - 3.3 and 1.3 um, kept
        - 79.2 MHz
        - 85.6 MHz
        - -56.4 dBc
        - 50.51 dB
        - 72.8 MHz and up
      * - 3.4 and 1.2 um
        - 77.3 MHz
        - 83.4 MHz
        - -61.5 dBc
        - 52.19 dB
        - 71.6 and 71.4 MHz, missed

   The last column is the trim bench at the 12 ends from the previous entry.
   The 3.3 um load is the smallest step that brings this end back over
   50 dB and still holds the ss part above 72 MHz at 1.62 V. Both margins
   are thin (0.5 dB and 0.8 MHz). A source of 1 kohm with 0.2 pF at each
   pin, and the top level's wire estimates on pwmp, pwmn, vfb and nbias,
   moved the noise-free figures by up to 1 dB (scratch decks by hand).

Preamplifier loads of standard PMOS
   Standard-Vt loads at L = 0.15 um with the lvt loads' W/L cut the two
   preamplifiers' lag by 0.1 ns at tt on the design deck, but the ss part at
   1.62 V and -40 C stopped oscillating there: each output sits one standard PMOS VSG below vdd, and
   the next pair and its tail no longer fit. The lvt loads stay.

Code 0 at the Schmitt's fold
   Even the ss trim point's fastest code ran at 80.0 MHz on the drawn core
   with the cross-coupled weight of code 0 at 3.3 um over a 3 um diode, and
   its held code ran at 70.2 MHz at ss_cold (1.62 V, -40 C; trim bench on the
   working tree before commit 1e816e4). Code 0 now has
   B = A, so the Schmitt sits at its fold on that code and the loop runs on
   its delay alone: the ss trim point reaches 86.6 MHz and ss_cold 74.0 MHz
   (trim bench, working tree before commit 1e816e4). Code 0 does not
   regenerate, which the core sweep prints as the Schmitt's output edge time
   (pending hys_trim_steps).

Wired deck read up to 13% fast at the fast codes
   The schematic core with the drawn core's wiring lumped to ground read 92.2
   MHz at code 0 at the ss trim point where the drawn core gives 80.0 MHz
   (trim bench at ss_cold on the working tree before commit 1e816e4); the
   ratio runs from 0.87 at code 0 to 1.0 at code 7, because the extraction
   also couples the two sides of each differential node. The sizes were
   chosen instead on the drawn core itself: the Magic script run with changed
   parameters and extracted with the commands signoff uses, with the
   schematic bias, filter and VCO input networks around it.

Converter gain of -5 to -7%
   Two terms took it. The loop delay lowers the duty-cycle slope roughly as
   td/tau, and the ring's control node loses gain at every PWM edge, more at
   a higher fc. A 2.9 pF filter capacitor (tau 58 ns, under the 60 ns the
   channel edge allows) took the duty slope on the design deck from -3.9% to
   -2.5% at tt. The control diode went from 96 to 72 um2 at the same W/L, so
   its node is faster: with a fixed-duty PWM of 80 MHz averaged over 48
   periods the ring's share fell from -2.37% to -1.34% at ff_hot, and at tt
   it is -0.9% at 76 MHz against -1.95% at 80 MHz before. The SNDR bench gave
   50.8 dB at tt with the smaller diode. With
   the 96 um2 diode the convert bench read -5.04% at ff_hot, and -3.75% with
   the 72 um2 one (``signoff sim``, working tree before commit 1e816e4). Half
   the area would take the ring's share to -0.5% but would double the
   diode's flicker noise, which sets two thirds of the rings' FM noise.

Redrawn leaves lost their net names
   xschem names a net only from a label, and port order follows the iopins.
   Internal nets now carry labels and the iopins are placed in port order, and
   the flattened device lists of the redrawn leaves match the first cut's.

Latch-like first driver stage
   A level shifter with a weak cross-coupled NMOS, tried as the driver's first
   stage, took 1.1 to 1.7 ns because its falling node is slow. Abandoned.

lvt PMOS at L = 0.15 um
   pfet_01v8_lvt has no model bin at L = 0.15 um. Its loads stay at 0.35 um.

"could not find a valid modelname" in the driver
   A pfet of W = 0.40 um has no model bin. Fixed by keeping every pfet at
   0.42 um or wider.

Driver output stuck near 0.9 V on paper
   A five-transistor differential stage only pulls its output down to its tail
   node. Avoided before simulation with a mirror-type differential-to-rail
   stage.

Schmitt trip points invisible in a DC sweep
   A DC sweep of the Schmitt lands on its metastable point and shows no
   hysteresis. Trip points are taken from slow transient ramps instead.

VCO
---

Ring too slow for 400 MHz
   With standard-Vt devices the 15-stage ring, with its phase buffer, hold
   device and wire load on every node, peaked at 382 MHz unstarved. Fixed with
   lvt NMOS inverters and starving devices and lvt PMOS starving devices.

f2 insensitive to R1
   With f2 close to the unstarved limit, a 42% change in R1 moved f2 by only
   3.5%. Fixed with the faster ring and a larger R1, so that f2 sits at about
   70% of the ring's maximum.

Power-down leakage of 0.79 uA at ff_hot
   pfet_01v8 at L = 0.15 um leaks about 40 nA per um at 85 C, which hit M1, the
   R2 enable switch, the ring PMOS on low-resting nodes and the second phase
   buffers. Fixed with standard PMOS at L = 0.18 um in the input network and
   the ring inverter PMOS as three 0.42 um fingers. The VCO now leaks 85 nA at
   ff_hot.

Longer ring PMOS slowed the ring
   Ring PMOS at L = 0.18 um cut f2 from 399 to 346 MHz, and a wider device was
   slower still because the ring is limited by gate capacitance. Fixed with the
   three-finger device above.

Converter gain 9% low at tt
   The first whole-converter run gave 29.4 counts per volt against 32.4 from
   the design equation. The duty cycle of pwmp accounted for 3.1% (the loop
   delay above). The rest came from the rings: with a 9 x 9 um capacitor on
   ctrl (a 2 to 2.9 ns time constant) ctrl never settled within a PWM half
   period, so the ring visited intermediate frequencies where its compressive
   frequency-to-current curve lowered the slope of mean frequency against duty
   cycle to 0.94 of f2 - f1. With 4 x 4 um (1.1 ns rising, 1.9 ns falling) the
   slope is 1.03, and with no capacitor 1.01, measured at 77.5 MHz and duty
   cycles of 0.43 and 0.57. The capacitor is now 4 x 4 um, which filters the
   PWM harmonics less than the 2 ns planned in the HURLA architecture
   (section Aliasing of the PWM harmonics).

Ring-to-ring mismatch of f1 up to 31%
   The kit models threshold mismatch only, and the lvt PMOS mirror (Avt 10.9
   mV um against 5.86 for standard Vt) with a 0.13 um2 diode and mirror leg
   dominated: over eight samples f1 spread four times more than f2. The ctrl
   diode, the mirror and the starving devices are now standard-Vt with larger
   gates (6, 4 and 10.5 um2), and f1 moves by -1.7 to +2.7% ring to ring.

Large lvt diode pulled ctrl down
   An lvt diode at long L sat at 0.71 V and raised gm/I. The diode is a
   standard-Vt device at W/L about 1.1, which keeps ctrl at 0.86 to 1.07 V.

Slower ctrl node with the larger gates
   The larger gates with no ctrl capacitor gave 1.54 ns rising and 2.9 ns
   falling. The diode current was raised 1.37 times with shorter R1 and R2,
   and a half-current PMOS reference (pbias at 4.7 and 7.5 ns) was dropped
   for a full-current one. The node now settles in 1.55 and 2.35 ns at tt.

f1 of 81 MHz at ss_cold
   NMOS starving devices at L = 0.3 um raised the threshold too far. They are
   at L = 0.4 um.

r1 range of 1.08:1
   The trim switches' on-resistance compressed the range, so ss_cold and
   ff_hot needed end codes. Longer R1 units and switches 1.5 times wider give
   steps of about 3% of f2. Tripling the switches slowed ctrl, so it was not
   taken.

SNDR of 47 dB at tt, set by the ring bias's flicker noise
   The first SNDR sweep at tt (core extracted, commit 3c6685d with the
   estimate of each ring's FM noise corrected as in 2b7b03a) gave 50.5 dB at
   the held codes and 47.0 dB at worst over 72 to 88 MHz. In the model, the
   rings' FM noise alone gave 49.9 dB and the comparator's 0.82 mV alone
   54.2 dB, against 57.1 dB without noise. The noise contributions of the
   ring noise deck put 80% on the ctrl diode of the input network and about
   half as much on the ring's ctrl-gated mirror device, most of it flicker
   noise, at f1 and at f2. The diode and the mirror device were made four
   times larger in area at the same W/L (24 and 16 um2), and the pbias diode
   2.3 times (24 um2). The relative FM noise at f1 fell from 6.0e-14 to
   3.2e-14 per Hz, and the sweep at tt gave 52.2 dB at the held codes and
   49.2 dB at worst (75.7 MHz). The larger gates slow the control node: the
   static slope fell to 0.913 of the design gain (from about 0.936), and f1
   fell from 201.5 to 181.3 MHz at tt, so the trim now takes r1 code 5.
   These figures were taken with the model's noise drawn from an unset seed
   (see Model below); with the seed fixed, the held codes give 48.2 dB at
   tt on average over six seeds. Of the rings' FM noise at f1, which is two
   thirds of it, the ctrl diode now gives about 65% and the mirror device
   25%, two thirds of it thermal noise.

SNDR of 48 dB at tt with the seed fixed
   Each bias device's noise current over its own current sets the rings' FM
   noise, so the VCO input network was made twice as wide (every resistor
   and switch, and the ctrl diode at W/L 2.2) and the ring's mirror and
   pbias diode carry twice the current at the same voltages. The relative
   FM noise fell to 1.6e-14 per Hz at f1 and 1.7e-15 at f2, half of the
   previous, and the supply power at tt rose to 1.42 mW. The sweep at tt
   gave 50.6 dB at the held codes and 49.3 dB at worst, still with the
   comparator's noise overstated (next entry). In the model at the held
   codes, six seeds average 50.4 dB with the comparator's noise at 0.58 mV,
   51.5 dB without it, and 52.7 dB with the rings' noise halved once more,
   which would take the power to about 1.6 mW. This is the third recorded
   attempt on the SNDR row.

Comparator noise read 1.4 times too high
   The comparator noise deck took the preamplifiers' gain as the square
   root of the ratio of output to input noise densities, but ngspice gives
   those densities in V per root Hz, not V^2 per Hz. The gain of the two
   preamplifiers at the balance point is 2.03, not 1.43, so the comparator's
   noise at the filter node is 0.57 mV at tt, not 0.81 mV. Fixed.

Ring schematic would not netlist
   xschem exited with 10, first because it did not find the stage symbol
   beside the ring (the instance then named schematic/hurla_ring_stage.sym,
   relative to the project root, so the ring opened only from there), then
   because the symbol's pins were in and out while the cell has iopins (every
   pin is inout). The project's xschemrc now puts the schematic folder on
   xschem's library path, the instance names hurla_ring_stage.sym, and the
   netlist is the same but for its comment line.

Layout
------

Drawn core's loop too slow after extraction
   The first layout placed the core in one NMOS row and one PMOS row with a
   single metal2 channel (272 x 22.6 um), and its wiring came to 20 fF on each
   preamplifier output and 27 to 30 fF on the Schmitt outputs, against 2 to
   3 fF in the schematic's estimates. Extracted, the trimmed loop ran at 56.5
   MHz at tt and 35.5 MHz at ss_cold. With all wiring removed it ran at 113
   MHz, so the wiring was the cause. A compact floorplan (90.6 x 40.3 um,
   stages side by side in signal order, each pair between its loads and its
   tail) halved those nets to 10 to 16 fF and brought the loop to 76.4 MHz
   at tt and 79.0 MHz at ff_hot, but ss_cold stays at 52.5 MHz on the end
   code. What remains is mostly the devices' own stripes and gates. The row
   waits for a faster loop (asdm_loop_delay).

DRC errors in the first layout
   met1.5 at the resistor heads, licon.7 on the tap rings, li.5 on the contact
   stripes, via.5a on thin risers and met3.2 between via stacks. Fixed with
   wider metal1 at the heads, 0.42 um rings, longer li, metal1 pads at each
   via and a 0.66 um PMOS stripe pitch. The compact floorplan met metal3,
   poly and metal1 spacing errors at gate drops, gate contacts and riser
   ends, fixed with a gate-contact offset, an extra 0.1 um gap and 1 um from
   each row to the nearest track.

GDS top cell named after its path, labels on vias
   Saving the .mag with a path renamed the top cell, so the script writes the
   GDS only. Port labels that sat on vias moved, so they are placed off them.

Readout
-------

Counts off by up to 30 in the logic testbench
   The testbench stopped its rings mid-cycle, not with stage 0 low. The
   readout relies on that rest state to keep its two counters in step, so the
   testbench was fixed to stop as the ring does.

Non-integer accumulated counts
   Integrating the dac_bridge outputs over time under-resolved their edges.
   The cosimulation deck now samples dout in the middle of each clock period.

Wrong dout marked valid after a reset released while the rings run
   The readout testbench released rst_n at 32 phases of running rings. Where
   a ring's stage 0 was high at the release, its two counters left their
   clear half a cycle apart, so samples in the two half cycles read 30 steps
   apart and dout was off by 30 counts with valid high (28 of the 32 phases).
   Fixed with a flag that holds valid low until en has been low for two clk
   edges after reset, and an en synchroniser that resets to 1 so that a
   reset is not taken for en having been low.

Readout flow's slow setup after the reset fix
   The first form of the fix above reset the en synchroniser to 1, which
   made its last flop a set flop (dfstp_1) with 1.38 ns of clock-to-output
   at the slow corner, and the path from it to the counters' clear missed
   its 1.5 ns bound by 0.21 ns. The synchroniser resets to 0 again, and a
   two-edge counter after reset decides when it may be read. A first form
   of that counter shifted in a constant 1, whose tie cell the flow bench
   found without parasitics; the counter now counts up to 2 and holds.

No valid sample in the converter runs after the reset fix
   The first whole sign-off after the reset fix gave no convert figure at any
   corner: valid stayed undefined. The converter deck raised en at 1 ns,
   before the readout's first clk edge, and held rst_n low from time 0, so
   Icarus never saw a falling reset edge and the reset arm, which depends
   only on itself, kept no value. The deck now pulses rst_n low from 0.6 to
   3 ns and raises en at 6 ns, after the first clk edge, as a system must
   (release rst_n with en low).

Readout misread samples near stage 0's edges
   Stage 0 of each ring clocks that ring's counters, so the flow routes it
   through the ring clock's tree to its sampling flop as well, and it was
   sampled 0.31 to 0.34 ns after the other phases at the slow corner and
   0.11 to 0.12 ns at the fast one. The decoder took the half cycle from
   stage 0 alone and counted the flipped stages among all 15, so a sample
   within that skew of a stage 0 edge was put in the wrong half and read wrong
   by about 2k - 1 steps for k steps of skew; the error changes from sample to
   sample, so the first difference keeps it, though the running sum does not.
   The readout testbench had only in-line phases, and its accumulated-count
   check is blind to errors that cancel. With stage 0 made late in the
   testbench (0.34 and 0.12 ns with rings at the slow and fast corners'
   frequencies, and six ring steps near 300 and 625 MHz) that decoder failed
   29 of 168 checks, dout off by up to 12 counts, and the model at tt with
   stage 0 six steps late gave 41.9 dB against 52.5 dB in line. The decoder
   now reads the half cycle from stages 1 to 14, comparing how many of
   stages 1 to 7 and of 8 to 14 are flipped, and takes stage 0 only where
   they tie; stage 0 still picks the counter, which shares its tree, and a
   step up to seven steps away from the expected half goes to the
   neighbouring cycle. The stage count added to the path from the sampling
   flops took the slow corner's setup slack to -2.0 ns and a second register
   stage before the first difference's adders to -1.24 ns, so both register
   stages came in; the window of ring N then read -0.05 ns, and the counters'
   crossing bound went from 0.45 to 0.40 ring period. The flow now closes
   with 0.085 and 0.190 ns of slack, stage 0 lags by 0.35 to 0.37 ns and 0.12
   to 0.13 ns against the 0.67 and 0.32 ns the decoder tolerates, and the
   testbench passes all 168 checks (``signoff sim`` of ``flow`` and
   ``logic`` on the working tree after commit f8e69eb). The pipeline adds two
   clk cycles of latency.

Model
-----

Model bench hung at the first ring step
   The ring model waited for the phase to reach its next step and then
   rounded it down. Rounding the wait to 1 fs left the phase a little short
   of the step, so the next wait rounded to zero and time stopped. The step
   is now taken within 1e-3 of a step.

Model runs of 0.45 s for each simulated microsecond
   Icarus spent most of the time on the 18,000 ring steps a microsecond and
   on a function call for each. The rings now switch stage 0 at its own
   instants and bring the other stages up to date just before each readout
   sample, and the integral is written out inline, which took the bench to
   0.09 s a microsecond with the same dout.

Ring model switched stage 0 half a cycle late
   The stage 0 events fell at steps 15 and 30 of a cycle, where the stage
   pattern switches stage 0 at steps 1 and 16. Samples were still right,
   because the stages are brought up to date before each sample, but with
   any counter clock-to-output the readout testbench read unsettled counters
   and testp moved by 0.3%. Found by the readout testbench and fixed.

Model noise drawn from an unset seed
   The model blocks copied their seed at time 0, before the bench had read
   it from its plusarg, so every run drew its comparator and ring noise
   from the same degenerate sequence whatever its seed. Six seeds gave the
   same 52.5 dB at tt. The seed is now taken when en first rises; six seeds
   then gave 47.3 to 49.4 dB (mean 48.2, 0.84 dB standard deviation), and
   with the seed fixed, the rings' FM noise alone gives 49.8 dB and the
   comparator's alone 53.8 dB. The SNDR figures before this fix, in the
   entry on the ring bias's flicker noise, read 3 to 4 dB high.

Noise decks without a result
   The first noise decks ran their operating point with en low, which has
   the VCO switched off, and ran two noise analyses in one session, where
   the second crashed ngspice. Each noise figure now comes from its own run
   with en high. With the larger ring bias devices the ring itself no longer
   found an operating point (an odd ring has no stable one), so the ring
   noise deck now holds only the input network and the ring's bias devices,
   cut from the ring's netlist.

Testbenches
-----------

Trim bench found no live r1 code
   The ring sweep measured over 20 ns with five whole cycles required, which a
   200 MHz ring does not give. The ring runs were lengthened to 40 ns with a
   20 ns settling time and three cycles required.

Readout silent in the converter runs outside the work tree
   ngspice folds a deck to lower case, so the absolute path of the readout's
   compiled design was changed wherever it held capitals, Icarus loaded
   nothing, and dout stayed at zero with only a warning. The design is now
   copied into each run folder under a lower-case name, and a warning of
   mismatched co-simulator ports fails the run.

Ring mean outside the run at ss_cold
   The static and wake-up benches averaged the rings up to the last ASDM edge
   of the run, after the last rising edge of a 110 MHz ring. Periods used for
   ring means now end 12 ns before the run does.

Corner ring run too short at ss_cold
   A 50 ns run held only two whole cycles of the 110 MHz ring at ss_cold. The
   f1 and f2 runs at the corner now last 90 ns and settle for 40 ns.

Wake-up bench stopped at every corner
   Its mean ring frequency over each ASDM period began with periods that
   started before the ring's first edge, which the estimator refuses. Such
   periods now count as not settled. At ss_cold the per-period mean still
   swung by 1% in steady state, because the ring phase is interpolated between
   stage 0's rising edges only, and a 110 to 276 MHz ring gives about two of
   them per period. The mean is now taken over four ASDM periods.


Converter gain read 0.75% high at a 20 ps step
   The time-step study (``make timestep``, README section Simulation cost)
   found that a 20 ps maximum step reads the rings 0.12% slow at f1 and 0.39%
   slow at f2, so the span f2 - f1 from the corner runs came out 0.65% low
   while the converter's own P minus N moved by only 0.09%. The function row
   therefore read about 0.75% more positive than a converged run. Every run
   whose ring frequencies are compared now steps at 10 ps (0.02 to 0.07% slow,
   0.1% on the gain). The ASDM alone is within 0.01% at 20 ps and keeps it.

Ring means over a few ASDM periods off by up to 0.8%
   The ring phase was interpolated between stage 0's rising edges, two to four
   per ASDM period, and the ring runs at f1 and f2 in turn within each period,
   so the interpolation misread short means. The phase now comes from all 30
   crossings a cycle of the 15 stages. Some of the scatter is real, because
   single ASDM periods vary by up to 0.8% in the ring mean even at a DC input,
   so the wake-up bench still averages over four periods.

Trim found no f1 after its ring run was shortened
   With a 25 ns settling time a 45 ns run holds only two whole cycles of a
   200 MHz ring, fewer than the three the measurement asks for. The f1 runs
   last 55 ns.

Testbench run by hand found no device models
   ngspice ignores a ``.lib`` line inside an included file, so the deck that
   includes the cells found no transistor model. The by-hand decks in
   ``benches/tb`` carry their ``.lib`` line themselves.

Enable source with time points out of order
   The testbench's enable ramps are parameters, and with the stop and restart
   both parked at 1 s the PWL had equal time points, which ngspice warns
   about. The restart now defaults to 2 s.

Slow hys codes read as dead at the ss trim point
   With 90 ns ASDM runs the trim search found codes 2 to 7 of the ss trim
   point dead, because at 55 to 70 MHz they gave fewer than four whole periods
   after settling. A dead code makes the search measure every code, so the
   right code was still found, at twice the cost. The ASDM runs last 130 ns.

Wake-up bench found too few periods at ss_cold
   With the extracted core the ss_cold loop runs at 47 MHz, which gave nine
   ASDM periods in the 200 ns before the stop, and the bench asks for ten.
   The first wake now runs for 250 ns before the stop.

Static figure of 0.43% from one ring
   To halve the static bench's cost, ring N was left out and ring P's mean
   frequency fitted alone. At tt that read 0.43% of the span, almost all of
   it a quadratic term of the ring's own transfer, which P minus N cancels.
   The bench went back to both rings, because the readout's output is P minus
   N and one ring judges an error that the converter does not have.

Static figure twice as large over a shorter run
   To save CPU, the static runs were cut from 220 to 160 ns (80 ns of
   settling, then 80 ns of whole ASDM periods). At tt on the same circuits
   (commit 7d8d5ff) the best-fit error rose from 0.053% to 0.125% of f2 - f1
   and the model's difference from 0.056% to 0.107%, while the run cost fell
   from 46 to 36 CPU-minutes. Both figures are far inside their limits, but
   they are not converged in the run length, so the runs stay at 220 ns.

Wake-up of 225 ns from single-period means
   With the ring phase from every stage, means over a single ASDM period
   looked precise enough, but in steady state single periods differ by up to
   1%, so one late period set the wake-up to 225 ns at tt where the loop had
   settled by about 50 ns. The bench keeps its four-period means.

Core sweep failed on the extracted ss core
   Its 100 ns runs gave fewer than three periods of the extracted loop at
   the ss trim point, which runs at 38 to 54 MHz. The runs last 160 ns.

SNDR read 1.3 dB low from the lowest of single records
   The sweep over fc gave the worst of 43 single 4550-sample records as the
   SNDR. One record reads with 0.5 to 1 dB of scatter from the noise draw,
   and the lowest of 43 such reads sits about 1.5 dB below the points' own
   SNDR. At tt (commit 56366e3) the lowest read was 49.2 dB at 79.6 MHz,
   where four fresh seeds gave 51.4 to 52.7 dB; the model is chaotic enough
   that the fourth digit of a parameter redraws the record. The bench now
   reads the ten lowest points again from four fresh seeds and pools their
   tone and noise powers (spectrum.pooled_sndr_db, with its own tests), and
   the worst pooled point is the figure. On the same circuits that gave 50.5
   dB at tt and 49.9 dB at ss_cold (75.5 MHz; signoff sim of the sndr bench
   at each corner, by hand, on the bench as committed in 69b3086 with the
   circuits of 56366e3): the design still missed at ss_cold.

SNDR of 49.9 dB at ss_cold with the lowest points read again
   Of the rings' FM noise at f1 at tt, the ring noise deck put 66% on the
   ctrl diode of the VCO input network (its channel noise 44%, its flicker
   noise 22%), 24% on the ring's pbias mirror device and 7% on the pbias
   diode. The diode's noise current over its own current is what moves the
   rings, so the input network was made twice as wide once more: every
   resistor at W 2.85, every switch twice as wide, the diode at W 20.56 and
   L 4.68, at the same ctrl voltages. The relative FM noise at f1 fell from
   1.6e-14 to 1.0e-14 per Hz, the control node's time constants from 1.9
   and 2.9 ns to 1.3 and 2.2 ns, and the supply power at tt rose from 1.42
   to 1.57 mW (limit 1.6 mW). The sweep gave 50.8 dB at tt and at ss_cold
   and 51.4 dB at ff_hot (signoff sim of the sndr bench at each corner, by
   hand, on commit 69b3086). This is the fourth recorded attempt on the
   SNDR row; doubling the pbias branch as well would take the power to
   about 1.7 mW.

Converter run stopped with 'Timestep too small' at a clk edge
   In the .ci/run of commit 70fd485, the convert bench's run at +0.25 V at
   tt stopped at 205.007 ns with 'Timestep too small' (the step cut to
   1.25e-23 s), just after a clk edge began and a ring phase crossed half
   the supply; the function rows got no value at tt. The run stopped at
   the same instant when repeated, and also with the adc bridges' delays
   at 10 ps or with 1 fF on the readout's analog outputs, and with 40 or
   100 Newton iterations a time point. It ran through with the
   relative tolerance at 1e-4, with Gear integration, or with
   the readout's outputs not bridged back into the analog matrix. The
   readout's outputs were bridged only to be read; no analog node depends
   on them. They now stay event nodes, written by eprvcd and read from the
   VCD file (measure.read_vcd, with its own tests), so the analog matrix
   no longer carries the cosimulated logic's outputs. The run then went
   through at tt with a gain error of -6.89% (signoff sim of the convert
   bench at tt, by hand, on the working tree after 70fd485). The cause
   inside ngspice was not found: the same deck may pass or stop with a
   change that only moves its time points, so the fix is shown by the runs
   here, not by an analysis.

VCO idle current read from the tail of its stop
   The VCO block bench read 13.5 nA of supply current with en low at tt
   after the input network's first widening, against 1.7 nA before, and
   the cause was put down as not known. The bench averaged the current
   90 to 140 ns after en fell, while the larger input network's nodes were
   still settling: on commit 70fd485 the same run carried on gave 16.5 nA
   there, 3.9 nA 440 to 540 ns after the stop and 1.6 nA 1.24 to 1.34 us
   after it (the vco_block deck at tt, by hand, with its run lengthened),
   and the operating point with en low gives 0.23 nA. The bench now names
   its figure the stop's tail (stop_tail_ua); the steady idle current of
   the whole converter is the powerdown bench's.

SNDR estimator refused a tone five bins from DC
   The ``sndr_loop`` record holds 5 cycles of the tone, the most that a
   transient of the loop affords. The estimator accepted any tone more than
   4 bins from DC, but counted the noise as the band from bin 5 less the
   tone's 9 bins. A tone nearer than bin 9 puts part of its lobe below bin
   5, so the noise came out negative and the first replay stopped with "no
   signal or no noise in the band". Bins that DC's lobe and the tone's share
   are now counted as neither, and a test checks a tone at bin 5 against
   white noise. At 9 cycles, as the other benches use, the figures are the
   same as before.

Replayed PWM judged exhausted at the record's end
   The model bench's first check that the replayed edges outlast the record
   compared the end of the record with the last edge already applied, which
   always lies before it, so every replay stopped at the end. The bench now
   fails only if the file of edges has run out before the record ends.
