====================
Brulat read energy
====================

A read of the macro spends its energy in the clocks that run every cycle
(the timing block, its three spines and the column I/O that they drive), in
the read bitlines of the stored zeros, in the DOUT bits that change, in the
address path when RA moves, and in the write path, which also sees WCLK in a
cycle with WE low. The specification's stretch row asks for at most 1 pJ per
read in low-power mode at tt and 1.55 V. This record gives the least energy
that the architecture allows, the energy of each block before and after the
clocking was reworked for it, and the attempts made. Every figure is at tt,
1.55 V and 25 C, in low-power mode, over the eight read-only cycles of the
power_lp stimulus (random words, WE low in each cycle and the one before),
unless it says otherwise.

1 Floor of the architecture
===========================

The floor is the energy that each block must spend in this architecture,
with every device at the least size that does its job and every wire at its
estimate. A node of capacitance C that swings from rail to rail once up and
once down takes C VDD² from the supply, 2.40 fJ per fF at 1.55 V. The gate
capacitances come from the gate_charge block bench (``signoff sim
signoff/brulat.toml gate_charge --corner tt --at vdd=1.55``): 0.51 fF for a
0.42 by 0.15 um NMOS, 0.49 fF for a 0.42 by 0.18 um PMOS and 0.79 fF for the
0.65 by 0.15 um read device. The RBL capacitance is the model's block run of
the drawn column (section 2).

An average random read moves eight RBLs (the stored zeros), four rising and
four falling DOUT bits, and two of the four RA bits. The floor of each part
is given in the following table.

===============================  ============================================================  =========  ===========
Part                             Least charge that it must move                                fF a read  pJ a read
===============================  ============================================================  =========  ===========
RBL, eight stored zeros          drawn wiring, sixteen read drains, precharge drain and a      8 x 15     0.29
                                 minimum latch input, 15 fF a column
DOUT, four rising bits           the 10 fF load alone                                          4 x 10     0.10
Column clocks, every cycle       one precharge gate and two minimum clocked latch gates a      16 x 1.5   0.06
                                 column
Clock spines, every cycle        the PRE_B, LAT_EN and RWL_EN wires at 12 fF each              36         0.09
Word line, every read            9 fF of wire and sixteen read gates                           22         0.05
Address, two moving bits         a latch node, its outputs and one predecode line a bit,       2 x 10     0.05
                                 about 10 fF
Address latch clock              four clocked gates of each polarity and their wire            7          0.02
Delay chain, every cycle         two delays of long-channel stages, about 15 fF                15         0.04
Write path, WE low               nothing has to move                                           0          0
Total                                                                                                     0.70
===============================  ============================================================  =========  ===========

With the 12 fF wire estimate that the 15 schematic columns carry on RBL in
place of their drawn 8.4 fF, the RBL part is 0.38 pJ and the total
0.79 pJ. The 1 pJ stretch therefore lies above the floor, but only by 0.2 to
0.3 pJ. A design that reaches it must keep every block within about a third
of its floor, while the DOUT bits and bitlines alone already take more than
half of the total and the latch, decoder and delay chain need devices above
the least size to meet access at ss. A precharged, full-swing bitline with
an output latch and a clocked timing chain leaves no larger lever once the
clocks carry no more than their own loads.

2 Energy by block
=================

The energy split bench (benches/energy_split.sp, ``make energy-split``) runs
the macro with one supply a block on the power_lp stimulus. doc/energy_split.rst
gives each run with its commit. The following table compares the macro
before the rework with the macro after its last attempt (section 3) and
with the floor of section 1.

=====================================  ===========  ===========  ===========
Block                                  Before (pJ)  After (pJ)   Floor (pJ)
=====================================  ===========  ===========  ===========
Timing block with its spine drivers    0.691        0.582        0.19
Read address latch                     0.138        0.140        0.05
Read decoder and word line             0.165        0.180        0.07
Write decoder                          0.292        0.001        0
Write drivers, all 16                  0.000        0.000        0
Columns, cells and column I/O          1.078        0.706        0.39 to 0.48
Total                                  2.365        1.610        0.70 to 0.79
=====================================  ===========  ===========  ===========

The floor of each block collects the parts of section 1 that it drives: the
timing block the three spines, the delay chain and the column clocks, the
address latch its clock and the moving bits, the decoder the word line, the
columns their bitlines and DOUT. Before is the run with the column I/O of
commit a4fbe1c, after is attempt 3 (commit 0dd7163), both with column 15
extracted.

The model's block runs of the same circuit give the energies per event of
the datasheet (section 6), from which the model sums a read.

3 Attempts
==========

Three changes were made toward the stretch row, each kept because every row
of the sign-off stayed met. Each is a design note (doc/design_notes.rst,
entries 17 to 19) with its run.

=======  =====================================================  ============  =========================
Attempt  Change                                                 Energy (pJ)   Run
=======  =====================================================  ============  =========================
before   the macro of commit a4fbe1c                            2.365         energy split, a4fbe1c
1        column I/O clocked by the spines directly, one local   1.977         energy split, 65b33a2,
         inverter where four were, 0.42 um precharge                          schematic
2        RWL_EN gated in the upper predecoder, PRE_B and        1.887         energy split, 91932aa
         RWL_EN drivers sized for their loads
3        WCLK, WA and DIN gated by WE at their first stage      1.610         energy split, 0dd7163
=======  =====================================================  ============  =========================

The best figure, 1.61 pJ, misses the 1 pJ row by 0.61 pJ, and its overhead
over the floor is 0.82 pJ. Reaching the row would take three quarters of that
overhead away. The largest part lies in the timing block (0.39 pJ over its
floor), whose spine drivers, output latch clocking and long-channel delay
stages are sized for the access and the glitch margin at ss, and in the
columns (0.23 pJ), whose latch and DOUT driver meet the column's 0.8 ns share
at ss with 51 ps to spare. The row therefore stays printed as unmet with
that figure in signoff/pending.
