=======================================
Brulat bit cell mismatch, 1,000 samples
=======================================

The bit cell's two margins are held in sign-off by rows of 50 fixed-seed
mismatch samples a case. Hold SNM is the largest square in the smaller lobe
of the butterfly of two half cells (brulat_half), and write margin is the
highest write-bitline voltage that still flips the cell (brulat_bitcell),
the smaller of its two sides. This record runs 1,000 samples of every such
case outside CI, to show how far each limit of the specification sits below
the spread. Every figure comes from the schematic cell with the PDK's
mismatch models. None comes from the extracted column or the model.

1 Run
=====

The record was made by ``make mismatch-1000 MC_JOBS=2`` on 2026-12-24, at
commit 42e0276 with no uncommitted change, on two cores. The cell, its
benches and the sign-off rows that it draws on are unchanged since. It runs two signoff sim
commands and then the summary:

.. code-block:: sh

   signoff sim signoff/brulat.toml hold_snm --samples 1000 --seed 0 -j 2 \
       --out build/mc/mismatch/hold_snm
   signoff sim signoff/brulat.toml write_margin --corner sf,fs --samples 1000 --seed 0 -j 2 \
       --out build/mc/mismatch/write_margin
   python3 -m brulat.mismatch --samples 1000 --limits signoff/brulat.limits.toml \
       hold_snm=build/mc/mismatch/hold_snm/spec/values.csv \
       write_margin=build/mc/mismatch/write_margin/spec/values.csv

Hold SNM runs at 1.45 V at each of the five corners and its own temperature,
the conditions of the hold_snm row. Write margin runs at 1.45 V, 0 and 70 C,
at sf (the locked row) and at fs (the project's own row). signoff gives
sample N the seed N, so samples 1 to 50 are exactly the draws of the
sign-off rows, and every corner sees the same 1,000 draws. The kit's corner
sets the process, and only the local mismatch is sampled.

The two commands took 110 minutes in all, from 10:56 to 12:46 UTC. All 9,000 runs gave a figure.

2 Results
=========

The summary gives the following figures. Sigma is the sample standard
deviation, and the sigma to limit is the mean less the specification's
limit, divided by sigma.

============  ======  ========  ==========  =======  ==========  ===============  =========  ==========  ==========  ==============  ===========
Row           Corner  Temp (C)  Supply (V)  Samples  Least (mV)  Least at sample  Mean (mV)  Sigma (mV)  Limit (mV)  Sigma to limit  Below limit
============  ======  ========  ==========  =======  ==========  ===============  =========  ==========  ==========  ==============  ===========
hold_snm      tt      25        1.45        1000     507.6       776              563.2      16.4        250         19.08           0
hold_snm      ss      0         1.45        1000     515.3       776              568.5      16.3        250         19.56           0
hold_snm      ff      70        1.45        1000     488.0       776              550.2      16.6        250         18.05           0
hold_snm      fs      70        1.45        1000     553.8       776              618.6      11.8        250         31.14           0
hold_snm      sf      0         1.45        1000     422.9       776              476.2      16.4        250         13.82           0
write_margin  sf      0         1.45        1000     507.6       905              651.5      45.8        150         10.96           0
write_margin  sf      70        1.45        1000     513.6       474              657.6      45.8        150         11.09           0
write_margin  fs      0         1.45        1000     245.6       474              390.4      45.8        150         5.25            0
write_margin  fs      70        1.45        1000     253.6       474              400.3      46.4        150         5.40            0
============  ======  ========  ==========  =======  ==========  ===============  =========  ==========  ==========  ==============  ===========

Every one of the 9,000 samples meets its limit. The case nearest its limit
is write margin at fs, 0 C, whose limit sits 5.25 sigma below the mean. Its
histogram, drawn by ``make plots`` (scripts/plot_mismatch.py), is shown
below with the limit marked.

.. image:: mismatch_histogram.png
   :alt: Write margin at fs, 0 C, 1.45 V, 1,000 samples, with the 150 mV limit

The least values agree with a normal spread. The expected least of 1,000
normal samples lies about 3.24 sigma below the mean, which gives 242 mV for
write margin at fs, 0 C (245.6 mV found) and 423 mV for hold SNM at sf
(422.9 mV found). Because the draws are shared, sample 776 is the least
hold SNM at every corner and sample 474 the least write margin at three of
the four write cases, so the cases are not independent of one another.

3 Comparison with sign-off
==========================

The sign-off run of commit dba0ec5 (README, section 2) gives the least of
50 samples. The 1,000-sample run compares with it as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 24 24 18

   * - Figure
     - 50 samples, sign-off
     - 1,000 samples
     - Change
   * - Hold SNM, 1.45 V, every corner
     - 423.8 mV, sf, sample 18
     - 422.9 mV, sf, sample 776
     - -0.9 mV
   * - Write margin, sf, 1.45 V, 0 and 70 C
     - 531.6 mV, 0 C, sample 1
     - 507.6 mV, 0 C, sample 905
     - -24.0 mV
   * - Write margin, fs, 1.45 V, 0 and 70 C
     - 270.6 mV, 0 C, sample 1
     - 245.6 mV, 0 C, sample 474
     - -25.0 mV

Samples 1 to 50 of this run repeat the sign-off values exactly (sample 18
at sf gives 423.816 mV in both). Twenty times the samples lowers the least
hold SNM by under 1 mV and the least write margin by about half a sigma, and
every least stays above its limit by at least 95 mV.

4 What was not run
==================

This record holds only the cases above. Hold SNM was not run at other
temperatures or supplies than the row's, and write margin was not run at
tt, ss or ff. No nominal run without mismatch is part of it, and no global
process variation was sampled within a corner. The crossings of the supply
and temperature ranges, with 50 samples a case, are recorded apart, in the
range crossings document.
