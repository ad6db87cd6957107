Mismatch of the whole converter
===============================

The ``offset_sigma`` row draws mismatch through the coupling block and the comparator
alone. This record runs the whole conversion row with mismatch in every device, so
that the error, gain and offset of real parts can be read seed by seed.

Running it
----------

``benches/records.toml`` lists the ``convert`` bench again with one row of its own,
``convert_mismatch``, which asks for 10 mismatch samples at tt. The row is outside
sign-off. You run it with::

   signoff sim benches/records.toml convert --corner tt --samples 10 -j 2

The seeds are the command's fixed sample seeds 1 to 10 (``.option seed`` in each run's
deck). The comparator is the drawn one, extracted. On two cores the ten samples and
the nominal runs took 27 minutes, about 5 minutes a sample.

Results
-------

``error_lsb`` is the worst code error after best-fit offset and gain, over the eight
held inputs. ``offset_lsb`` is the fitted offset of the integer codes, so it moves in
steps of about a quarter of an LSB.

====  =============  ==================  ==============
Seed  ``error_lsb``  ``gain_error_pct``  ``offset_lsb``
====  =============  ==================  ==============
1     0.000          5.73                -0.50
2     0.000          5.73                -0.50
3     0.000          5.73                -2.50
4     0.000          5.73                -1.50
5     0.583          5.65                +2.38
6     0.000          5.73                +1.50
7     0.583          5.65                -0.62
8     0.583          5.65                -2.38
9     0.000          5.73                +1.50
10    0.464          5.60                +1.75
====  =============  ==================  ==============

Every seed meets the 1 LSB limit of the conversion row, with 0.583 LSB at worst. The
gain error moves by less than 0.15 % between seeds, because the MIM arrays match to
about 0.05 LSB of DNL. The offset spreads from -2.5 to +2.4 LSB, a standard deviation
of 1.8 LSB (3.5 mV) over these ten seeds, in line with the 4.0 mV of the
``offset_sigma`` row over its 30.
