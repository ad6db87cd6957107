Design failures
===============

Each failure met while the converter was brought up is kept here with its cause and its
fix, so that you do not meet it twice.

Control outputs above bit 31 read as other bits
-----------------------------------------------

The first whole-converter run gave codes that wrapped around mid-scale, and ``valid``
was high for two clocks in the wrong place. The shim that ``ngspice vlnggen`` builds
tests each output bit with ``1 << i`` on a 32-bit ``int``, so bit 32 reads bit 0, bit 33
reads bit 1 and bit 31 reads the OR of every bit from 31 up. The 34-bit output vector
of the wrapper lost ``data[9]``, ``data[8]`` and ``valid``.

Fix: the wrapper has two output vectors of 23 and 11 bits. vlnggen may reorder them, so
the Makefile compares the order in the generated ``outputs.h`` with
``rtl/cosim_outputs.txt`` and stops the build when they differ.

Comparison operators in ngspice control lines
---------------------------------------------

``let reset_wrong = (a < b) + ...`` in the conversion deck failed with "no such
variable", because ngspice takes ``<`` and ``>`` in a control line as redirection.

Fix: every comparison in a ``.control`` block uses ``lt``, ``gt``, ``le`` and ``ge``.

Code table printed against the time axis
----------------------------------------

``print vin code > codes.txt`` in the conversion deck printed the eight codes against
the transient's time scale, which is 42,000 rows long. The post still found the eight
codes, but only because the other rows were empty.

Fix: the deck writes one ``echo`` row a frame, and the post refuses any row that is not
three numbers.

Kit buffer port order
---------------------

The first logic include wired ``sky130_fd_sc_hd__buf_2`` as ``A X VGND ...``. The
operating point put the buffer outputs at 0.49 V and no clock reached the logic.

Fix: kit cells take ``A VGND VNB VPB VPWR X``, and each instance was checked against
the kit's netlist.

Comparator repeated its last decision on 0.8 mV
-----------------------------------------------

A NAND output latch taken straight from the StrongARM nodes loaded the two sides
differently, depending on the previous decision. Both 0.8 mV decisions came out with the
sign of the large decision before them.

Fix: each StrongARM node drives one minimum inverter, whose load does not depend on
the state, and the latch sits behind the inverters.

Instance comments break the sign-off netlist reader
---------------------------------------------------

A ``*`` comment after the parameters of an instance line made the sign-off command
fail with "no .subckt V". Comments beside devices use ``$``.

Whole-converter deck too slow
-----------------------------

The first conversion of nine frames took about 11 minutes of one ngspice thread at
typical, against 5 minutes. The DAC drivers, built from kit cells with many fingers,
held 756 of the converter's roughly 870 transistors. Two changes were made:
``.option klu`` in the conversion and offset decks (1.6 times faster on the same
netlist) and DAC drivers written as single wide transistors, 200 transistors a half
with the switches. One conversion deck now takes 4 to 5 minutes. The offset deck, which
runs the same front end eleven times, still takes about 70 s a sample against the
30 s aimed at.

Sampling distortion at ss_cold
------------------------------

The first sampler tone record gave HD3 of -62.2 dBc at ss_cold for the -1 dBFS tone
near 2.3 MHz, against a target of -70 dBc. Its bench started every acquisition with
the plates at vcm, where the converter starts them from the previous sample's level,
and X recovered through the 3.7 kohm ph1e switch. The first-order estimate of the plan
assumed the input gate alone.

Fix, in part: the ph1e switch is 8 um (see the memory note), and the tone bench now
wraps the converter core in a loop that leaves the previous sample on the plates. HD3
at ss_cold is -65.5 dBc, and -64.0 dBc at ff, 1.62 V, 125 °C, where the leakage of the
floating nodes adds to it after sampling. Wider input gates reach -70 dBc at ss_cold
only with a 360 um pmos (-70.4 dBc), about 65 fF more on each plate, which the
gain-error budget of the joined top cannot take. With the input gates replaced by a
linear 100 ohm switch the same bench gives -104 dBc at ss_cold, so what is left comes
from the input gates. The miss is listed in ``signoff/pending``, and a gate-boosted
input switch, which holds the gate overdrive constant, remains the candidate.

Codes one frame ahead of their inputs
-------------------------------------

The first conversion that ran gave a best-fit error of 75 LSB, with the codes of the
top two inputs equal. The deck's input steps were placed one frame early, so each
frame converted the next input, and the last input was converted twice.

Fix: input i is set at edge 12 of frame i - 1, and the deck's comment says so.

Transfer curve bent at the ends
-------------------------------

