Corners, supply and temperature
===============================

The locked corners visit three points of the specification's range: tt at 1.8 V
and 27 C, ss at 1.62 V and -40 C with high R and C, and ff at 1.98 V and 85 C
with low R and C. Production trim happens at the part's process at 1.8 V and
27 C, and the codes are then held, so the ASDM frequency must also hold at the
other combinations of supply and temperature. Two design runs outside CI cover
them: the core sweep and the crossing runs. This page records what they gave,
failures included.

The locked row at the ends of the range
---------------------------------------

The ASDM frequency row holds the trimmed codes at 1.62 and 1.98 V and -40 and
85 C at each process corner, and the trim bench prints at every point the
loop delay td with each stage's share, the part of the half period that the
hysteresis sets (``hs_ns``, 1/(2 fc) - 2 td), the slope of the Schmitt's
output where it crosses and the first preamplifier's tail headroom.
The figures come from the ``.ci/run`` of commit 2946d4f, with the
Schmitt's fixed cross-coupled load at 3.3 um, the core extracted and the
filter fed from the bias's rail vfb (ns, except fc in MHz, slope in V/ns and
headroom in mV):

========  =============  ====  =====  =====  ====  ========  =======  ======  ====  =====  ========
Part      Point          Code  fc     td     Pre1  Pre2      Schmitt  Driver  hs    Slope  Headroom
========  =============  ====  =====  =====  ====  ========  =======  ======  ====  =====  ========
tt        1.62 V, -40 C  2     77.4   2.48   0.27  0.21      0.93     1.08    1.50  0.21   22
tt        1.62 V, 85 C   2     73.6   2.81   0.32  0.28      1.27     0.94    1.17  0.25   166
tt        1.98 V, -40 C  2     83.9   2.18   0.23  0.19      1.01     0.74    1.60  0.20   89
tt        1.98 V, 85 C   2     78.2   2.59   0.31  0.26      1.29     0.73    1.21  0.25   238
ss        1.62 V, -40 C  0     72.8   2.53   0.34  0.23      0.48     1.48    1.81  0.11   -22
ss        1.62 V, 85 C   0     72.9   2.84   0.32  0.30      0.99     1.24    1.17  0.13   111
ss        1.98 V, -40 C  0     85.6   2.09   0.23  0.20      0.58     1.09    1.65  0.09   33
ss        1.98 V, 85 C   0     81.2   2.50   0.30  0.28      0.93     1.00    1.16  0.12   178
ff        1.62 V, -40 C  7     82.1   2.13   0.25  0.15      0.94     0.80    1.82  0.38   91
ff        1.62 V, 85 C   7     75.5   2.47   0.31  0.21      1.23     0.73    1.68  0.43   237
ff        1.98 V, -40 C  7     84.6   1.88   0.23  0.13      0.99     0.53    2.15  0.39   166
ff        1.98 V, 85 C   7     77.6   2.30   0.29  0.19      1.25     0.56    1.85  0.44   316
========  =============  ====  =====  =====  ====  ========  =======  ======  ====  =====  ========

All twelve points lie inside 72 to 88 MHz, from 72.8 MHz (the ss part at
1.62 V and -40 C) to 85.6 MHz (the ss part at 1.98 V and -40 C). The trim
points run at 79.5 MHz (tt, code 2), 79.2 MHz (ss, code 0) and 81.4 MHz (ff,
code 7). The loop still runs on its delay, 1.88 to 2.84 ns, but the feedback
rail vfb falls as the supply rises and rises with temperature, so the
filter's slope moves with the delay and fc drifts by -8.1 to +8.1% against
the trim point instead of -18 to +22%. The ss part on code 0 drifts most,
because code 0 sits near the Schmitt's fold, where the period is more of the
delay, and its Schmitt crosses slowest at 1.98 V and -40 C. The first
preamplifier's tail has -22 mV of headroom for the ss part at 1.62 V and
-40 C, and 22 mV for the tt part there, because the filter's common mode
sits halfway between Vdd/2 and vfb/2. With eight fixed-seed samples at each
corner (same run), the tt samples run at 75.7 to 82.7 MHz and the ff_hot
samples at 75.8 to 83.3 MHz, and at ss_cold 5 of the 8 run below 72 MHz
(65.3 to 75.3 MHz): code 0 is the ss part's fastest code, so a slow sample
has nothing to trim to.

