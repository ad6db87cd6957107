Conversion at 10 MS/s
=====================

This trace was made with the earlier frame, in which the comparator clock rose one
flip-flop delay after the rising edge of the clock, and has not been rerun since the
comparator clock moved to the falling edge. The stretch row's present figures are in
``signoff/pending``.

The ``convert_10msps`` stretch row converts the eight held inputs of the conversion row
at twice the rate, 240 MHz clock, with every other part of the frame unchanged. The
d_cosim bridges delay each port group by its clock-to-output at the flow's slow corner
(``benches/sar_ctrl.inc``, ``doc/records/flow.rst``) at every corner, so the bench holds
the slowest routed logic against the transistors of the corner being run.

Trace at tt
-----------

Each run below is ``signoff sim signoff/sar_adc.toml convert --corner tt --at rate=1e7
--out build/records/stretch/NAME`` with the bridge delays of the first column set by further
``--at tco_rst=1n`` and ``--at tco_dac=1n``, and reads the codes and residues that the
conversion deck writes (``make record-stretch``).

==================================  =========  =============================  =========
Bridge delays                       Run        Codes of -0.75 ... +0.75 V     Error
==================================  =========  =============================  =========
as routed (rst 2.42, DAC 2.77 ns)   base       112 224 255 451 569 768 799    76.071
                                               911
rst at 1.0 ns                       rst        112 224 255 451 569 768 799    76.071
                                               911
DAC lines at 1.0 ns                 dac        105 224 335 454 569 688 799     2.571
                                               918
both at 1.0 ns                      both       105 224 335 454 569 688 799     2.821
                                               917
5 MS/s, as routed                   convert    106 221 337 453 569 685 801     0.583
                                               917
==================================  =========  =============================  =========

The error is the largest distance of a code from the line fitted through all eight, in
LSB (``tcl/linearity.tcl``). The last line is the conversion row of the clean-clone
CI run.

The DAC lines break the frame at 10 MS/s. up and dn arrive 2.77 ns after the capture
edge, 1.4 ns before the next comparator clock. In the waveforms of frame 3 (-0.32 V),
saved from the same run with the first drawing of the comparator, which gave the same
code there, node X was still moving by about 30 mV/ns when the comparator fired on the
first magnitude trial, and the trial was kept. ±0.32 V and ±0.75 V convert up to 76 LSB off, and within 2.6 LSB
once the DAC lines arrive at 1.0 ns.

rst is a hazard as well. It is launched on the falling edge after edge 3 and arrives
2.42 ns later, 0.34 ns after edge 4, while the comparator clock rises about 0.3 ns after
edge 4. The sign is then decided while the top reset is still closed and before the
preamp has joined the nodes. In these runs the sign still came out right, but with the
first drawing of the comparator (the layout of the commit before its latch was redrawn)
+0.107 V converted to 511, the wrong sign, and to 569 once rst arrived at 1.0 ns.

The remaining error of about 2.7 LSB, at ±0.54 V, ±0.32 V and ±0.11 V with residues of
up to 27 mV at the bit 4 decision, comes with an acquisition of 12.5 ns and was not
traced further.

At 5 MS/s the same delays leave the top reset 1.75 ns ahead of the sign clock and the
DAC about 6 ns to settle before the next comparator clock.
