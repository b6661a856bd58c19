# Brulat

Brulat is a 16-word by 16-bit SRAM macro in SKY130 for the side tables that a
network switch chip reads on every packet. It has one read port and one write
port, built from 8T cells: a 6T latch written through two NMOS access devices
and read through a decoupled two-NMOS buffer onto a single read bitline. The
read bitline is precharged while RCLK is low and swings rail to rail during
evaluate, so there is no sense amplifier, reference or self-timed sense
enable. An inverter-chain timing block sets the non-overlap between precharge,
read word line and output latch, and the SPEED pin switches it between a fast
mode (100 MHz, 1.62 to 1.98 V) and a low-power mode (25 MHz, 1.45 to 1.65 V).
The circuit is hand-written SPICE on sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8, simulated in ngspice.

The customer's view of the macro (pins, operating conditions, timing at
every corner, power, cell margins, the model and the self-test controller)
is its datasheet, doc/datasheet.rst.

## 1 Block diagram

```
 RA[3:0]        RCLK   SPEED                      WA[3:0]  WE  WCLK
    |             |      |                           |      |    |
+---v---------+ +-v------v-----+                 +---v------v----v--+
| read addr   | | timing block |                 | write decoder    |
| latch       |<+ T_p, T_h     |                 | static, WWL held |
+---+---------+ +--+----+---+--+                 | off until RWL off|
    |        PRE_B |    |   | LAT_EN             +---+--------------+
+---v---------+    |    |   |                        | WWL[15:0]
| read decoder|<---+----+ RWL_EN                     |
| RWL drivers +----------------+  RWL[15:0]          |
+-------------+                |                     |
                  +------------v---------------------v--------+
                  |   16 x 16 array of 8T cells, 16 columns    |
                  +-----+-------------+----------------+-------+
                        | RBL         | WBL, WBLB      ^
                  +-----v-------+   +-v----------------+--+
  PRE_B, LAT_EN ->| column I/O  |   | write drivers       |<-- DIN[15:0], WE
                  | precharge,  |   +---------------------+
                  | output latch|
                  +-----+-------+
                        v DOUT[15:0]
```

## 2 Results

The figures below come from `bash .ci/run` on a clean clone of commit
2e42d6b on 2026-12-25, with an empty HOME, which ran `signoff run -j 7` on
signoff/brulat.toml and then on signoff/column.toml. Its last lines were
SIGNOFF PASS for both configurations, with the spec group of
signoff/brulat.toml passing 44 of 44 items in 2,148 s and its four planted
faults caught in 766 s. The commits after it change only documents: README.md
and doc/datasheet.rst to give these figures, the reason text of the stretch
energy row in signoff/pending, one line of doc/design_review.rst, the
model's two design notes (entries 27 and 28 of doc/design_notes.rst), and the
model record doc/model_record.rst, made by make model-record on the CI
commit's code, which replaces the older doc/model_hold.rst.
Each is the worst over the corners and mismatch samples that its row names.
Every macro bench runs column 15 from its drawn layout, extracted by Magic
with capacitance only at typical interconnect, and the other 15 columns from
the schematic with estimated wire loads scaled by the corner's wire factor
(1.40 at ss, 0.75 at ff, 1.00 at tt, fs and sf). Such a figure is marked
"extracted column" below. The cell rows run the schematic cell. The address
latch and write word-line figures are taken in the same full-array runs, on
paths of schematic blocks that do not pass through the column.

