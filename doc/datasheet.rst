HURLA datasheet
===============

HURLA is a pseudo-differential VCO ADC for a 2 MHz baseband channel on
sky130A, for the receive path of a duty-cycled radio. A passive asynchronous
sigma-delta modulator (ASDM) with no op-amp turns the differential input into
two complementary duty-cycle signals, pwmp and pwmn. Each one switches a
current-starved 15-stage ring oscillator between f1 and f2, and a readout
clocked at 100 MHz turns the ring phases into a signed P minus N count, dout.
The converter runs from one 1.8 V supply (1.62 to 1.98 V), is enabled between
packets, and is trimmed per part with a 3-bit hysteresis code and a 3-bit ring
code.

This datasheet describes the design as it stands. It does not meet every
line of its specification yet, and the results below say which figures are
met and which are not.

Block diagram
-------------

::

    inp --Rs--+--Rin--+ xp   preamp -> preamp -> Schmitt -> driver --+--> pwmp --> VCO N --> phn[14:0] --+
              |       C                            hys[2:0]  (tristate)|                 r1[2:0]          |
    inn --Rs--+--Rin--+ xn                                             +--> pwmn --> VCO P --> php[14:0] --+
                 xp, xn <-- Rfb -- fbp, fbn (feedback inverters on vfb)                                    |
    en --> bias (vfb) and every block                       clk 100 MHz, rst_n --> hurla_readout <-------------+--> dout[7:0], valid
                                                                                                               testp, testn