SNDR with the codes held
------------------------

The ``sndr_held`` bench trims each part at 1.8 V and 27 C and holds its codes
at the four ends of the range. At each end it takes the model's parameters
from block runs there, scales the model's hysteresis so that its zero-input
fc matches the transistor loop's (it fails if the unscaled model is more than
5% off), and pools the SNDR over four seeds. The ``.ci/run`` of commit
2946d4f gave (dB, fc of the transistor loop in MHz):

========  =============  ====  =====  =====
Part      Point          Code  fc     SNDR
========  =============  ====  =====  =====
tt        1.62 V, -40 C  2     77.4   53.5
tt        1.62 V, 85 C   2     73.6   51.3
tt        1.98 V, -40 C  2     83.9   53.5
tt        1.98 V, 85 C   2     78.2   52.3
ss        1.62 V, -40 C  0     72.8   53.2
ss        1.62 V, 85 C   0     72.9   50.8
ss        1.98 V, -40 C  0     85.6   51.9
ss        1.98 V, 85 C   0     81.2   51.5
ff        1.62 V, -40 C  7     82.1   54.4
ff        1.62 V, 85 C   7     75.5   52.6
ff        1.98 V, -40 C  7     84.6   54.5
ff        1.98 V, 85 C   7     77.6   52.5
========  =============  ====  =====  =====

Every end meets 50 dB in the model, the worst being the ss part at 1.62 V
and 85 C (50.83 dB), where vfb is highest against the supply and the
fed-back signal is smallest in counts. The model's fc at the unscaled
hysteresis was within -0.8 to +1.5% of the transistors'. The landed design
before the feedback rail gave 25.6 dB for the ff part at 1.98 V and -40 C
(``doc/failures.rst``, SNDR of 25 to 29 dB with codes held next to the
readout clock).

The model's loop delay is constant, so it cannot show a Schmitt whose delay
moves with the input. The ``sndr_loop`` bench runs the loop itself on
transistors at the end where the Schmitt crosses slowest, the ss part at
1.98 V and -40 C, and replays its PWM into the model's rings and readout
(README, Converter model and SNDR). In the ``.ci/run`` of commit 2946d4f it
gave 50.51 dB, which is the reading through rings that follow their PWM at
once; the fitted rings gave 51.68 dB. The loop's third harmonic in dout was
-56.4 and -61.3 dBc through the two, the comparator's and the rail's noise
alone came to 52.8 dB, and the loop ran at 84.0 MHz with the tone against
85.6 MHz at zero input. The same transient at a 10 ps step (the bench's
deck of the kept sizes, stepped by hand and judged with the bench's own
code) gave 50.70 dB, 51.63 dB through the fitted rings, -56.5 dBc of third
harmonic and 84.03 MHz, so the 20 ps figure is converged to 0.2 dB and reads
the lower.

Core sweep
----------

``make core-sweep`` runs ``benches/core_sweep.py`` at the three process
corners. At each one the bias, the ASDM and both VCO input networks run at
every hys code at 1.8 V and 27 C (the trim point), the code nearest 80 MHz is
taken, and that code is held at 1.62 and 1.98 V and at -40 and 85 C. The bench
also measures the Schmitt's trip points with a slow ramp, the loop delay td
(from the filter node crossing a trip point to pwmp crossing Vdd/2) and, on the
schematic core, the headroom of each pair at the corner's operating point.

