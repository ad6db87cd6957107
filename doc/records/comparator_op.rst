Comparator operating point
==========================

This record gives the quiescent figures of the ``comparator`` cell at the four
corners: the preamp gain, the preamp output level that the StrongARM inputs see, the
tail current and headroom, the load resistance and the capacitance of each comparator
node. The testbench ``benches/comparator_op.sp`` instantiates the cell and takes vcmc
(1.0 V through 100 ohm to 10 nF) and the bias current (10 uA with 1 Mohm in parallel)
from ``benches/sources.inc``. It holds both comparator nodes at 1.0 V from ideal
sources, keeps the node switches open and the latch in reset, and runs an operating
point and one AC point at 1 MHz.

Running it
----------

.. code-block:: sh

   make record-comparator

The target runs ``signoff sim benches/records.toml comparator_op --corner C
--schematic`` at tt, ss_cold, ss_hot and ff_hot. The figures below come from that
command, with ``--out build/scratch/bench/comparator_op.C`` added. The schematic flag
is needed because the deck reads the tail transistor's saturation voltage and current
by its instance name. Each corner takes about two seconds.

Results
-------

=========================  ========  =======  =======  =======  ======
Figure                     Unit      tt       ss_cold  ss_hot   ff_hot
=========================  ========  =======  =======  =======  ======
``preamp_gain``            V/V       7.45     9.01     7.42     5.81
``preamp_out_v``           V         1.404    1.189    1.138    1.615
``tail_vds_v``             V         0.417    0.358    0.440    0.487
``tail_margin_v``          V         0.285    0.250    0.268    0.321
``tail_ua``                uA        35.8     35.5     36.5     36.2
``load_kohm``              kohm      22.1     24.3     26.5     20.2
``node_cap_ff``            fF        102.7    105.8    102.2    100.1
``supply_ua``              uA        47.8     35.7     43.7     93.8
=========================  ========  =======  =======  =======  ======

``tail_margin_v`` is the tail's drain-source voltage less its saturation voltage.
``load_kohm`` is the drop across one load divided by half the tail current, since the
dummies and the neutralizing devices carry none. ``node_cap_ff`` is taken from the AC
current of a differential drive, with the node switch included. ``supply_ua`` is the
current from vdd with the latch in reset.

The node capacitance above is with the preamp joined to the nodes (``conn_b`` low), as
in the decisions. The preamp connection switches added for the transfer bow raised it
from 84 to 90 fF to 100 to 106 fF, just over the 100 fF of the offset budget, so alpha
falls to about 0.86 at the high MIM corner and 0.83 at the low one. The figures of
this table come from ``make record-comparator`` after that change.

The tail keeps 0.25 V of margin at ss_cold, where the supply is lowest. The preamp
output falls to 1.14 V at ss_hot, below the 1.2 V budgeted for the StrongARM
inputs, because the load drop was set for gain at ff_hot.

The gain misses its target of 6 at ff_hot with 5.81. The tail carries 36 uA at every
corner, against the 40 uA planned from four times the 10 uA reference, and the
segmented load (four ``res_high_po_1p41`` segments a side) reads 20.2 kohm at ff_hot.
The cell before its layout rework, with one ``res_high_po`` of w 1, l 67 a side and
unfingered devices, gave 6.13 there. A longer load segment or a tail scaled to the
measured mirror ratio would restore the margin.

Not covered
-----------

Noise and mismatch are not part of this run. The offset row draws mismatch through
the whole front end, and the noise estimate belongs to the model.
