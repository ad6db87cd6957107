Switch on-resistance
====================

This record gives the on-resistance of every switch that passes a reference or a
common-mode level, taken from the cells themselves. The testbench
``benches/switch_ron.sp`` instantiates ``cdac_half``, ``sampler`` and ``comparator``
from ``cells/`` and feeds them from the bench source networks in
``benches/sources.inc``. In each instance the switches under test are closed by their
control pins. A 5 mV source from the level pin to the inner node on the far side of
the switch (a bottom plate, the DAC top, the sampler plate ``bp`` or the comparator
node) gives the on-resistance from its current. The sources sit after the board
networks, so the network drop does not enter the figure. The sampler input gate is
swept over the input range of 0.45 V to 1.35 V from an ideal source, because the
sweep sets the level at the switch.

Running the bench
-----------------

The bench is a recorded run with no sign-off row. It is listed in
``benches/records.toml``, and you run it with::

   make record-ron

which runs ``signoff sim benches/records.toml switch_ron --corner C`` at tt, ss_cold
and ss_hot. The figures below come from that command, with
``--out build/scratch/bench/switch_ron.C`` added. Each corner takes about 10 s.
ff_hot was not run, because every switch is at its strongest there. The crossings
are in the crossings record.

Results
-------

Figures are printed as ``ron_<name>_ohm`` and are in ohms. Sizes are W/L in µm. LVT
gates list the nmos first, and the LVT pmos has L 0.35 throughout.

======================  ===============  ==================  ======  ======  =======  ======
Switch                  Figure           Devices, W/L        Level   tt      ss_cold  ss_hot
======================  ===============  ==================  ======  ======  =======  ======
vrefp, bit 8            vrefp_msb        pfet 20/0.15        1.4 V   264     317      265
vrefp, bit 0            vrefp_lsb        pfet 0.84/0.15      1.4 V   6758    8544     7014
vrefn, bit 8            vrefn_msb        nfet 10/0.15        0.4 V   106     138      195
vrefn, bit 0            vrefn_lsb        nfet 0.42/0.15      0.4 V   3438    5853     7668
vcm gate, bit 8         vcm_msb          LVT 20 and 40       0.9 V   108     559      295
vcm gate, bit 0         vcm_lsb          LVT 0.42 and 0.84   0.9 V   6854    30767    18814
top-plate reset         reset            LVT 40 and 80       0.9 V   54      281      148
sampler input, worst    sampler_in       LVT 60 and 120      sweep   63      204      102
sampler input           sampler_in_mid   LVT 60 and 120      0.9 V   36      187      99
sampler input           sampler_in_low   LVT 60 and 120      0.45 V  17      19       33
sampler input           sampler_in_high  LVT 60 and 120      1.35 V  48      48       60
sampler ph2 gate        sampler_ph2      LVT 2 and 4         0.9 V   1214    6109     3265
comparator node switch  cmp_node         LVT pmos 8/0.35     1.0 V   1403    1826     1657
======================  ===============  ==================  ======  ======  =======  ======

Reading the results
-------------------

The mid-rail gates are slowest at ss_cold and the vrefn switch at ss_hot. The vrefp
switch is slowest at ss_cold (317 Ω) but changes little with temperature. With the
1.74 pF of bit 8 at the high capacitor corner, the bit 8 switches give time constants
from 0.34 ns (vrefn, ss_hot) to 0.97 ns (vcm gate, ss_cold). The DAC half settling
record gives the residues that follow from them.

The sampler input gate reaches 204 Ω at ss_cold inside the sweep, a little above its
187 Ω at 0.9 V, so distortion estimates should take the swept worst case. The ph2 gate
is small on purpose, because its channel stays on the DAC top through the conversion.
Its 6.1 kΩ at ss_cold gives a 1.2 ns time constant on the coupling plate.

The comparator node switch (ph1e) is now two 4 µm fingers. It reads 1.83 kΩ at
ss_cold against 3.67 kΩ for the single 4 µm device recorded before, which halves the
time constant through which node X recovers after the input plates move.
