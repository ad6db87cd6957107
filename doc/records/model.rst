Real-number model
=================

``model/sar_adc_model.sv`` is the converter in SystemVerilog reals around the control
RTL itself. Its parameters come from block runs at the same corner, made by the model
bench (``tcl/model_bench.tcl``, the ``model`` bench of ``signoff/sar_adc.toml``) through
the configured cells, so the comparator is the drawn one, extracted:

- ``chain`` (written by ``tcl/model_chain.tcl``) runs ``sar_core`` with its phases and
  DAC lines driven, 21 frames of 7 clocks. Each frame sets the code whose level lies
  half a unit below the held input, so the comparator nodes sit near zero where the
  comparator decides, reads them, then turns bit 0 over and reads again. One
  least-squares fit to the 42 reads gives the thresholds of both signs (bits 4 to 8
  each, bits 0 to 3 as binary parts of their sum), the sampling curve, the memory of
  the previous input, the tracking lag of a slewing input and the node gain at zero.
- ``decision`` (``benches/model/decision.sp``) gives the decision time at 1 mV and
  10 mV for both edges of cmp, each after a large decision of the other sign.
- ``threshold`` (``benches/model/threshold.sp``) searches the comparator threshold
  after a 3 mV and after a 0.9 V decision of each sign. Its plates step through 1 kohm
  when the DAC lines arrive, ahead of the settling of the converter's nodes, so the
  threshold shift it gives after a large decision is smaller than the converter's at
  the slow corners, most at ss_hot, and the codes beside the bit-8 trial level (255,
  256, 767 and 768) are wider and narrower on transistors than in the model.
- ``sign_slope`` (``benches/model/sign_slope.sp``) finds the sign threshold of an
  input that ramps through the sample on ``sar_core``, on a rising and on a falling
  slope.
- ``noise`` (``benches/model/noise.sp``) integrates the held difference's noise in the
  track state (kT/C of the sampler) and the preamp's output noise over its gain. The
  second is an estimate, because ngspice has no periodic noise analysis and the latch's
  own noise is not in it.

The model then converts a 65536-point ramp over 1.02 times its full scale with noise
(code density, at least 32 hits a code), a -1 dBFS tone at 1879/4096 of the rate in 4096
points with noise, and the eight held inputs of the conversion row with noise off. The
bench converts the same eight inputs on transistors beside the block runs and prints
the largest code difference.

Figures
-------

From ``signoff sim signoff/sar_adc.toml model --corner C``, one corner at a time, with
the logic's clock-to-output of 0.8 ns in ``benches/sar_ctrl.inc``. The sampler and the
DAC halves are schematics.

=======  =========  =========  =======  =======  =========  ==========
Corner   DNL, LSB   INL, LSB   Missing  SNDR, dB Agreement  Full scale
=======  =========  =========  =======  =======  =========  ==========
tt       0.163      0.211      0        59.79    0          ±0.9457 V
ss_cold  0.245      0.350      0        59.57    1          ±0.9581 V
ss_hot   0.195      0.174      0        59.63    0          ±0.9532 V
ff_hot   0.211      0.185      0        59.18    1          ±0.9352 V
=======  =========  =========  =======  =======  =========  ==========