With the present Schmitt
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/hurla.toml core_sweep --corner tt,ss_cold,ff_hot
--samples 0`` on the working tree after commit 1c1c335, with the filter on
the feedback rail, the Schmitt's fixed cross-coupled load at 3.3 um over its
3 um diode, code weights of 0.6, 1.3 and 2.8 um, and the core extracted.
ASDM frequency in MHz at each hys code, at the trim points:

==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
Trim point  0      1      2      3      4      5      6      7      Span    Steps (%)
==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
tt          103.3  89.3   79.5   71.9   68.6   63.5   59.8   56.4   1.83    4.8 to 15.6
ss          79.2   67.4   57.9   52.2   48.8   45.3   42.1   39.8   1.99    5.8 to 17.6
ff          135.9  122.0  111.8  101.4  97.7   90.7   86.4   81.4   1.67    3.8 to 11.4
==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========

At one code the ff trim point runs 1.72 (code 0) to 2.05 (code 7) times as
fast as the ss trim point, against the 1.6 that the trim needs, so the ss
part takes end code 0 at 79.2 MHz, the tt part code 2 at 79.5 MHz and the ff
part end code 7 at 81.4 MHz. The steps are largest over codes 0 to 2, where
the Schmitt is nearest its fold.

Slope of sp - sn where it crosses zero, in V/ns, same run:

==========  ====  ====  ====  ====  ====  ====  ====  ====
Trim point  0     1     2     3     4     5     6     7
==========  ====  ====  ====  ====  ====  ====  ====  ====
tt          0.13  0.19  0.24  0.28  0.30  0.34  0.37  0.40
ss          0.12  0.17  0.22  0.26  0.28  0.32  0.35  0.38
ff          0.14  0.19  0.24  0.29  0.32  0.36  0.39  0.43
==========  ====  ====  ====  ====  ====  ====  ====  ====

Held at the four ends, the ss part's code 0 runs at 72.8 and 72.9 MHz at
1.62 V (-40 and 85 C) and at 85.7 and 81.2 MHz at 1.98 V, and its slope falls
to 0.087 V/ns at 1.98 V and -40 C, the lowest of the 12 ends. The mismatch
samples were not run in this sweep; the trim bench's are in the section
above.

With the trim rework
~~~~~~~~~~~~~~~~~~~~

``make core-sweep`` on the working tree of commit 1e816e4, with the Schmitt's
short degeneration and wider code span, the 2.9 pF filter capacitors and the
core extracted. ASDM frequency in MHz at each hys code, at the trim points:

==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
Trim point  0      1      2      3      4      5      6      7      Span    Steps (%)
==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
tt          113.5  93.3   84.5   75.5   71.3   66.3   63.8   60.4   1.88    4.0 to 21.6
ss          86.7   69.7   62.4   55.6   52.3   48.5   46.6   44.1   1.97    4.2 to 24.4
ff          152.1  129.9  118.0  106.3  100.2  93.2   89.6   85.1   1.79    4.0 to 17.0
==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========

At one code the ff trim point runs 1.75 (code 0) to 1.93 (code 7) times as
fast as the ss trim point, against the 1.6 the trim needs. The codes now span
1.8 to 2.0:1, enough to reach 80 MHz from both ends, so the ss part takes end
code 0 at 86.7 MHz, the tt part code 3 at 75.5 MHz and the ff part end code 7
at 85.1 MHz. The first step is the largest, because code 0 has equal diode and
cross-coupled weights: the Schmitt sits at its fold there, and the loop runs
on its delay alone.

Slope of sp - sn where it crosses zero (``schmitt_slope_code*_v_per_ns``), in
V/ns, from a second run of the same sweep with the bench of commit c36f8c2:

