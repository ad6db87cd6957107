Block runs at the crossings
===========================

The sign-off corners pair slow devices with low supply and high R and C, and fast
devices with high supply and low R and C. The specification's ranges also allow the
crossings below, and each block's shortest bench was run once at each of them. They
are corners of ``benches/records.toml`` and are not part of sign-off.

==================  =======  ======  =======  ====  ====  ================================
Corner              Process  vdd     Temp     R     C     Exposes
==================  =======  ======  =======  ====  ====  ================================
``ff_low_hot``      ff       1.62 V  125 °C   low   low   leakage of the floating nodes,
                                                          gain loss at the low MIM corner
``ss_high_cold``    ss       1.98 V  −40 °C   high  high  body effect on PMOS switches
``ss_lowrc_hot``    ss       1.62 V  125 °C   low   low   slow devices with low passives
``ff_highrc_cold``  ff       1.98 V  −40 °C   high  high  fast devices with high passives
==================  =======  ======  =======  ====  ====  ================================

Running the benches
-------------------

You run every bench at every crossing with ``make record-crossings``. Each figure below
comes from one command of the form::

   signoff sim benches/records.toml BENCH --corner CORNER

with BENCH one of ``switch_ron``, ``cdac_settle``, ``comparator_op`` (with
``--schematic``) and ``comparator``. The transfer runs at the crossings come from
``make record-transfer``, which runs every corner and crossing in one call. ``comparator`` is the sign-off deck
``benches/comparator.sp``, listed again in ``benches/records.toml`` so that it runs at
these corners on the drawn comparator. ``cdac_settle`` took 1.4 to 2.1 minutes a
corner, ``transfer`` 6 to 10 minutes and the others a few seconds. The leakage run at
``ff_low_hot`` has its own record.

Switch on-resistance
--------------------

Values in ohms from ``benches/switch_ron.sp``, with the sign-off corners that bound
them for comparison.

=================  =======  ======  ==========  ============  ============  ==============
Figure             ss_cold  ss_hot  ff_low_hot  ss_high_cold  ss_lowrc_hot  ff_highrc_cold
=================  =======  ======  ==========  ============  ============  ==============
``vrefp_msb``      317      265     209         361           265           254
``vrefp_lsb``      8544     7014    5152        9492          7014          6345
``vrefn_msb``      138      195     162         83            195           51
``vrefn_lsb``      5853     7668    4092        2997          7668          1974
``vcm_msb``        559      295     167         71            295           46
``vcm_lsb``        30767    18814   8365        5817          18814         2573
``reset``          281      148     83          36            148           23
``sampler_in``     204      102     66          62            102           38
``sampler_ph2``    6109     3265    1668        841           3265          495
``cmp_node``       1826     1657    1228        2136          1657          1126
=================  =======  ======  ==========  ============  ============  ==============

At ``ss_high_cold`` the PMOS switches whose source sits well below vdd are the slowest
of any corner. The vrefp switch of bit 8 reads 361 Ω against 317 Ω at ss_cold, and
the ph1e switch on node X 2.14 kΩ against 1.83 kΩ, because the 1.98 V n-well raises
their threshold. With Cc + Cx of about 0.84 pF at the high MIM corner the ph1e time
constant there is about 1.8 ns, within the 2.5 ns of the memory budget. With the 1.74 pF of bit 8 the vrefp
time constant is 0.63 ns, and the settling run below shows its residue. On-resistance
does not depend on the passive corner, so ``ss_lowrc_hot`` repeats ss_hot exactly.

DAC half settling
-----------------

Residues after one clock from ``benches/cdac_settle.sp``, in input LSB, against the
0.1 LSB settling budget.

