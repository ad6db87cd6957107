sar_adc datasheet
=================

``sar_adc`` is a 10-bit, 5 MS/s fully differential successive-approximation ADC for
the analog front end of a CMOS or CCD image sensor. It is hard IP on SKY130 with
1.8 V devices, and it is designed for 1.62 V to 1.98 V and -40 °C to 125 °C. The input
is sampled on two MIM coupling capacitors that are kept apart from the sub-DAC. The
comparator decides the sign of the held input first, with the DAC still at its common
mode. A 9-bit binary DAC on each side then searches the magnitude, steered to vrefp or
vrefn by that sign, so the array is one bit smaller than the resolution and no cycle
is spent on the sign (*Differential Capacitor-Coupled Successive Approximation ADC*,
sections 3 and 4). There is no trim, and the figures below are untrimmed.

Block diagram
-------------

::

   vinp --TG(ph1)--+--||Cc||-- cmpp --+                        +--> cmp --> sar_ctrl
   DAC+ top -TG(ph2)-+  PMOS(ph1e) to vcmc                      |       ph1 ph1e ph2 rst cmp_en
                                   preamp -> StrongARM -> SR ---+       up[8:0] dn[8:0]
   vinn --TG(ph1)--+--||Cc||-- cmpn --+                                   |
   DAC- top -TG(ph2)-+  PMOS(ph1e) to vcmc                                v
   cdac_half x2: 256..1 + dummy units, top reset to vcm (rst)        data[9:0], valid
   bottom plates to vrefp / vcm / vrefn (three-way, break-before-make)

================  ==============================================================
Block             Contents
================  ==============================================================
``sampler``       LVT input transmission gates on ph1, two 0.6 pF MIM coupling
                  capacitors (Cc), small LVT gates to the DAC tops on ph2
``comparator``    LVT node switches to vcmc on ph1e, LVT switches that part the
                  preamp gates from the nodes until the top reset opens, LVT
                  preamp with ``res_high_po`` loads and a mirror tail from ibias,
                  StrongARM latch, SR output latch, drawn in Magic
``cdac_half``     512 MIM units of 1.5 µm (bits 8 to 0 and a dummy), three-way
                  bottom-plate switches, LVT top-plate reset to vcm, used twice
``sar_ctrl``      frame counter, sign-first SAR register, phases, comparator
                  clock enable and output register (SystemVerilog, 120 MHz)
================  ==============================================================

.. image:: comparator_layout.png

The comparator and its node switches are drawn in Magic with a cross-quad input pair
and take 2290 µm². The sampler and the DAC halves are not drawn yet.

Pins
----

=============  =========  =======================================================
Pin            Direction  Level and use
=============  =========  =======================================================
vdd, vss       supply     1.8 V nominal, 1.62 V to 1.98 V
vinp, vinn     input      differential input about a 0.9 V common mode, full
                          scale about ±0.95 V
vrefp, vrefn   input      1.4 V and 0.4 V (Vref = 1.0 V), decoupled on the board
vcm            input      0.9 V, input and DAC common mode
vcmc           input      1.0 V, comparator-side common mode
ibias          input      10 µA into the pin
clk            input      24 times the sample rate (120 MHz at 5 MS/s)
rst_n          input      active-low reset, holds the track state
data[9:0]      output     offset-binary code
valid          output     high for one clk cycle when a new code is on data
=============  =========  =======================================================

The testbenches feed each input through a real source impedance, and you should
expect the figures below only with comparable sources. Each input has 50 Ω. vrefp,
vrefn and vcm each come through 10 Ω to a 100 nF board capacitor, then 1 nH and
0.5 Ω to the pin. vcmc comes through 100 Ω to a 10 nF board capacitor, and ibias has
1 MΩ in parallel. clk and rst_n are 0-to-vdd pulses with 100 ps edges through 50 Ω
into a kit buffer.

Bring vdd up before, or together with, vrefp, vrefn, vcm, vcmc and the inputs, and
never drive those pins above vdd. Their switches are PMOS devices whose bulk is vdd,
so a pin driven while vdd is still low forward-biases their junctions into the n-well
and is clamped about a diode above vdd.

Operation
---------

Sampling
~~~~~~~~