==========  ====  ====  ====  ====  ====  ====  ====  ====
Trim point  0     1     2     3     4     5     6     7
==========  ====  ====  ====  ====  ====  ====  ====  ====
tt          0.18  0.28  0.34  0.40  0.44  0.48  0.51  0.54
ss          0.16  0.26  0.31  0.37  0.40  0.43  0.45  0.48
ff          0.19  0.29  0.35  0.43  0.47  0.52  0.55  0.59
==========  ====  ====  ====  ====  ====  ====  ====  ====

Code 0 crosses at the pace of its input, because the Schmitt has no loop gain
to spare there. The other codes regenerate (their trip points are apart), but
the fastest crosses at 0.59 V/ns, slow against the 0.3 ns that the driver's
budget leaves. At the held points the slope stays 0.34 to 0.44 V/ns on the tt
part's code 3 and 0.49 to 0.66 V/ns on the ff part's code 7, while the ss
part's code 0 stays at 0.14 to 0.17 V/ns; no held code latched. A 20 ps step is converged for this figure: on code 3
at tt the loop gave 75.493 MHz and 0.4027 V/ns at 20 ps, and 75.503 MHz and
0.4022 V/ns at 5 ps (the sweep's run deck, stepped by hand).

==========  ====  ==========  =============  =============  =============  =============  ========
Trim point  Code  Trim point  1.62 V, -40 C  1.62 V, 85 C   1.98 V, -40 C  1.98 V, 85 C   td (ns)
==========  ====  ==========  =============  =============  =============  =============  ========
tt          3     75.5        73.2 (-3.1)    62.2 (-17.6)   90.1 (+19.3)   74.4 (-1.4)    2.55
ss          0     86.7        74.1 (-14.5)   71.4 (-17.6)   105.4 (+21.6)  94.9 (+9.5)    2.57
ff          7     85.1        85.8 (+0.9)    69.5 (-18.3)   101.0 (+18.7)  80.4 (-5.5)    2.09
==========  ====  ==========  =============  =============  =============  =============  ========

The half period moves by the inverse of these shares, so it holds within +-4%
only at 1.62 V and -40 C at tt and ff and at 1.98 V and 85 C at tt. The locked
corners sit where supply and temperature pull against each other, and there
the held codes give 74.1 MHz at ss_cold and 80.4 MHz at ff_hot. At 1.62 V and
85 C every trim point runs 18% slow, and at 1.98 V and -40 C about 20% fast.
The ss part drifts further down at ss_cold than the others do at their own
low-supply points, because it runs on code 0, where the period is all delay.

With 8 fixed-seed samples at each trim point (``--samples 8``, same tree),
the tt samples trim to codes 2 and 3 at 76.5 to 81.9 MHz and move to 62.9 to
97.7 MHz when held. The ss samples take codes 0 and 1 at 71.4 to 88.2 MHz, and
at 1.62 V and -40 C they run at 64.5 to 74.3 MHz, so most of them would miss
72 MHz at ss_cold: code 0's spread over the samples (80.0 to 92.6 MHz) and
the 20% step to code 1 leave the trim a residual of up to 11%. The ff samples
all take end code 7 at 82.3 to 86.9 MHz and run at 77.9 to 81.9 MHz at 1.98 V
and 85 C.

With the resized driver
~~~~~~~~~~~~~~~~~~~~~~~

``make core-sweep`` on the working tree of commit 9d0f647, with the resized
driver and the 40 kohm filter, the core extracted. ASDM frequency in MHz at
each hys code, at the trim points:

==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
Trim point  0      1      2      3      4      5      6      7      Span    Steps (%)
==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
tt          84.9   78.4   71.5   67.5   64.2   61.5   58.4   56.4   1.51    3.5 to 9.6
ss          63.0   58.6   52.8   50.3   47.2   45.5   42.9   41.7   1.51    3.0 to 10.9
ff          117.5  107.3  99.4   93.0   89.2   84.7   81.0   77.7   1.51    4.2 to 9.5
==========  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========

At one code the ff trim point runs 1.87 times as fast as the ss trim point,
against the 1.6 that the trim needs, and the codes span only 1.51:1, so the ss
part takes end code 0 at 63.0 MHz and the ff part code 6. The tt part now
trims to code 1.

==========  ====  ==========  =============  =============  =============  =============  ========
Trim point  Code  Trim point  1.62 V, -40 C  1.62 V, 85 C   1.98 V, -40 C  1.98 V, 85 C   td (ns)
==========  ====  ==========  =============  =============  =============  =============  ========
tt          1     78.4        75.7 (-3.4)    66.4 (-15.3)   90.8 (+15.8)   77.0 (-1.7)    2.82
ss          0     63.0        60.2 (-4.4)    53.7 (-14.7)   72.3 (+14.9)   62.8 (-0.3)    3.42
ff          6     81.0        83.6 (+3.2)    69.0 (-14.7)   92.1 (+13.8)   75.5 (-6.8)    2.33
==========  ====  ==========  =============  =============  =============  =============  ========

The drift with codes held is as large as before, -15 to +16%: the faster
driver shortened td by 0.4 to 0.8 ns at the trim points, but the bias still
holds neither h/s nor td over supply and temperature. With 8 fixed-seed
samples at each trim point (``--samples 8``, same tree), the tt samples trim
to codes 0 and 1 at 78.5 to 82.5 MHz and move to 66.2 to 97.2 MHz when held
(td 2.76 to 2.86 ns), the ss samples all take end code 0 at 58.2 to 67.8 MHz
(held 50.0 to 79.4 MHz, td 3.33 to 3.51 ns), and the ff samples trim to codes
6 and 7 at 78.3 to 81.9 MHz (held 66.6 to 93.9 MHz, td 2.29 to 2.38 ns).

Before the driver was resized
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below were made with ``signoff sim signoff/hurla.toml core_sweep
--corner tt,ss_cold,ff_hot --samples 0``, once on the extracted core and once
with ``--schematic``, on commit 69c7dba (the ss_cold run of the extracted
core on a7d7dbd, whose runs last 160 ns so that a 40 MHz loop still
gives three periods).

ASDM frequency in MHz at each hys code, at the trim points:

============  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
Trim point    0      1      2      3      4      5      6      7      Span    Steps (%)
============  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========
tt, schem.    123.0  110.1  96.1   87.7   80.1   75.0   69.3   65.9   1.87    5.2 to 14.6
ss, schem.    92.6   83.1   70.8   65.3   58.6   55.4   50.9   48.8   1.90    4.4 to 17.4
ff, schem.    162.7  145.4  130.8  118.7  110.1  102.0  95.4   89.7   1.81    6.3 to 11.9
tt, extr.     71.6   67.5   62.7   59.9   57.3   55.2   52.6   51.0   1.40    3.2 to 7.5
ss, extr.     53.6   50.6   46.6   44.7   42.2   40.8   38.8   37.7   1.42    2.7 to 8.6
ff, extr.     96.2   90.8   85.8   81.4   78.7   75.4   72.5   69.9   1.38    3.4 to 6.0
============  =====  =====  =====  =====  =====  =====  =====  =====  ======  ===========

At code 4 the ff trim point runs 1.88 times as fast as the ss trim point on the
schematic, against the 1.5 the trim range needs, and the ff trim point is left
on end code 7 at 89.7 MHz. Extracted, the loop is so slow that tt and ss take
end code 0 and stay below 72 MHz.

Trimmed code held over supply and temperature, MHz (drift from the trim point):

============  ====  ==========  =============  =============  =============  =============  ========
Trim point    Code  Trim point  1.62 V, -40 C  1.62 V, 85 C   1.98 V, -40 C  1.98 V, 85 C   td (ns)
============  ====  ==========  =============  =============  =============  =============  ========
tt, schem.    4     80.1        84.6 (+5.7)    70.0 (-12.6)   87.2 (+8.9)    74.2 (-7.3)    1.91
ss, schem.    1     83.1        83.2 (+0.1)    71.6 (-13.9)   92.2 (+11.0)   80.0 (-3.8)    2.30
ff, schem.    7     89.7        95.4 (+6.3)    78.0 (-13.0)   97.5 (+8.7)    81.9 (-8.7)    1.61
tt, extr.     0     71.6        63.7 (-11.0)   60.8 (-15.1)   82.9 (+15.7)   73.5 (+2.6)    3.31
ss, extr.     0     53.6        47.5 (-11.3)   46.0 (-14.1)   61.2 (+14.2)   55.2 (+3.0)    4.18
ff, extr.     4     78.7        75.2 (-4.5)    67.4 (-14.4)   89.9 (+14.2)   76.7 (-2.6)    2.77
============  ====  ==========  =============  =============  =============  =============  ========

With codes held the loop moves by -15 to +16%, against the +-5% that the
window leaves after trim, so fc leaves 72 to 88 MHz at every process corner
somewhere in the range. Most of it comes from the loop delay: td is 2.3 times
the schematic's on the extracted ss core, and over temperature the loop slows
by about 15% from -40 to 85 C.

Headroom at each corner's operating point on the schematic core, in mV above
the rule's floor (the pair's source above its tail's saturation voltage): 261,
634 and 534 at tt, 107, 253 and 173 at ss_cold, and 435, 996 and 876 at ff_hot,
for the first preamplifier, the second and the Schmitt. Every stage meets the
100 mV rule.

Mismatch, with 8 fixed-seed samples at each trim point on the extracted core
(``signoff sim signoff/hurla.toml core_sweep --corner tt,ss_cold,ff_hot
--samples 8``, commit a7d7dbd):

============  =======  =================  ====================  ==========
Trim point    Codes    fc at trim (MHz)   Held, all 4 (MHz)     td (ns)
============  =======  =================  ====================  ==========
tt            0        67.2 to 73.9       57.5 to 86.2          3.21 to 3.55
ss            0        50.2 to 55.9       43.6 to 64.4          4.06 to 4.27
ff            2 to 4   78.6 to 82.2       67.7 to 93.9          2.73 to 2.91
============  =======  =================  ====================  ==========

Every tt and ss sample sits on end code 0 and most of them below 72 MHz at
the trim point itself. On the schematic core an earlier version of this sweep
(commit 4d5dfc9, with samples run from signoff's own sample headers by a
script that was not kept) gave 76.9 to 82.9 MHz at tt on codes 3 and 4, 77.1
to 82.2 MHz at ss on codes 0 and 1, and 82.8 to 87.7 MHz at ff, all on end
code 7.

Crossing runs
-------------

``make crossings`` runs the trim and power-down benches at three corners that
the locked ones do not visit, from ``benches/crossings.toml``: fast devices at
the low supply and hot (ff, 1.62 V, 85 C, low R and C), and passives against
transistors (ss devices with low R and C at 1.62 V and -40 C, ff devices with
high R and C at 1.98 V and 85 C). The codes are trimmed at the corner's process
at 1.8 V and 27 C and held, as in production. The first table below comes
from ``make crossings`` on the working tree of commit 1e816e4, after the trim
rework, with the core extracted. Its power-down runs at ss_lowrc_cold and
ff_highrc_hot were made again with ``signoff sim benches/crossings.toml
powerdown`` once the bench checked the loop only while en is high (the first
run at ss_lowrc_cold read a late crossing of the floating pwmp as a 15 MHz
loop). The second table is the run on the working tree of commit 9d0f647,
with the resized driver, and the third the earlier run on commit a7d7dbd.

==============  ====  ==========  ========  ===================  ==============  ====  ======  ===============
Corner          hys   ASDM (MHz)  td (ns)   Driver fall, rise    Headroom (mV)   r1    f2/f1   Power-down (uA)
==============  ====  ==========  ========  ===================  ==============  ====  ======  ===============
ff_lowv_hot     7     69.5        2.55      0.69, 0.73 ns        265, 717, 618   3     1.88    0.69
ss_lowrc_cold   3     73.1        2.81      1.12, 0.98 ns        95, 237, 148    1     2.27    0.04
ff_highrc_hot   3     77.6        2.51      0.70, 0.46 ns        443, 1051, 940  7     2.00    1.36
==============  ====  ==========  ========  ===================  ==============  ====  ======  ===============

After the rework the ss part with low R and C trims to code 3 and runs at
73.1 MHz, and the ff part with high R and C at 77.6 MHz. The fast part at the
low supply and 85 C still misses, at 69.5 MHz on end code 7, because every
trim point slows by 18% at 1.62 V and 85 C with its code held (core sweep).
The first preamplifier's tail at ss_lowrc_cold keeps 95 mV of headroom, 5 mV
short of the rule, and the power-down current holds at every crossing.

The trim runs were made again at the three crossings with the trim bench that
prints hs and the Schmitt's output slope (``signoff sim benches/crossings.toml
trim``, working tree after commit 05b7911, same circuits). They gave the same
frequencies, delays and headroom as above, with hs 2.09, 1.22 and 1.43 ns and
slopes of 0.49, 0.49 and 0.27 V/ns at ff_lowv_hot, ss_lowrc_cold and
ff_highrc_hot.