=========================  ==========  ============  ============  ==============
Figure                     ff_low_hot  ss_high_cold  ss_lowrc_hot  ff_highrc_cold
=========================  ==========  ============  ============  ==============
``settle_msb_lsb``         0.0093      0.0049        0.0093        0.0049
``settle_return_lsb``      0.0053      0.0004        0.0053        0.0024
``settle_msb_dn_lsb``      0.0058      0.0007        0.0056        0.0011
``settle_return_dn_lsb``   0.0092      0.0015        0.0096        0.0013
``c_dac_pf``               2.205       3.478         2.205         3.478
``c_top_pf``               2.860       4.134         2.864         4.130
``c_par_ff``               55.0        55.6          59.6          51.3
=========================  ==========  ============  ============  ==============

Every residue is below 0.01 LSB. At the low MIM corner the cell's own top parasitic
is 55 fF to 60 fF, 2.5 % to 2.7 % of C_DAC, which is a third of the 176 fF that the
gain-loss budget allows on the joined top. The sampler, comparator and wire shares of
the gain loss are not measured by this bench.

Comparator
----------

Figures from ``benches/comparator_op.sp`` and ``benches/comparator.sp``.

=====================  ==========  ============  ============  ==============  ===============
Figure                 ff_low_hot  ss_high_cold  ss_lowrc_hot  ff_highrc_cold  Budget
=====================  ==========  ============  ============  ==============  ===============
``preamp_gain``        5.79        9.06          5.70          9.16            at least 6
``preamp_out_v``       1.255       1.549         1.258         1.548           1.2 V to 1.66 V
``tail_margin_v``      0.317       0.254         0.270         0.299
``tail_ua``            36.2        35.5          36.5          35.0
``load_kohm``          20.2        24.3          19.8          24.7
``node_cap_ff``        102.1       102.5         101.4         104.8           at most 100
``resolve_ns``         0.69        0.62          1.01          0.44            4.5 (limit 6)
``alpha``              0.825       0.861         0.826         0.858           at least 0.85
``sign_errors``        0           0             0             0
=====================  ==========  ============  ============  ==============  ===============

The comparator bench ran on the drawn comparator, extracted, after the preamp
connection switches were added, and ``comparator_op`` on its schematic. The comparator
decides 0.7 mV at its nodes (0.8 mV at the plates) in about 1 ns or less at every
crossing, and every decision is right.

Converter transfer
------------------

The full-range transfer of ``doc/records/transfer.rst`` ran at each crossing too
(``benches/transfer.sp``, drawn comparator extracted, ``make record-transfer``).

==================  ==========  ============  ============  ==============  ==========
Figure              ff_low_hot  ss_high_cold  ss_lowrc_hot  ff_highrc_cold  Budget
==================  ==========  ============  ============  ==============  ==========
``bow_lsb``         0.300       0.032         0.043         0.089           0.25
``gain_error_pct``  7.26        4.49          7.77          4.25            8
==================  ==========  ============  ============  ==============  ==========


What misses
-----------

* Preamp gain. It is 5.79 at ``ff_low_hot`` and 5.70 at ``ss_lowrc_hot``, below the
  target of 6, and 5.81 at the sign-off corner ff_hot (comparator operating point
  record). Gain falls with the low resistor corner, since the load is 20 kΩ there. It
  feeds the latch term of the offset budget, which is divided by the gain.
* Leakage at ``ff_low_hot``. The drift over one conversion with the top at 1.4 V is
  22 LSB on the static measure of the leakage record, against 0.25 LSB, and a
  conversion is undisturbed only for inputs within ±0.62 V differential. In the
  transfer two points near the ends of the range lie 0.30 LSB off the line.
* Node capacitance and alpha. With the preamp connection switches the node
  capacitance is 101 to 105 fF, over the 100 fF budget, and alpha is 0.83 at the low
  MIM corner, below 0.85. The offset row, which includes both, is met.

Not covered
-----------

The conversion row and the memory run were not run at the crossings. The sampler tone
ran at ``ff_low_hot`` only (``doc/records/sampler_tone.rst``). An over-range input
arriving mid-conversion at ``ff_low_hot`` was not run.