While ph1 is high the input gates connect vinp and vinn to the bottom (input) plates of
the coupling capacitors, and the ph1e switches hold their top plates, the comparator
nodes cmpp and cmpn (node X), at vcmc. The sample is taken when ph1e opens at edge 2,
before the input gates open at edge 2.5, so the charge on node X sets the sample
(bottom-plate sampling). At edge 3 the ph2 gates join the input plates to the DAC tops,
which the top-plate reset still holds at vcm. The reset opens half a clock later, at
edge 3.5, so the channel charge that the input gates left on the plates goes to vcm and
not into the sample.

Sign-first search
~~~~~~~~~~~~~~~~~

The comparator nodes see cmpp - cmpn = α(Vx - VA), where Vx is the DAC level, VA the
held input and α = Cc/(Cc + Cx), with Cx the node capacitance of the comparator. cmp is
high when cmpn > cmpp, which means that the held input is above the DAC level. The
first decision, at edge 4.5, is taken with all bottom plates at vcm and gives the sign.
For a positive sign the search then raises bits to vrefp (up), and for a negative sign
it lowers them to vrefn (dn). The other side of the array mirrors each move, so the
common mode of the tops stays put. Each of the nine magnitude trials, bit 8 down to
bit 0, is kept when cmp equals the sign.

Code map
~~~~~~~~

The code is offset binary. With m the 9-bit magnitude, a positive sign gives
512 + m and a negative sign gives 511 - m. The step between codes 511 and 512 is the
sign decision itself, so the transfer is monotonic through zero.

Full scale
~~~~~~~~~~

The threshold of each trial is set by everything on the joined DAC top node, not by
the DAC alone. Full scale is therefore

   FS = Vref · C_DAC / C_top

where C_DAC is the 512-unit array of one side and C_top is the total capacitance on
its joined top (the array, the top reset gate, the ph2 gate, the input plate and the
coupling capacitor in series with node X). One LSB at the input is 2 FS / 1024.
Because C_top is larger than C_DAC, the converter has a gain error of 4 % to 8 % against
the nominal ±1.0 V, and FS is about ±0.95 V. You can correct the gain digitally if your
system needs the nominal scale. The figures per corner are in the section on input
range.

Conversion frame
----------------

A frame is 24 clk cycles, 8.33 ns each at 5 MS/s. Edges are counted on the rising edge
of clk, and .5 marks a falling edge. While rst_n is low, and after its release, the
logic holds the track state (ph1, ph1e and rst high, ph2, cmp_en, up and dn low), and
the first frame starts with a full acquisition.

The comparator is clocked by clk_cmp, which a kit flip-flop (``dfxtp_4``) in
``sar_core`` makes from ``cmp_en`` on the falling edge of the clock pin, through a kit
``clkinv_2``. The logic sets ``cmp_en`` on the rising edge before each comparator edge,
so clk_cmp rises one inverter and flip-flop delay after the falling edge of clk and
stays high for one whole clock.

=========================  =========================================================
Edge                       Event
=========================  =========================================================
23.5 of the last frame     ph1 and rst rise: track, DAC tops and plates reset to vcm
2                          ph1e falls: node X floats and the sample is taken
2.5                        ph1 falls
3                          ph2 rises: the input plates join the DAC tops, held at vcm
3.5                        rst falls: the DAC tops float, and the preamp rejoins the
                           comparator nodes once the reset devices are off
4, 6, ..., 22              cmp_en is high for one clock, over the next falling edge
4.5                        clk_cmp rises: sign decision
5, 7, ..., 21              the decision is captured and the next trial bit is set (up
                           for a positive sign, dn for a negative one)
5.5, 7.5, ..., 21.5        clk_cmp falls: the StrongARM resets
6.5, 8.5, ..., 22.5        clk_cmp rises: magnitude decisions, bit 8 down to bit 0
23                         last capture, data[9:0] registered, valid high for one
                           cycle, ph2 falls
=========================  =========================================================

Each decision has two clocks. The comparator fires half a clock after the rising edge
that set its DAC lines and is captured half a clock after it fires, so the DAC, the ph2
gate and the preamp settle for one and a half clocks less the logic's delay to the DAC
lines, and the preamp has about five of its time constants at the slow corners between
rejoining the nodes and the sign decision. The decision timing of the frame is in the
section on the comparator below. Acquisition lasts 2.5 clocks (20.8 ns at 5 MS/s). The
code of a sample is registered at edge 23 of the frame in which it was taken, and it
stays on data until edge 23 of the next frame.

