Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had the
requirements and the plan only, and each finding below came with a failing case
worked by hand. The plan already carries every fix. The last column names the test
or run that covers the finding, and what it showed. A second review of the
signed-off converter found R17 to R22, a review of the comparator clock in
``sar_core`` found R23, and one of the model's DNL found R24. R17 and R19 are not
mended yet, and both stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The coupling inverts the sense, cmpp - cmpn = alpha (Vx - VA). With cmp taken
       from outp, -0.75 V reads as a positive sign and every input goes to the
       opposite rail.
     - high
     - cmp is the comparator's outn, high when cmpn > cmpp, which means the held
       input is above the DAC level.
     - ``linearity::summary`` (``tcl/linearity.tcl``), which the conversion bench
       calls, fails on a fitted gain that is negative or absent, on a -0.75 V code at
       or above 512 and on a +0.75 V code at or below 511.
       ``tests/linearity.test`` plants each of these. The comparator bench prints
       ``sign_errors``.
   * - R2
     - Standard switches at 0.9 V and 1.0 V are off at ss, 1.62 V, -40 C (80 kohm,
       65 kohm), so a rejected MSB cannot return to vcm in one clock.
     - high
     - Every switch near 0.9 V or 1.0 V is LVT, sized at ss_cold.
     - ``make record-ron``, recorded in ``doc/records/switch_ron.rst`` at tt,
       ss_cold and ss_hot. The conversion row at ss_cold runs in every
       ``signoff run``.
   * - R3
     - The input gates swing from 180 ohm to 1 kohm at ss_cold and set about
       -55 dBc HD3. Wider gates add channel charge, which bottom-plate sampling does
       not reject in this topology.
     - high
     - rst falls half a clock after ph2 closes, so vcm takes the input gates'
       charge. The input gates are LVT 60/120 um.
     - ``make record-sampler``, recorded in ``doc/records/sampler_tone.rst`` (see
       R15 for the figures). The model bench fits the sampling curve and the
       tracking lag of a slewing input from its chain run at every corner, which
       gives HD3 of -67.6 dBc at ss_cold in the model's tone.
   * - R4
     - Offset and noise were budgeted at the comparator pins, but the rows are at
       the converter input, so alpha about 0.8 lifts a 3.9 mV offset to 5 mV.
     - medium
     - Every term is referred to the input through alpha, Cc = 0.6 pF, Cx at most
       0.1 pF, preamp gain at least 6.
     - The ``offset_sigma`` row, 30 seeds through sampler, comparator and DAC, in
       every ``signoff run``. Alpha is 0.855 to 0.887 in the sampler and comparator
       runs. The model bench's noise run divides the preamp's .noise output by its
       gain and refers it to the input through the chain's node gain, 0.19 to
       0.35 mV rms over the corners (``doc/records/model.rst``).
   * - R5
     - No conversion ran slow and hot, where the vrefn switch is weakest.
     - high
     - Fourth corner ss_hot; reference switches sized there.
     - The ``convert`` row at ss_hot in every ``signoff run``, and
       ``make record-cdac`` (``doc/records/cdac_settle.rst``). The model bench runs
       its block runs and its own transistor conversion at ss_hot as at every corner,
       for the ``dnl``, ``sndr`` and ``agreement`` rows.
   * - R6
     - The gain model was wrong: the threshold is set by everything on the joined
       DAC top, not by bare top-plate steps.
     - medium
     - Full scale is Vref C_DAC/C_top. Model weights are thresholds of the
       coupled chain.
     - The conversion post prints ``gain_error_pct`` and ``offset_lsb`` beside
       ``error_lsb``. The model's thresholds are fitted to reads of the whole chain
       near the decision level, and the ``agreement`` row compares its codes with
       the transistors' at every corner (at most 1 LSB apart).
   * - R7
     - CI time did not close, at about 45 minutes against 30.
     - medium
     - One conversion deck at most 5 minutes, faults on short benches.
     - The wall time of one whole ``signoff run`` is recorded in the README.
   * - R8
     - Logic power at 120 MHz is 0.22 to 0.29 mW, which d_cosim cannot show.
     - low
     - Logic budget 0.3 mW with clock enables, stated beside the power row.
     - The ``flow`` bench prints the flow's power estimate, 0.172 mW at the fast
       corner with clock gates on the SAR and code registers (0.86 mW without them),
       stated beside the power row in the README (``doc/records/flow.rst``).
   * - R9
     - At 10 MS/s a deck with a fixed clock would repeat the 5 MS/s run under the
       stretch row's name.
     - medium
     - Every deck takes its clock, ``.tran`` and windows from ``rate``.
     - Every deck in ``benches/`` derives its clock period as 1/(24 rate). The
       ``convert_10msps`` stretch row runs at every corner.
   * - R10
     - After rst_n there is no edge 23.5 to start the first acquisition, and the
       latches power up metastable.
     - low
     - Reset holds the track state, and the first frame opens with a full
       acquisition.
     - The conversion deck prints ``reset_wrong``, the count of phases out of the
       track state after reset (0 in every run so far). The ``logic_reset`` row runs
       ``tb/sar_ctrl_reset_tb.sv`` in Icarus, resetting from every frame position
       on both clock phases, and the ``logic_bench`` row checks that the first frame
       after reset is a full acquisition.