With the codes aligned, the conversion at tt gave a best-fit error of 1.25 LSB, and the
steps between the eight inputs shrank from 127 codes in the middle to 124 at the ends.
The DAC top must swing to the held input level before the comparator balances, so any
voltage-dependent capacitance on the top bends the curve. Drawing the wide switches
as fingers cut the junctions by about 45 % and did not help (1.6 LSB). The cause was
the ph2 gate of the sampler: it stays on through the conversion, and the channel of
its 40 um pmos (about 0.12 pF) fades as the top falls toward the pmos threshold.

Fix: the ph2 gate is LVT 2/4 um, 6.1 kohm at ss_cold. The error at tt fell to
0.58 LSB, and the gain error from 15 % to 7.6 %, inside the 8 % budget.

Codes remembered the previous sample
------------------------------------

A review converted inputs after a full-scale sample of the other sign, and the codes at
ss_cold moved by 1.1 to 1.3 LSB toward the previous input. When ph1 closes, each Cc
input plate jumps from the last DAC level to the new input, so node X is kicked by up
to α·1.8 V differential and must recover through the ph1e switch within the
acquisition. The 4 µm switch, 3.7 kohm at ss_cold, left X about 13 mV apart at the end
of tracking. The eight inputs of the conversion row rise in small steps and hid this.
The ``memory`` bench, which converts each target after a small step and after a
full-scale step, gives 3.16 LSB with the 4 µm switch.

Fix: the ph1e switches are LVT 8/0.35 µm in two fingers, 1.8 kohm at ss_cold. The
``memory`` bench now gives a few thousandths of an LSB, and its project row (at most
0.5 LSB at ss_cold and ss_hot) runs in every ``signoff run``.

Transfer bowed by the comparator input charge
---------------------------------------------

Over ±0.9 V the transfer at tt bowed by 0.77 LSB after a best-fit line, against
0.25 LSB. Two diagnostic runs of the same transfer deck located it: with the
comparator fed by ideal copies of its nodes, which see a linear 87 fF instead, the bow
fell to 0.09 LSB, and with the ph2 gates replaced by ideal switches it stayed at
0.69 LSB. At the top reset's release node X sits up to 0.39 V away from vcmc, where the
preamp pair is fully steered and its gate charge is far from linear. That charge is
frozen into the DAC top, and it does not return when X comes back to vcmc.

Fix: two LVT switches part the preamp gates from the nodes from the end of tracking
until the top reset has opened (``conn_b``, from a NOR of ph1e and rst_b). The gates
float at vcmc meanwhile and are back at vcmc when the search balances, so their charge
cancels. The bow at tt fell to below 0.1 LSB, and the gain error by about 2 %.

Drawn comparator repeated its last decision
-------------------------------------------

The first drawn comparator passed DRC and LVS, but after extraction it repeated its
previous decision. At ss_hot a 0.8 mV step after a 30 mV step of the other sign took
7.97 ns and gave one sign error. Each preamp output carried about 30 fF of wiring,
because the metal3 trunks ran outside the guard rings and the loads ended at their far
side, so the preamp had not recovered when the latch fired. With lighter outputs,
0.2 fF of imbalance on a latch or drain node still decided the sign, and the ph1e_b
track coupled 0.014 fF more into one node than the other, which is a step of about
30 µV at X each time the nodes are released.

Fix: the layout was redrawn with mirrored columns beside the devices, a cross-quad
input pair, mirror-image load chains, one row for each half of the latch, supplies tied
to both sides of each guard ring, and control tracks of equal length on both sides of
the centre line. The extracted resolve time is 0.95 ns to 1.16 ns with no sign error.

Leakage at ff, 1.62 V, 125 °C
-----------------------------

At this crossing the LVT PMOS devices on the floating DAC top, on node X and at the
sampler input are off by only 0.2 V to 0.3 V of gate drive. The leakage record gives
a drift of 22 LSB over one conversion on its static measure with the top at 1.4 V,
against 0.25 LSB, and a conversion stays undisturbed only for inputs within about
±0.62 V differential there. The sign-off corner ff_hot, at 1.98 V, shows none of this.

Fix: not made. A gate overdrive of about 0.3 V on the off PMOS gates during conversion,
or a gate-boosted NMOS top reset, can cure it. The crossing is listed in
``signoff/pending`` with its figure.

Comparator fault no longer caught by the converter
--------------------------------------------------

Once the converter simulated the drawn comparator, its planted fault, a latch tail
entered with L = 15 um in the schematic, no longer moved the resolve row, because the
extracted netlist does not read the schematic. The fault check of
``signoff/sar_adc.toml`` failed.

Fix: the converter's fault is now a slip in the layout script (the gate of one latch
NMOS on the wrong net), which the extraction carries into the resolve row. The
schematic slip stays as a fault of ``signoff/comparator.toml``, where lvs catches it.

