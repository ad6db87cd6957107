Memory between samples
======================

When ph1 closes, each Cc input plate jumps from the level that the last conversion
left on the DAC top to the new input. Node X (cmpp, cmpn) takes that kick through Cc
and must return to vcmc through the ph1e switch before ph1e opens, or part of the
previous sample is held with the new one. The ph1e switches are LVT 8/0.35 µm in two
fingers, 1.8 kohm at ss_cold, which gives a time constant of about 1.5 ns with
Cc + Cx against 20.8 ns of acquisition.

Testbench
---------

``benches/memory.sp`` runs the whole converter (``cells/sar_core.spice`` with the
control library through d_cosim) for eight frames after a warm-up frame. Each target is
converted twice, once after a small step and once after a full-scale step of the other
sign:

=====  =========  ================
Frame  Input      Previous input
=====  =========  ================
2      +0.8 V     +0.75 V
4      +0.8 V     -0.9 V
6      -0.8 V     -0.75 V
8      -0.8 V     +0.9 V
=====  =========  ================

The post ``tcl/memory_post.tcl`` turns each code and the comparator residues of its
last five decisions into a continuous code, and prints ``memory_lsb``, the larger of
the two differences between the conversions of one target. The residues resolve the
difference well below one code, so a memory of a tenth of an LSB is seen even when
the codes agree.

The bench runs in every ``signoff run`` through the project row ``memory`` of
``signoff/sar_adc.toml``, at most 0.5 LSB at ss_cold and ss_hot, with the drawn
comparator extracted. You can run one corner with::

   signoff sim signoff/sar_adc.toml memory --corner ss_cold

Results
-------

From ``signoff run signoff/sar_adc.toml`` with the drawn comparator. Each corner took
about 5 minutes of one thread.

=======  =====================  ====================  ==========
Corner   +0.8 V, after +0.75 V  +0.8 V, after -0.9 V  memory_lsb
=======  =====================  ====================  ==========
ss_cold  939.92                 939.93                0.003
ss_hot   941.66                 941.66                0.006
=======  =====================  ====================  ==========

The -0.8 V conversions agree to the same precision (84.07 and 84.07 at ss_cold).

With the earlier 4/0.35 µm switch (3.7 kohm at ss_cold), the same bench at ss_cold
gives ``memory_lsb = 3.159``. That run used a configuration of its own that took the
comparator cell of the earlier design from the repository history and simulated it
from its schematic.
