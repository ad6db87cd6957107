Switch on-resistance
====================

Every switch that passes a reference or a common-mode level was simulated with the
kit's models at the sizes drawn in the cells, one device or gate pair at a time. The
switch is held fully on (nmos gate at vdd, pmos gate at 0, bodies at the rails) and is
placed between its node level and a point 5 mV above it. The current in the 5 mV
source gives the on-resistance. The sampler input gate is swept over the input range
of 0.45 V to 1.35 V.

Running the bench
-----------------

The bench is ``benches/switch_ron.sp``. It is a recorded run and has no sign-off row,
so you run it through a configuration of your own that includes
``signoff/sar_adc.limits.toml`` and lists the bench, for example::

   make record-ron

It was run at tt, ss_cold and ss_hot. Each corner takes about a second. ff_hot was not
run, because every switch is at its strongest there.

Results
-------

Figures are printed as ``ron_<name>_ohm``. Sizes are W/L in µm. LVT gates list the
nmos first.

======================  ==================  ================  =====  ======  =======  ======
Switch                  Figure              Devices, W/L      Level  tt      ss_cold  ss_hot
======================  ==================  ================  =====  ======  =======  ======
vrefp, bit 8            vrefp_msb           pfet 20/0.15      1.4 V  264     317      265
vrefp, bit 0            vrefp_lsb           pfet 0.84/0.15    1.4 V  6758    8544     7014
vrefn, bit 8            vrefn_msb           nfet 10/0.15      0.4 V  106     138      195
vrefn, bit 0            vrefn_lsb           nfet 0.42/0.15    0.4 V  3438    5853     7668
vcm gate, bit 8         vcm_msb             LVT 20 and 40     0.9 V  108     559      295
vcm gate, bit 0         vcm_lsb             LVT 0.42, 0.84    0.9 V  6854    30767    18813
top-plate reset         reset               LVT 40 and 80     0.9 V  54      281      148
sampler input, worst    sampler_in          LVT 60 and 120    sweep  63      204      102
sampler input           sampler_in_mid      LVT 60 and 120    0.9 V  36      187      99
sampler input           sampler_in_low      LVT 60 and 120    0.45 V 17      19       33
sampler input           sampler_in_high     LVT 60 and 120    1.35 V 48      48       60
sampler ph2 gate        sampler_ph2         LVT 2 and 4       0.9 V  1214    6109     3266
comparator node switch  cmp_node            LVT pmos 4/0.35   1.0 V  2806    3674     3322
======================  ==================  ================  =====  ======  =======  ======

The LVT pmos has L 0.35 and the LVT nmos L 0.15 throughout. Values are in ohms.

Reading the results
-------------------

The mid-rail gates are slowest at ss_cold and the vrefn switch at ss_hot, as expected.
The vrefp switch is slowest at ss_cold (317 Ω) but changes little with temperature.
With the 1.74 pF of bit 8 at the high capacitor corner, the bit 8 switches give time
constants from 0.34 ns (vrefn, ss_hot) to 0.97 ns (vcm gate, ss_cold). The DAC half
settling record gives the residues that follow from them.

The sampler input gate reaches 204 Ω at ss_cold inside the sweep, a little above its
187 Ω at 0.9 V, so distortion estimates should take the swept worst case. The sampler
ph2 gate is small on purpose, because its channel stays on the DAC top through the
conversion. Its 6.1 kΩ at ss_cold gives a 1.2 ns time constant on the coupling plate.

The sampler and comparator devices in the bench are copies of ``cells/sampler.spice``
and ``cells/comparator.spice`` as they stand (fingered input gate 60/120, ph2 gate 2/4,
fingered reset gate). If those cells change, the copies must be updated and the run
repeated.
