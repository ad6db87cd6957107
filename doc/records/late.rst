Late DAC lines
==============

The conversion bench converts the conversion row's eight held inputs, then the eight
inputs 3 and 6 LSB either side of the bit-8 trial level of each sign, placed from the
row's fitted line, and the 8-frame moving tone. In every sign-off run the d_cosim
bridges give up and dn the flow's slow-corner clock-to-output, 2.82 ns after the rising
edge. This record runs the same bench at every corner with the DAC lines 0.3 ns later
still, 3.12 ns, so that the margin of the bit-8 decision does not rest on the bridges'
exact delay.

The run is ``make record-late``, which calls ``signoff sim signoff/sar_adc.toml convert
--corner tt,ss_cold,ss_hot,ff_hot,ff_low_hot --at tco_dac=3.12n -j 5``, at commit
92113d3 (the comparator clock on the falling edge). Every run is a schematic run with the
extracted comparator.

==========  ==========  ==========  ==========  ==========  ================
Corner      Row error   Moving      Wrong       Bit-8       DAC lines to
            (LSB)       tone error  signs       trials      bit-8 clock
                        (LSB)                   (LSB)       (ns)
==========  ==========  ==========  ==========  ==========  ================
tt          0.583       0.544       0           0.5         9.63
ss_cold     0.465       0.499       0           0.5         9.84
ss_hot      0.000       0.346       0           0.5         9.77
ff_hot      0.393       0.468       0           0.5         9.54
ff_low_hot  0.488       0.828       0           0.5         9.62
==========  ==========  ==========  ==========  ==========  ================

Every figure equals that of the same bench with the DAC lines at 2.82 ns, except the time
from the DAC lines to the bit-8 clock, which is 0.3 ns shorter. The bit-8 trials give the
half code of rounding at every corner, so the bit-8 decision keeps its margin with the
lines 0.3 ns later than the flow gives them. The same run at 10 MS/s gives the stretch
row 0.464 to 10.8 LSB (10.8 at ss_cold, against 0.655 with the lines at 2.82 ns), because
there the lines arrive 3.3 to 3.6 ns before the next comparator clock.