| Figure | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Bit errors, fast mode, 752 bits | 0 | 0 | every corner | extracted column |
| Bit errors, low-power mode, 752 bits | 0 | 0 | every corner | extracted column |
| Same-address read of old data, both modes | 0 | 0 | every corner | extracted column |
| Reads with every RA bit moving both ways 0.15 ns before and 0.10 ns after RCLK, both modes (project rows ra_window_fast, ra_window_lp) | 0 | 0 of 96 bits a mode | every corner | extracted column |
| Words read back by the read benches, both modes (project rows read_data_fast, read_data_lp) | 0 | 0 of 96 bits a run | every corner, 0 and 70 C | extracted column |
| Read access, fast mode, 1.62 V (project row access_fast_datasheet at 1.91 ns, t_acc less the wire and mismatch shifts) | 4 ns (stretch 2.5 ns; datasheet 2.0 ns) | 1.829 ns | ss, 0 C, 1.62 V | extracted column |
| Read access, low-power mode, 1.45 V (project row access_lp_datasheet at 3.44 ns) | 15 ns (datasheet 3.61 ns) | 3.408 ns | ss, 0 C, 1.45 V | extracted column |
| DOUT hold, fast mode, top of the supply (project row dout_hold_fast, t_oh of 0.70 ns plus the shifts) | at least 0.74 ns | 0.750 ns | ff, 0 C, 1.98 V | extracted column |
| DOUT hold, low-power mode, top of the supply (project row dout_hold_lp, t_oh of 1.42 ns plus the shifts) | at least 1.46 ns | 1.478 ns | ff, 0 C, 1.65 V | extracted column |
| DOUT excursion in repeated same-data reads, fast mode (project row) | 10% of VDD | 0.38% | fs, 70 C, 1.62 V | extracted column |
| DOUT excursion in repeated same-data reads, low-power mode (project row) | 10% of VDD | 0.41% | sf, 0 C, 1.45 V | extracted column |
| Average power, low-power mode, 25 MHz, 1.55 V | 100 uW | 50.5 uW | tt | extracted column |
| Average power, fast mode, 100 MHz, 1.80 V (project row power_fast) | 300 uW | 269.5 uW | tt | extracted column |
| Energy per read, low-power mode, 1.55 V | stretch 1 pJ | 1.64 pJ (stretch missed) | tt | extracted column |
| Energy per read, fast mode, 1.80 V (power_fast bench) | | 1.92 pJ | tt | extracted column |
| Standby current, clocks stopped | 5 uA | 0.133 uA | ff, 1.98 V, 70 C | extracted column |
| Hold SNM, 1.45 V, 50 samples a corner | at least 250 mV | 423.8 mV | sf, 1.45 V, mismatch sample 18 | schematic cell |
| Write margin, sf, 1.45 V, 50 samples | at least 150 mV | 531.6 mV | sf, 0 C, mismatch sample 1 | schematic cell |
| Write margin, fs, 1.45 V, 50 samples (project row) | at least 150 mV | 270.6 mV | fs, 0 C, mismatch sample 1 | schematic cell |
| RCLK pin to address latch closed, OPEN under 0.3 V and CLOSE within 0.3 V of VDD | 0.25 ns | 0.187 ns | ss, low-power mode | schematic blocks in the array |
| WCLK pin falling to WWL under 0.4 V | 0.25 ns | 0.239 ns | ss, low-power mode | schematic blocks in the array |
| RWL off to WWL on, same word, WCLK 0.2 ns early | at least 0 ns | 0.242 ns | ff, fast mode | extracted column |

The energy per read went from 2.36 pJ to 1.61 pJ with the clocking and the
write path reworked for it, and the stretch row of 1 pJ stays unmet after
three recorded attempts. doc/energy.rst gives the least energy that this
architecture allows (0.70 to 0.79 pJ), the energy of each block before and
after, and the attempts. The column's output path was then widened for its
read under local mismatch (design notes, entry 23), which costs 0.03 pJ a
read (1.64 pJ) and makes fast-mode access 0.12 ns shorter (1.953 to
1.829 ns, with the read benches' tighter error control of entry 25 in the
same figure).

The datasheet's t_acc and t_oh now cover the worst corner, the wire at its
worse end on every capacitor and the column's mismatch tail (doc/datasheet.rst,
section 5.4). The wire crossing was run again on this circuit
(doc/crossings_wire.rst) and the column's mismatch record is
doc/column_mismatch.rst. t_acc stays at 2.0 ns and 3.61 ns, and t_oh is
0.70 ns in fast mode and 1.42 ns in low-power mode, where it was 0.74 and
1.45 ns without the mismatch shift. The rows on the corner figures take
t_acc less the shifts and t_oh plus them.

