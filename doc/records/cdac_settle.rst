DAC half settling
=================

This run checks that one half of the capacitor DAC (``cdac_half``) settles within one
clock of 8.33 ns at 5 MS/s, with the references fed as the converter bench feeds them.
The target is a residue of 0.1 LSB at the converter input at ss_hot, where the
reference switches are weakest.

The half array holds 512 MIM units of 1.5 µm × 1.5 µm (bits 8 to 0 and one dummy with
its bottom plate at vcm). Each bit has a pmos to vrefp, an nmos to vrefn and an LVT
gate to vcm. The drivers are break-before-make, so a reference switch closes only after
the vcm gate has opened and the vcm gate closes only after both reference switches
have opened.

The drivers are static CMOS gates of kit transistors, 18 a bit. The vcm nmos gate is a
NOR of up, dn and the refn gate, and its pull-up is fed from the refp gate, so it cannot
rise before the refp switch has opened. The vcm pmos gate follows through one inverter.
The refp gate is a NAND of up and the vcm pmos gate, and the refn gate an AND of dn and
the vcm pmos gate. With the switches and the reset gate a half holds 200 transistors.

Testbench
---------

``benches/cdac_settle.sp`` instantiates the ``cdac_half`` cell and takes its sources from
``benches/sources.inc``, so vrefp (1.4 V), vrefn (0.4 V) and vcm (0.9 V) each come from
an ideal source through 10 Ω to a 100 nF board capacitor, then 1 nH and 0.5 Ω to the
pin. Controls come from 0-to-vdd sources with 100 ps edges through kit buffers. The top
plate is loaded by 0.6 pF to a node held at 0.9 V, standing for the coupling-capacitor
side. The clock period is 1/(24 × ``rate``), with ``rate`` = 5e6 by default.

The sequence is:

1. rst high for two clocks, then rst low, so the top floats.
2. up8 rises (MSB trial) and is held for one clock.
3. up8 falls while up7 rises (a rejected MSB returning to vcm), held for one clock.
4. The top is reset again, and steps 2 and 3 are repeated with dn8 and dn7.

The deck runs the sequence twice. The first run holds each trial for one clock and
samples the top plate at the end of that clock. The second run holds each trial for
ten clocks and gives the settled value of every state. The settled MSB step is
256 LSB at the converter input seen through the top node, so one such LSB is the step
divided by 256 and carries C_DAC/C_top. The residues are printed in that LSB.

The deck also ramps a separate 512-unit MIM to measure C_DAC at the corner, then
derives C_top from the MSB step and the top-node parasitic as C_top − C_DAC − 0.6 pF.

Running the bench
-----------------

The bench is a recorded run and has no sign-off row. It is listed in
``benches/records.toml``, and you run it with::

   make record-cdac

which runs ``signoff sim benches/records.toml cdac_settle --corner C`` at tt, ss_cold
and ss_hot. The figures below come from that command, with
``--out build/scratch/bench/cdac_settle.C`` added. The runs took 90 s (tt), 78 s
(ss_cold) and 68 s (ss_hot) of one thread. ff_hot was not run, because the switches
are fastest there. The crossings are in the crossings record.

Results
-------

=========================  ==============================  =======  =======  =======
Figure                     Meaning                         tt       ss_cold  ss_hot
=========================  ==============================  =======  =======  =======
``settle_msb_lsb``         up8 trial, after one clock      0.0025   0.0110   0.0024
``settle_return_lsb``      up8 back to vcm, up7 trial      0.0063   0.0000   0.0061
``settle_msb_dn_lsb``      dn8 trial, after one clock      0.0013   0.0046   0.0044
``settle_return_dn_lsb``   dn8 back to vcm, dn7 trial      0.0013   0.0068   0.0065
``top_lsb_uv``             one input LSB at the top (µV)   791      821      821
``step_dn_mv``             settled dn8 step at the top     −202.5   −210.3   −210.2
``c_dac_pf``               C_DAC, 512 units                2.789    3.478    3.478
``c_top_pf``               C_top with the 0.6 pF load      3.444    4.137    4.138
``c_par_ff``               top-node parasitic of the cell  55.2     58.2     59.6
=========================  ==============================  =======  =======  =======

Every residue is below 0.02 LSB against the 0.1 LSB target, so the settling term of
the error budget holds with margin at all three corners. Residues this small are at
the resolution of the run. The top-plate levels are carried between the two runs with
about 1 µV of resolution (0.0012 LSB), so the residues come in steps of that size, and
figures below about 0.02 LSB should be read as "settled". The deck sets
``reltol=1e-4`` because the default tolerance hid part of the residue in an earlier
run. Part of what remains is the slow recovery of the 100 nF board capacitors (a time
constant of 1 µs behind 10 Ω), which the ten-clock hold does not fully see.

The high capacitor corner raises C_DAC by 25 % (6.79 fF a unit against 5.45 fF). The
top-node parasitic of the cell is 55 fF to 60 fF. About 15 fF of it is the estimated
top-plate route and most of the rest is the junction and overlap capacitance of the
fingered top-plate reset gate (LVT 40/80 µm). It counts towards the gain loss
(Cpt + Cb + Cc‖Cx)/C_DAC, 2.0 % of C_DAC at tt on its own.
