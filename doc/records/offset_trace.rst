Offset by device group
======================

The ``offset_sigma`` row runs the whole ``sar_core`` and gave 2.58 mV with the schematic
comparator and 4.04 mV with the drawn one (30 seeds each). This record traces the
difference on a smaller deck, ``benches/offset_groups.sp``, which holds the coupling
block, the comparator and its output buffer, the DAC tops as one MIM each with their top
reset, and drives the phases straight onto the block pins. It searches the input at
which the sign decision flips, to 39 uV, in eleven halvings.

``tcl/offset_groups_bench.tcl`` runs that search once for each device group, with the
mismatch of every device outside the group taken out. The kit scales each device's
mismatch by ``1/sqrt(l w mult)``, and ``mult`` sets nothing else, so the bench multiplies
``mult`` by 1e12 on the muted devices and leaves their sizes, their currents and the
order of the random draws as they were. The groups are told apart by the nets of each
device, so the schematic and the extracted netlist fall into the same groups.

Run it with ``make record-offset``, which runs the groups and the preamp gain below on
both netlists at tt with the 30 fixed seeds of the ``offset_sigma`` row.

Offset sigma by group
---------------------

=====================================================  =========  =========  =========
Mismatch on                                            Schematic  First      Drawn
                                                                  drawing
=====================================================  =========  =========  =========
preamp input pair and its dummy fingers                1.80       2.20       2.25
preamp load resistors and their dummy strips           0.16       0.19       0.16
neutralisation devices                                 0.02       below 0.04 0.02
latch input devices                                    0.73       1.46       1.02
cross-coupled latch devices                            0.89       1.12       1.00
node resets, connection switches, latch tail, clears   0.15       0.14       0.14
bias mirror and tail                                   0.02       0.03       0.02
output latch (kit cells)                               0.02       0.03       0.02
coupling block                                         0.02       0.02       0.02
DAC top reset, DAC MIM and the bench's buffers         0.09       0.09       0.09
every device                                           2.18       3.15       2.86
=====================================================  =========  =========  =========

Figures in mV. The first drawing is the comparator layout as it stood when the
``offset_sigma`` row gave 4.04 mV (``layout/comparator.tcl`` of the commit before the
latch was redrawn, run with the same commands), and the last column is the present
``layout/comparator.tcl``, whose latch is redrawn as described below. With no group
drawing, the threshold lies at 0.00, +0.49 and +0.23 mV in the three columns. With the
first drawing all 30 seeds of the neutralisation group flipped in the same 39 uV
bracket, so its sigma is below that resolution. The same deck with every device drawing
(``offset_frame``) gives 2.86 mV on the present drawing, the same as the last line, so
the muting leaves the draws of the other devices in place.

On the first drawing the sum of the group variances was 8.3 mV2 against 4.8 mV2 on the
schematic. The latch input devices added 1.6 mV2 and the cross-coupled devices
0.45 mV2 of the rise, and the input pair 1.6 mV2. The pair refers its threshold straight
to the input, and the extracted pair keeps the drawn gate area (four 6/0.6 um fingers a
side, each drawing on its own), so its rise of 1.22 times lies within the spread of two
30-seed estimates (about 13 % each). The latch input share of 2.0 times does not.

Preamp gain at the decision
---------------------------

``benches/preamp_gain.sp`` holds the same circuit at +2 mV and -2 mV of held input and
reads the preamp output at the rise of clk_cmp and at the decision, when the latch nodes
are half the supply apart (``preamp_gain`` in ``benches/records.toml``, no mismatch).

====================================  =========  =========  =========
Figure                                Schematic  First      Drawn
                                                 drawing
====================================  =========  =========  =========
gain, held input to node X            0.83       0.82       0.82
gain, held input to the preamp        6.12       5.77       5.78
output at the rise of clk_cmp
gain at the decision                  11.0       8.7        9.1
decision time                         147 ps     261 ps     229 ps
wiring on each latch node                        10.4 fF    6.7 fF
====================================  =========  =========  =========

The first drawing's latch took 1.8 times as long to decide as the schematic's. Its
extraction put about 10.4 fF of wiring on each latch node (3.8 fF to vss, 2.0 fF to
vdd, 1.3 fF to clk_cmp, 1.2 fF to the drain node and 0.8 fF to the other latch node),
about as much as the devices on that node, and 4.0 fF on each drain node. The latch's
own offset reaches the input divided by the preamp's gain, which at the decision was
8.7 against 11.0, so that latch stage counted 1.27 times as much for that reason alone.
The rest of its doubling was not separated in these runs.

Latch redrawn
-------------

The layout was the cause, so the latch was redrawn. The cross-coupled devices now
stand beside the latch tail in the NMOS row and in the middle of the PMOS row, the
latch columns drop straight onto the inverter inputs of the output latch, which stands
upside down under them, and the vss screen track is gone. The two crossing gate tracks
lie one above the other with clk_cmp on the top track in both rows, stacked in
opposite order, which holds the clk_cmp coupling of the two latch nodes to 1.12 and
1.11 fF. Matching mattered more than the total: in trial extractions 0.23 fF of clk_cmp
coupling moved from one latch node to the other set the decision times of the two
polarities about 100 ps apart. The wiring on each latch node fell to 6.7 fF, the
decision to 229 ps, and the offset sigma of the block to 2.86 mV, with the latch input
share at 1.02 mV. ``signoff run signoff/comparator.toml`` passes on the redrawn layout,
and the comparator takes 2290 um2 against 2322 um2. Trial drawings extracted in Magic
outside sign-off did not bring the latch wiring much below 6.7 fF in this row
arrangement, so the schematic's 147 ps would need the latch and the output latch drawn
afresh.

The ``offset_sigma`` row itself, which runs the whole ``sar_core`` with the comparator
clock from its flip-flop and the redrawn latch, gives 2.56 mV in the clean-clone CI run,
against 4.04 mV with the first drawing and the earlier frame. That deck also holds the
DAC halves, their switches and the phase drivers, and clocks the comparator through the
flip-flop, and the difference between its 2.56 mV and this block's 2.86 mV was not
traced.
