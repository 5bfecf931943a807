Corners, supply and temperature
===============================

The locked corners visit three points of the specification's range: tt at 1.8 V
and 27 C, ss at 1.62 V and -40 C with high R and C, and ff at 1.98 V and 85 C
with low R and C. Production trim happens at the part's process at 1.8 V and
27 C, and the codes are then held, so the ASDM frequency must also hold at the
other combinations of supply and temperature. Two design runs outside CI cover
them: the core sweep and the crossing runs. This page records what they gave,
failures included.

Core sweep
----------

``make core-sweep`` runs ``benches/core_sweep.py`` at the three process
corners. At each one the bias, the ASDM and both VCO input networks run at
every hys code at 1.8 V and 27 C (the trim point), the code nearest 80 MHz is
taken, and that code is held at 1.62 and 1.98 V and at -40 and 85 C. The bench
also measures the Schmitt's trip points with a slow ramp, the loop delay td
(from the filter node crossing a trip point to pwmp crossing Vdd/2) and, on the
schematic core, the headroom of each pair at the corner's operating point.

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

MISMATCH

Crossing runs
-------------

CROSSINGS