Electrical characteristics
--------------------------

Every figure names the run that made it and is marked in one of three ways:

* **model**: the real-number SystemVerilog model, whose parameters come from block
  runs at the same corner (the model bench).
* **schematic**: transistor runs in ngspice of the whole converter or its front end.
  The sampler, the DAC halves, the kit cells and the wiring are schematics with
  estimated wire loads, and the comparator is its extracted layout (capacitance only).
* **extracted**: transistor runs of the comparator alone from its extracted layout.

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, high R and C), ss_hot
(ss, 1.62 V, 125 °C, high R and C), ff_hot (ff, 1.98 V, 125 °C, low R and C) and
ff_low_hot (ff, 1.62 V, 125 °C, low R and C). The figures of ``signoff run`` are those of
one ``.ci/run`` on a clean clone of commit beaecb3. The model's HD3 and the comparator's
decision at 50 µV come from runs of commit 274a082, named in their rows. The other rows
whose run is a record, and the HD3 of the sampled tone, were run before the comparator
clock moved to the falling edge, and have not been rerun.

.. list-table::
   :header-rows: 1
   :widths: 26 30 12 10 22

   * - Parameter
     - Figure
     - Limit
     - Mark
     - Run
   * - Conversion error, eight held inputs over ±0.75 V, after best-fit offset and
       gain, 5 MS/s
     - 0.583 LSB at tt and worst (ss_cold 0.465, ss_hot 0.000, ff_hot 0.393,
       ff_low_hot 0.488)
     - 1 LSB
     - schematic
     - ``signoff run signoff/sar_adc.toml``
   * - Moving tone, -1 dBFS, 3 cycles in 8 frames, two samples 15 LSB from zero just
       after a crossing, worst error after a sine fit
     - 0.828 LSB worst (tt 0.544, ss_cold 0.499, ss_hot 0.346, ff_hot 0.468, ff_low_hot
       0.828), no code of the wrong sign
     - 1 LSB
     - schematic
     - ``signoff run signoff/sar_adc.toml``
   * - Inputs 3 and 6 LSB either side of the bit-8 trial level, both signs
     - 0.5 LSB at every corner, and with up and dn 0.3 ns later
     - 1 LSB
     - schematic
     - ``signoff run signoff/sar_adc.toml``, ``make record-late``
   * - Gain error against ±1.0 V
     - 4.5 % to 7.3 % over the five corners, 5.65 % at tt
     -
     - schematic
     - ``signoff run signoff/sar_adc.toml``
   * - Offset, 10 mismatch seeds at tt
     - -2.5 LSB to +2.4 LSB, σ 1.8 LSB
     -
     - schematic
     - ``signoff sim benches/records.toml convert --corner tt --samples 10``
   * - Offset σ of coupling block and comparator, 30 seeds at tt, phases at the
       logic's delays
     - 2.60 mV
     - 6 mV
     - schematic
     - ``signoff run signoff/sar_adc.toml``
   * - DNL, code density of a 65536-point ramp
     - 0.163 LSB at tt, 0.181 at ss_cold, 0.179 at ss_hot, 0.235 at ff_hot, 0.274 at
       ff_low_hot. With 30 capacitor mismatch seeds at tt, 0.147 to 0.211 LSB (earlier
       frame). At the slow corners, most at ss_hot, codes 255, 256, 767 and 768 are
       wider and narrower on transistors than this (Linearity and spectrum)
     - ±0.7 LSB
     - model
     - ``signoff run signoff/sar_adc.toml`` (one corner: ``signoff sim
       signoff/sar_adc.toml model --corner C``), and ``make record-model-mismatch``
       for the seeds
   * - Missing codes
     - 0 at all five corners, and at all 30 seeds of the earlier frame
     - 0
     - model
     - as DNL
   * - INL, end-point line
     - 0.230 LSB at tt, 0.356 at ss_cold, 0.214 at ss_hot, 0.196 at ff_hot, 0.561 at
       ff_low_hot
     -
     - model
     - as DNL
   * - SNDR, -1 dBFS tone at 1879/4096 of the rate (2.294 MHz), 4096 points
     - 59.77 dB at tt, 59.28 at ss_cold, 59.49 at ss_hot, 59.19 at ff_hot, 59.03 at
       ff_low_hot. With 30 mismatch seeds at tt, 59.72 to 59.88 dB (earlier frame)
     - 56 dB (59 dB stretch)
     - model
     - as DNL
   * - HD3 of the same tone
     - -77.6 dBc at tt, -66.8 at ss_cold, -76.0 at ss_hot, -86.3 at ff_hot, -71.7 at
       ff_low_hot
     -
     - model
     - ``tcl/plot_datasheet.tcl`` on the model runs of ``make record-datasheet`` (tt,
       ss_cold) and of ``signoff sim signoff/sar_adc.toml model --corner C`` (the
       others), commit 274a082
   * - Agreement of model and transistor codes, eight held inputs
     - 0 LSB at tt, ss_cold, ss_hot and ff_hot, 1 LSB at ff_low_hot
     - 1 LSB
     - model
     - as DNL
   * - HD3 of the sampled -1 dBFS tone, previous sample on the plates
     - -85.2 dBc at tt, -65.5 at ss_cold, -72.6 at ss_hot, -94.3 at ff_hot, and -64.0
       at ff, 1.62 V, 125 °C
     - -70 dBc target
     - schematic
     - ``make record-sampler``, and ``signoff sim benches/records.toml sampler_tone
       --corner C`` at ss_hot and ff_hot
   * - Memory, same input after a small and after a full-scale step
     - 0.007 LSB worst (ss_cold 0.002, ss_hot 0.007)
     - 0.5 LSB
     - schematic
     - ``signoff run signoff/sar_adc.toml``
   * - Comparator decision on 0.8 mV, after a large opposite decision
     - 1.04 ns worst in the comparator's own run, 1.02 ns in the converter's (ss_cold
       1.00 and 1.02, ss_hot 0.88 and 0.91)
     - 6 ns, and 2.0 ns that the frame gives it
     - extracted
     - ``signoff run signoff/comparator.toml``
   * - Comparator decision at 50 µV from its threshold
     - 0.78 ns at tt, 1.79 ns at ss_cold
     -
     - extracted
     - ``signoff sim benches/records.toml decision_sweep --corner C`` (``make
       record-datasheet``, commit 274a082)
   * - Sampled (kT/C) noise at the input, rms
     - 0.102 mV at tt, 0.081 at ss_cold, 0.112 at ss_hot, 0.128 at ff_hot
     -
     - schematic
     - model bench, ``.noise`` of the held difference
   * - Comparator noise at the input, rms (estimate)
     - 0.253 mV at tt, 0.194 at ss_cold, 0.285 at ss_hot, 0.352 at ff_hot
     -
     - schematic
     - model bench, ``.noise`` of the preamp output over its gain
   * - Power of all supplies, references, common modes and bias, 5 MS/s
     - 0.124 mW at tt
     - 0.9 mW
     - schematic
     - ``signoff run signoff/sar_adc.toml``
   * - Logic power of ``sar_ctrl`` at 120 MHz, clock-gated
     - 0.169 mW at the flow's fast corner, 0.114 mW at its slow corner, input
       activity 0.1
     - 0.3 mW budget
     - flow
     - ``signoff sim signoff/sar_adc.toml flow --corner tt`` (``doc/records/flow.rst``)
   * - Logic timing at 120 MHz, 5 % derate
     - setup 0.092 ns at the slow corner with the comparator's 2.0 ns after clk_cmp,
       hold 0.069 ns at the fast corner, no route or antenna violation
     - 0 ns
     - flow
     - the same run
   * - Conversion error at 10 MS/s (stretch)
     - 4.035 LSB worst, unmet at tt and ss_hot (tt 2.452, ss_cold 0.655, ss_hot 4.035,
       ff_hot 0.464, ff_low_hot 0.464)
     - 1 LSB
     - schematic
     - ``signoff run signoff/sar_adc.toml``

