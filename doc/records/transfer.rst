Static transfer over the full range
===================================

The converter's static transfer is bent by any charge on the joined DAC top that is
not linear in the held input. Its line sets the gain error, and what is left after a
best-fit line is the bow, which the real-number model inherits as DNL and HD3. The
plan allows at most 0.25 LSB of bow over ±0.9 V and at most 8 % of gain error, at
every corner and crossing.

Testbench
---------

``benches/transfer.sp`` runs the whole converter (``cells/sar_core.spice`` with the
control library through d_cosim) for 17 frames after a warm-up frame, at inputs from
-0.9 V to +0.9 V in rising steps of 0.1125 V. The steps are small, so the memory of
the previous sample stays out of the figure. The post ``tcl/transfer_post.tcl`` turns
each code and the comparator residues of its last five decisions into a continuous
code, fits a line, and prints:

=====================  ==========================================================
Figure                 Meaning
=====================  ==========================================================
``bow_lsb``            worst distance of a continuous code from the fitted line
``gain_error_pct``     fitted codes per volt against 512 codes/V, in percent
``code_error_lsb``     the same fit on the integer codes, for comparison
=====================  ==========================================================

The bench is listed in ``benches/records.toml`` and uses the drawn comparator,
extracted. You run the four sign-off corners and the four crossings, and draw the plot
below, with ``make record-transfer``, or one corner with::

   signoff sim benches/records.toml transfer --corner tt

A run took 6 to 10 minutes of one thread, depending on the load of the machine.

Results
-------

Full scale is the input at which the code reaches the end of the range, 1 V divided by
one plus the gain error.

==================  ===========  ==================  ===============  ================
Corner              ``bow_lsb``  ``gain_error_pct``  Full scale (V)   ``code_error``
==================  ===========  ==================  ===============  ================
tt                  0.095        5.70                ±0.946           0.471
ss_cold             0.140        4.46                ±0.957           0.527
ss_hot              0.048        4.90                ±0.953           0.475
ff_hot              0.020        6.94                ±0.935           0.515
ff_low_hot          **0.300**    7.26                ±0.932           0.566
ss_high_cold        0.032        4.49                ±0.957           0.480
ss_lowrc_hot        0.043        7.77                ±0.928           0.515
ff_highrc_cold      0.089        4.25                ±0.959           0.515
==================  ===========  ==================  ===============  ================

The gain error stays inside 8 % everywhere. It is largest at the low MIM corner
(``ff_low_hot``, ``ss_lowrc_hot``), where the fixed parasitic on the joined top is the
largest fraction of C_DAC. The bow stays inside 0.25 LSB everywhere except at
``ff_low_hot``, where two points near the ends of the range (-0.9 V and +0.79 V) lie
0.3 LSB below the line. A line fitted to the inner 13 inputs (±0.675 V) of the same run
leaves at most 0.07 LSB. The floating nodes leak most at this crossing and at these
levels (``doc/records/leakage.rst``), which is not mended and is listed in
``signoff/pending``. That the two points come from the leakage is inferred from the
leakage record and was not isolated in the transfer run.

.. image:: ../transfer_bow.png

The plot shows the distance of each continuous code from its corner's best-fit line.
It was drawn from the runs above by::

   tclsh tcl/plot_transfer.tcl RUNS doc/transfer_bow.png tt ss_cold ss_hot ff_hot \
       ff_low_hot ss_high_cold ss_lowrc_hot ff_highrc_cold

where ``RUNS/CORNER`` holds a run's ``residue.txt``, as
``build/signoff/records/spec/transfer`` does after ``make record-transfer``, which
draws the plot itself.

Finding the bow
---------------

Before the fix below, the transfer at tt bowed by 0.772 LSB, with 7.56 % of gain
error. Two diagnostic decks locate the source. ``tcl/diagnostic.tcl`` writes them into
``build/diagnostic`` from the cells as they are, and ``make record-diagnostic`` runs them
at tt:

* ``transfer_linear``: the comparator is fed by ideal copies of cmpp and cmpn, and the
  nodes see a linear 87 fF and the ph1e switch instead of the comparator input.
* ``transfer_ideal_ph2``: the ph2 gates of the sampler are ideal switches, so their
  channel charge leaves the joined top.

==============================  ===========  ==================
Run at tt, before the fix       ``bow_lsb``  ``gain_error_pct``
==============================  ===========  ==================
transfer                        0.772        7.56
transfer_linear                 0.092        8.37
transfer_ideal_ph2              0.687        6.91
==============================  ===========  ==================

These three runs used a configuration of their own with the same decks, on the cells
before the preamp connection switches were added. The linear comparator input removes
nearly the whole bow, and the ph2 gates move it little. At the top reset's release
node X sits up to 0.39 V away from vcmc, where the preamp pair is fully steered and
its gate charge is far from linear in the node voltage. That charge is frozen into
the top and does not come back when X returns to vcmc.

The fix parts the preamp gates from the nodes, with two LVT switches (``xconn_p``,
``xconn_n`` in ``cells/comparator.spice``), from the end of tracking until the top
reset has opened. The gates float at vcmc meanwhile and are back at vcmc when the
search balances, so their own charge cancels, and the comparator input capacitance is
no longer part of the frozen top. The bow at tt fell from 0.772 to 0.095 LSB and the
gain error from 7.56 % to 5.70 %.

The diagnostic decks after the fix, from ``make record-diagnostic`` on the drawn
comparator:

==============================  ===========  ==================
Run at tt, after the fix        ``bow_lsb``  ``gain_error_pct``
==============================  ===========  ==================
transfer                        0.095        5.70
transfer_linear                 0.092        8.26
transfer_ideal_ph2              0.039        5.05
==============================  ===========  ==================

What remains of the bow at tt is now mostly the channel of the ph2 gates, which stay
on through the conversion. The linear deck keeps its 87 fF on the nodes while the top
is frozen, so its gain error is that of the design before the fix.
