Leakage of the floating nodes
=============================

During a conversion the joined DAC top and Cc input plate of each side, and the
comparator nodes cmpp and cmpn (node X), hold their charge with every switch to them
open. At ff, 1.62 V and 125 °C the LVT devices on these nodes are off by only 0.2 V to
0.3 V of gate drive, and their leakage moves the nodes during the conversion. This
record measures that drift at the crossing ``ff_low_hot`` (ff, 1.62 V, 125 °C, low R
and C), which lies inside the specification's supply and temperature ranges but outside
the four sign-off corners.

Testbench
---------

``benches/leakage.sp`` instantiates ``sar_core`` (two ``cdac_half``, the ``sampler`` and
the ``comparator`` with their phase drivers and wire loads) and takes every source
network from ``benches/sources.inc``. The inputs are held at the top level through
50 Ω each. The control pins hold the conversion state: ph2 high, so the Cc plates and
DAC tops form one node on each side, and ph1, ph1e, rst, clk_cmp and every bit low.

The floating nodes are started with ``.ic`` at their levels, and the transient then
runs one conversion of 20 clocks at 120 MHz (166.7 ns). The drift of each node is its
change over that window. Each top level is run in three cases:

==========  ==========================================  ==============================
Case        Tops                                        Node X
==========  ==========================================  ==============================
``top``     positive top at the level, negative top     both at vcmc (1.0 V), as in
            mirrored about vcm, as in the last cycles   the last cycles
``node``    both at vcm (0.9 V), as in the sign and     vcmc ± 0.86 × (level − 0.9 V),
            MSB cycles                                  cmpn high, as in those cycles
``both``    as in ``top``                               as in ``node``
==========  ==========================================  ==============================

The ``both`` case is the static stress of every leak path at once, with the top at
1.4 V and X at its highest level. In it the two peaks pull the differential in
opposite directions and partly cancel, so the undisturbed range is taken from the
``top`` and ``node`` cases. After the window, bit 6 is stepped, and alpha is read as the
step of cmpp − cmpn over the step of the top difference, on the same circuit and
corner.

Referring the drift to the input
--------------------------------

One LSB is 2 V / 1024 = 1.953 mV of differential input. The comparator sees
cmpp − cmpn = α(Vx − VA), so a drift of one top moves the comparison exactly as the
same change of the input would. A top drift in volts divided by the LSB is therefore
its input-referred figure. Node X carries α times the input, so an X drift is divided
by α before it is divided by the LSB. The X drift already contains what the top
coupled into it, so the error of one case is (Δcmpp − Δcmpn)/α. The drift of a level
is the magnitude of the ``top`` error plus that of the ``node`` error, because in a
conversion they come in different cycles and need not cancel.

The undisturbed range is the largest top level at which that drift stays below
0.25 LSB, with every lower level passing too. It is interpolated linearly between the
swept levels (1.0 V to 1.5 V in 25 mV steps), which errs low because the drift grows
about exponentially. The post ``tcl/leakage.tcl`` makes these figures from the table
``leakage.txt`` that the deck writes, and is tested by ``tests/leakage.test``.

Note that the converter's code step at the top is smaller than 1.953 mV by its gain
C_DAC/C_top, so a drift in codes is up to about 10 % larger at this crossing than the
figures below.

Running the bench
-----------------

The bench is a recorded run with no sign-off row. It is listed in
``benches/records.toml`` with its post, and you run it with::

   signoff sim benches/records.toml leakage --corner ff_low_hot

or with ``make record-leakage``. The figures below come from that command, with the
drawn comparator extracted. The 63 transients took about 4 minutes of one thread.

Results at 1.4 V
----------------

Figures of the ``both`` case at a top level of 1.4 V, in input LSB:

===============  =======  ==========================================================
Figure           Value    Node
===============  =======  ==========================================================
``top_p_lsb``    −4.92    positive top, from 1.4 V (−9.61 mV)
``top_n_lsb``    −1.29    negative top, from 0.4 V (−2.52 mV)
``x_p_lsb``      −5.23    cmpp, from 0.57 V (−8.61 mV)
``x_n_lsb``      −8.25    cmpn, from 1.43 V (−13.59 mV)
``both_lsb``     3.03     error of the ``both`` case
``alpha``        0.843
===============  =======  ==========================================================

Errors of the separate cases and the undisturbed range:

===================  =======  =====================================================
Figure               Value    Meaning
===================  =======  =====================================================
``top_case_lsb``     −4.83    tops at ±0.5 V from vcm, X at vcmc
``node_case_lsb``    17.36    tops at vcm, X at vcmc ± 0.43 V
``drift_lsb``        22.19    sum of the two magnitudes, against 0.25 LSB
``max_top_level_v``  1.211    largest top level below 0.25 LSB
``max_input_v``      0.622    the same as a differential input (± V)
===================  =======  =====================================================

Drift at each swept level (``drift_lsb``, sum of the two cases):

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
Level (V)  1.15    1.20    1.225   1.25    1.275   1.30    1.35    1.40    1.50
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======
LSB        0.051   0.181   0.338   0.630   1.17    2.15    7.12    22.2    152
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======

Reading the results
-------------------

The leakage budget of 0.25 LSB over one conversion with the top at 1.4 V is missed by
a factor of about 90 on this static measure. A conversion is undisturbed only for
inputs within ±0.62 V differential at this crossing, against the ±0.75 V of the
conversion row and the ±1.0 V nominal full scale.

Two paths dominate, and the drift nearly doubles for every 25 mV of level:

* In the ``node`` case the positive top sits at vcm while its input pin is held at the
  level. The input PMOS of the sampler, with its gate at vdd and its source 0.22 V
  below it, lifts the top by 17.3 mV over the window at 1.4 V, and this is the largest
  single term. cmpn, at 1.43 V, is pulled down by 13.6 mV through its ph1e PMOS, and
  the negative top follows it by about 2.5 mV through Cc.
* In the ``top`` case the positive top at 1.4 V leaks toward vcm through the top-plate
  reset, whose PMOS has 0.22 V of gate margin (−9.6 mV).

Both figures hold the peak state for the whole 166.7 ns. In a conversion the ``node``
state lasts through the sign and MSB cycles and the top then moves toward the held
input, so the code error is smaller than these figures. The transfer record
(``doc/records/transfer.rst``) converts inputs up to ±0.9 V at this crossing. Two points near the ends of the range
lie 0.3 LSB off its line there, against at most 0.15 LSB at every other corner, which
is taken as the leakage. An over-range input arriving mid-conversion was not run.

At levels up to 1.1 V both tops drift down by about 24 µV together, and the nodes X
follow. This common drift cancels in the comparison.
