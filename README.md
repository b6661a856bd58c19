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
sky130_fd_pr__pfet_01v8. The whole macro is drawn by klayout.db scripts and
passes DRC and LVS, and every macro figure is simulated in ngspice on its
extraction.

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
9ef9449 on 2026-12-25, with an empty HOME, which ran `signoff run -j 7` on
signoff/brulat.toml, signoff/column.toml and signoff/macro.toml. Its last
lines were SIGNOFF OPEN for signoff/brulat.toml, whose every failing item
stands in signoff/pending, and SIGNOFF PASS for the other two. The spec
group of signoff/brulat.toml met 39 of its 44 items and left the other 5
open (all pending) in 2,313 s,
and its four planted faults were caught in 1,006 s. The commits after it
change documents, comments and the reason text of signoff/pending, and
redraw three blocks through the shared primitives with their GDS compared
equal (cf6002d). A clean-clone run of commit 4087bb7 on 2026-12-26, after
those commits, gave the same verdicts, and the figures that its log prints
(the five open rows, the stretch rows, the macro's access and area) equal
those given here. Each figure is the worst over the corners and
mismatch samples that its row names. Every macro bench runs the whole drawn
macro, extracted by Magic with capacitance only at typical interconnect
(section 4); such a figure is marked "drawn macro" below. The cell rows run
the schematic cell.

| Figure | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Bit errors, fast mode, 752 bits | 0 | 0 | every corner | drawn macro |
| Bit errors, low-power mode, 752 bits | 0 | 0 | every corner | drawn macro |
| Same-address read of old data, both modes | 0 | 0 | every corner | drawn macro |
| Reads with every RA bit moving both ways 0.15 ns before and 0.10 ns after RCLK, both modes (project rows ra_window_fast, ra_window_lp) | 0 | 20 of 96 bits (fast; fs 16), 24 of 96 (low power; fs 24, tt and sf 16), pending | ss | drawn macro |
| Words read back by the read benches, both modes (project rows read_data_fast, read_data_lp) | 0 | 0 of 96 bits a run | every corner, 0 and 70 C | drawn macro |
| Read access, fast mode, 1.62 V (project row access_fast_datasheet at 1.91 ns, the former budget) | 4 ns (stretch 2.5 ns; datasheet 2.3 ns) | 1.875 ns | ss, 0 C, 1.62 V | drawn macro |
| Read access, low-power mode, 1.45 V (project row access_lp_datasheet at 3.44 ns) | 15 ns (datasheet 3.75 ns) | 3.114 ns | ss, 0 C, 1.45 V | drawn macro |
| DOUT hold, fast mode, top of the supply (project row dout_hold_fast) | at least 0.74 ns | 0.792 ns | ff, 0 C, 1.98 V | drawn macro |
| DOUT hold, low-power mode, top of the supply (project row dout_hold_lp) | at least 1.46 ns | 1.353 ns, pending | ff, 70 C, 1.65 V | drawn macro |
| DOUT excursion in repeated same-data reads, fast mode (project row) | 10% of VDD | 0.42% | sf, 0 C, 1.62 V | drawn macro |
| DOUT excursion in repeated same-data reads, low-power mode (project row) | 10% of VDD | 0.43% | sf, 0 C, 1.45 V | drawn macro |
| Average power, low-power mode, 25 MHz, 1.55 V, a write every other cycle, DIN and WA held while WE is low, 21 of the 32 reads from words not yet written | 100 uW | 72.4 uW | tt | drawn macro |
| Average power, fast mode, 100 MHz, 1.80 V, a write every other cycle, DIN and WA held while WE is low, 21 of the 32 reads from words not yet written (project row power_fast) | 300 uW | 395.5 uW, pending | tt | drawn macro |
| Energy per read, low-power mode, 1.55 V, WE low in that cycle and the one before | stretch 1 pJ | 2.26 pJ (stretch missed) | tt | drawn macro |
| Energy per read, fast mode, 1.80 V, WE low in that cycle and the one before (power_fast bench) | | 2.76 pJ | tt | drawn macro |
| Standby current, clocks stopped | 5 uA | 0.207 uA | ff, 1.98 V, 70 C | drawn macro |
| Hold SNM, 1.45 V, 50 samples a corner | at least 250 mV | 423.8 mV | sf, 1.45 V, mismatch sample 18 | schematic cell |
| Write margin, sf, 1.45 V, 50 samples | at least 150 mV | 531.6 mV | sf, 0 C, mismatch sample 1 | schematic cell |
| Write margin, fs, 1.45 V, 50 samples (project row) | at least 150 mV | 270.6 mV | fs, 0 C, mismatch sample 1 | schematic cell |
| RCLK pin to address latch closed, OPEN under 0.3 V and CLOSE within 0.3 V of VDD | 0.25 ns | 0.225 ns | ss, low-power mode | drawn macro |
| WCLK pin falling to WWL under 0.4 V (project rows hold_wwl_fast, hold_wwl_lp) | 0.25 ns | 0.217 ns fast; 0.278 ns low power, pending | ss | drawn macro |
| RWL off to WWL on, same word, WCLK 0.2 ns early | at least 0 ns | 0.679 ns | ff, fast mode | drawn macro |

Five rows of signoff/brulat.toml miss on the drawn macro and stand in
signoff/pending with their figures: ra_window_fast and ra_window_lp (design
notes, entry 39), dout_hold_lp (entry 38), hold_wwl_lp (entry 37) and
power_fast, beside the stretch energy row. The drawn word lines and spines
carry two to four times the wire that the schematic benches estimated, so
the read path was set again on the drawn macro (entries 31, 34 to 36). The
first drawn macro read in 2.310 ns at tt in fast mode; the signed-off one
reads in 1.875 ns at ss, against 1.829 ns for the schematic macro with its
edge column drawn. The same wire costs energy: a low-power read takes
2.26 pJ against 1.64 pJ, and fast mode draws 395.5 uW against 269.5 uW,
each under the stimulus of its row in the table above.

The datasheet's t_acc and t_oh cover the worst corner, the wire at its
worse end on every capacitor and the column's mismatch tail
(doc/datasheet.rst, section 5.4). The wire crossing was run again on the
drawn macro (doc/crossings_wire.rst, commit 9819c5f, before the read
decoder and address latch were grown), where every extracted capacitor
scales, and it moves the read far more than the estimated wire did
(+0.273 ns at ss in fast mode against +0.009 ns). t_acc is now 2.3 ns in
fast mode and 3.75 ns in low-power mode, and t_oh 0.65 and 1.15 ns, where
they were 2.0, 3.61, 0.70 and 1.42 ns. The project rows keep the former
budget (1.91, 3.44, 0.74 and 1.46 ns). The column's mismatch record
(doc/column_mismatch.rst) was not run again on the drawn macro.

The drawn macro alone has its own configuration, signoff/macro.toml, whose
last line in the same CI run was SIGNOFF PASS. It gives the following.

| Check or figure | Limit | Result |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | no violation |
| LVS, Magic and netgen | match | 3,034 devices and 46 ports match |
| LEF view against the layout | true | 46 pins, no metal outside a PIN or OBS, 178.77 by 52.24 um |
| Extracted wiring | | 2,459 fF |
| RCLK to DOUT, fast mode at ss, 1.62 V, 0 C (row macro_access_fast) | 1.91 ns | 1.875 ns |
| Planted fault: A0 and AB0 exchanged in the read decoder | lvs fails | caught |

The drawn column keeps its own configuration, signoff/column.toml, whose
last line in the same CI run was SIGNOFF PASS. It drives the extracted
column from the schematic timing block, address latch and read decoder,
with the other fifteen columns' loads on the spines, and gives the
following figures.

| Check or figure | Limit | Result |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | no violation |
| LVS, Magic and netgen | match | 143 devices and 40 ports match |
| Extracted wiring | | 93.2 fF |
| RWL to DOUT, the slower of a zero after a one and a one after a zero (column's share of the fast access) | 0.8 ns | 0.579 ns at ss, 1.62 V, 0 C (0.260 ns at ff) |
| RWL to DOUT at ss, 1.62 V, 0 C, every one of 50 fixed-seed mismatch samples (row column_read_mismatch) | 0.8 ns | at most 0.614 ns, worst in sample 2 |
| DOUT rise while a zero is read after a zero | 160 mV | 16.8 mV (ff) |
| DOUT droop while a one is read after a one | 160 mV | 7.36 mV (ff) |

The column's bench takes the timing block's schematic, whose latch enable
now opens sooner after the word line (design notes, entry 34), so its read
is shorter and its zero rise larger than before. The column's mismatch
record (doc/column_mismatch.rst, `make column-mismatch` at commit 27b2ad4,
extracted column with the former timing block) shifts the worst access by
+77 ps in fast mode and +141 ps in low-power mode at ss, and the earliest
DOUT departure by -25 ps (three sigma -31 ps) in fast mode and -29 ps
(three sigma -40 ps) in low-power mode at ff. It was not run again.

The model, self-test and controller rows of the same run are the following.
The flow's port budgets come from the datasheet (section 5.4 of
doc/datasheet.rst). The model's figures compare it with the drawn macro in
the same run, at both ends of each mode's supply at 25 C, with the model's
block runs on the drawn blocks' extractions and the macro's wire between
them (doc/datasheet.rst, section 8).

| Figure | Limit | Result | Source |
|---|---|---|---|
| Model read access against the transistors, fast mode, tt, worse of 1.62 and 1.98 V | 15% | 1.2% at 1.98 V (1.025 ns against 1.037 ns; 1.62 V: 1.490 against 1.508 ns) | model and drawn macro |
| Model read access against the transistors, low-power mode, tt, worse of 1.45 and 1.65 V | 15% | 1.1% at 1.45 V (2.387 ns against 2.413 ns; 1.65 V: 1.754 against 1.764 ns) | model and drawn macro |
| Model access shorter than the transistors', fast mode, either supply end (project row model_early_fast) | 2% | 1.2% early at 1.98 V | model and drawn macro |
| Model access shorter than the transistors', low-power mode, either supply end (project row model_early_lp) | 2% | 1.1% early at 1.45 V | model and drawn macro |
| Model DOUT hold against the transistors, fast mode, tt, worse end (project row) | 15% | 6.1% at 1.98 V (0.896 ns against 0.954 ns) | model and drawn macro |
| Model DOUT hold against the transistors, low-power mode, tt, worse end (project row) | 15% | 4.2% at 1.45 V (2.141 ns against 2.235 ns) | model and drawn macro |
| Model energy per read against the transistors, low-power mode, worse end (project row) | 15% | 6.3% at 1.45 V (1.888 pJ against 2.014 pJ) | model and drawn macro |
| Self-test bench around the model, wrong verdicts | 0 | 0 of 8 cases | Icarus |
| Outputs unknown after reset | 0 | 0 | Icarus |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 2.598 ns (slow corner) | routed controller |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.162 ns (fast corner) | routed controller |
| Detailed-route violations | 0 | 0 | routed controller |

The model's record at every corner and both supply ends
(doc/model_record.rst, `make model-record` at commit 0005eaf) and the
input-timing searches of RA (doc/input_timing.rst) were made on the
schematic macro with its edge column drawn and were not made again on the
drawn macro. The committed parameter files of the five corners were written
again by make model-params on the drawn blocks (commit 9ef9449).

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

The whole of `bash .ci/run` took 59.6 minutes of wall time (3,574 s), over
the 30 minutes that the specification aims at, on the machine's eight cores
with seven workers and nothing else running. The processes that CI started
used 266.5 minutes of CPU (263.0 user and 3.5 system, from the shell's
`times`, which .ci/run prints), over the aim of about 180 core-minutes that
keeps a CI machine of two cores within its 120 minutes; no CI run on two
cores was made, and at this total such a run would take over two hours. The
spec group of signoff/brulat.toml took 2,313 s, its four faults 1,006 s
(three of them now rebuild the layout and extract it again, and
timing_speed_tied runs the model bench again), signoff/column.toml about
two minutes and signoff/macro.toml about three. The clean-clone run of
commit 4087bb7 took 61.1 minutes (3,665 s) and 274.3 core-minutes (270.6
user and 3.8 system) on the same eight cores, with the spec group in
2,393 s and the faults in 1,031 s, again over both aims. The transient analyses of
the macro benches add up to 10,245 s of one core, 6% more than on the
schematic macro with its edge column drawn (9,631 s): 3,040 s in the five
array_lp runs, 2,533 s in the five array_fast runs, 2,029 s in the twelve
read_lp runs, 1,536 s in the twelve read_fast runs, 572 s in power_lp,
411 s in power_fast and 124 s in standby. The extraction's 14,000
capacitors cost little against the 3,034 transistors.

The long benches cap ngspice's internal step where the circuit allows it
(1 ns in the fast-mode array and standby benches, 4 ns in the low-power
array bench), and the read and power benches keep their print step
(doc/sim_step.rst, `make step-record`, made on the schematic macro before
the read benches took trtol = 1, and not made again). The array benches
also hold the step under 0.05 ns around their RA window reads with a grid of
breakpoints (design notes, entry 26). The full-array, power and low-power
read benches cost the following at the typical corner in the CI run above
(ngspice 45 with KLU, one thread, the drawn macro's extraction).

| Bench | Simulated time | Time points | Transient analysis time reported by ngspice |
|---|---|---|---|
| array_fast | 601 ns | 6,507 | 492 s |
| array_lp | 2,341 ns | 8,382 | 654 s |
| power_lp | 1,661 ns | 9,122 | 572 s |
| power_fast | 431 ns | 6,010 | 411 s |
| read_lp, 0 C, 1.45 V | 341 ns | 2,781 | 171 s |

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

## 4 Drawn macro

The whole macro is drawn, one klayout.db script a block in layout/, and
layout/brulat.py assembles it (`make layout` writes build/gds/ and the LEF
view build/lef/brulat.lef, committed as views/brulat.lef). The drawn column
is placed sixteen times, and column 15 is still the far end of the read word
lines. The 8T cell is drawn once and placed 16 times a column, flipped in
pairs so that neighbouring rows share their supply contacts on one edge and
their bitline contacts on the other, and its two half cells are mirror
images, because the hold margin rests on their match. The
read decoder with its sixteen RWL drivers abuts column 0 on the 1.86 um row
pitch, and the write decoder with its WWL drivers stands 0.8 um off
column 15. The write drivers sit on the column pitch above the array, and
the timing block and the address latch are stacked left of the read
decoder, the latch turned over so that its outputs face a routing channel
that carries the address lines to the decoder. Every row driver of a
decoder is one cell placed sixteen times, mirrored in pairs as the cells
are, so the drivers match shape for shape. The timing block and the
address latch route their nets on met1 tracks between rows from a table in
each script (ROUTES); the tables were chosen with a search over net orders
that was run once while drawing and is not kept in the repository.

The PRE_B and LAT_EN spines run in met3 along the column I/O row, from the
timing block to the last column, and each column takes them through a via
stack beside its precharge and latch gates. Supplies come in on two met3
straps above the array and two below it, two across the write drivers,
and four pairs of met4 stripes that run the macro's height and carry the
vdd and vss pins. Signal pins are met2 at the macro's edge: DIN, WA, WE
and WCLK at the top, DOUT, SPEED at the bottom, RA and RCLK on the left.

The drawn macro gives the following sizes (signoff/macro.toml, LEF check).

| Item | Value |
|---|---|
| Macro outline | 178.77 x 52.24 um, 9,339 um² |
| Area per bit | 36.5 um² (cells alone 12.28 um²) |
| Cell array, 256 cells | 105.6 x 29.76 um, 34% of the outline |
| Column, 16 cells and I/O | 6.60 x 37.175 um |
| Read decoder and RWL drivers | 15.00 x 31.36 um |
| Write decoder and WWL drivers | 33.76 x 41.20 um |
| Write driver, one column | 6.60 x 9.84 um |
| Timing block | 16.58 x 17.20 um |
| Read address latch | 15.84 x 22.52 um |

A 16 x 16 register file of flip-flops with the same ports, through the
stock OpenROAD flow on sky130hd at 100 MHz, has 11,557 um² of cells (260
flip-flops, 830 cells) in a core of 23,753 um² (doc/ffrf_area.rst, `make
ffrf-area`, flow/ffrf/). The drawn macro's outline is 81% of that cell
area and 39% of that core, and it reads in one cycle with no clock tree of
its own.

Magic extracts the whole macro with capacitance only, at the PDK's typical
interconnect, and every macro bench runs that extraction. No estimated wire
is left in the signed-off benches: benches/wireloads.inc is gone, and its
estimates live on only in benches/split_wireloads.inc for the
split-supply energy record, which runs a schematic macro. The corners'
wire factor now scales nothing in the sign-off runs, so the wire crossing
(doc/crossings_wire.rst) scales every capacitor of the extraction instead.
The extraction holds 2,459 fF of wiring, of which the main nets carry
the following.

| Net | Extracted | Former estimate |
|---|---|---|
| RBL, one column | 8.5 fF | 12 fF |
| WBL, WBLB, one column | 7.3, 6.6 fF | 12 fF |
| RWL, one row | 29.2 fF | 9 fF |
| WWL, one row | 34.5 fF | 9 fF |
| PRE_B spine | 25.8 fF | 12 fF |
| LAT_EN spine | 47.1 fF | 12 fF |
| RWL_EN_B | 15.0 fF | 12 fF |

The word lines and spines came out two to four times their estimates, and
the drawn timing block half again slower than its schematic (design notes,
entries 31 and 32), so the read path was set again on the drawn macro. The
model's block runs now take the drawn blocks' extractions and load each net
between blocks with its capacitance in the macro's extraction.

![Drawn macro](doc/macro_layout.png)

![One drawn column](doc/column_layout.png)

![Two bit cells, a mirrored pair](doc/bitcell_layout.png)

## 5 Files

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file; brulat.sp and the two column files are typed out by scripts/gen_netlists.py |
| layout/ | one klayout.db script a drawn block, the macro's assembly with its LEF writer (brulat.py), the shared drawing primitives (draw.py) and the scripts that draw the layout pictures |
| views/ | the macro's LEF view, written by layout/brulat.py |
| model/ | the real-number SystemVerilog model, its read testbench, and the parameter files of the five corners (model/params/CORNER, written by `make model-params`) |
| rtl/ | the self-test controller in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration and constraints of the controller, and of the flip-flop register file that the macro's area is set against (flow/ffrf/) |
| benches/ | ngspice decks, one for each transistor row; stimulus/ and split_wireloads.inc are typed out by scripts |
| benches/blocks/ | block benches run by hand (cell leakage, read clock path, write hold, read address capture in both directions, gate charge of the minimum devices) |
| benches/energy_split.sp, benches/brulat_split.inc | the read energy of each block, on the macro with one supply a block, typed out by scripts/gen_netlists.py |
| benches/bist/ | the controller's Icarus testbenches |
| benches/crossings.toml | the two corners with swapped passives, for the crossing runs outside CI |
| brulat/ | measurement package: bit errors, access time and DOUT hold, butterfly SNM, write margin, mismatch statistics, the model's block runs and input timing |
| scripts/ | netlist and stimulus writers, the model bench, the controller's benches and flow, the crossing, mismatch and input timing runs, and the datasheet plots |
| tests/ | pytest tests of the package, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the macro's rows (brulat.toml), the drawn macro alone (macro.toml), the drawn column (column.toml), the copy of the locked limits, and the pending list |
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
draws the column, the blocks and the macro, runs `signoff run -j JOBS` on
signoff/brulat.toml, signoff/column.toml and signoff/macro.toml, and prints
signoff/pending. JOBS is the number of
cores, or fewer where memory holds less than 3.2 GB a worker. .ci/run first installs make,
git and python3-venv and makes the pinned environment in build/venv.
Working runs of one bench at one corner use
`signoff sim signoff/brulat.toml BENCH --corner tt`.

Each configuration holds its planted faults, patches that signoff applies to
a copy of the project and that its run must catch.

| Fault | Patch | Must fail |
|---|---|---|
| Bit 7's write bitlines drawn crossed between its driver and the array | tests/faults/wbl_crossed.patch | read_data_fast_typical |
| WBL and WBLB exchanged at the shared contacts of rows 8 and 9 of the drawn column | tests/faults/column_wbl_swap.patch | lvs of signoff/column.toml |
| The timing block's SPEED input drawn tied to VDD in the macro, so low-power mode runs on the fast mode's chain | tests/faults/timing_speed_tied.patch | model_access_lp |
| The output latch's enable drawn on RCLK(T_p) instead of RCLK(T_l) in the timing block | tests/faults/timing_latch_on_tp.patch | dout_glitch_fast_typical |
| A0 and AB0 exchanged at the read decoder's low predecode pair | tests/faults/rdec_address_swap.patch | lvs of signoff/macro.toml |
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
| `make ffrf-area` | the flip-flop register file through the stock flow, for the area comparison (doc/ffrf_area.rst) |
