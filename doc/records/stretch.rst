Conversion at 10 MS/s
=====================

The ``convert_10msps`` stretch row converts the eight held inputs of the conversion row
at twice the rate, 240 MHz clock, with every other part of the frame unchanged. The
d_cosim bridges delay each port group by its clock-to-output at the flow's slow corner
(``benches/sar_ctrl.inc``, ``doc/records/flow.rst``) at every corner, so the bench holds
the slowest routed logic against the transistors of the corner being run.

Trace at tt
-----------

Each run below is ``signoff sim signoff/sar_adc.toml convert --corner tt --at rate=1e7
--out build/runs/trace_NAME`` with the bridge delays of the first column set by further
``--at tco_rst=1n`` and ``--at tco_dac=1n``, and reads the codes and residues that the
conversion deck writes. The last line is the conversion row at 5 MS/s.

==================================  =========  =============================  =========
Bridge delays                       Run        Codes of -0.75 ... +0.75 V     Error
==================================  =========  =============================  =========
as routed (rst 2.42, DAC 2.77 ns)   base       112 224 255 451 511 768 799    84.357
                                               911
rst at 1.0 ns                       rst        112 224 255 451 569 768 799    76.071
                                               911
DAC lines at 1.0 ns                 dac        105 224 335 454 511 688 799    50.714
                                               917
both at 1.0 ns                      both       105 224 335 454 569 688 799     2.821
                                               917
5 MS/s, as routed                   convert    105 221 337 453 569 685 801    0.000
                                               917
==================================  =========  =============================  =========

The error is the largest distance of a code from the line fitted through all eight, in
LSB (``tcl/convert_post.tcl``).

Two bridge delays break the frame at 10 MS/s, where half a clock is 2.08 ns:

- rst is launched on the falling edge after edge 3 and arrives 2.42 ns later, 0.34 ns
  after edge 4. The comparator clock rises about 0.3 ns after edge 4, so the sign is
  decided while the top reset is still closed and before the preamp has joined the
  nodes. +0.107 V converts to 511 (the wrong sign), and to 569 once rst arrives at
  1.0 ns.
- up and dn arrive 2.77 ns after the capture edge, 1.4 ns before the next comparator
  clock. In frame 3 (-0.32 V) node X was still moving by about 30 mV/ns when the
  comparator fired on the first magnitude trial, and the trial was kept. ±0.32 V convert
  80 LSB off, and within 2 LSB once the DAC lines arrive at 1.0 ns.

With both at 1.0 ns the largest error is still 2.8 LSB, at ±0.54 V and ±0.32 V, with
residues of 27 mV at the bit 4 decision. The acquisition at 10 MS/s is 12.5 ns, and this rest was
not traced further.

At 5 MS/s the same delays leave the top reset 1.75 ns ahead of the sign clock and the
DAC 5.8 ns (tt) to 6.2 ns (ss_cold) to settle before the next comparator clock.
