Sampler distortion with a -1 dBFS tone
======================================

This record shows how linearly the converter acquires a full-scale tone when every
acquisition starts from the level that the previous conversion left on the coupling
plates. The target for sampling distortion is -70 dBc of HD3 at ss, and the error
budget allows -64 dBc at most.

The testbench ``benches/sampler_tone.sp`` drives the converter core
(``cells/sar_core.spice``) with a -1 dBFS differential tone (0.891 V peak) at 59/128 of
the sample rate (2.305 MHz at 5 MS/s). Consecutive samples are 166° apart, so nearly
every acquisition follows a large step of the other sign. The record holds one sample a
frame over 128 frames after a warm-up frame, which is a coherent record.

Testbench
---------

The inputs, references and common modes come from ``benches/sources.inc``, and each
input is an ideal source through 50 Ω. The phases are 0-to-vdd pulses with 100 ps
edges into the core's own phase drivers, on the edges of the converter frame (ph1e
falls at 2, ph1 at 2.5, ph2 rises at 3, rst falls at 3.5, ph2 falls at 23, ph1 and rst
rise at 23.5). clk_cmp rises once a frame, at edge 4, for the sign.

A residue loop stands in for the controller. From edge 5 every bit follows the sign
decision, and the references of the array are set to vcm plus and minus a loop level.
The level integrates the comparator node difference from edge 5 to 22 and is cleared
while rst is high. The node difference also drives the references directly (a
proportional term), because near zero the references sit close to vcm, where the
standard-threshold reference switches hardly conduct at ss_cold. With an integrator
alone, samples within about 70 mV of zero ended their frame with node X up to 3 mV off.
The loop brings X back to vcmc, so the DAC tops end each frame at the held input, which
is where a full search leaves them apart from its quantization residue. ph2 then opens
and ph1 and rst close on that state, as in the converter.

The sample is the DAC top difference v(dacp) - v(dacn) at edge 21.9. With X back at
vcmc, it equals the charge held on X divided by Cc, so it contains the tracking of the
input gates, the recovery of X through the ph1e switches and any charge lost from X
during the conversion. It does not contain the comparator's nonlinear input
capacitance. The node difference at edge 3.9, which earlier records used, carries that
capacitance at the X excursion and reads -43 dBc of HD3 at tt. The static bow of the
coupled chain is covered by the transfer record, not by this one.

The frame is shifted so that edge 21.9 of frame n falls at (n + 1) sample periods, and
with ``.option interp`` ngspice stores only those points. The deck writes the top and
node differences to ``sampler_tone.txt`` in the run folder. The post
``tcl/spectrum.tcl`` takes the tone and its harmonics from single DFT bins and the total
power from Parseval, without a window. It prints these figures:

===============  ==========================================================
Figure           Meaning
===============  ==========================================================
``node_mv``      largest node difference left by the loop at edge 21.9
``sndr_db``      tone power over all other power, DC removed
``hd2_dbc``      second harmonic, folded
``hd3_dbc``      third harmonic, folded
``gain``         held tone amplitude over the input peak
===============  ==========================================================

A 4096-frame record would take about 8.5 hours of one thread (7.5 s a frame), far over
the bench's 40-minute allowance. Transient noise is off, so 128 frames resolve the
harmonics, and the numerical floor shows as an SNDR of 84 dB at tt.

Running it
----------

``make record-sampler`` runs ``signoff sim benches/records.toml sampler_tone --corner
C`` at tt and then at ss_cold. The crossing ff_low_hot (ff, 1.62 V, 125 °C, low R and
C) is not a locked corner. To run it, you add it to a copy of ``benches/records.toml``:

.. code-block:: toml

   [[corner]]
   name = "ff_low_hot"
   process = "ff"
   vdd = 1.62
   temp = 125
   res = "low"
   cap = "low"

and run ``signoff sim COPY sampler_tone --corner ff_low_hot``. You can run the post by
hand on any record with ``tclsh tcl/spectrum.tcl RECORD``. Its library is tested by
``tclsh tests/spectrum.test``.

Results
-------

Every figure below comes from ``signoff sim build/scratch/tone/records.toml
sampler_tone --corner C --out build/scratch/tone/run.C``, where the configuration is
``benches/records.toml`` with the ff_low_hot corner added. The cell is as landed, with
LVT input gates of 60/0.15 µm (nmos) and 120/0.35 µm (pmos).

===========  =======  =========  =========  ======  ========  ========
Corner       SNDR     HD3        HD2        Gain    node_mv   Run time
===========  =======  =========  =========  ======  ========  ========
tt           83.9 dB  -85.6 dBc  -123 dBc   0.9999  0.009     982 s
ss_cold      63.4 dB  -65.5 dBc  -110 dBc   0.9997  0.007     814 s
ff_low_hot   FFLHSND  FFLHHD3    FFLHHD2    FFLHG   FFLHN     FFLHT
===========  =======  =========  =========  ======  ========  ========

At ss_cold the third harmonic is 4.5 dB above the -70 dBc target and inside the -64 dBc
limit. Its source is the input gates. With a linear 100 Ω switch in their place the
record gave -93.6 dBc at ss_cold, so the recovery of X through the ph1e switches adds
almost nothing. The gate resistance peaks at 201 Ω near 0.85 V, where the nmos has
turned off and the pmos is still weak, and falls to 19 Ω at 0.45 V and 48 Ω at 1.35 V.
The sharp peak also gives HD5 and HD7 near -68 and -72 dBc, which set the SNDR.

FFLHTEXT

Input gate sizes
----------------

The input gates were widened step by step and run at ss_cold with the same command
(a configuration whose ``schematic`` points at the candidate sampler). Every
widening adds junction and overlap capacitance on the coupling plate, which joins the
DAC top during conversion. That capacitance was measured with an AC probe at 1 MHz on
the plate of both gates open (ph1 low, input at 0.9 V), biased at 0.9 V.

==========================  ===========  ===========  =========  =======
Input gates, nmos / pmos    Plate, tt    Added, ff      HD3        SNDR
(L 0.15 / 0.35 µm)          (0.9 V)      low hot      ss_cold    ss_cold
==========================  ===========  ===========  =========  =======
60 / 120 µm (as landed)     59.3 fF      0            -65.5 dBc  63.4 dB
60 / 240 µm                 90.3 fF      +31.6 fF     C240H3     C240SN
60 / 360 µm                 121.3 fF     +63.1 fF     C360H3     C360SN
120 / 360 µm                149.6 fF     +90.3 fF     C12H3      C12SN
60 / 480 µm                 152.3 fF     +94.7 fF     -71.2 dBc  69.7 dB
==========================  ===========  ===========  =========  =======

SIZETEXT

Not covered
-----------

* the ss_hot and ff_hot corners, and 10 MS/s
* noise, because transient noise is off in ngspice
* mismatch
* the quantization residue of a real search, up to 1 LSB, on the plates at the start of
  each acquisition