The filter is fed back from fbp and fbn, two inverters that switch between
vss and vfb, a rail of the bias, in step with pwmp and pwmn. The loop holds
the mean differential filter voltage near zero, so the duty cycle of pwmp is
D = (1 - Vd Rfb / (Vfb Rin')) / 2, where Vd is the differential input, Vfb
the rail's level and Rin' includes the source resistance. Ring P runs on
pwmn and ring N on pwmp, so fP - fN = (f2 - f1) Vd Rfb / (Vfb Rin'). The
readout counts 30 phase steps a ring cycle, so at 100 MHz one sample carries
30 Ts (fP - fN) counts, about 45 counts per volt at tt (f2 - f1 = 178 MHz,
Vfb = 1.20 V).

Vfb holds the ASDM frequency over supply and temperature, against the
loop's delay, which shrinks as the supply rises and grows with temperature:
it is 1.20 V at tt and falls about 0.29 of its level per volt of supply and
rises about 0.30%/K (a fit over 1.62 to 1.98 V and -40 to 85 C by the
``bias_block`` bench at tt). The gain is therefore referred to Vfb, not to
the supply: at a held code it falls by about a third from -40 to 85 C and
rises about 10% from 1.62 to 1.98 V.

Pins
----

The analog macro ``hurla`` (``spice/hurla.spice``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog in
     - Differential input, +-0.5 V full scale around Vdd/2
   * - en
     - digital in
     - High runs the converter; low stops both rings at rest and cuts every
       analog current path
   * - hys[2:0]
     - digital in
     - ASDM hysteresis trim, static, at the supply's level
   * - r1[2:0]
     - digital in
     - Ring trim (sets f2), static, at the supply's level
   * - ftest[1:0]
     - digital in
     - 00 converts, 01 holds both rings at f1, 10 at f2 (ftest[1] wins)
   * - pwmp, pwmn
     - analog out
     - The ASDM's duty-cycle outputs, for test
   * - php[14:0], phn[14:0]
     - digital out
     - Phase buffers of ring P and ring N, to the readout only

The readout ``hurla_readout`` (``rtl/hurla_readout.sv``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - clk
     - in
     - 100 MHz sample clock
   * - rst_n
     - in
     - Asynchronous reset, to be released with en low
   * - en
     - in
     - The converter's enable; the readout clears its counters once en has
       been low for two clk edges
   * - php[14:0], phn[14:0]
     - in
     - Ring phases; stage 0 of each ring also clocks that ring's two counters
   * - dout[7:0]
     - out
     - First difference of the P phase minus that of the N phase, signed,
       one sample a clk cycle
   * - valid
     - out
     - High for samples taken while both rings ran and their counters agree
   * - testp, testn
     - out
     - Ring P and ring N divided by 16, for the production trim

Operation
---------

With en high, the ASDM starts at once and the rings follow the PWM. Every
block is enabled by en, and nothing needs a start-up sequence. When en falls,
each ring runs on to the end of its cycle and stops with stage 0 low, and
then every ring node is held at its resting rail. The readout clears its
counters once en has been low for two clk edges, and raises valid again four
samples after en rises. After rst_n, valid stays low until en has been low
for two clk edges, because the counters of a ring that runs through the reset
can leave their clear half a cycle apart.

dout carries the PWM's ripple (25 to 47 counts peak to peak at 14 to 26 MHz)
on top of the signal, so the channel filter that follows the readout must
reject it. A spectrum needs a window whose sidelobes are below about -90 dB
(``hurla/spectrum.py`` uses a 4-term Blackman-Harris window and a coherent
tone).

Codes
-----

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Code
     - Effect
   * - hys[2:0]
     - Extra cross-coupled devices in the Schmitt trigger; a higher code gives
       more hysteresis and a lower ASDM frequency. Code 0 has equal diode and
       cross-coupled weights, so the loop runs on its delay alone there; it is
       the code a slow part takes
   * - r1[2:0]
     - Segments of R1 in the VCO input networks, 2.2 to 4.4% of f2 a step
       at tt (vco_block bench at tt, by hand, on commit 70fd485); a higher
       code gives a lower f2
   * - ftest[1:0]
     - Test modes for the trim; hold 00 in use

Results
-------

Every transistor figure below comes from the ASDM core extracted from its
layout, with the bias, filter, VCO input networks and rings as schematics
with the kit's junction areas and estimated wire loads. The SNDR figures come
from the real-number model, whose parameters are taken from block runs at the
same corner with the same held codes. Its noise is an estimate: ngspice has
no periodic noise analysis and its devices are silent in transient, so the
comparator's noise and each ring's FM noise are taken from .noise at an
operating point and drawn from seeded sequences. One 4550-sample record
reads SNDR with 0.5 to 1 dB of scatter from the noise draw, so the lowest of
the 43 single records of the sweep over fc reads about 1.5 dB below that
point's own SNDR. The bench therefore reads the ten lowest points again from
four fresh seeds, pools their tone and noise powers, and gives the worst of
those as the SNDR; the lowest single record is listed as well. One SNDR row
is judged on the loop itself, at the ss part's fastest end (1.98 V and
-40 C), where its Schmitt regenerates slowest and its delay moves most with
the input. There the ASDM on transistors, with the core extracted, converts
the tone, and its PWM drives the model's rings and readout, with the
comparator's and the feedback rail's noise from the model added as power.
The figure is the lower of two readings, one through the fitted rings and
one through rings that follow the PWM at once, because the fitted rings'
unequal rise and fall cancel part of the loop's third harmonic. The ring
noise estimate turns the noise of the bias nodes into frequency noise with
the gm/I of the ring's bias devices, which stand in for the stages' starving
devices, and it leaves out the starving devices' own noise.

.. include:: results.rst

The input impedance is set by the filter's input resistors: 2 x 40 kohm
(res_high_po) differential, plus the source resistance, moving with the
kit's resistor corners by the same ratio as the filter's time constant
(tau, in the table of model parameters printed by the ``sndr`` bench).
The converter's gain is referred to the feedback rail Vfb (Block diagram),
and the static gain row above gives it against the design equation at each
corner, with Vfb as the run measured it. The offset
is the input at which the best-fit line of the static transfer crosses
zero. It comes from the circuit's own asymmetry without mismatch, so a part
with mismatch will show more.

The plots below are made by ``doc/plots.py`` (``make plots``) from the bench
outputs of the same run: the static transfer and its error at each corner
(transistors and model), the spectrum of dout at the held codes at tt, the
SNDR against fc from the sweep of each corner, and the wake-up at tt.

.. image:: static_transfer.png

.. image:: output_spectrum.png

.. image:: sndr_against_fc.png

.. image:: wakeup.png

Production trim
---------------

The trim runs at 1.8 V and 27 C on each part. It measures the ASDM frequency
at zero input (at pwmp) for the hys codes and picks the code nearest 80 MHz,
then measures f1 and f2 with ftest at 01 and 10 (testp and testn give each
ring's frequency over 16) and picks the r1 code whose f2/f1 is nearest 2.
Both codes are monotonic, so a search of three to five measurements a code
finds them. Codes that do not oscillate are dropped, and the script reports
when it had to take an end code. The codes are then held over supply and
temperature. ``python3 -m hurla.trim FILE.json`` picks the codes from a file
of measured frequencies.

With the codes held, the ASDM frequency stays within 72.8 to 85.6 MHz at
the twelve ends of the supply and temperature range (three processes, 1.62
and 1.98 V, -40 and 85 C), so it stays clear of the 100 MHz sample clock and
of 50 MHz; the highest and lowest are both the ss part's, on its end code 0
(the ``.ci/run`` of commit 2946d4f; ``doc/corners.rst``, The locked row at
the ends of the range). With eight
mismatch samples at each corner, 5 of the 8 ss_cold samples run below
72 MHz, down to 65.3 MHz: code 0 is the ss part's fastest code, so a slow
sample has nothing to trim to. The SNDR row is met at the three locked
corners (worst over fc from 72 to 88 MHz) and also with the codes held at
the twelve ends, 50.8 to 54.5 dB in the model, the worst for the ss part at
1.62 V and 85 C, and 50.5 dB with the loop itself on transistors for the ss
part at 1.98 V and -40 C, where its Schmitt regenerates slowest (same run;
``doc/corners.rst``, SNDR with the codes held).

Layout
------

The ASDM core is drawn (``layout/hurla_asdm_core.tcl``, 98.3 x 41.5 um).
The readout's counters and sampling flops must be placed beside the rings.
Stage 0 of each ring is a clock for its two counters and must be routed as
one, and the 14 other phases go only to sampling flops. The supply power
figure assumes a total load on each phase, the readout's own port load
included: 12 fF on each of stages 1 to 14 and 40 fF on stage 0. The
project's readout, routed by its flow at seed 1, presents 2.3 to 4.7 fF at
each of stages 1 to 14 (an input buffer and its wire) and 27 to 29 fF at
stage 0 (two clock-tree buffers and 13.4 fF of wire), read at the kit's
nominal RC rules with the tt library's pin capacitances from the routed
design of the ``flow`` bench (``signoff sim`` on commit 2596aea, whose
readout RTL is the present one). With that readout, each of stages 1 to 14
has less than 10 fF left for its route, 12 fF less its port load, that is
7.3 to 9.7 fF, and stage 0 about 11 fF. Longer routes load the rings more
than the power figure assumes and take the supply power over its limit.
Stages 1 to 14 must reach their sampling flops in line with each other,
within about a ring step (0.11 ns at 300 MHz, 0.05 ns at 625 MHz). The decoder reads the half
cycle from stages 1 to 14 and takes stage 0 only where they cannot tell, so
stage 0, which reaches its flop through the ring clock's tree, may be sampled
up to six ring steps after the other phases: 0.66 ns with rings up to
300 MHz at the slow corner and 0.32 ns up to 625 MHz at the fast one. A
stage 0 that arrives early was not tested. In the readout's own flow stage 0
is sampled 0.37 ns after the mean of the others at the slow corner and
0.13 ns at the fast one (``flow`` bench, ``signoff sim`` on the working tree
after commit f8e69eb).

.. image:: hurla_asdm_core_layout.png