The drawn column has its own configuration, signoff/column.toml, whose last
line in the same CI run was SIGNOFF PASS. It drives the extracted column
from the timing block, address latch and read decoder as the macro does,
with the other fifteen columns' loads on the spines, and gives the
following figures. Its spec group took 101 s on seven workers.

| Check or figure | Limit | Result |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | no violation |
| LVS, Magic and netgen | match | 143 devices and 40 ports match |
| Extracted wiring | | 92.6 fF |
| RWL to DOUT, the slower of a zero after a one and a one after a zero (column's share of the fast access) | 0.8 ns | 0.649 ns at ss, 1.62 V, 0 C (tt 1.80 V: 0.432 ns, ff 1.98 V: 0.314 ns) |
| RWL to DOUT at ss, 1.62 V, 0 C, every one of 50 fixed-seed mismatch samples (row column_read_mismatch) | 0.8 ns | 0.618 to 0.716 ns, worst in sample 10 |
| DOUT rise while a zero is read after a zero | 160 mV | 2.52 mV (ff; tt 2.48 mV, ss 1.79 mV) |
| DOUT droop while a one is read after a one | 160 mV | 5.34 mV (ss; tt 4.47 mV, ff 4.60 mV) |

The column's mismatch record (doc/column_mismatch.rst, `make
column-mismatch` at commit 27b2ad4, extracted column) shifts the worst
access by +77 ps in fast mode and +141 ps in low-power mode at ss, and the
earliest DOUT departure by -25 ps (three sigma -31 ps) in fast mode and
-29 ps (three sigma -40 ps) in low-power mode at ff. In fast mode 5 of its
50 samples leave the old word before 0.74 ns, which is why t_oh is now
0.70 ns. The one read that sets that departure was not sized again.

The model, self-test and controller rows of the same run are the following.
The flow's port budgets come from the datasheet (section 5.4 of
doc/datasheet.rst). The model's figures compare it with the transistor
macro, extracted column included, in the same run, at both ends of each
mode's supply at 25 C. The model takes each corner's parameters at both
supply ends and interpolates its timing and energy in VDD (doc/datasheet.rst,
section 8).

| Figure | Limit | Result | Source |
|---|---|---|---|
| Model read access against the transistors, fast mode, tt, worse of 1.62 and 1.98 V | 15% | 1.6% at 1.98 V (1.018 ns against 1.002 ns; 1.62 V: 1.468 against 1.459 ns) | model and extracted column |
| Model read access against the transistors, low-power mode, tt, worse of 1.45 and 1.65 V | 15% | 2.0% at 1.65 V (1.953 ns against 1.914 ns; 1.45 V: 2.653 against 2.643 ns) | model and extracted column |
| Model access shorter than the transistors', fast mode, either supply end (project row model_early_fast) | 2% | none; the model is 0.6% to 1.6% later | model and extracted column |
| Model access shorter than the transistors', low-power mode, either supply end (project row model_early_lp) | 2% | none; the model is 0.4% to 2.0% later | model and extracted column |
| Model DOUT hold against the transistors, fast mode, tt, worse end (project row) | 15% | 3.0% at 1.98 V (0.879 ns against 0.906 ns) | model and extracted column |
| Model DOUT hold against the transistors, low-power mode, tt, worse end (project row) | 15% | 1.6% at 1.65 V (1.750 ns against 1.778 ns) | model and extracted column |
| Model energy per read against the transistors, low-power mode, worse end (project row) | 15% | 2.4% at 1.65 V (1.981 pJ against 2.029 pJ) | model and extracted column |
| Self-test bench around the model, wrong verdicts | 0 | 0 of 8 cases | Icarus |
| Outputs unknown after reset | 0 | 0 | Icarus |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 2.598 ns (slow corner) | routed controller |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.162 ns (fast corner) | routed controller |
| Detailed-route violations | 0 | 0 | routed controller |

The model's record at every corner and both supply ends
(doc/model_record.rst, `make model-record` at commit 0005eaf, the CI
commit's code, model against the transistor macro with the extracted
column) finds the model's DOUT hold 14 to 45 ps under the transistors' at
all twenty points and its access never more than 0.05% early (ss, fast
mode, 1.62 V: 1.826 against 1.827 ns), and at most 2.5% late. The
committed parameter files of ss, ff, fs and sf were written by make
model-params before the column change; the record's own block runs did
not use them. The input-timing searches of RA (doc/input_timing.rst) now pass a
read only when it returns its word by t_acc; they were run on the same
earlier column, with every figure within the datasheet's 0.15 ns setup and
0.10 ns hold, and were not run again after the column changed. The
address latch and decoder that set those figures did not change.

The 1,000-sample record of the cell (doc/mismatch.rst) repeats the 50-sample
least values above and lowers the least write margin at fs, 0 C to
245.6 mV, 5.25 sigma above the 150 mV limit. The range crossings
(doc/crossings.rst) met every bound in all 76 cases, on the circuit before
the address latch change and before the energy rework, and were not run
again.

The write-margin bench notes that an operating point converged only through
ngspice's fallback. An earlier sign-off run (commit ec69eb6)
found 14 such runs of 200 (two sweeps each), all at sf. One of them (sf,
0 C, mismatch sample 14, side A) was run again in pieces and its sweep read
point by point: Q is at 1.247 V on the last step before the flip (WBL
0.727 V), and from WBL 0.726 V down to 0.688 V, 26 of the 39 steps land on
the cell's metastable balance point (Q 0.51 to 0.60 V, QB 0.73 to 0.82 V)
instead of the written state (Q 0.17 V). Every one of those steps has Q
below QB, so the margin, read at the first step where Q falls below QB, is
the flip point to within one 1 mV step: 726.1 mV on that side. The other 13
runs were not run again, and the runs of this CI run were not counted.

The whole of `bash .ci/run` took 50.7 minutes of wall time (3,040 s, 16:02
to 16:53 UTC), over the 30 minutes that the specification aims at. For most
of it a record outside CI ran two more ngspice jobs on the machine's eight
cores beside the seven workers, so the wall time is longer than the run
alone would take. The processes that CI started used 217.5 minutes of CPU
(214.1 user and 3.4 system, from the shell's `times`, which .ci/run prints),
over the aim of about 180 core-minutes that keeps a CI machine of two cores
within its 120 minutes; no CI run on two cores was made, and the total is
not known there. The spec group of signoff/brulat.toml took 2,148 s on
seven workers, its faults 766 s (the model bench, which now reads the
macro at both ends of each supply, runs again under timing_speed_tied) and
signoff/column.toml about two minutes. The transient analyses of the macro
benches add up to 9,631 s of one core: 2,888 s in the five array_lp runs,
2,227 s in the five array_fast runs, 1,942 s in the twelve read_lp runs,
1,629 s in the twelve read_fast runs, 493 s in power_lp, 353 s in
power_fast and 99 s in standby. read_lp costs 59% less than in the run
before, and read_fast 60% more, since both now hold ngspice's truncation
error tight (design notes, entry 25), and the array benches cost 13% more
for the breakpoints around their RA window reads (entry 26).

The long benches cap ngspice's internal step where the circuit allows it
(1 ns in the fast-mode array and standby benches, 4 ns in the low-power
array bench), and the read and power benches keep their print step
(doc/sim_step.rst, `make step-record`, made before the read benches took
trtol = 1). The array benches also hold the step under 0.05 ns around
their RA window reads with a grid of breakpoints, because those reads are
judged at t_acc (design notes, entry 26). The full-array, power and
low-power read benches cost the following at the typical corner in the CI
run above (ngspice 45 with KLU, one thread).

| Bench | Simulated time | Time points | Transient analysis time reported by ngspice |
|---|---|---|---|
| array_fast | 601 ns | 7,118 | 442 s |
| array_lp | 2,341 ns | 9,119 | 556 s |
| power_lp | 1,661 ns | 9,651 | 493 s |
| power_fast | 431 ns | 6,439 | 353 s |
| read_lp, 0 C, 1.45 V | 341 ns | 3,194 | 179 s |

## 3 Pins and operation

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V in fast mode, 1.45 to 1.65 V in low-power mode |
| RCLK | input | Read clock. Precharge while low, evaluate while high |
| RA[3:0] | input | Read address, captured at the RCLK rising edge |
| DOUT[15:0] | output | Read data, valid one access time after RCLK rises, held through precharge and into the next read |
| WCLK | input | Write clock, normally the complement of RCLK. The selected word line is high while WCLK is high |
| WE | input | Write enable |
| WA[3:0], DIN[15:0] | input | Write address and data, stable while WCLK is high |
| SPEED | input | 1 selects fast mode, 0 selects low-power mode |

A read and a write can both happen in every cycle. The write falls in the
precharge half of the read cycle, so a read returns the data from before that
cycle's write, even at the same address. The write word line rises only after
a delayed copy of WCLK, so WCLK may lead the complement of RCLK by up to
0.2 ns. SPEED may be 1 only while VDD is at least 1.62 V, so it is set to 0
before the supply is lowered and raised only after the supply is up. It
changes only while RCLK is low. Clocks stop low.

DOUT keeps the previous word for a while after RCLK rises and then changes
once to the new word, which is valid by the access time. Reading the same
word again moves DOUT by under 1% of VDD. The following times from RCLK
rising are the least hold and the greatest access over the sign-off corners
at the low end of each supply, and the least hold at ff with the fast wire
at the top of each supply (rows dout_hold_fast and dout_hold_lp), all from
the CI run above with the extracted column. They are corner figures, and
the datasheet's t_acc and t_oh add the wire and mismatch shifts to them
(2.0 and 0.70 ns in fast mode, 3.61 and 1.42 ns in low-power mode).

| Mode | DOUT holds the old word for at least | At the top of the supply, ff | New word valid by |
|---|---|---|---|
| Fast, 1.62 V | 1.084 ns (ff, 0 C) | 0.750 ns (ff, 0 C, 1.98 V) | 1.829 ns (ss, 0 C) |
| Low power, 1.45 V | 1.946 ns (ff, 70 C) | 1.478 ns (ff, 0 C, 1.65 V) | 3.408 ns (ss, 0 C) |

A hold is the first time any DOUT bit moves 10% of VDD from its old level.

No block of the macro is a feedback amplifier or a self-biased circuit, so
no stability or start-up row applies. The table below gives the reason for
each block.

| Block | Why no stability or start-up row applies |
|---|---|
| Half cell and bit cell | A cross-coupled latch, bistable by design. It powers up in either state and every bench writes it before reading it |
| Column I/O | Precharge switch, a clocked output latch and inverters. The latch loop is closed only while LAT_EN is low and holds either level |
| Timing block | An open chain of inverters and gates from RCLK, with no loop |
| Read address latch | Four clocked latches like the output latch, a NOR clock gate and the inverter that makes CLOSE |
| Read decoder, write decoder | Static NAND and NOR gates and inverting drivers, with no loop |
| Write driver | A data latch, transparent while WE is high and closed otherwise, which powers up in either state and is written before any read, and two static bitline inverters |

No block draws a bias current or holds a reference, so nothing has to start
up. The supply ramps from 0 V in every macro bench with the clocks low.

## 4 Drawn edge column

Column 15 is drawn by layout/brulat_column_edge.py, a klayout.db script that
writes build/gds/brulat_column_edge.gds (`make layout`). The 8T cell is drawn
once and placed 16 times, flipped in pairs so that neighbouring rows share
their supply contacts on one edge and their bitline contacts on the other.
The two half cells are mirror images about the cell's centre line, because
the hold margin rests on their match. The column I/O (precharge device,
output latch, the one local LAT_EN inverter, DOUT driver) is placed in two
rows below the cells on the same pitch. The PRE_B and LAT_EN spines reach
the gates of the precharge device and the latch directly. The other 15
columns are still schematic.

The drawn layout gives the following sizes.

| Item | Value |
|---|---|
| Cell pitch | 6.60 x 1.86 um |
| Area per bit | 12.28 um² |
| Column, 16 cells and I/O | 6.60 x 37.175 um, 245.36 um² |
| Column height outside the 16 cells (I/O, well edge) | 7.415 um, 20% of the column |

Magic extracts capacitance only, at the PDK's typical interconnect values.
The corners' wire factor (1.40 at ss, 0.75 at ff, 1.00 elsewhere) scales the
estimated wire loads of the other columns, word lines and spines, but not the
drawn column's extraction, which stays at typical interconnect in every
corner.
The extraction (`signoff extract signoff/column.toml brulat_column_edge`)
holds 92.6 fF of wiring, of which the main nets carry the following.

| Net | Extracted | Estimate for a schematic column |
|---|---|---|
| RBL | 8.32 fF | 12 fF |
| WBL | 6.27 fF | 12 fF |
| WBLB | 5.52 fF | 12 fF |
| RWL, one row, this column's share | 1.75 fF | 9 fF for all 16 columns |
| WWL, one row, this column's share | 2.05 fF | 9 fF for all 16 columns |
| Output latch node | 1.32 fF | none |
| PRE_B, this column's share | 0.27 fF | 12 fF for all 16 columns |
| LAT_EN, this column's share | 1.59 fF | 12 fF for all 16 columns |

The drawn bitlines are lighter than the estimate, which stays on the 15
schematic columns. The word-line estimates cover all 16 columns and stay as
they were, so the edge column's share of each word line is counted twice.
Only the output latch node was found short of drive once drawn (design
notes, entry 10). The redrawn I/O runs it in li and poly, with no metal
(entry 16). The latch's input pair and the local LAT_B inverter were then
widened within the same outline for the far cell's read under mismatch
(entry 23).

![Drawn edge column](doc/column_layout.png)

![Two bit cells, a mirrored pair](doc/bitcell_layout.png)

## 5 Files

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file; brulat.sp and the two column files are typed out by scripts/gen_netlists.py |
| layout/ | the klayout.db script of the edge column and the scripts that draw the layout pictures |
| model/ | the real-number SystemVerilog model, its read testbench, and the parameter files of the five corners (model/params/CORNER, written by `make model-params`) |
| rtl/ | the self-test controller in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration and constraints of the controller |
| benches/ | ngspice decks, one for each transistor row; stimulus/ and wireloads.inc are typed out by scripts |
| benches/blocks/ | block benches run by hand (cell leakage, read clock path, write hold, read address capture in both directions, gate charge of the minimum devices) |
| benches/energy_split.sp, benches/brulat_split.inc | the read energy of each block, on the macro with one supply a block, typed out by scripts/gen_netlists.py |
| benches/bist/ | the controller's Icarus testbenches |
| benches/crossings.toml | the two corners with swapped passives, for the crossing runs outside CI |
| brulat/ | measurement package: bit errors, access time and DOUT hold, butterfly SNM, write margin, mismatch statistics, the model's block runs and input timing |
| scripts/ | netlist and stimulus writers, the model bench, the controller's benches and flow, the crossing, mismatch and input timing runs, and the datasheet plots |
| tests/ | pytest tests of the package, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the macro and column configurations, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design notes, read energy and its split by block, range crossings, input timing, the model against the transistors by corner, transient step record, 1,000-sample mismatch record, column read under mismatch, plots and layout pictures |
| requirements.txt, requirements-plots.txt | pinned Python packages for build/venv, and matplotlib for the plots |

## 6 Sign-off and tests

The project needs `signoff`, the sign-off command installed on the design
machine, with ngspice and the sky130A PDK under $PDK_ROOT. Only a run whose
last line is SIGNOFF PASS is signed off. Every figure that is not met yet, and
every part of the specification that is not built yet, stands in
signoff/pending with its reason, which `signoff run` then reports as SIGNOFF
OPEN.

On a fresh machine, one command simulates the macro at the typical corner in
both modes, and one installs what the tests need and runs the tests and the
whole sign-off:

```
make typical
bash .ci/run
```

The test command that CI runs is `make test`. It checks that the generated
netlists and stimulus equal what the scripts type out, runs the Python tests,
draws the edge column, runs `signoff run -j JOBS` on signoff/brulat.toml and
on signoff/column.toml, and prints signoff/pending. JOBS is the number of
cores, or fewer where memory holds less than 3.2 GB a worker. .ci/run first installs make,
git and python3-venv and makes the pinned environment in build/venv.
Working runs of one bench at one corner use
`signoff sim signoff/brulat.toml BENCH --corner tt`.

Each configuration holds its planted faults, patches that signoff applies to
a copy of the project and that its run must catch.

| Fault | Patch | Must fail |
|---|---|---|
| Write driver gates take DIN and its complement the wrong way round | tests/faults/wdrv_polarity_slip.patch | read_data_fast_typical |
| WBL and WBLB exchanged at the shared contacts of rows 8 and 9 of the drawn column | tests/faults/column_wbl_swap.patch | lvs of signoff/column.toml |
| The timing block's SPEED input tied to VDD at the top level, so low-power mode runs on the fast mode's chain | tests/faults/timing_speed_tied.patch | model_access_lp |
| The two long delay stages before the output latch's LAT_EN drawn as minimum inverters, inside the timing block that the model characterises | tests/faults/timing_latch_delay_short.patch | dout_glitch_fast_typical |
| The controller takes the first failing address one pipeline stage early | tests/faults/bist_fail_addr_early.patch | bist_bench |

The self-test bench's own faulty models (a stuck bit, a coupling fault
between neighbouring words, two addresses on one word) are patches too,
tests/faults/model_*.patch, which the bench applies to copies of the model.

Several records run outside CI, each with its result committed.

| Target | Record |
|---|---|
| `make mismatch-1000` | hold SNM and write margin over 1,000 fixed-seed mismatch samples (doc/mismatch.rst) |
| `make column-mismatch`, `make column-mismatch-doc` | the drawn column's read under 50 fixed-seed mismatch samples, in both modes at ss and at ff (doc/column_mismatch.rst) |
| `make crossings` | each block's shortest bench at the corners of the supply and temperature ranges that the sign-off corners do not hold (doc/crossings.rst) |
| `make crossings-wire` | the read benches with every wire capacitor scaled by the kit's interconnect spread, against slow and fast transistors (doc/crossings_wire.rst) |
| `make input-timing` | setup, hold and WCLK lead of every input by bisection (doc/input_timing.rst) |
| `make input-timing-ra` | RA setup and hold with its bits rising and falling, both modes, ss and ff (doc/input_timing.rst) |
| `make energy-split`, `make energy-doc` | the read energy of each block at tt, 1.55 V (doc/energy_split.rst, summed up in doc/energy.rst) |
| `make model-params` | the model's parameter files of the five corners (model/params/) |
| `make model-record` | the model's access and DOUT hold against the transistors at every corner and both supply ends (doc/model_record.rst) |
| `make step-record`, `make step-doc` | the long benches before and after their transient step cap (doc/sim_step.rst) |
| `make datasheet-runs`, `make datasheet-plots` | the runs behind the datasheet's curves, and the curves |
| `make bist-flow`, `make bist-picture` | the controller through the stock flow, and its picture |
| `make plots` | the mismatch histogram and the layout pictures |
