====================
Brulat design review
====================

1 Method
========

The plan was read against the specification by reviewers who had no part in
it. Each finding below was worked as a concrete case by hand calculation,
then fixed in the plan or the circuit. No limit of the specification was
eased. The second part holds two cases found in a later reading of the plan,
each checked by simulation of the macro. Sections 4 and 5 hold the findings
on the first circuit and on the signed-off macro, section 6 those on the
change for read energy, and section 7 those on what the datasheet and the
model promise about time, each with the run that covers it.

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

5 Findings on the signed-off macro
==================================

The signed-off macro with its extracted edge column, model, self-test
controller and datasheet was read as a whole, and its clean-clone sign-off
run was repeated. The table gives each case with its fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6
     - Fast mode at ss, 1.62 V, 0 C and at ff, 1.98 V, 70 C: with RA
       arriving 0.10 ns before RCLK rises (the datasheet's setup) from the
       complement of its new value, no falling bit was captured, so every
       read returned word 15. On the ra_capture block bench a falling bit
       needed 0.400 ns of setup at ss, 1.62 V and 0.575 ns at ss, 1.45 V,
       against 0.050 and 0.075 ns for a rising bit. A falling D charged the
       latch store through three PMOS in series, and RCLK cut that pull-up
       one gate before OPEN cut the NMOS. The setup search had moved bits
       0 to 1 only and the hold search 1 to 0 only, and the hold rows timed
       OPEN at half swing, where its NMOS still conducts.
     - high
     - Each latch bit pulls up through two PMOS in series (D and CLOSE,
       2.10 um at L = 0.18 um, about 2.5 times the NMOS), and CLOSE comes
       from a skewed inverter with a 5.04 um PMOS, so one clock gate cuts
       both halves. On the block bench neither direction needs more than
       0.125 ns of setup at either end of either supply, and the latch is
       closed, OPEN under 0.3 V and CLOSE within 0.3 V of VDD, within
       0.197 ns of RCLK. The hold_latch rows use that definition. The
       input-timing record searches both directions of every RA bit at ss
       and ff in both modes (doc/input_timing.rst), and the datasheet, the
       model's input rules and the controller's constraints take an RA
       setup of 0.15 ns and a hold of 0.10 ns.
     - ra_window_fast and ra_window_lp at every corner (six reads a mode
       with every RA bit moving both ways 0.15 ns before and 0.10 ns after
       RCLK rises), hold_latch_fast and hold_latch_lp, and the input-timing
       record
   * - R7
     - At ss, 0 C, 1.62 V with the wire at the slow end of the kit's
       interconnect spread, fast-mode access was 1.901 ns and low-power
       access 3.642 ns (doc/crossings_wire.rst), against the 1.85 and
       3.53 ns that the datasheet gave as limits over the whole operating
       range. The corners' res and cap settings select only the kit's
       resistor and capacitor devices, and the estimated wire loads were
       fixed capacitors, so every CI corner ran typical wire.
     - medium
     - The locked corners carry a wire scale (1.40 at ss, 0.75 at ff, 1.00
       at tt, fs and sf). Every estimated wire capacitor of the macro, its
       block benches and the column's own bench is written as a multiple of
       it, so slow transistors meet slow wire and fast meet fast. The drawn
       column is still extracted at Magic's typical interconnect, and the
       datasheet says so beside its figures.
     - every CI bench, through its corner
   * - R8
     - LAT_EN opens after RBL has reached the latch trip at every corner,
       so LAT_EN sets the access. The model added the RBL fall to an output
       term measured from the trip with the real LAT_EN replayed, so that
       term absorbed the wait, and the 3.4% and 0.4% agreement re-ran the
       circuit's own path. Its LAT_EN was timed after the column's two local
       inverters and replayed through them again. DOUT hold was never
       compared, and at ff the model held 0.815 ns against 0.787 ns on the
       transistors.
     - medium
     - Access is the clock path to PRE_B at the spine, plus the later of
       the word line and RBL fall to the trip and of LAT_EN at the spine,
       plus the latch and DOUT driver timed from that later event, each from
       its own block run at the corner, and the model prints which path
       sets it. The hold is the faster of a probe column I/O on the real
       spine and the spine-plus-output sum, taken 20 ps lower for the
       transistors' cycle-to-cycle spread. The planted fault said here to
       move the model (the output latch's delay stages) does not, as R15
       corrects.
     - model_access_fast, model_access_lp, model_hold_error_fast_pct and
       model_hold_error_lp_pct at tt, and the record of doc/model_hold.rst
       at every corner
   * - R9
     - benches/column_read.sp opened LAT_EN 0.4 ns before RWL and pulsed it
       during precharge to set DOUT high before each read. In the macro
       LAT_EN stays low through precharge and opens after the word line, so
       the column row timed a path the macro lacks and the droop row read a
       DOUT already at its answer. A zero read after a zero, the case of R1,
       was never tried on the drawn column.
     - medium
     - The column bench is clocked by the timing block, address latch and
       read decoder themselves, with the other fifteen columns' loads on the
       spines and the word line, and no preset. It reads a zero after a one,
       a zero after a zero, a one after a zero and a one after a one. The
       rows judge the slower of the two changing reads against the column's
       0.8 ns share (column_read), the DOUT rise during a zero after a zero
       (column_zero) and the DOUT droop during a one after a one
       (column_one), each at most 160 mV.
     - column_read, column_zero and column_one in signoff/column.toml at
       ss, tt and ff
   * - R10
     - README said that one commit followed the CI run of 62a9ab9, where
       three did, the last changing how the model bench builds its decks.
       The datasheet credited its figures to several other commits.
     - low
     - One clean-clone run of ``bash .ci/run`` at commit 6fb7170 gives
       every CI figure of README and the datasheet. The two commits after
       it change only those documents and this review, and list the missed
       stretch energy row in signoff/pending. Every other figure
       names its own make target and commit.
     - README and the datasheet

6 Findings on the reworked read clocks and write path
=====================================================

The change for read energy (the column I/O clocked by the spines directly,
RWL_EN gated in the predecoder, the write path gated by WE, and write
drivers that latch DIN and keep their bitlines while WE is low) was read by
a reviewer who had no part in it, against the specification, the plan, the
datasheet, the design notes and the diff. The case was worked by hand and
from the runs already recorded; no simulation was made for the review. No
fault of the circuit was found. The table gives each case found, with its
fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Fast mode at ss, 0 C, 1.62 V with the slow wire: read access was
       1.961 ns (make datasheet-runs on the reworked read path), against
       the datasheet's t_acc of 1.85 ns and the controller's constraint on
       DOUT. A one read after a zero is now timed by the latch's NMOS from
       the spine's own edge. No row held the macro to t_acc.
     - medium
     - t_acc in fast mode is 2.0 ns in the datasheet and the controller's
       constraints. The rows access_fast_datasheet and access_lp_datasheet
       hold every sign-off run to the datasheet's t_acc.
     - access_fast_datasheet and access_lp_datasheet at every corner, and
       bist_setup_slack
   * - R17
     - Low-power mode at ff, 70 C, 1.65 V with the fast wire: DOUT hold was
       1.497 ns (read_lp at its 0.05 ns step), against the datasheet's t_oh
       of 1.50 ns, which had been taken at the 0.25 ns step that reads hold
       up to 0.2 ns long (design notes, entry 22). No row held the macro to
       t_oh.
     - medium
     - t_oh in low-power mode is 1.45 ns. The rows dout_hold_fast and
       dout_hold_lp hold the macro at ff, at the top of each supply and at
       both temperatures, to the datasheet's t_oh.
     - dout_hold_fast and dout_hold_lp
   * - R18
     - The model's access is earlier than the transistors' at every corner
       in fast mode, by up to 68 ps at ss (1.885 against 1.953 ns,
       doc/model_hold.rst). A system bench around the model that samples
       DOUT between the two times passes on the model and fails on the
       macro. Access carries no guard, where the hold has one of 20 ps.
     - low
     - Not fixed in this change, so it stands as a known limit of the
       model: its access may be up to 68 ps early in fast mode and 7 ps in
       low-power mode, and a system bench should sample DOUT no earlier
       than the datasheet's t_acc. Repaired later with R13 in section 7.
     - the make model-hold record, which gave both accesses at every
       corner, and since R13 the rows model_early_fast and model_early_lp
       and the make model-record record
   * - R19
     - README and the datasheet still gave figures of the circuit before the
       change (the column's LVS count and extraction, the energy per read,
       the model's stages), and doc/sim_step.rst still gives read_lp's step
       as 0.25 ns.
     - low
     - README and the datasheet take their figures from one clean-clone run
       after the change. The step record is left as it was made and says so
       through the design note that changed the step.
     - README and the datasheet
   * - R20
     - The range crossings (doc/crossings.rst) and the write-input search of
       the input-timing record were not run again after the change.
     - low
     - Not run in this change. The datasheet says so beside each figure.
       The sign-off rows that launch WA, WE and DIN 0.5 ns after the edge,
       the word-line hold rows and the write_driver block bench cover the
       new write path.
     - the array rows at every corner
   * - R21
     - Later: with inputs from flip-flops on RCLK, DIN can pass the
       driver latch during WE's slow fall, swinging the write bitlines
       once; the power runs held DIN and WA.
     - low
     - The datasheet states both.
     - datasheet section 6, no bench

7 Findings on the timing promises
=================================

The macro after the address-latch repairs (R6 to R10) was read again for
what the datasheet and the model promise about time: netlists, benches,
model and records. Its clean-clone sign-off run was repeated, and runs that
no bench of the project made were simulated on the same netlists with the
extracted column: RA moving both ways at the datasheet's 0.15 ns setup and
0.10 ns hold at ss and ff in both modes and at sf, SPEED switched between
modes in mid-precharge at tt, ss and ff, and 40 mismatch samples of the
column bench at ss. Every read returned its word. The cases below were
repaired after the change for read energy of section 6, because that change
moved the column I/O and the read clocks that they depend on.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The datasheet's t_acc was the worst CI corner, where the drawn
       column, which sets the access, is extracted at typical interconnect.
       With every wire capacitor at 1.40 the wire crossing gave 1.901 and
       3.642 ns. 40 fixed-seed mismatch samples of benches/column_read.sp
       at ss, 1.62 V, 0 C put RWL to DOUT between 0.723 and 0.831 ns
       (sigma 27 ps) against the column's 0.8 ns share, and no row of the
       read path ran mismatch. In that bench LAT_EN crossed half supply
       with RBL at a third of VDD and DOUT needed 0.50 ns more, so the
       output path held most of the share.
     - medium
     - The latch's input PMOS pair is 1.68 um and the local LAT_B inverter
       is skewed to a 0.84 um NMOS, so RWL to DOUT at ss is 0.649 ns and
       0.716 ns in the worst of 50 samples (design notes, entries 23 and
       24). The wire crossing was run again on this circuit, and t_acc and
       t_oh are each made up of the worst CI corner, the wire shift at the
       slow or fast end on every capacitor and the mismatch shift of the
       column record, as section 5 of the datasheet gives them.
     - column_read_mismatch in signoff/column.toml (50 samples at ss),
       the column mismatch record (doc/column_mismatch.rst), the wire
       crossing (doc/crossings_wire.rst) and the datasheet's timing summary
   * - R12
     - With the typical parameters and VDD = 1.62 V the model gave 1.204 ns
       of access, its value at 1.80 V, while the transistors gave 1.501 ns
       at tt, 1.62 V, 20% early. In low-power mode it gave 2.266 ns against
       2.878 ns at 1.45 V. With the ff parameters (70 C) it held DOUT
       0.758 ns against the transistors' 0.742 ns at ff, 1.98 V, 0 C.
     - medium
     - Each corner's parameters are taken at both ends of each mode's
       supply at the corner's temperature, and the model interpolates its
       timing and energy in VDD between them. The model rows compare it
       with the transistors at both supply ends of each mode and judge the
       worse.
     - model_access_fast, model_access_lp, the hold and energy rows of the
       model bench at both supply ends, and the model record at every
       corner
   * - R13
     - The model's access was below the transistors' at all ten corner and
       mode points of its record, by 0.6% to 6.2% (ss low power 3.381
       against 3.603 ns). A timing view that is always early hides a late
       path in the system that uses it.
     - medium
     - The output term is timed as the macro has it, with the latch opening
       onto a bitline that is still falling, and a project row bounds how
       early the model may be.
     - model_early_fast and model_early_lp at tt (at most 2% early at
       either supply end) and the model record at every corner
   * - R14
     - A setup or hold search of RA passed a read within 5% of the
       reference read, about 1.93 ns at ss in fast mode against a t_acc of
       1.85 ns, and the ra_window rows read DOUT at 90% of the cycle.
     - low
     - A search passes only when the read returns its word by t_acc, and
       the ra_window rows judge DOUT at t_acc after the RCLK pin. The array
       benches hold their step under 0.05 ns around those reads (design
       notes, entry 26). The RA searches were run again on the present
       circuit.
     - ra_window_fast and ra_window_lp at every corner, and the input-timing
       record (doc/input_timing.rst)
   * - R15
     - R8 named timing_latch_delay_short as the planted fault that moves
       the model. The model characterises the patched timing block again,
       so no model row can move under it.
     - low
     - timing_latch_delay_short is a circuit fault in the timing block
       (the output latch's two long delay stages drawn as minimum
       inverters), caught by the DOUT glitch row, because the latch opens
       before RBL has fallen. timing_speed_tied, SPEED tied to VDD at the
       top level so that low-power mode runs on the short chain that the
       model's block runs do not see, is the fault that moves a figure of
       the model (model_access_lp).
     - the faults of signoff/brulat.toml