The model figures come from the model bench of ``signoff run signoff/sar_adc.toml`` at
each of the five corners (``signoff sim signoff/sar_adc.toml model --corner C`` runs one),
with the comparator extracted and the other cells from their schematics. These runs draw no capacitor mismatch. ``make record-model-mismatch`` runs
the model again with the tt parameters and 30 fixed mismatch seeds of the MIM units
(``tcl/model_mismatch.tcl``). The noise figures are estimates, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The worst corner of
the model is ff_low_hot for DNL and SNDR, where the model does not yet carry the leakage
of the floating nodes (``signoff/pending``). The flow figures come from the
OpenROAD flow at its slow (ss, 1.60 V, -40 °C) and fast (ff, 1.95 V, -40 °C) Liberty
corners.

Input range
-----------

Full scale is taken from two runs. The transfer record converts 17 inputs over ±0.9 V
on transistors and fits a line, so its full scale is 1 V over one plus the fitted gain
error. The model bench sums the input-referred thresholds of the coupled chain
(``full_scale_v``). A conversion is undisturbed when it lands within 0.25 LSB of the
line. At every corner but one, the whole ±0.9 V of the transfer record converts
undisturbed, which is the widest range run.

==================  =======  =======  ====  ==================  ==============  ============
Corner              Process  vdd      Temp  Full scale,         Full scale,     Undisturbed
                                            transfer            model           input range
