Comparator operating point
==========================

This record gives the quiescent figures of the ``comparator`` cell at the four
corners: the preamp gain, the preamp output level that the StrongARM inputs see, the
headroom of the mirror tail and the capacitance of each comparator node. The testbench
``benches/comparator_op.sp`` feeds vcmc (1.0 V through 100 ohm to 10 nF) and the bias
current (10 uA with 1 Mohm in parallel) as the converter bench does, holds both
comparator nodes at 1.0 V from ideal sources, keeps the node switches open and the
latch in reset, and runs an operating point and one AC point at 1 MHz.

Running it
----------

.. code-block:: sh

   make record-comparator

The target runs ``signoff sim benches/records.toml comparator_op --corner C
--schematic`` at tt, ss_cold, ss_hot and ff_hot. The schematic flag is needed
because the deck reads the tail transistor's saturation voltage by its instance name.
Each corner takes about two seconds.

Results
-------

=========================  ========  =======  =======  =======  ======
Figure                     Unit      tt       ss_cold  ss_hot   ff_hot
=========================  ========  =======  =======  =======  ======
``preamp_gain``            V/V       7.94     9.78     7.91     6.13
``preamp_out_v``           V         1.371    1.142    1.096    1.590
``tail_vds_v``             V         0.415    0.356    0.437    0.485
``tail_margin_v``          V         0.282    0.247    0.265    0.317
``node_cap_ff``            fF        87.4     91.5     86.2     84.6
``supply_ua``              uA        50.8     39.7     46.8     96.0
=========================  ========  =======  =======  =======  ======

``tail_margin_v`` is the tail's drain-source voltage less its saturation voltage.
``node_cap_ff`` is taken from the AC current of a differential drive, with the node
switch included. ``supply_ua`` is the current from vdd with the latch in reset.

The gain stays at 6 or more at every corner, and the tail keeps 0.25 V of margin at
ss_cold, where the supply is lowest. The preamp output falls to 1.10 V at ss_hot,
below the 1.2 V that the plan gave for the StrongARM inputs, because the load drop
was set for gain at ff_hot. The resolve row still holds there with 0.47 ns.

Not covered
-----------

Noise and mismatch are not part of this run. The offset row draws mismatch through
the whole front end, and the noise estimate belongs to the model.
