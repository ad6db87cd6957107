Sampler distortion with a -1 dBFS tone
======================================

This record shows how linearly the ``sampler`` cell acquires a full-scale tone.
The testbench ``benches/sampler_tone.sp`` drives the cell with a -1 dBFS
differential tone (0.891 V peak) at 1879/4096 of the sample rate (2.2937 MHz at
5 MS/s) and runs the conversion frame on its phases. Each frame leaves one
held sample, the difference v(cmpp) - v(cmpn) at clock edge 3.9, just before
the comparator takes the sign. The first frame is a warm-up and is dropped,
and the next 4096 samples form one coherent record.

Testbench
---------

The cell sees the loads that the converter gives it:

* each input is an ideal source through 50 ohm, common mode 0.9 V
* each comparator node has a 4 um LVT PMOS to vcmc (1.0 V through 100 ohm to
  10 nF), gated by ph1e_b, and 0.1 pF to ground in place of the comparator
* each DAC top is a single 2.8 pF MIM to vcm, with an LVT transmission gate
  (40/80 um) to vcm gated by rst
* vcm is 0.9 V through 10 ohm to 100 nF, then 1 nH and 0.5 ohm
* every phase comes from a 0 to vdd pulse with 100 ps edges, through 50 ohm,
  into a kit ``buf_2`` for the phase and a kit ``inv_2`` for its complement

The frame is shifted so that edge 3.9 of frame n falls at (n + 1) sample
periods. With ``.option interp`` and a time step of one sample period, ngspice
then stores exactly the held samples. The deck writes them to
``sampler_tone.txt`` in the run folder, headed by ``# tone_bin`` and
``# input_peak`` lines.

The post ``tcl/spectrum.tcl`` removes the DC, takes the tone and its harmonics
from single DFT bins (Goertzel) and the total power from Parseval, and prints
the figures below. No window is used because the record is coherent.

Running it
----------

The bench is a recorded run, not a sign-off row. It is listed in
``benches/records.toml`` with its post, and you run it with:

.. code-block:: sh

   make record-sampler

which runs ``signoff sim benches/records.toml sampler_tone --corner C`` at tt and then
at ss_cold.

A 4096-frame run takes about 15 minutes on one thread. For a quicker look you
can shorten the record and keep it coherent, for example with
``--at frames=256 --at bin=117``.

The post can also be run by hand on a record:

.. code-block:: sh

   tclsh tcl/spectrum.tcl build/signoff/records.sim.sampler_tone/spec/sampler_tone/tt/sampler_tone.txt

Its library is tested with ``tclsh tests/spectrum.test``.

Results
-------

4096 frames at 5 MS/s, each corner from ``signoff sim benches/records.toml
sampler_tone``, the command that ``make record-sampler`` runs.

=========  =======  =========  =========  =====
Corner     SNDR     HD3        HD2        Alpha
=========  =======  =========  =========  =====
tt         85.2 dB  -87.6 dBc  -131 dBc   0.855
ss_cold    59.5 dB  -62.2 dBc  -128 dBc   0.862
=========  =======  =========  =========  =====

The first-cut runs took 894 s (tt) and 838 s (ss_cold) of one thread. The runs in
the table were not timed.

Alpha is the amplitude of the held tone divided by the input peak. It is the
gain Cc/(Cc + Cx) of the coupling, with the opposite sense (a positive input
gives a negative held difference).

At ss_cold the third harmonic is about 8 dB above the -70 dBc target for
sampling distortion and 2 dB above the -64 dBc limit of the error budget. It
sets the SNDR of the record. The result does not come from the solver: an
earlier 256-frame record of the first-cut cell at ss_cold gave -60.9 dBc with
``reltol=1e-3``, as in the deck, and -61.0 dBc with ``reltol=1e-4``. That
first cut, with a 20/40 um ph2 gate and the sample read at edge 3.4, gave
-60.8 dBc on 4096 frames.

Not covered
-----------

* the ss_hot and ff_hot corners, and 10 MS/s
* noise, because transient noise is off in ngspice, so the SNDR shown is
  distortion and numerical error alone
* mismatch, and the real comparator and DAC array in place of their loads