==================  =======  =======  ====  ==================  ==============  ============
tt                  tt       1.8 V    27    ±0.946 V            ±0.9457 V       ±0.9 V
ss_cold             ss       1.62 V   -40   ±0.957 V            ±0.9581 V       ±0.9 V
ss_hot              ss       1.62 V   125   ±0.953 V            ±0.9532 V       ±0.9 V
ff_hot              ff       1.98 V   125   ±0.935 V            ±0.9352 V       ±0.9 V
ff_low_hot          ff       1.62 V   125   ±0.932 V            ±0.9335 V       **±0.62 V**
ss_high_cold        ss       1.98 V   -40   ±0.957 V            not run         ±0.9 V
ss_lowrc_hot        ss       1.62 V   125   ±0.928 V            not run         ±0.9 V
ff_highrc_cold      ff       1.98 V   -40   ±0.959 V            not run         ±0.9 V
==================  =======  =======  ====  ==================  ==============  ============

.. image:: transfer_bow.png

The plot gives the distance of each transfer point from its corner's best-fit line.
The transfer figures come from ``make record-transfer`` (schematic). ss_lowrc_hot has
low R and C and ff_highrc_cold high R and C, and both are crossings outside the sign-off
corners, as is ss_high_cold. ff_low_hot is the fifth sign-off corner.

At ff, 1.62 V and 125 °C (ff_low_hot) the LVT PMOS devices on the floating DAC tops, on
node X and at the sampler inputs are off by only 0.2 V to 0.3 V of gate drive, and they
leak during the conversion. There a conversion is undisturbed only for differential
inputs within ±0.62 V, and two points of the transfer record near the ends of the range
lie 0.30 LSB off the line. The figure comes from ``make record-leakage``, which holds the
worst level of each node for a whole conversion, so it errs on the safe side. An input
that changes during a conversion at this crossing was not run. At 1.98 V (ff_hot) and at
every slower corner the full range converts. If your system runs fast silicon hot at the
low supply, keep the input within ±0.62 V.

Comparator decision time
------------------------

.. image:: decision_time.png

The plot gives the time from the rising clk_cmp edge to the cmp edge of the extracted
comparator, driven through two 0.6 pF coupling capacitors from plate steps. Every probe
follows a 100 mV decision of the other sign, as the sign decision of a full-scale input
would. The input is measured from the comparator threshold, which the same deck finds
first by a binary search after each sign of the large decision. Without mismatch the
threshold at the plates is -0.35 mV (tt) or -0.37 mV (ss_cold) after a positive
decision, and -0.12 mV (tt) or +0.19 mV (ss_cold) after a negative one. A falling cmp
(a positive input) comes about 0.20 ns (tt) to 0.41 ns (ss_cold) sooner than a rising
one.

=========  ============  ============  =================  =================
Input      tt, positive  tt, negative  ss_cold, positive  ss_cold, negative
=========  ============  ============  =================  =================
50 µV      0.573 ns      0.779 ns      1.386 ns           1.793 ns
0.8 mV     0.462 ns      0.664 ns      0.794 ns           1.209 ns
10 mV      0.374 ns      0.578 ns      0.593 ns           1.009 ns
100 mV     0.327 ns      0.530 ns      0.525 ns           0.939 ns
=========  ============  ============  =================  =================

The deck is ``benches/decision_sweep.sp``, run by ``signoff sim benches/records.toml
decision_sweep --corner C`` at tt and ss_cold. It writes ``decision_sweep.txt`` and
prints ``wrong_decisions`` (0 at both corners) and ``slowest_ns``. The figures are
those of ``make record-datasheet`` on commit 274a082. The deck drives clk_cmp through a
buffer in place of the comparator clock flip-flop and steps the probe 200 ps after the
clk_cmp fall, not at the frame's DAC lines.