Review of the first whole converter
-----------------------------------

The first whole converter was reviewed against the specification by converting input
sets other than the eight of the conversion row, at tt, ss_cold and two crossings.
Its findings and the fixes made for them are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - After a full-scale sample the next code moved by 1.1 to 1.3 LSB at ss_cold,
       because node X is kicked when the Cc plates jump from the previous DAC level
       and recovers through a 3.7 kohm ph1e switch.
     - high
     - The ph1e switches are LVT 8/0.35 um, 1.8 kohm at ss_cold. An erase of the
       plates before tracking does not work with this frame.
     - The ``memory`` project row in ``signoff/sar_adc.toml`` (at most 0.5 LSB at
       ss_cold and ss_hot) in every ``signoff run``, and
       ``doc/records/memory.rst``. The 4 um switch gives 3.16 LSB on the same bench.
   * - R12
     - At ff, 1.62 V, 125 C the LVT PMOS on the floating top and on node X leak, and
       full-scale codes move by about 1.5 LSB.
     - high
     - Not fixed. The crossing is listed in ``signoff/pending`` with its figure,
       and the README states the input range that leaves a conversion undisturbed
       there.
     - ``make record-leakage`` (``doc/records/leakage.rst``), and the transfer at
       ``ff_low_hot`` in ``doc/records/crossings.rst``.
   * - R13
     - Over +-0.9 V the transfer bowed by 1.2 LSB at tt.
     - medium
     - The diagnostic runs placed the bow at the comparator input: the steered
       preamp pair's gate charge at the far excursion of node X was frozen into the
       DAC top. Two LVT switches now part the preamp gates from the nodes between
       the end of tracking and the opening of the top reset.
     - ``make record-diagnostic`` and ``make record-transfer``, recorded in
       ``doc/records/transfer.rst``, at every corner and crossing. The model bench
       fits the sampling curve and the chain thresholds near the decision level at
       every corner (``doc/records/model.rst``), so the ``dnl`` and ``sndr`` rows
       carry the bow.
   * - R14
     - The gain error spread from 5.8 % to 9.8 % over corners, above the 8 % budget.
     - medium
     - The same switches take the comparator input capacitance off the joined top
       while it is frozen, which removes about 2 % of gain loss.
     - The ``gain_error_pct`` figure of the transfer record at every corner and
       crossing (``doc/records/transfer.rst``).
   * - R15
     - HD3 was -62.2 dBc at ss_cold against -70 dBc.
     - medium
     - The tone bench now starts every sample from the previous sample's level on
       the plates, and ph1e is the 8 um switch of R11. Wider input gates reach
       -70 dBc at ss_cold only with a 360 um pmos, which adds about 65 fF on each
       plate and would take the gain error past 8 % at the low MIM corner, so the
       gates are unchanged and the miss is listed in ``signoff/pending``.
     - ``make record-sampler`` at tt, ss_cold and ``ff_low_hot``
       (``doc/records/sampler_tone.rst``): HD3 -85.2, -65.5 and -64.0 dBc. The model
       bench's chain run takes the previous sample's state and slewing inputs at
       every corner, and its tone gives HD3 of -67.6 dBc at ss_cold
       (``doc/records/model.rst``).
   * - R16
     - The on-resistance bench held copies of the cells' devices, and every deck
       repeated the source networks.
     - low
     - Benches instantiate the cells, and ``benches/sources.inc`` holds the source
       networks for every deck.
     - ``make record-ron``, rerun from the cells (``doc/records/switch_ron.rst``).
   * - R17
     - At ff, 1.62 V, 125 C the off LVT PMOS devices on the floating DAC tops, the
       plates and node X leak, so the tone keeps almost none of its SNDR margin and
       an over-range input arriving mid-conversion moves a near-zero code by 15 LSB.
       No locked corner reached that crossing.
     - high
     - The crossing is the fifth locked corner, ``ff_low_hot``, so every row without
       its own corners runs there. The leakage is not mended.
     - Every ``signoff run signoff/sar_adc.toml`` runs the conversion, the stretch
       and the model bench at ``ff_low_hot``. The leakage, the over-range row and the
       rows that miss there are listed in ``signoff/pending``.
   * - R18
     - ``flow_setup`` was -0.072 ns, because clk_cmp left the routed logic 1.61 ns
       after clk and the comparator kept only 5.93 ns of its 6 ns.
     - high
     - A ``dfxtp_4`` in ``sar_core`` retimes ``cmp_en``, which the logic sets half a
       clock ahead, and clk_cmp stays high one whole clock. Since R23 it takes the
       falling clock edge and the comparator has 2.0 ns of the frame.
     - The ``flow`` bench: setup slack +0.092 ns at the slow corner with cmp
       1.05 x 1.14 ns + 2.0 ns after the falling edge (``doc/records/flow.rst``). The
       logic bench checks that ``cmp_en`` moves only on rising edges and that clk_cmp
       stays high at least one clock (``enable_edges``, ``clock_high``). The conversion
       rows at every corner run the transistor flip-flop.
   * - R19
     - On the same 64 sample instants the model's SNDR is 2.2 dB above the
       transistors' at ss_cold and 3.3 dB above at ff, 1.62 V, 125 C, and the eight
       held inputs of the agreement row do not show it.
     - high
     - Not built. The tone record and the model's drift are listed in
       ``signoff/pending``.
     - Nothing yet.
   * - R20
     - ``make convert`` failed on a fresh clone, since nothing had drawn the
       comparator, and CI never ran it.
     - medium
     - ``convert`` depends on the layout, and ``.ci/run`` runs ``make convert`` and
       then ``make check``, the README's two commands.
     - ``.ci/run`` on a clean clone.
   * - R21
     - The offset sigma rose from 2.58 mV on the schematic to 4.04 mV with the
       extracted comparator, untraced.
     - medium
     - Traced by device group. The latch stage's share doubled because the drawn
       latch decided in 261 ps against 147 ps, with about 10 fF of wiring on each
       latch node. The latch is redrawn with 6.7 fF a node and equal clk_cmp
       coupling on both, and decides in 229 ps.
     - ``make record-offset`` on both netlists (``doc/records/offset_trace.rst``):
       the block's offset sigma is 2.86 mV drawn against 2.18 mV on the schematic,
       from 3.15 mV with the first drawing. The ``offset_sigma`` row runs the redrawn
       comparator.
   * - R22
     - Every d_cosim bridge delayed its output by the slowest clock-to-output,
       2.80 ns, so the benches' frame was not the routed logic's.
     - low
     - Each port group has its own delay from the flow's slow corner
       (``benches/sar_ctrl.inc``).
     - The conversion rows and the 10 MS/s stretch, traced at tt in
       ``doc/records/stretch.rst``.
   * - R23
     - The preamp rejoined the nodes one time constant before the sign clock, so moving
       inputs near zero got the wrong sign at the slow corners.
     - high
     - clk_cmp moves to the falling clock edge.
     - The ``moving``, ``moving_sign`` and ``bit8_trial`` rows at every corner, and
       ``make record-late``.
   * - R24
     - The model's DNL left out part of the bit-8 threshold shift after the sign decision.
     - low
     - The DNL rows say so.
     - No run measures those code widths; ``bit8_trial`` errs at most 0.5 LSB beside
       the level.
