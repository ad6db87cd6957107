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

From ``signoff sim signoff/sar_adc.toml flow --corner tt --out build/runs/flow`` with the
comparator clock retimed in ``sar_core`` (below):

==========================  ===========  ======================================
Figure                      Value        Note
==========================  ===========  ======================================
route_violations            0            detailed-route DRC report
antenna_violations          0            the flow's final antenna check
setup_slack_ns              0.2598       slow, cmp to ``data[3]``
hold_slack_ns               0.0789       fast
logic_power_mw              0.167        fast corner (0.112 at slow), 120 MHz,
                                         input activity 0.1
clock_to_output_ns          2.77         slow, the slowest output (``dn``)
==========================  ===========  ======================================

The die is about 92 um square. The stock flow took 118 s on one thread in that run. Without clock gates the logic drew 0.58 mW (slow) to 0.86 mW (fast), above
the 0.3 mW budget, so the registers that load only on edge 4 and the decision edges,
and the code register, which loads on edge 22, are gated. The gated RTL matched the
ungated one over 48000 cycles with random decisions and resets in Icarus and
Verilator, and the logic bench checks it against the model.

Clock-to-output at the slow corner, by port group, which the d_cosim bridges of the
transistor benches take one group at a time (``benches/sar_ctrl.inc``):

=======  ========  ====================================
Group    ns        Launched by
=======  ========  ====================================
cmp_en   1.77      falling edge
ph1      2.47      falling edge
ph1e     2.70      falling edge (ph1 gated by a flag)
ph2      1.84      rising edge
rst      2.42      falling edge
up       2.75      rising edge
dn       2.77      rising edge
=======  ========  ====================================

data and valid are not timed against the analog side, and the bridges give them the
slowest figure, 2.77 ns.

The comparator clock
--------------------

The comparator is clocked by a ``sky130_fd_sc_hd__dfxtp_4`` in ``sar_core`` whose clock
is the converter's clock pin and whose input is ``cmp_en`` from the logic. The logic
sets ``cmp_en`` on the falling edge before each comparator edge (edges 4, 6, ... 22), so
it has half a clock to reach the flip-flop, and clk_cmp rises one flip-flop delay after
clk and stays high for exactly one clock. The transistor run of the decision deck gives
0.43 ns from the clock net to clk_cmp at ss_cold (0.26 ns at tt). A clock gate
would have passed only the high half of clk, 4.17 ns, and reset the StrongARM before
the 6 ns the comparator is allowed.

The constraint times cmp as an input that arrives the flip-flop's delay plus the 6 ns
after the rising edge, with the 5 % derate on the delay: 1.05 x 1.00 ns + 6.0 ns at the
slow corner, where 1.00 ns is the clock buffer and the flip-flop from
``sky130_fd_sc_hd__ss_n40C_1v60.lib`` (above the 0.43 ns of the transistor flip-flop), and
0.95 x 0.285 ns + 0.2 ns at the fast corner for hold. ``cmp_en`` gets the flip-flop's
setup (0.40 ns) and hold as output delays. The logic captures cmp 0.26 ns before its
required time at the slow corner, with the comparator at its whole 6 ns row limit.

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
====  ==========================================================  ==========

Run 13 was synthesised back into the same comparison in front of the registers, and
the flow's hold repair put a 1.2 ns delay cell on cmp. Run 15 is the present frame.