Model thresholds read away from the decision level
--------------------------------------------------

The first coupled-chain run for the model set each DAC bit alone and read the
comparator nodes wherever that bit left them. The node capacitance is not linear,
because the preamp gates join the node once the top reset opens, so a step read 0.4 V
away from zero came out about 2 % larger than the same step read near zero. Taken as a
threshold, that would have put several LSB of false DNL at mid-scale. The small steps
of the same run were also off, because the nodes drifted by about 0.3 mV a clock when
they sat 0.8 V from vcmc.

Fix: each frame of the run now sets the code whose level is closest to the held input,
so the nodes sit within a unit of zero, where the comparator decides, and one fit to
every read gives the thresholds, the sampling curve, the memory, the tracking lag and
the node gain together (``tcl/model_chain.tcl``). The fit leaves at most 22 uV at the
input.

Comparator decision at its limit does not fit the routed logic
--------------------------------------------------------------

The plan fitted a 6 ns comparator decision into the 8.33 ns clock with 0.8 ns of
clock-to-output. In the routed control, clk_cmp leaves 1.61 ns after clk at the slow
corner and cmp needs about 2.1 ns through the port buffer, the comparison with the sign
and the next-state logic, so with the comparator at its 6 ns limit the capture misses
by 0.07 ns. Clock gates, which bring the logic from 0.86 mW to 0.17 mW, help setup
through their capture latency but add hold repair on cmp. Fourteen flow, constraint and
RTL variants came no closer than -0.065 ns (``doc/records/flow.rst``).

Fix: a ``dfxtp_4`` in ``sar_core`` clocked from the clock pin retimes ``cmp_en``, which
the logic sets on the falling edge. clk_cmp rises 0.43 ns after the clock net at ss_cold
and is high for one whole clock, since a clock gate would pass only the high half of
clk, 4.17 ns, and reset the StrongARM before its 6 ns. The setup slack was +0.26 ns with
the comparator at its 6 ns. The flip-flop has since moved to the falling edge (Comparator
fired before its preamp had settled, below).

Logic power above its budget
----------------------------

The control logic drew 0.58 mW at the flow's slow corner and 0.86 mW at its fast corner
in its first routed run, against the 0.3 mW budget, because every register was clocked
at 120 MHz.

Fix: the SAR registers, which load only on edge 4 and the decision edges, and the code
register, which loads on edge 22, sit behind clock gates, and the clock tree is built
without delay buffers that balanced them. The flow's estimate is now 0.172 mW at the
fast corner (``doc/records/flow.rst``).

Comparator threshold taken after a large decision
-------------------------------------------------

The model's first threshold search followed a 30 mV decision of each sign, and found the
two thresholds 0.19 mV apart at ss_cold. After the 3 mV residue that the last bits of a
conversion follow they lie only 0.03 mV apart, so the model overstated the threshold's
memory, and its DNL at ss_hot read 0.394 LSB against 0.195 LSB.

Fix: ``benches/model/threshold.sp`` searches after a 3 mV decision.

10 MS/s with the routed logic's delay
-------------------------------------

Once the d_cosim bridges took the flow's 2.80 ns in place of 0.8 ns, the 10 MS/s
stretch row went from 0.583 to 8.572 LSB at ss_cold and from 1.405 to 3.928 LSB at
ss_hot, because a decision then has 1.37 ns of the 4.17 ns clock. In the routed logic
clk_cmp leaves 1.2 ns before the slowest output, which a single bridge delay cannot
show.

Fix: not made. The stretch row gates nothing and the miss is listed in
``signoff/pending``.

10 MS/s with each port group's own delay
----------------------------------------

Once each bridge took its own port group's delay and the comparator clock came from the
flip-flop in ``sar_core``, the 10 MS/s stretch at tt went from 2.1 to 84.4 LSB (76.1 LSB
with the redrawn latch). The comparator now fires about 0.3 ns after the edge, while rst
still arrives 2.42 ns after the falling edge and the DAC lines 2.77 ns after the rising
edge, so at a 4.17 ns clock the sign is decided before the top reset opens and the DAC
has 1.4 ns to settle. At
ss_cold comparator clocks go missing as well. There ``cmp_en`` arrives 1.77 ns after the
falling edge, 0.31 ns before the rising edge, which is less than the flip-flop's 0.39 ns
setup time in the slow Liberty.

Fix: not made. The stretch row gates nothing, the trace is in
``doc/records/stretch.rst``, and the miss is listed in ``signoff/pending``. The
conversion deck lets the residue search fail, so that a conversion with missing
comparator clocks is judged by its codes.

Wiring on the latch nodes
-------------------------