In the clean-clone CI run, where the bridges carry the flow's 2.80 ns, every figure is
the same except the agreement at ss_hot, which is 1 LSB (the transistor code of -0.75 V
is 108 against the model's 109).

These runs predate the comparator clock flip-flop in ``sar_core``, the bridges' own
delays and the redrawn latch. The model bench of the present design, at five corners,
is in the README's results table, from the last clean-clone CI run.

With about 62 hits a code, the count itself scatters by about 0.13 LSB rms, so most of
the DNL figure is the count's scatter and the noise, not the thresholds. Where the model
and the transistors part by one code, the held input lies within about 0.1 mV of a
threshold, inside the comparator threshold's own uncertainty.

Parameters
----------

============================  ==========  ==========  ==========  ==========
Parameter                     tt          ss_cold     ss_hot      ff_hot
============================  ==========  ==========  ==========  ==========
MSB threshold, up / dn (V)    0.47290 /   0.47907 /   0.47663 /   0.46760 /
                              0.47287     0.47919     0.47660     0.46757
cubic term s3 (1/V²)          -6.8e-4     1.27e-3     -2.2e-4     5.0e-5
memory m                      -1.3e-6     1.5e-5      -9.2e-7     8.0e-7
tracking lag a0 (ns)          -0.99       -1.39       -1.23       -0.82
lag change a2 (ps/V²)         14.0        151.5       62.9        -1.9
threshold after low (mV)      0.434       0.255       0.336       0.584
threshold after high (mV)     0.402       0.223       0.280       0.535
node gain                     0.816       0.829       0.833       0.797
decision at 1 mV (ns)         0.72        1.29        1.15        0.55
regeneration constant (ns)    0.052       0.107       0.087       0.040
kT/C of the sampler (mV rms)  0.102       0.081       0.112       0.128
comparator noise (mV rms)     0.252       0.194       0.284       0.351
fit residual (uV)             22          68          33          35
============================  ==========  ==========  ==========  ==========

Every threshold and noise figure is referred to the differential converter input. The
tracking lag a0 is mostly the delay from the ph1e edge to the opening of the node
switch, a constant phase that costs nothing. Its change with level, a2, is what the
input gates' resistance adds toward the ends, and it is largest at ss_cold, where the
model's tone gives HD3 of -67.6 dBc against -65.5 dBc in the sampler tone record.

Run times
---------

One corner took 3.5 to 4.3 minutes of wall time with three to five other simulations
on the machine: the chain 105 s to 118 s, the threshold search 22 s to 30 s, the
decision and noise runs 3 s to 5 s each, the model's ramp 20 s to 24 s, and the
transistor conversion, which runs beside them, 200 s to 258 s.

Capacitor mismatch
------------------

``make record-model-mismatch`` runs the model bench at tt and then
``tcl/model_mismatch.tcl``, which converts the ramp and the tone again with each bit's
capacitors drawn from the kit's MIM matching (0.47 % um over the square root of the
area, 0.313 % for a 1.5 um unit, divided by the square root of the bit's units and by
the square root of two for the two halves), 30 fixed mismatch seeds, noise seeds
fixed as in the bench.

Over the 30 seeds DNL is 0.147 to 0.211 LSB, INL 0.206 to 0.339 LSB and SNDR 59.72 to
59.88 dB, with no missing code, against 0.163 LSB, 0.211 LSB and 59.79 dB without
mismatch. The mismatch of the MIM units is far below the count's scatter in DNL, and it
costs at most 0.07 dB of SNDR. The parameters were those of the tt run of the same
target, made with the 0.8 ns bridge delay that ``benches/sar_ctrl.inc`` held before the
flow's figure replaced it. The model takes that delay only into its decision deadline,
and at tt a decision would miss the deadline of either delay only for an overdrive
below 1e-40 V.

====  ========  ========  =======  ========
Seed  DNL, LSB  INL, LSB  Missing  SNDR, dB
====  ========  ========  =======  ========
1     0.163     0.227     0        59.81   
2     0.179     0.243     0        59.79   
3     0.163     0.262     0        59.85   
4     0.179     0.339     0        59.83   
5     0.163     0.293     0        59.77   
6     0.179     0.219     0        59.81   
7     0.179     0.296     0        59.88   
8     0.163     0.229     0        59.79   
9     0.147     0.248     0        59.75   
10    0.163     0.285     0        59.83   
11    0.172     0.239     0        59.76   
12    0.172     0.228     0        59.78   
13    0.179     0.224     0        59.72   
14    0.172     0.263     0        59.83   
15    0.179     0.262     0        59.84   
16    0.179     0.238     0        59.80   
17    0.156     0.206     0        59.83   
18    0.156     0.239     0        59.76   
19    0.163     0.257     0        59.73   
20    0.195     0.222     0        59.73   
21    0.211     0.256     0        59.75   
22    0.163     0.219     0        59.77   
23    0.163     0.232     0        59.85   
24    0.163     0.296     0        59.87   
25    0.172     0.255     0        59.75   
26    0.179     0.224     0        59.79   
27    0.163     0.267     0        59.81   
28    0.195     0.235     0        59.82   
29    0.210     0.257     0        59.78   
30    0.156     0.216     0        59.81   
====  ========  ========  =======  ========