==============  ====  ==========  ========  ===================  ==============  ====  ======  ===============
Corner          hys   ASDM (MHz)  td (ns)   Driver fall, rise    Headroom (mV)   r1    f2/f1   Power-down (uA)
==============  ====  ==========  ========  ===================  ==============  ====  ======  ===============
ff_lowv_hot     6     69.0        2.81      0.69, 0.69 ns        265, 717, 629   4     1.83    0.69
ss_lowrc_cold   1     75.3        3.06      1.14, 0.94 ns        95, 237, 143    1     2.30    0.04
ff_highrc_hot   1     81.8        2.75      0.78, 0.43 ns        443, 1051, 939  7     2.01    1.36
==============  ====  ==========  ========  ===================  ==============  ====  ======  ===============

With the faster loop the ss part with low R and C now trims to code 1 and runs
at 75.3 MHz, inside the window. The fast part at the low supply and 85 C still
runs low, at 69.0 MHz, because the loop slows by about 15% from 27 to 85 C at
1.62 V with its code held. At ss_lowrc_cold the first preamplifier's tail has
95 mV of headroom, 5 mV short of the 100 mV rule, so ss devices at 1.62 V and
-40 C leave the least room when the resistors are low, which the locked
ss_cold corner (high R and C) does not show. The power-down current holds at
every crossing.


==============  ====  ==========  ====  ======  ===============
Corner          hys   ASDM (MHz)  r1    f2/f1   Power-down (uA)
==============  ====  ==========  ====  ======  ===============
ff_lowv_hot     4     67.3        1     1.87    0.39
ss_lowrc_cold   0     60.8        0     1.94    0.02
ff_highrc_hot   0     80.2        6     1.99    0.68
==============  ====  ==========  ====  ======  ===============

In that earlier run the ASDM frequency missed 72 to 88 MHz at ff_lowv_hot and
ss_lowrc_cold, for the reason the core sweep shows: the slow loop drifts down at low supply and
high temperature, and the ss part has no faster code to take. These cases are
kept on the pending list (asdm_frequency_range), not as rows of their own,
because they follow from the loop delay that the locked rows already fail on.
The power-down current holds at every crossing, and f2/f1 falls just below
the 1.9 of the stretch row at ff_lowv_hot. The other blocks' shortest benches
were not run at these corners: the convert, static and wake-up benches would
cost another hour of CPU, and the readout has no corner.