The offset sigma of the converter rose from 2.58 mV with the schematic comparator to
4.04 mV with the drawn one. Traced by device group, most of the rise was the latch
stage's. The latch nodes ran to metal3 columns at 5.2 um from the centre and past the
output latch, which put 10.4 fF of wiring on each, and the drawn latch decided in
261 ps against 147 ps. The latch's own offset is divided by the preamp's gain at the
decision, 8.7 there against 11.0.

Fix: the cross-coupled devices stand next to the latch tail, the latch columns drop
straight onto the inverter inputs of an upside-down output latch, and the clk_cmp
coupling of the two latch nodes is equal to 0.01 fF. The wiring is 6.7 fF a node, the
decision 229 ps and the block's offset sigma 2.86 mV (``doc/records/offset_trace.rst``).

Operating point of the comparator clock flip-flop
-------------------------------------------------

The first clean-clone run with the flip-flop in ``sar_core`` stopped the model bench at
ss_hot. Its noise deck holds the clock low, so the flip-flop's slave latch keeps either
state at the operating point, and there gmin stepping and source stepping failed before
a transient start found one. The model bench refuses any log with a failed step, so
``dnl``, ``sndr`` and ``agreement`` read as not measured, and the planted DAC fault,
which needs ``dnl`` to pass first, could catch nothing.

Fix: the model decks that hold the flip-flop (noise, decision and the chain deck) give
clk_cmp a ``.nodeset`` of 0, and the noise deck's operating point at ss_hot then converges
without a transient start.

Comparator fired before its preamp had settled
----------------------------------------------

With clk_cmp on the rising edge of the clock, the preamp rejoined the comparator nodes
0.8 to 1.1 ns before the sign clock, about one preamp time constant, and each magnitude
decision had 6 ns from its DAC lines to the latch clock for the bit switch, the ph2 gate
and the preamp together. While the preamp gates are parted from the nodes they keep the
level of node X when ph1e opened, which for a moving input carries the drop of the
tracking current in the ph1e switch, so near zero the sign followed the input's slope.
After a large sign decision the preamp output still carried part of it at bit 8. No
held input showed either, and the offset deck switched its phases at ideal edges.

The first runs of the rows that show it, with the old frame (``signoff sim`` of the
moving tone and the bit-8 trial benches as first written, truncation tolerance 7):

=====================================  ==========================================
Run                                    Figure
=====================================  ==========================================
moving tone, worst error after a fit   0.42 LSB at tt, 4.09 at ss_cold, 4.92 at
                                       ss_hot, 1.09 at ff_hot, 7.46 at ff_low_hot
moving tone, codes of the wrong sign   2 at ss_cold and ss_hot, 1 at ff_low_hot
bit-8 trial, worst error               6.5 LSB at ss_hot (768 and 255 for inputs
                                       3 and 6 LSB short), 0.5 at the other four
offset σ in the frame's timing, 30     5.24 mV at tt (2.56 mV with ideal edges)
seeds
=====================================  ==========================================

Fix: the comparator clock flip-flop in ``sar_core`` takes the falling edge of the clock
pin through a ``clkinv_2``, and the logic sets ``cmp_en`` on the rising edge. Every
decision moves half a clock later, so the preamp rejoins the nodes about 5 ns before the
sign clock and each magnitude decision comes about 10 ns after its DAC lines. The
comparator keeps 2.0 ns from clk_cmp to the capture in the logic's constraint, held by
the ``comparator_frame`` row, where it decides 0.8 mV in about 1 ns at the slow corner.
In the clean-clone CI run of commit beaecb3 the moving tone gives 0.346 to 0.828 LSB with
no code of the wrong sign, the bit-8 trials 0.5 LSB at every corner (also with the DAC
lines 0.3 ns later, ``doc/records/late.rst``) and the offset σ 2.60 mV.

Loose truncation tolerance flipped comparator decisions
-------------------------------------------------------

ngspice lowers the truncation tolerance from 7 to 1 for the whole circuit once a bridge
or d_cosim device is present. Set back to 7 with steps of at most 250 ps, the conversion
decks ran twice as fast and matched the strict run within 0.1 mV at ss_cold in the old
frame. In the new frame the comparator fires 0.45 ns after a clock edge instead of
0.26 ns, where the steps have grown again, and the StrongARM's regeneration was
integrated too coarsely: the conversion row at ss_cold gave 1.083 LSB, with a bit-1
decision on -1.0 mV at the nodes and the preamp output at -8.9 mV coming out wrong, and
2.18 LSB with the schematic comparator. The strict run converts the same frames right.

Fix: the conversion decks set the tolerance to 3, which matches the strict run within
0.03 mV of residue at ss_cold and takes two thirds of its time.
