====================
Brulat design review
====================

1 Method
========

The plan was read against the specification by reviewers who had no part in
it. Each finding below was worked as a concrete case by hand calculation,
then fixed in the plan or the circuit. No limit of the specification was
eased. The second part holds two cases found in a later reading of the plan,
each checked by simulation of the macro.

2 Findings on the plan
======================

The table gives each finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss, 1.45 V and 0 C, a read address latch closed from the buffered
       PRE_B spine lets the address launched 0.5 ns after the edge through,
       so every read of the second phase returns the next word.
     - high
     - The latch is closed by its own NOR of RCLK and the delayed RCLK, one
       stage after the pin. Read benches move RA to a word of opposite data
       0.5 ns after each edge.
     - read_fast, read_lp, array_fast, array_lp
   * - DR2
     - A write word line still above threshold when data launched 0.5 ns
       after the edge reaches the bitlines overwrites the word just written.
     - medium
     - WWL falls from the undelayed WCLK through two stages, the enable NAND
       and the word-line NOR, budgeted at 0.25 ns.
     - array_fast, array_lp at every corner (writes in most cycles)
   * - DR3
     - A stuck read address bit aliases onto a word with the same
       checkerboard data, so all 512 inverse reads pass.
     - medium
     - Cycles 1 to 15 read the word just written, where an upward alias
       lands on an unwritten word. 752 bits are checked.
     - bit_errors of array_fast and array_lp
   * - DR4
     - The kit's sf section has the fast NMOS, the easiest write. At fs and
       1.45 V the mismatch of a minimum access device removes most of a
       350 mV nominal margin.
     - high
     - The locked row stays at sf. The project row write_margin_fs runs fs
       at 0 and 70 C with 50 samples against 150 mV, and the cell is sized
       for it.
     - write_margin, write_margin_fs
   * - DR5
     - A low-power full-array run at a 0.1 ns step and faults on the
       every-corner rows push CI past its time.
     - high
     - Step argument 0.25 ns in low-power benches, 0.1 ns in fast ones, only
       measured nodes saved, signoff -j 6.
     - CI wall time, recorded in the README
   * - DR6
     - A drawn column with only cells, precharge and latch differs from the
       subcircuit it replaces.
     - medium
     - brulat_column_edge holds exactly the devices of brulat_column,
       including the whole column I/O.
     - LVS of the drawn column (not built yet)
   * - DR7
     - A checkerboard in standby leaves half the cells in the low-leakage
       state.
     - low
     - The standby bench writes 0x0000 into every word.
     - standby
   * - DR8
     - The bitline restore after WE falls was counted as read energy.
     - low
     - Read energy is integrated over 8 read-only cycles that start one
       cycle after the last write.
     - power_lp read_energy_pj
   * - DR9
     - Access stage delays were optimistic against kit gates at ss.
     - low
     - Budget of 2.2 ns at ss and 1.62 V, read devices at least 0.65 um
       wide, RWL_EN spine load listed.
     - read_fast
   * - DR10
     - Clock energy was low by a factor of 2.5.
     - low
     - Energy table corrected to 2.15 pJ a cycle.
     - power_lp
   * - DR11
     - A low-power bench on vdd_lp under a row that sets vdd runs at the
       wrong supply.
     - low
     - Every bench is fed from vdd except array_lp, which uses vdd_lp.
     - bench decks, signoff's supply check
   * - DR12
     - SPEED = 1 below 1.62 V runs the short non-overlap.
     - low
     - SPEED is 1 only with VDD at least 1.62 V and changes only while RCLK
       is low.
     - operating conditions of the README

3 Cases of the second reading
=============================

The table gives each case with what a simulation showed and the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - Standby with WE = 1 and DIN = 0x0000 left over from the zero writes
       matches every cell, so neither write access device leaks. With
       DIN = 0xFFFF both leak, and the row can pass in an easy state. The
       case holds in direction but is small here. The cell_leakage bench at
       ff, 1.98 V, 70 C gives 0.043 nA a cell with the bitlines matching and
       0.047 nA with them opposed, because a 0.42 um access device leaks
       about 8 pA, far less than the doubling the case assumed.
     - low
     - After the zero writes the standby bench stops both clocks low and
       sets WE = 1 and DIN = 0xFFFF after the last WCLK fall, the state
       that opposes every stored bit.
     - standby
   * - SR2
     - A read and a write of the same word in one cycle race at RCLK fall.
       WWL could rise and flip the cell while RWL and LAT_EN are still on,
       so DOUT latches the new data. No bench read and wrote one word in one
       cycle.
     - medium
     - The write decoder holds WWL low until a delayed copy of WCLK is
       high too, so the write starts after RWL is off and the output latch
       is closed. The array benches add four cycles that read and write
       word 5 in the same cycle, writing zeros over ones with WCLK 0.2 ns
       early, and measure the gap from RWL falling to WWL rising. A scratch
       copy with the hold-off taken out also read the old data at tt and at
       sf in fast mode, so the race did not show at those corners. The
       hold-off is kept as margin for the others and for WCLK skew.
     - same_address_fast, same_address_lp at every corner

4 Findings on the first circuit
===============================

The landed schematic macro was read block by block and its read bench was
run again with inner nodes saved. The table gives each case with its fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - read_fast at tt, 1.62 V, 0 C with the same word of zeros read in
       consecutive cycles: every DOUT bit rose to the supply about 0.8 ns
       after RCLK and fell back 0.8 ns later. LAT_EN opened the output latch
       at T_h, two stages before RWL_EN, onto a bitline that was still
       precharged. With the read benches extended to read each word twice,
       the excursion was 101.8% of the supply at tt and 101.6% at fs, both
       at 1.62 V and 0 C, and 101.2% in low-power mode at fs, 1.45 V, 70 C.
     - medium
     - LAT_EN is taken from the delayed clock of the address latch, two
       long stages after T_p, so the latch opens once a read zero has pulled
       RBL below a third of the supply. The T_h taps are gone. DOUT now
       holds the old word until it changes once to the new one. In scratch
       runs of read_fast the excursion fell to 0.18% of the supply at tt and
       0.15% at ss (1.62 V, 0 C), and fast-mode access at ss went from
       1.867 to 1.847 ns, because a zero no longer has to pull DOUT back
       down.
     - dout_glitch_fast and dout_glitch_lp at every corner, 1.62 and 1.45 V,
       0 and 70 C, limit 10% of the supply. The CI run of commit dba0ec5,
       with the extracted column, gave at most 0.68% (ff, 0 C) and 0.72%
       (sf, 70 C).
   * - R2
     - A reader of the README can't tell why no stability or start-up row
       exists.
     - low
     - README section 3 names each block and why none is a feedback
       amplifier or a self-biased circuit.
     - README
   * - R3
     - .ci/run installed numpy and pytest with pip into the first python3.
       A distribution Python that is externally managed refuses that, so CI
       would stop before any test.
     - low
     - .ci/run installs python3-venv and make venv builds build/venv from
       the pinned requirements.txt. The tests, the measurement package in
       signoff's post steps and the layout script run from it.
     - .ci/run on a clean clone with an empty HOME, which passed at commit
       dba0ec5
