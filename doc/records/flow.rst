Logic through the OpenROAD flow
===============================

``flow/flow.tcl`` runs ``sar_ctrl`` through the stock OpenROAD flow (platform sky130hd,
``flow/config.mk``, ``flow/constraint.sdc``) with the slow and fast corners
``ss_n40C_1v60`` and ``ff_n40C_1v95``, then times the routed design with OpenSTA one
corner at a time, with a 5 % derate early and late, and reads the flow's own reports
for route and antenna violations and for power. It is the ``flow`` bench of
``signoff/sar_adc.toml``, and you can run it by hand into a folder of your choice::

   tclsh flow/flow.tcl build/flow

Figures
-------

From ``tclsh flow/flow.tcl /tmp/flowtask/run2``, run from the project root with the
comparator clock on the falling edge (below) and the comparator row at 2.0 ns:

==========================  ===========  ======================================
Figure                      Value        Note
==========================  ===========  ======================================
route_violations            0            detailed-route DRC report
antenna_violations          0            the flow's final antenna check
setup_slack_ns              0.0922       slow, cmp to ``dn[6]``
hold_slack_ns               0.0694       fast, removal of the synchronised
                                         reset
logic_power_mw              0.169        fast corner (0.114 at slow), 120 MHz,
                                         input activity 0.1
clock_to_output_ns          2.82         slow, the slowest output (``dn``)
==========================  ===========  ======================================

The die is about 92 um square. The stock flow took 162 s on one thread in that run. Without clock gates the logic drew 0.58 mW (slow) to 0.86 mW (fast), above
the 0.3 mW budget, so the registers that load only on edge 4 and the decision edges,
and the code register, which loads on edge 22, are gated. The gated RTL matched the
ungated one over 48000 cycles with random decisions and resets in Icarus and
Verilator, and the logic bench checks it against the model.

Clock-to-output by port group, from the launching edge, which the d_cosim bridges of the
transistor benches take one group at a time (``benches/sar_ctrl.inc``). The bridges take
the ss_n40C_1v60 column. The ss_100C_1v60 column is the same routed netlist and SPEF
timed once more through the flow's timing script with
``sky130_fd_sc_hd__ss_100C_1v60.lib``, for comparison only:

=======  ================  ================  ====================================
Group    ss_n40C_1v60, ns  ss_100C_1v60, ns  Launched by
=======  ================  ================  ====================================
cmp_en   1.77              1.65              rising edge
ph1      2.45              2.15              falling edge
ph1e     2.70              2.38              falling edge (ph1 gated by a flag)
ph2      1.84              1.74              rising edge
rst      2.41              2.11              falling edge
up       2.81              2.66              rising edge
dn       2.82              2.66              rising edge
=======  ================  ================  ====================================

data and valid are not timed against the analog side, and the bridges give them the
slowest figure, 2.82 ns.

Output loads
------------

Each analog output is loaded with the gates it drives in ``sar_core`` and an estimated
wire of 20 fF for the DAC lines, which run to both DAC halves, and 10 fF for the rest.
The kit pins are from ``sky130_fd_sc_hd__tt_025C_1v80.lib``. ``up[k]`` drives the up
gates of bit k in one ``cdac_half`` and the dn gates in the other (the negative half
takes them swapped), and ``dn[k]`` the reverse, so both lines of a bit carry the same
load:

=====================  ==========  ==============================================
Ports                  Load, fF    Made of
=====================  ==========  ==============================================
ph1, ph2, rst          14.5        ``inv_2`` A (4.46 fF) and wire
ph1e                   16.8        ``inv_2`` A, ``nor2_1`` A (2.37 fF) and wire
cmp_en                 11.6        ``dfxtp_4`` D (1.55 fF) and wire
up[8], dn[8]           45.1        DAC gates 25.1 fF (up 16.8, dn 8.4) and wire
up[7], dn[7]           32.7        DAC gates 12.7 fF (up 8.5, dn 4.2) and wire
up[6], dn[6]           27.4        DAC gates 7.4 fF (up 4.5, dn 2.9) and wire
up[5:0], dn[5:0]       26.0        DAC gates 5.9 to 6.0 fF and wire
data, valid            12          the reader, as before
=====================  ==========  ==============================================

The DAC gates are the hub and reference NAND transistors on each pin. They were
measured in ngspice at tt as the charge that a 1.8 V step with 100 ps edges draws
through each up and dn pin of one ``cdac_half``, divided by 1.8 V, with reset released,
vrefp at 1.4 V, vrefn at 0.4 V, vcm and the top plate at 0.9 V and the other pins low.
The larger of the rising and falling step is taken.