Decision timing of the frame
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clk_cmp rises half a clock after the rising edge that sets the DAC lines, and the logic
captures cmp half a clock after that. In the routed logic's constraint the comparator
has 2.0 ns from clk_cmp to the capture, after 1.14 ns from the clock pin to clk_cmp at the
flow's slow corner with its 5 % derate (the ``comparator_frame`` row holds the
comparator's decision on 0.8 mV to that figure). In the transistor benches clk_cmp
rises 0.28 ns after the clock net at tt and 0.47 ns at ss_cold (schematic, the model
bench's decision runs), so cmp has about 3.7 ns. The conversion bench prints the times
of the first converted frame:

==========  ===============  ==================  ===================
Corner      ph2 to rst (ns)  preamp rejoins to   DAC lines to bit-8
                             sign clock (ns)     clock (ns)
==========  ===============  ==================  ===================
tt          4.80             5.30                9.93
ss_cold     4.87             5.12                10.14
ss_hot      4.75             5.03                10.07
ff_hot      4.75             5.27                9.84
ff_low_hot  4.75             5.01                9.92
==========  ===============  ==================  ===================

The preamp rejoins the nodes when conn_b falls, once the top reset is off. With the
comparator clock on the rising edge these times were 0.83 to 1.1 ns and 6.0 ns, and a
moving input near zero got the wrong sign at the slow corners (``doc/failures.rst``).

Each logic output group reaches ``sar_core`` after its own delay. The benches give every
group its clock-to-output at the flow's slow corner at every corner, so every row holds
with these arrivals at every corner, and ``make record-late`` holds the conversion,
moving and bit-8 rows at every corner with up and dn 0.3 ns later still
(``doc/records/late.rst``). The order of the frame bounds the others:

=========  =========  ==========  ==========  =============================================
Group      Launched   Slow corner Run at      Latest arrival the frame allows
                      (ns)        (ns)
=========  =========  ==========  ==========  =============================================
cmp_en     rising     1.77        1.77        half a clock less the flip-flop's setup,
                                              3.77 ns (0.40 ns at ``ss_n40C_1v60``)
ph1e       rising 2   2.70        2.70        before ph1 falls, half a clock plus the ph1
                                              delay, 6.62 ns
ph1        falling    2.45        2.45        before ph2 rises, half a clock plus the ph2
                                              delay, 6.01 ns
ph2        rising 3   1.84        1.84        before rst falls, half a clock plus the rst
                                              delay, 6.58 ns
rst        falling    2.41        2.41        each ns later takes one ns from the preamp's
                                              time before the sign clock, above
up, dn     rising     2.82        3.12        each ns later takes one ns from the DAC
                                              lines to the next decision, above
=========  =========  ==========  ==========  =============================================

Linearity and spectrum
----------------------

.. image:: model_linearity.png

DNL and INL come from the code density of a 65536-point ramp that spans 1.02 times full
scale, with noise on. The end codes take the over-range and are left out, and INL is
taken against the end-point line. The plot shows tt and ss_cold, from ``make
record-datasheet`` on commit 274a082. With about 62 hits a code the count itself
scatters by about 0.13 LSB rms, which sets most of the DNL figure. The INL of ss_cold
steps where the upper magnitude bits turn over (codes 640 and 768 on the positive side),
and follows the sampling curve of that corner between the steps.
The comparator threshold moves with its last decision. In the threshold run of the model
bench, at its plates, it moves by at most 0.016 mV (ss_hot) between 3 mV decisions of
each sign, and by 0.03 mV (ff_hot) to 1.24 mV (ss_hot) between 0.9 V decisions of each
sign (the model runs of the HD3 row). The model does not carry the whole threshold
shift of the bit-8 decision after the sign decision, because its threshold deck steps
the plates when the DAC lines arrive, ahead of the settling of the converter's nodes. At
the slow corners, most at ss_hot, the codes beside the bit-8 trial level (255, 256, 767
and 768) are therefore wider and narrower on transistors than this DNL. The
``bit8_trial`` row converts inputs 3 and 6 LSB either side of that level on
transistors, and errs by at most 0.5 LSB at every corner.

.. image:: model_spectrum.png

The spectrum is that of the -1 dBFS tone at 1879/4096 of the sample rate (2.294 MHz),
4096 coherent points without a window, noise on. 0 dBFS is a sine of 512 codes
amplitude. The only harmonic that stands out is the third, at 1.881 MHz after
folding.

Error budget
------------

The budget below was drawn up from the runs at the four earlier corners, before the
comparator clock moved into ``sar_core`` and then to the falling edge and before the
comparator's latch was redrawn, and does not yet cover ff_low_hot. Its model SNDR row is
of those runs; the model now gives 59.77, 59.28, 59.49 and 59.19 dB at tt, ss_cold,
ss_hot and ff_hot (clean-clone CI run, Electrical characteristics).

The budget refers each term to the converter input as an rms voltage, for a -1 dBFS
tone of 0.891 FS peak (595.8 mV rms at tt, 603.6 mV at ss_cold, 600.5 mV at ss_hot and
589.2 mV at ff_hot). The terms add as powers. The model figures come from
``signoff sim signoff/sar_adc.toml model --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 8 50

   * - Term (mV rms)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Quantization
     - 0.533
     - 0.540
     - 0.537
     - 0.527
     - LSB/√12, with the LSB of the model's ``full_scale_v``
   * - kT/C of the sample
     - 0.102
     - 0.081
     - 0.112
     - 0.128
     - ``ktc_sigma``, ``.noise`` of the held difference in track (model bench)
   * - DAC top-plate reset
     - 0.049
     - 0.039
     - 0.052
     - 0.062
     - √(2kT/C_top), with C_top of 3.44, 4.14, 4.14 and 2.86 pF from ``make
       record-cdac`` (ff_hot from the low-C crossing of ``make record-crossings``)
   * - Comparator noise (estimate)
     - 0.252
     - 0.194
     - 0.284
     - 0.351
     - ``comparator_sigma``, ``.noise`` of the preamp output over its gain (model
       bench)
   * - Comparator threshold memory
     - 0.016
     - 0.016
     - 0.028
     - 0.024
     - half the threshold shift between a low and a high last decision of 3 mV
       (``offset_after_low`` and ``offset_after_high``, model bench)
   * - Capacitor mismatch
     - 0
     - 0
     - 0
     - 0
     - not resolved by the 30 seeds of ``make record-model-mismatch`` at tt, whose
       mean SNDR is 59.80 dB against 59.79 dB without mismatch
   * - Sampling distortion
     - 0.044
     - 0.426
     - 0.157
     - 0.017
     - all but the tone in the sampler tone record at its 0.891 V peak (SNDR 83.2,
       63.4, 72.1 and 91.4 dB), ``make record-sampler`` and, at ss_hot and ff_hot,
       ``signoff sim benches/records.toml sampler_tone --corner C``
   * - Static bow
     - 0.078
     - 0.116
     - 0.040
     - 0.016
     - 0.44 times the bow of ``make record-transfer`` (0.095, 0.140, 0.048 and
       0.020 LSB)
   * - Memory
     - 0.001
     - 0.009
     - 0.001
     - 0.000
     - ``memory`` coefficient of the chain run times the input rms (model bench)
   * - Settling
     - 0.012
     - 0.021
     - 0.012
     - 0.017
     - worst one-clock residue of ``make record-cdac`` (0.0063, 0.0110, 0.0065 LSB),
       at ff_hot that of the slower ff crossing at 1.62 V (0.0093 LSB)
   * - Total
     - 0.607
     - 0.730
     - 0.642
     - 0.650
     -
   * - SNDR estimate
     - 59.83 dB
     - 58.35 dB
     - 59.42 dB
     - 59.14 dB
     -
   * - SNDR of the model
     - 59.79 dB
     - 59.57 dB
     - 59.63 dB
     - 59.18 dB
     - ``signoff sim signoff/sar_adc.toml model --corner C``

The comparator noise is an estimate from ``.noise``. The bow term treats the bow after a
best-fit line as a cubic, whose third harmonic for a tone over the same range is 0.44
times its peak distance. The threshold memory term takes the last trial to follow a low
and a high decision equally often. The settling and memory terms take the worst residue
as if it were rms, so they are upper bounds.

The model carries quantization, kT/C, comparator noise, the threshold memory, the
memory, and its own distortion, which comes from the sampling curve and the tracking lag
of its chain run (harmonics 2 to 9 of its tone at -76.0, -67.5, -76.2 and -83.0 dBc,
0.094, 0.254, 0.093 and 0.042 mV). Those six terms add to 59.85, 59.58, 59.64 and
59.17 dB at tt, ss_cold, ss_hot and ff_hot, within 0.06 dB of the model at each corner,
so the budget closes to the SNDR row. The model does not carry the top-plate reset, the
capacitor mismatch or the settling.

The full estimate is lower than the model at ss_cold by 1.2 dB. There the sampler tone
record gives -65.5 dBc of HD3, where the model's chain run, whose slewing frames see
only a linear ramp through the sample, gives -67.6 dBc. Use the full estimate to design
your system. It meets the 56 dB row with at least 2.3 dB of margin at the four corners,
and it misses the 59 dB stretch at ss_cold.

10 MS/s
-------

The converter is sized for 5 MS/s. At 10 MS/s the same frame runs at 240 MHz, so a clock
is 4.17 ns and half a clock 2.08 ns. The routed logic at its slow corner sends up and dn
2.82 ns after the rising edge and rst 2.41 ns after the falling edge, and the transistor
benches give every corner these delays. The preamp then rejoins the nodes only 0.8 to
1.2 ns before the sign clock, and the DAC lines arrive 3.6 to 3.9 ns before the next
comparator clock. The stretch row of the conversion holds at ss_cold, ff_hot and
ff_low_hot (0.655, 0.464 and 0.464 LSB) and misses at tt and ss_hot (2.452 and 4.035 LSB)
in the clean-clone CI run. A 10 MS/s converter needs a frame of its own, with faster
control outputs than this routed logic gives at its slow corner.

What is unmet
-------------

The live list is ``signoff/pending``, which ``signoff run`` prints. These misses stand
in the runs named here:

* Leakage at ff, 1.62 V, 125 °C. The floating nodes drift 22.2 LSB over one conversion
  with the top at 1.4 V, against 0.25 LSB, which limits the input range there (see
  Input range). A gate overdrive of about
  0.3 V on the off PMOS devices, or a gate-boosted NMOS top reset, is not built.
* Sampling distortion. HD3 of the sampled tone is -65.5 dBc at ss_cold and -64.0 dBc at
  ff, 1.62 V, 125 °C, against a -70 dBc target. Wider input gates that reach it would
  push the gain error past 8 % at the low MIM corner.
* Preamp. The gain is 5.70 to 5.81 at the low resistor corners against at least 6, and
  its output falls to 1.14 V at ss_hot against 1.2 V.
* Comparator node capacitance. It is 100 fF to 106 fF against at most 100 fF, so α is
  0.83 at the low MIM corner against 0.85. The offset row, which includes both, is met.
* 10 MS/s. The stretch conversion row misses at tt and ss_hot, as above.
* Run time. The clean-clone CI run takes longer than the 30 minutes aimed at, and more
  CPU time than the 150 core-minutes that a two-core CI machine allows (README).

The model rows are met at all five corners in the clean-clone CI run, with 59.03 dB of
SNDR at ff_low_hot against the 59 dB stretch, where the model does not carry the
leakage. The error budget puts ss_cold under the stretch once the distortion of the
sampled tone is counted.

Making the plots
----------------

``tcl/plot_datasheet.tcl`` draws each plot from the files of a run and runs gnuplot
(``pngcairo``). A run folder is the one that ``signoff sim`` leaves for a bench and
corner, and its last part names the curve::

   tclsh tcl/plot_datasheet.tcl linearity doc/model_linearity.png MODEL_TT MODEL_SS_COLD
   tclsh tcl/plot_datasheet.tcl spectrum doc/model_spectrum.png MODEL_TT
   tclsh tcl/plot_datasheet.tcl decision doc/decision_time.png SWEEP_TT SWEEP_SS_COLD

``make record-datasheet`` makes the runs and calls all three. Here ``MODEL_C`` is
``OUT/spec/model/C`` of a model bench run and ``SWEEP_C`` is
``OUT/spec/decision_sweep/C`` of a decision sweep run. The spectrum plot stops when its
SNDR differs from the run's printed ``sndr_db`` by more than 0.05 dB. The script is
tested by ``tests/plot_datasheet.test`` and its FFT by ``tests/fft.test``.