The comparator clock
--------------------

The comparator is clocked by a ``sky130_fd_sc_hd__dfxtp_4`` in ``sar_core`` whose clock
is the converter's clock pin through a ``sky130_fd_sc_hd__clkinv_2`` and whose input is
``cmp_en`` from the logic. The flip-flop samples on the falling edge of clk, half a
clock after the rising edge that moves the DAC lines, and clk_cmp stays high for exactly
one clock. The logic sets ``cmp_en`` on the rising edge before (edges 4, 6, ... 22), so
it has half a clock to reach the flip-flop, clk_cmp rises at 4.5, 6.5, ... 22.5, and the
logic captures cmp on the next rising edge. The comparator therefore has from the falling
edge to the next rising edge to decide.

``cmp_en`` gets the flip-flop's setup (0.40 ns) and hold as output delays against the
falling edge. The constraint times cmp as an input launched from the falling edge and
arriving the comparator clock delay plus the resolve time after it, with the 5 % derate
on the delay. The delay runs from the clock pin through the bench's ``buf_2``, the
``clkinv_2`` and the ``dfxtp_4`` to clk_cmp, with 15 fF on clk_cmp and the logic's routed
clock net (10.7 fF) on the ``buf_2``:

==========  ==============  ============  ==========================================
Corner      Late, ns        Early, ns     Stages (buf_2, clkinv_2, dfxtp_4), ns
==========  ==============  ============  ==========================================
slow        1.14            1.09          0.310, 0.076, 0.753 (rise) or 0.700 (fall)
fast        0.364           0.364         0.122, 0.025, 0.217
==========  ==============  ============  ==========================================

At the slow corner cmp arrives 1.05 x 1.14 ns + 2.0 ns after the falling edge, and the
logic captures it 0.092 ns before its required time. The early side is 0.95 x 0.364 ns
+ 0.2 ns at the fast corner, where 0.2 ns is the least time before cmp can change, since
the output latch holds the previous decision until the comparator has regenerated.

The resolve time is the ``max`` of row ``comparator_frame`` in
``signoff/comparator.toml``, which the comparator bench checks on the extracted
comparator at ss_cold and ss_hot. ``flow/flow.tcl`` reads it before the stock flow starts
and passes it to ``flow/constraint.sdc`` in ``COMPARATOR_RESOLVE_NS``. The flow stops if
the row is missing or its ``max`` is not a number, and the constraint stops if the
variable is not set, so you must run the flow through ``flow/flow.tcl``. If you tighten
or loosen the row, run the flow again, because the setup slack above moves with it.

Setup under the earlier frame
-----------------------------

In the earlier frame clk_cmp was a register output of the logic and left it 1.61 ns
after clk. The path from cmp through the port buffer, the comparison with the sign and
the next-state logic took about 2.1 ns with the setup time, so the 6 ns did not fit.
The attempts, each a whole flow run:

====  ==========================================================  ==========
Run   Change                                                      Setup, ns
====  ==========================================================  ==========
1     first constraint, no clock gates                            fails
2     clk_cmp as a generated clock, cmp 6 ns after it             -1.301
3     free cell sizing, clkbuf_4 and clkbuf_8 in the tree         -1.309
4     clock gates on the SAR and code registers                   -1.428
5     delay-buffer derate 0 in the tree                           -1.362
6     no insertion delay in the tree                              -0.499
7     buf_4 on the ports                                          -0.301
8     adders left to ABC                                          -0.099
9     cmp timed from clk with fixed clk_cmp arrival               -0.065
10    cmp timed from the clk_cmp register pin                     -0.088
11    ABC given the clock period                                  -0.088
12    no port buffers                                             -0.239
13    cmp selecting between precomputed next states in the RTL    -0.254
14    as 10, final constraint                                     -0.072
15    clk_cmp from a flip-flop in ``sar_core``, ``cmp_en`` from   +0.260
      the logic on the falling edge
16    flip-flop on the falling edge, ``cmp_en`` on the rising     +0.092
      edge, loads by port, resolve 2.0 ns from the comparator
      row
====  ==========================================================  ==========

Run 13 was synthesised back into the same comparison in front of the registers, and
the flow's hold repair put a 1.2 ns delay cell on cmp. Run 15 gave cmp 6 ns after a
rising-edge flip-flop, and run 16 is the present frame.
