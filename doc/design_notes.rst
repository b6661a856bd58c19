===================
Brulat design notes
===================

Each entry is a failure met while the circuit was built, with its cause and
its fix. Figures name the bench and corner that gave them. They come from
schematic runs, except under Layout, where the column was extracted by Magic.

1 Periphery leakage at minimum PMOS length
==========================================

The first cut of the read clock path drew 2.5 uA with the clocks stopped at
ff, 1.98 V and 70 C, against 1.5 uA for the whole periphery. The sixteen RWL
drivers alone drew 1.25 uA.

Cause: in this kit a pfet_01v8 at L = 0.15 um and wider than 0.42 um leaks
about 25 nA/um at that corner (0.84 um leaks 21 nA, 0.42 um only 2 nA). At
L = 0.18 um the same 0.84 um device leaks 1.1 nA.

Fix: every PMOS of the periphery is drawn at L = 0.18 um. The three read
clock blocks then draw 0.04 uA. Edges are about 20% slower, which moves RCLK
to RWL rise at ss, 1.62 V from 0.88 to 1.08 ns, still inside its budget.

2 Address latch reopening before the word line is off
=====================================================

With rclk_d taken straight from the T_p mux, the read address latch reopened
8 ps before the selected RWL had fallen at tt, 1.80 V (read_path bench). A new
address could then reach the decoder while a word line was still high.

Cause: RWL falls through the RWL_EN spine, the row NAND3 and the RWL driver,
four stages after RCLK, while the latch gate saw RCLK(T_p) after two.

Fix: rclk_d passes two long-channel stages after the mux. The latch reopens
0.24 ns after RWL is off in fast mode at tt.

3 Address latch closing late at ss
==================================

The latch's own NOR of RCLK and rclk_d first used minimum NMOS and closed
0.21 ns after the RCLK pin at ss, 1.45 V, 0 C, close to the 0.25 ns hold
budget against an address launched 0.5 ns after the edge.

Fix: the NOR's NMOS are 1.26 um wide, and the latch closes 0.084 ns after the
pin at that corner (scratch run of the read_path bench).

4 Full-array run time
=====================

The first read_fast run took 135 s of CPU for 81 ns (1,025 time points,
4,400 Newton iterations of 28 ms each), so a full array_lp run would have
taken close to an hour. ngspice's default sparse solver spent a quarter of
that in factoring.

Fix: every run uses KLU (spice options in signoff/brulat.toml), which took the
same run to 71 s. Device evaluation now dominates, at about 10 ms an
iteration for the roughly 2,900 MOSFETs of the macro.

5 Write word line slow to fall
==============================

The first write decoder drove the enable spine from a symmetric NAND2 of
4 um PMOS and the word line from a NOR2 with 1.68 um PMOS. WCLK falling to
WWL under 0.4 V took 0.27 ns at tt, 1.80 V (array_fast) and 0.55 ns at ss,
1.45 V, 0 C (write_hold block bench), against the 0.25 ns hold budget.

Cause: the enable net carried 16 NOR inputs with large PMOS, about 110 fF,
and rose through one 4 um PMOS, so both stages were slow.

Fix: the enable NAND is skewed, with a wide PMOS on the WCLK input and a
1 um PMOS on the delayed input, which never switches first. The NOR PMOS
shrink to 1 um, since WWL rise has half a cycle, and its enable NMOS grows to
3 um. With a 20 um PMOS the hold edge was 0.241 ns at ss, 1.45 V, 0 C on the
write_hold bench and 0.249 ns in the full array (array_lp at ss, first
sign-off run), which left 1 ps to the budget. A 24 um PMOS gives 0.230 ns on
the block bench and 0.226 ns in array_lp at ss. Wider devices gain little more, because the WWL fall itself
then dominates.

6 Write hold-off longer than intended
=====================================

With six long-channel stages in the WCLK hold-off, WWL rose 3.2 ns after WCLK
at ss, 1.45 V, which would leave little of the write half cycle in fast mode
at ss, 1.62 V.

Cause: the last stage of the chain drove the full-size enable NAND input, so
each long stage was slower than estimated (1.05 ns for four at tt).

Fix: two long stages into the small PMOS of the skewed NAND. WWL now rises
0.96 ns after WCLK at tt, 1.46 ns at ss, 1.62 V and 2.09 ns at ss, 1.45 V.
The race it guards needs about 0.6 ns at tt: RWL falls 0.4 ns after RCLK,
and WCLK may lead by 0.2 ns.

7 Bit cell that could not hold with the word line high
======================================================

The first cell sizing had a 0.42 um pull-down and a 0.65 um access device.
In 3 of 100 mismatch samples at sf, 0 C and 1.45 V, the cell did not keep
q = 1 at the first point of the write sweep, where WWL and both bitlines are
at VDD, and the write_margin bench voided the run.

Cause: with a fast NMOS, the access device outweighed the pull-down, so the
low node rose past the trip point of the other inverter.

Fix: the widths were exchanged (pull-down 0.65 um, access 0.42 um), and the
write margin is kept by the long pull-up (0.42 by 0.35 um). All 100 samples
at sf then held, and the least fs margin over 50 samples is 271 mV.

8 Full-array benches simulated twice
====================================

The first array_fast run at tt took 16 minutes of CPU, twice the expected
time. ngspice in batch mode runs the transient again after the control
section when the deck also holds a .meas card, so every bench with both was
simulated twice.

Fix: the macro benches make their measurements as control commands after a
single run, and hold no .meas card. The run statistics are printed by rusage
in the same section.

Layout
======

The drawn edge column (layout/brulat_column_edge.py) is checked by
signoff/column.toml, whose column_read bench reads the extracted netlist at
tt, ss (1.62 V, 0 C) and ff (1.98 V, 70 C).

9 Droop of a one measured on a rising DOUT
------------------------------------------

The first column_read runs gave a droop of 51 mV at ss while word 14 was read
as a one, against 0.2 mV at tt.

Cause: the read of word 14 follows the zero read of word 15, so DOUT started
low and rose only once the latch opened. At ss it was still 50 mV short of
VDD when the measurement window opened at 24.8 ns.

Fix: the bench opens LAT_EN for 0.5 ns during each precharge, which sets DOUT
high before every read. The droop is now under 0.001 mV at every corner, and
the figure has its own row (column_one, at most 160 mV).

10 Read access at ss over its limit
-----------------------------------

The first extracted column missed the 0.8 ns column_read limit at ss by
8 ps, with 0.808 ns against 0.516 ns at tt and 0.365 ns at ff.

Cause: at ss, RBL falls to VDD/2 0.16 ns after RWL, but the latch node held
then took 0.47 ns to rise through the stack of two 0.84 um PMOS, and the
DOUT driver 0.18 ns more. Held carries 2.7 fF of wiring and RBL 8.6 fF. In
scratch runs of the ss deck, 1 fF more on held cost 38 ps and 1 fF more on
RBL cost 12.5 ps. Moving the middle VSS track of the cell 0.08 um away from
RBL took only 0.23 fF off RBL and added 0.33 fF to WBL, so no wiring change
was kept.

Fix: both PMOS of the latch input stack (gates RBL and LAT_B) are 1.26 um
wide. Their diffusion steps out at the shared VDD contact, and the column
keeps its size. The precharge device stays 0.84 um wide, because a wider one
would add drain junction on RBL. Exchanging the order of the two gates gained
only 23 ps more in schematic runs at ss, so the order was kept. The sign-off
run of signoff/column.toml on the extracted column gives the access times in
the following table.

======  ===========  ===========
Corner  RWL to DOUT  Limit
======  ===========  ===========
tt      0.435 ns     0.8 ns
ss      0.662 ns     0.8 ns
ff      0.314 ns     0.8 ns
======  ===========  ===========

Model
=====

11 Model energy per read 15% low
--------------------------------

The first model gave 2.20 pJ per read in the low-power read cycles of the
read_lp sequence at tt, 1.55 V, against 2.59 pJ drawn by the transistor
macro with the extracted column, an error of 14.9% against the 15% of the
project's row. Its access times were within 3.4% in both modes.

Cause: read cycle by cycle, three terms were short. The write bitlines that
return high when WE falls after a write were not counted, since the model
charged write energy only as WCLK rose, and the first read cycle of the
comparison follows a write. The energy of a stored zero was taken from the
drawn column alone, whose RBL is 17.0 fF against 22.1 fF for a schematic
column with its wire estimate. A rising and a falling DOUT bit were given one
mean energy, while a rise charges the 10 fF load and costs twice a fall.

Fix: the model tracks both bitlines of every bit and charges each one that
rises, when WE or DIN moves. The energy of a zero adds the larger RBL of the
15 schematic columns, and DOUT rises and falls have their own parameters from
the output block run. The error is now 5.2% in low-power mode and 4.9% in
fast mode (model bench at tt, block runs and transistor reads of one run).

Read address latch
==================

12 Falling address bit missed near the edge
-------------------------------------------

With RA arriving from the complement of its new value, the read address latch
missed a falling bit at the datasheet's 0.10 ns setup at ss, 0 C and at ff,
70 C, so every read returned word 15. A rising bit needed 0.075 ns at most.

Cause: a falling D charged the store node through three PMOS in series (D,
rclk_d and RCLK), and RCLK cut that pull-up directly, one gate before the
local NOR (OPEN) cut the NMOS pull-down. The pull-up was the weaker half and
was also cut first. The hold_latch rows timed OPEN at half swing, where its
NMOS still conducts, and the input timing record had searched setup with
rising bits and hold with falling bits only.

The ra_capture block bench (timing block, latch and read decoder with their
loads, schematic) steps RA from 0.70 to -0.30 ns in 25 ps steps, each value
once with every bit falling and once with every bit rising. A read passes when
its word line is past half supply no more than 50 ps after that of a read
with RA launched 0.5 ns after the previous edge, and no other word line
reaches 0.2 of VDD. Each figure is the last value that passes with every
larger value passing too, and no read passed below a failing value. The latch
is taken as closed at the later of OPEN under 0.3 V and the gate of its
clocked input PMOS within 0.3 V of VDD, both timed from the RCLK pin at half
supply. Every run was ``signoff sim signoff/brulat.toml ra_capture --corner
C --at vdd=V --at temp=T -j 1``, fast-mode clocking at each supply. The bench
is that of commit 6634622. For the first latch (commit e248c73) the clocked
PMOS gate was RCLK itself.

The figures of the first latch are given below, in ns.

======  ========  ========  =====  ==========  ==========  =========  =========
Corner  VDD (V)   Temp (C)  Close  Setup fall  Setup rise  Hold fall  Hold rise
======  ========  ========  =====  ==========  ==========  =========  =========
ss      1.62      0         0.070  0.400       0.050       <= -0.300  -0.025
ss      1.45      0         0.080  0.575       0.075       <= -0.300  -0.050
ff      1.98      70        0.052  0.200       0.025       -0.175     0.000
ff      1.65      70        0.059  0.250       0.050       -0.225     -0.025
======  ========  ========  =====  ==========  ==========  =========  =========

Attempt 1 (commit 6634622): the pull-up became a stack of two, D and CLOSE,
each 2.10 um at L = 0.18 um (2.5 times the 0.84 um NMOS), with CLOSE from a
brulat_inv4 on OPEN. Both halves are then cut by the local clock gate, the
NMOS one inverter before the PMOS. CLOSE also gates the keeper's NMOS, so the
pull-up never fights the keeper as the latch opens. The figures are given
below.

======  ========  ========  =====  ==========  ==========  =========  =========
Corner  VDD (V)   Temp (C)  Close  Setup fall  Setup rise  Hold fall  Hold rise
======  ========  ========  =====  ==========  ==========  =========  =========
ss      1.62      0         0.184  0.075       0.100       -0.025     -0.075
ss      1.45      0         0.236  0.100       0.125       -0.075     -0.100
ff      1.98      70        0.116  0.025       0.050       0.000      -0.025
ff      1.65      70        0.141  0.025       0.075       0.000      -0.050
======  ========  ========  =====  ==========  ==========  =========  =========

Both directions were within 0.125 ns of setup, but CLOSE took 0.146 ns after
OPEN to come within 0.3 V of VDD at ss, 1.45 V, which left the latch closed
only 14 ps inside the 0.25 ns hold budget.

Attempt 2 (commit 7482a71): CLOSE is driven by a skewed inverter with a
5.04 um PMOS and a 0.84 um NMOS, whose slow fall only reopens the latch later.
The figures are given below.

======  ========  ========  =====  ==========  ==========  =========  =========
Corner  VDD (V)   Temp (C)  Close  Setup fall  Setup rise  Hold fall  Hold rise
======  ========  ========  =====  ==========  ==========  =========  =========
ss      1.62      0         0.158  0.075       0.100       -0.050     -0.050
ss      1.45      0         0.197  0.125       0.125       -0.100     -0.100
ff      1.98      70        0.099  0.025       0.050       0.000      -0.025
ff      1.65      70        0.122  0.025       0.075       0.000      -0.050
======  ========  ========  =====  ==========  ==========  =========  =========

Fix: attempt 2 is kept. Both directions need at most 0.125 ns of setup and
no hold at either end of the range, and the latch closes within 0.197 ns.
The array benches now time the latch closed the same way (rows hold_latch_fast
and hold_latch_lp), and six cycles at the end of their sequence read words 5
and 10, which hold data of their own, with every RA bit arriving both ways
0.15 ns before RCLK rises and leaving both ways 0.10 ns after it (rows
ra_window_fast and ra_window_lp, no wrong bit allowed).

The array runs with the kept latch, on the macro with the extracted edge
column, gave the figures below. Each was ``signoff sim signoff/brulat.toml
BENCH --corner C -j 1`` at commit 7482a71 with the corner's own supply and
temperature.

==========  ======  =======  ========  ==========  ==========  ================
Bench       Corner  VDD (V)  Temp (C)  Bit errors  RA window   Latch close (ns)
==========  ======  =======  ========  ==========  ==========  ================
array_fast  ss      1.62     0         0           0 of 96     0.152
array_fast  ff      1.98     70        0           0 of 96     0.096
array_lp    ss      1.45     0         0           0 of 96     0.186
==========  ======  =======  ========  ==========  ==========  ================

With the clocks stopped low the latch is open, so CLOSE is low and each bit
whose RA is high leaks through its off 2.10 um input PMOS, and the CLOSE
driver through its off 5.04 um PMOS. Both are at L = 0.18 um. The standby
bench gave 0.190 uA at ff, 1.98 V, 70 C (``signoff sim signoff/brulat.toml
standby --corner ff -j 1`` at commit 7482a71), against 0.191 uA with the
first latch in the datasheet.

The fast-mode RA searches of the input timing record were run on the kept
latch with the whole macro and the extracted edge column, by ``signoff sim
signoff/brulat.toml input_timing_fast_ra --corner C --at vdd=V --at temp=T``
at commit 5dcc75c, with 2 ngspice runs at once. Each search ended with a
failing value 10 ps from its last pass, and its figures are given below, in ns.

======  =======  ========  ==========  ==========  =========  =========
Corner  VDD (V)  Temp (C)  Setup rise  Setup fall  Hold rise  Hold fall
======  =======  ========  ==========  ==========  =========  =========
ss      1.62     0         0.09        0.08        -0.07      -0.06
ff      1.98     70        0.05        0.02        -0.04      -0.01
======  =======  ========  ==========  ==========  =========  =========

The two jobs took 42 minutes of wall time with 11 decks each. The low-power
jobs were not run, and doc/input_timing.rst still holds the one-direction RA
figures of the first latch until ``make input-timing-ra`` is run.

Simulation
==========

13 Largest transient step too long for the read and power benches
-----------------------------------------------------------------

The long benches were first given a largest step of a tenth of their clock
cycle, 1 ns in fast mode and 4 ns in low-power mode, in place of the print
step that ngspice takes by default. The array and standby figures held within
1 ps or 0.5 %, but the read and power figures did not (make step-record,
before at commit e248c73 and after at commit db7bb2a, schematic blocks with
the extracted edge column). The following figures moved the most.

================  ===================  ===============  =======  =======
Bench             Condition            Figure           Before   After
================  ===================  ===============  =======  =======
power_lp, 4 ns    tt, 1.55 V           read_energy_pj   2.3487   2.2207
power_lp, 4 ns    tt, 1.55 V           power_uw         73.675   73.168
read_lp, 4 ns     ss, 1.45 V, 0 C      access_c3_ns     3.5364   3.588
read_lp, 4 ns     ss, 1.45 V, 0 C      dout_hold_ns     3.1953   3.2345
read_fast, 1 ns   ss, 1.62 V, 0 C      access_c6_ns     1.8227   1.8357
read_fast, 1 ns   ss, 1.62 V, 0 C      dout_glitch_pct  0.62155  0.56817
power_lp, 1 ns    tt, 1.55 V           read_energy_pj   2.3487   2.3202
power_lp, 1 ns    tt, 1.55 V           power_uw         73.675   73.146
================  ===================  ===============  =======  =======

Cause: the cap was the only change between the runs. Where DOUT and the
supply current settle over several nanoseconds, the error control lets the
step grow up to the cap, which is coarse for crossings taken to 1 ps and for
the charge integral.

A second power_lp run at 1 ns (commit 9e1f6b1) still gave 1.2 % less read
energy and 0.7 % less power, the last two rows above.

Fix: the read and power benches keep their print step as the largest step.
The figures of the fix are in doc/sim_step.rst.

Model timing
============

14 Model access on the latch's path, and its DOUT hold
-------------------------------------------------------

At every corner LAT_EN opens after RBL has reached the latch trip, so the
read access is set by LAT_EN and not by the bitline. The first model added
the RBL fall to an output term measured from the trip on a replayed LAT_EN,
so that term held the wait for LAT_EN and the 3.4% and 0.4% agreement
re-ran the transistors' own path. The replayed LAT_EN was timed after the
column's two local inverters and driven into the column's LAT_EN port,
which passed it through them again. DOUT hold was never compared, and at ff
the model held DOUT for 0.815 ns against 0.787 ns on the transistors, which
would hide a hold violation.

Fix: the access is the clock path from RCLK to PRE_B at the spine, plus the
later of the word line and RBL fall to the trip and of LAT_EN at the spine,
plus the latch and DOUT driver into 10 fF timed from that later event. The
clock path block times LAT_EN at the spine. The output block opens the latch
once RBL has settled to time it from LAT_EN, and before the word line to
time it from RBL at the trip, with the LAT_EN edge of the spine. Every block
run scales its wire estimates by the corner's wire parameter, as the macro's
wire loads do. The model prints which path sets each mode's access. The
hold term is the earliest RCLK to DOUT leaving its old word, and the model
bench compares it with the transistors (rows model_hold_error_fast_pct and
model_hold_error_lp_pct).

The hold term took three attempts, each with the model bench
(``signoff sim signoff/brulat.toml model``), the first two on the working
tree after commit e248c73 and the third at commit 37c0cbc, as the following
table gives.

=======  ==============================================  =========  ======================  ========================
Attempt  Hold term                                       Corner     Fast, model / macro     Low power, model / macro
=======  ==============================================  =========  ======================  ========================
1        output block on the drawn column alone          tt         1.135 / 1.065 ns        2.141 / 2.095 ns
2        drawn and schematic columns, faster of the two  tt         1.059 / 1.065 ns        2.061 / 2.095 ns
2        drawn and schematic columns, faster of the two  ff         0.792 / 0.785 ns        1.510 / 1.510 ns
3        also a probe column I/O on the real spine       all        see doc/model_hold.rst
=======  ==============================================  =========  ======================  ========================

In the first attempt the model held DOUT 70 ps too long in fast mode. The
drawn column's extracted I/O is 60 to 75 ps slower than the 15 schematic
ones, and a schematic bit leaves first on the transistors. The second
attempt reads a schematic column beside the drawn one in the output block
and takes the faster, but at ff it was still 7 ps long in fast mode. The
spine edge is replayed there as a ramp, and the transistors' earliest bit
moves by 8 to 14 ps from one read cycle to the next. The third attempt adds
a probe to the clock path block: one of its 16 column I/Os, on a supply of
its own, has its RBL driven to a zero or a one just after each edge, so its
DOUT leaves the old word as the real spine opens the latch. The hold term
is the shorter of the probe and the spine-plus-output-block sum, which gave
0.783 ns at ff in fast mode against 0.785 ns on the transistors of the
second attempt's run.

The parameter files of commit 37c0cbc (``make model-params``) give the
following wait of LAT_EN after the word line and RBL fall have reached the
trip, so LAT_EN sets the access at every corner.

======  ===============  ====================
Corner  Fast mode (ps)   Low-power mode (ps)
======  ===============  ====================
tt      59               105
ss      39               73
ff      57               90
fs      56               54
sf      64               126
======  ===============  ====================

The record of the third attempt at every corner (``make model-hold`` at
commit 86b8d4d, before the address latch of note 12 was merged) still held
DOUT 4 ps too long at sf in fast mode, 0.908 ns against 0.904 ns, and
between 2 and 131 ps short elsewhere. The difference lies within the 8 to
14 ps by which the transistors' earliest bit moves between read cycles,
which one block run can't see. The model's hold is therefore taken 20 ps
below the fastest block path (HOLD_GUARD_NS in brulat/modelparams.py). The
record made again after the merge is doc/model_hold.rst.

15 A planted fault inside the timing block that no row caught
-------------------------------------------------------------

The circuit fault that moves the model was moved from the top level into
the timing block that the model characterises. The first choice drew only
the second of the two long delay stages after the T_p mux as a minimum
inverter. With it, read_fast at tt, 1.62 V, 0 C on the transistor macro
with the extracted edge column read every word right, with a DOUT excursion
of 0.62% of VDD and access 1.434 ns, so no row caught it. LAT_EN still
opened after the read zero had pulled RBL to the trip.

Fix: the planted fault draws both long stages as minimum inverters. The
same run then gave a DOUT excursion of 59.0% of VDD, which the project row
dout_glitch_fast_typical (tt, 1.62 V, 0 C, at most 10%) catches with one
deck. Aimed first at dout_glitch_fast, the fault ran that row's ten decks on
one worker in the CI run of commit 0912e9f, for more than 30 minutes. Both runs were ``signoff sim signoff/brulat.toml
read_fast --corner tt --at vdd=1.62 --at temp=0`` on a patched copy of
commit fe8edf4.

Drawn column I/O
================

16 Drawn column behind the directly driven spines
-------------------------------------------------

Commit 65b33a2 took the two PRE_B buffers and the second LAT_EN buffer out
of brulat_colio and narrowed the precharge device to 0.42 um. The drawn
column then failed LVS, with 106 NMOS and 43 PMOS in the layout against 103
and 40 in the schematic (``signoff extract signoff/column.toml
brulat_column_edge``).

Cause: layout/brulat_column_edge.py still drew the six inverters of the old
lower row and the 0.84 um precharge device.

Fix: the lower row holds the LAT_EN inverter, the DOUT driver as two fingers
and the feedback inverter on one diffusion, so the three gates on held sit
side by side. Held runs in li from the latch drains down to a poly bar under
the VSS rail that joins those gates, with no metal and no via on the node.
PRE_B and LAT_EN are labelled on the gates they drive, and back reaches the
keeper NMOS in met1 below the latch instead of over RBL's met1. The column
is 6.60 by 37.175 um, 3.47 um shorter than before, with 7.415 um outside
the 16 cells. The widths of the I/O devices are constants at the head of
the script's I/O section.

The extraction of each layout (``signoff extract signoff/column.toml
brulat_column_edge``, capacitance only, typical interconnect) gives the
following wiring, at commit a4fbe1c before the change and at commit d8a7f9e
after it. LAT_EN now runs up to the latch gates, where it used to end at a
local buffer.

==========  ==============  ==============
Net         a4fbe1c         d8a7f9e
==========  ==============  ==============
RBL         8.63 fF         8.36 fF
WBL         6.27 fF         6.27 fF
WBLB        5.52 fF         5.52 fF
held        2.75 fF         1.25 fF
PRE_B       0.46 fF         0.27 fF
LAT_EN      0.47 fF         1.39 fF
All wiring  98.0 fF         92.3 fF
==========  ==============  ==============

The run ``signoff run -j 2 signoff/column.toml`` at commit d8a7f9e passed
DRC, LVS (143 devices and 40 ports) and the planted bitline swap, and gave
the following column_read figures on the extracted column.

======  ================  ================  ==========  ===========
Corner  Zero after a one  One after a zero  Zero rise   One droop
======  ================  ================  ==========  ===========
tt      0.488 ns          0.355 ns          2.19 mV     4.60 mV
ss      0.760 ns          0.530 ns          1.57 mV     5.26 mV
ff      0.353 ns          0.266 ns          2.59 mV     4.55 mV
======  ================  ================  ==========  ===========

Read energy
===========

The entries below are the attempts toward the specification's stretch row of
1 pJ per read in low-power mode (tt, 1.55 V), with the failures met on the
way. doc/energy.rst gives the floor of the architecture and the energy of
each block before and after.

17 Attempt 1: column I/O clocked by the spines directly
-------------------------------------------------------

Before the rework a read took 2.365 pJ, 1.078 pJ of it in the 16 columns
(energy split bench, ``make energy-split`` with the column I/O of commit
a4fbe1c, column 15 extracted). Every column I/O buffered PRE_B and LAT_EN
through two inverters each, so 64 inverters switched twice a cycle whatever
the data.

Fix: the PRE_B spine drives the precharge device, narrowed from 0.84 to
0.42 um, and the LAT_EN spine drives the latch's clocked NMOS and keeper
PMOS and one local inverter that makes LAT_B (commit 65b33a2). The columns
then took 0.697 pJ and a read 1.977 pJ (the same bench with --schematic,
doc/energy_split.rst).

18 Attempt 2: RWL_EN gated in the predecoder, spine drivers sized
-----------------------------------------------------------------

RWL_EN drove the sixteen row NAND3 gates through an inv8, and PRE_B, which
now carries only the sixteen 0.42 um precharge gates, still had its inv8.
RWL_EN_B (active low) now enters the upper predecoder, so only the
selected group's line moves with the clock, and the rows are NAND2 gates.
PRE_B is driven by an inv2.

The first cut gated the group lines with the shared NOR2 and drove LAT_EN
with an inv4. At ss, 1.62 V, 0 C it failed dout_glitch_fast with 14.2% of
VDD (read_fast, ``signoff sim signoff/brulat.toml read_fast --corner ss --at
vdd=1.62 --at temp=0 --schematic``). With inner nodes saved, RWL rose
1.284 ns after RCLK against 1.065 ns before the change, because the NOR2's
stacked 1.68 um PMOS took 0.25 ns to raise its group line, while the latch's
NMOS, now on the spine itself, opened at 1.36 ns. RBL reached half supply
only at 1.54 ns, so the latch opened on a precharged bitline.

Fix: the group gate has its own 3.36 um stacked PMOS (RWL at 1.16 ns), and
two inverters on T_l alone delay LAT_EN's rise by what the column's own
buffers used to add, while its fall stays on RCLK. The glitch at ss went to
0.18% and at ff to 0.14%. The inv4 on LAT_EN then made the drawn column's
one-after-zero read slow, 0.855 ns at ss against its 0.8 ns share
(``signoff run signoff/column.toml``), so LAT_EN keeps its inv8; the row
then gave 0.749 ns. A read took 1.887 pJ (power_lp and the energy split
bench at commit 91932aa, column 15 extracted), the timing block 0.574 pJ
against 0.685 pJ. Fast-mode access at ss, 1.62 V, 0 C is 1.96 ns against
1.85 ns before (read_fast at commit 91932aa), set by a one read, which the
latch's NMOS now times from the spine's own edge.

19 Attempt 3: write path switching while WE is low
--------------------------------------------------

In a read-only cycle with WE low, the write decoder still passed every WCLK
edge to its enable spine en_b. The enable NAND's 24 um PMOS recharged en_b,
the gates of the sixteen word-line drivers and the spine wire in every
cycle, and both hold-off stages switched with it. A moving WA switched the
address buffers and predecoders, and a moving DIN switched the din_n
inverter of every write driver. The power_lp bench gave 1.978 pJ per read at
tt, 1.55 V.

Cause: WE entered the decoder only at the high-pair predecoder, whose NAND3
gates then hold every row select high. That keeps the word lines low, but
leaves en_b, the hold-off stages, the address buffers and the DIN inverters
free to follow their inputs. En_b with its wire carries about 120 fF, close
to 0.3 pJ a cycle at 1.55 V, which is what the read energy lost below. The
model's parameter file for tt charged half of it (E_WCLOCK_LP, 0.161 pJ),
because the model's write block run ends each cycle on the WCLK falling
edge, so one of its two idle cycles misses the recharge of en_b.

Fix: WE now gates each write input at its first stage, as the following
table gives. The bitline NANDs and the word-line drivers are unchanged.

=====  =============================================  ================================
Input  First stage                                    While WE is low
=====  =============================================  ================================
WCLK   hold1, a NAND of WCLK and WE                   hold1 high, hold2 low, en_b high
WA     NOR of WE inverted and WA, then an inverter    a0n to a3n low, row selects high
DIN    din_n, a NOR of WE inverted and DIN            din_n low, WBL and WBLB high
=====  =============================================  ================================

The hold1 NAND keeps the long-channel WCLK devices of the inverter stage it
replaces, so WCLK sees the same load there. The WE device of each gate sits
next to the node that the moving input would otherwise charge: the WE NMOS
on the output side of the hold1 stack, and the inverted-WE PMOS on the
supply side of each NOR's stack. The NOR PMOS are 0.84 um, as in the
inverters they replace, so the standby leakage stays where it was. What
still moves is capacitive coupling from the pins' own edges, such as the
bump on en_b from the gate of the 24 um PMOS, and that charge returns to the
supply on the opposite edge. The stack node of the enable NAND is charged
once, through the WCLK NMOS, in the first cycle with WE low after a write.

The WCLK device of the enable NAND's stack (xnw) is now 3 um instead of
6 um. WCLK then carries less gate, and xpw fights less current while en_b
rises, so the hold edge is 8 ps faster on the write_hold bench. The weaker
en_b fall and the stacked hold1 stage lengthen the hold-off by 0.17 ns at
ss, 1.45 V, which widens the same-address gap.

Two cuts failed on the way, both run on working trees after commit 65b33a2
that were not committed. The first gated WA with a NAND of WE and WA. It
worked, but the standby bench rose from 0.156 to 0.160 uA at ff, because
with every WA bit high at the end of that bench each NAND had two PMOS off
where the inverter had one. The second replaced the NAND with the NOR but
took a0t from the NOR output, which is the complement of WA. The array_lp
run at ss then wrote the wrong rows, with 560 bit errors of 752. The NOR now
drives a0n, and an inverter drives a0t.

The figures before and after the change are given below. Each run was
``signoff sim signoff/brulat.toml BENCH --corner C --schematic -j 1``, with
``--at vdd=1.55`` for power_lp and ``--at vdd=1.45`` for write_hold, so every
block ran from its schematic, because the drawn column does not yet follow
the column I/O of commit 65b33a2. The runs before the change are at commit
65b33a2, and the runs after it on the circuit of commit f481f29.

==========  ================  ==============  ======  ======
Bench       Corner            Figure          Before  After
==========  ================  ==============  ======  ======
power_lp    tt, 1.55 V        read_energy_pj  1.978   1.679
power_lp    tt, 1.55 V        power_uw        64.11   63.53
array_lp    ss, 1.45 V, 0 C   wwl_off_ns      0.2469  0.2352
array_lp    ss, 1.45 V, 0 C   same_gap_ns     1.071   1.236
array_fast  tt, 1.80 V, 25 C  wwl_off_ns      0.1297  0.1272
array_fast  tt, 1.80 V, 25 C  same_gap_ns     0.300   0.389
array_fast  ff, 1.98 V, 70 C  wwl_off_ns      0.0953  0.0953
array_fast  ff, 1.98 V, 70 C  same_gap_ns     0.161   0.228
write_hold  ss, 1.45 V, 0 C   hold_edge_ns    0.2412  0.2330
write_hold  ss, 1.45 V, 0 C   hold_off_ns     2.225   2.390
standby     ff, 1.98 V, 70 C  idd_ua          0.1558  0.1558
==========  ================  ==============  ======  ======

Every array run, and array_lp at fs and sf after the change, read 0 wrong
bits of 752, 0 in the same-address reads and 0 of 96 in the RA window.

The model bench (``signoff sim signoff/brulat.toml model --corner tt
--schematic -j 1``) on the circuits of the same two commits gave the
following energies per read over the read-only cycles of the read sequence.

=========  ============  ============  ============  ===========  ===========  ===========
Mode       Model before  Macro before  Error before  Model after  Macro after  Error after
=========  ============  ============  ============  ===========  ===========  ===========
Fast       2.768 pJ      2.946 pJ      6.0%          2.500 pJ     2.609 pJ     4.2%
Low power  2.068 pJ      2.195 pJ      5.8%          1.877 pJ     1.962 pJ     4.3%
=========  ============  ============  ============  ===========  ===========  ===========

In that run the write block gives E_WCLOCK of -0.048 pJ in fast mode and
-0.031 pJ in low-power mode, against 0.220 and 0.161 pJ before. The same
cycle window now counts the coupling charge of the WCLK rise without that
of the fall, which the supply takes back (entry 21 mends the run).

Write power
===========

20 Write bitlines recharged in every write
------------------------------------------

The power_fast bench, which writes random data in every other cycle, gave
330.1 uW at tt, 1.80 V and 100 MHz against the 300 uW of the project row
power_fast.

Cause: the write driver pulled one bitline of every bit low while WE was
high and returned both high when WE fell (WBL = NAND(WE, not DIN), WBLB =
NAND(WE, DIN)). Every write therefore recharged 16 bitlines of about 18 fF
(12 fF of wire estimate and 16 access drains), about 1.4 pJ at 1.80 V
whatever the data, and every WE edge switched the gates of both NANDs in
the 16 drivers. A write reaches every column of its row, and the cells of
the other rows have their word line low, so no cell needs the bitlines high
between writes.

Fix: each driver holds DIN in a latch that is transparent while WE is high,
and drives WBL and WBLB from the latch's two nodes through inverters. The
bitlines keep the last data written while WE is low, so a write charges the
bitline of a bit only when its data changed; the datasheet (section 6)
gives when a cycle with WE low can still move a write node. The stages are
given in the following table.

=================  ==============================================  =============================================
Stage              Devices                                         Reason
=================  ==============================================  =============================================
Latch input        clocked inverter, 0.84 um PMOS and 0.42 um      enables on the supply side, so a DIN that
                   NMOS stacks                                     moves while WE is low reaches inner nodes only
Keeper             clocked inverter, 0.84 um PMOS and 0.84 um      holds the latch as WE falls while DIN moves
                   NMOS stacks                                     on the same edge
Bitline inverters  1.68 um PMOS, 1.20 um NMOS                      PMOS as one PMOS of the former NAND, NMOS
                                                                   holds the low bitline below the former stack
=================  ==============================================  =============================================

DIN may change 0.5 ns after WCLK falls, on the same edge as WE. The WE pin
cuts the input's NMOS and turns on the keeper's PMOS directly, and we_n
follows one stage later. A latch that took the new DIN would move its
bitlines only after the word line is off, which is harmless, and the same
DIN edge with WE still high is what the din_hold record already bounds.
The block bench write_driver (benches/blocks/write_driver.sp) moves DIN
against the written data on the edge where WE falls. The latch kept the
written data at every corner, with WBL moving 7.7 mV at most (ff), so the
idle bitlines do not move either. The bench's bump_mv is the most that
the low bitline rises while the word line opens on a cell holding the
other value, and the single 1.20 um NMOS keeps it below the former stack's,
as the following figures give. The runs were ``signoff sim signoff/brulat.toml
write_driver --corner C -j 1`` (with ``--at vdd=1.45`` where given), at
commit bc58ad9 after the change and on a copy of commit 0dd7163 with the
bench added before it. Every figure is from the schematic driver and cell.

=================  ================  ================  ==============  ===============
Corner             bump_mv before    bump_mv after     race_fall_mv    idle_charge_fc
=================  ================  ================  ==============  ===============
tt, 1.80 V, 25 C                     86.3              4.9             0.05
ss, 1.62 V, 0 C                      64.5              3.3             0.08
ff, 1.98 V, 70 C   115.5             106.6             7.7             0.15
fs, 1.62 V, 70 C   80.3              75.5              4.4             0.16
sf, 1.98 V, 0 C                      92.4              5.4             0.04
ss, 1.45 V, 0 C                      54.7              3.4             0.07
fs, 1.45 V, 70 C   67.2              63.5              3.8             0.15
=================  ================  ================  ==============  ===============

The idle charge is what the driver and cell draw over eight DIN edges with
WE low, 1.43 fC at ff and 1.01 fC at fs before the change. The race figure
is the most that a high WBL falls after the edge, and the bench gives the
same for a low WBL rising (race_rise_mv, at most 1.1 mV after the change).
The former driver raised the low bitline in full as WE fell, 1980 mV at ff.

The macro runs before and after the change are given below. Each was
``signoff sim signoff/brulat.toml BENCH --corner C -j 1`` with ``--at
vdd=1.80`` for power_fast, ``--at vdd=1.55`` for power_lp and ``--at
vdd=1.98 --at temp=70`` for standby, with column 15 extracted and the other
blocks from their schematics. The runs before are at commit 0dd7163 and the
runs after on the circuit of commit bc58ad9.

==========  ================  ==============  ======  ======
Bench       Corner            Figure          Before  After
==========  ================  ==============  ======  ======
power_fast  tt, 1.80 V        power_uw        330.1   267.7
power_fast  tt, 1.80 V        read_energy_pj  1.908   1.908
power_lp    tt, 1.55 V        power_uw        61.29   49.47
power_lp    tt, 1.55 V        read_energy_pj  1.611   1.611
standby     ff, 1.98 V, 70 C  idd_ua          0.1565  0.1446
==========  ================  ==============  ======  ======

The standby bench stops with WE high and DIN all ones, where the former
NAND left a 2.0 um NMOS and two 1.68 um PMOS off in each driver and the
inverters leave one 1.20 um NMOS and one 1.68 um PMOS.

After the change the array runs read 0 wrong bits of 752, 0 in the
same-address reads and 0 of 96 in the RA window, with the hold and gap
figures below.

==========  ================  ==========  ===========
Bench       Corner            wwl_off_ns  same_gap_ns
==========  ================  ==========  ===========
array_fast  tt, 1.80 V, 25 C  0.1292      0.399
array_fast  ff, 1.98 V, 70 C  0.0974      0.242
array_lp    ss, 1.45 V, 0 C   0.2390      1.222
array_lp    fs, 1.45 V, 70 C  0.1699      0.654
array_lp    sf, 1.65 V, 0 C   0.1635      0.721
==========  ================  ==========  ===========

The write_hold bench at ss, 1.45 V, which holds the decoder alone, gave a
hold edge of 0.2330 ns and a hold-off of 2.390 ns, as in note 19. The
read_fast bench at tt, 1.62 V, 0 C read 0 wrong bits of 96, and with the
planted fault tests/faults/wdrv_polarity_slip.patch, which now exchanges the
inputs of the two bitline inverters, it read 96 wrong bits of 96
(row read_data_fast_typical, on a patched copy of commit bc58ad9).

The model charged 16 bitline rises each time WE fell after a write (note
11). It now holds the bitlines while WE is low and charges a rise only for
a bit whose data changes while WE is high. The driver latch powers up in
either state, so the model starts with unknown bitlines and its first write
pays for every bitline that it may raise. The write block run moves DIN
in its cycles with WE low, so E_WCLOCK holds what a moving DIN costs there.

21 Negative WCLK energy in the write block run
----------------------------------------------

The model bench at tt at commit 7e9352a gave E_WCLOCK of -0.040 pJ in fast
mode and -0.025 pJ in low-power mode. The same bench at commit 0dd7163,
before the driver change, gave -0.048 pJ and -0.031 pJ, so the error came
with the WCLK gating of note 19, after which no run of the block wrote the
parameter files.

Cause: the idle cycles were cycles 0 and 1. WCLK starts low, so cycle 0
held a WCLK rise, whose coupling returns charge to the supply, without the
WCLK fall that takes it back. With WCLK gated by WE nothing else switches in
those cycles, so that half pair set the figure. The energy of a window was
also summed from the first to the last time point inside it, while the
cycles' ends fall inside clock edges. In the write block run of the model
bench at commit 7e9352a the steps lost at the ends took 0.02 pJ from
cycle 1.

Fix: the block run holds WE low for cycles 0 to 2 and takes cycles 1 and 2,
each with a whole WCLK pair and one DIN edge, and every block energy is
read from the running integral at the window's ends. E_WCLOCK is now
0.0094 pJ in fast mode and 0.0074 pJ in low-power mode (model bench at tt
at commit 905310e). The integral at the window's ends also moved the other
energies of the block runs and of the transistor reads, as the following
table gives.

==================================  ===========  ===========  ===========
Figure, model bench at tt           0dd7163      7e9352a      905310e
==================================  ===========  ===========  ===========
E_BITLINE, fast mode                0.0869 pJ    0.0882 pJ    0.0882 pJ
E_WRITE, fast mode                  0.529 pJ     0.519 pJ     0.491 pJ
Model energy per read, low power    1.853 pJ     1.685 pJ     1.716 pJ
Macro energy per read, low power    1.911 pJ     1.750 pJ     1.763 pJ
read_energy_error_lp_pct            3.07         3.73         2.66
==================================  ===========  ===========  ===========

Each run in the table was ``signoff sim signoff/brulat.toml model
--corner tt -j 1``, the one at commit 0dd7163 on a copy of that commit. The
energy per read is the mean of the read-only cycles 2 to 7 of the read_lp
sequence. Cycle 2 holds the WE fall that follows the sequence's writes, so
the driver change took the restore of note 11 out of both the model's and
the transistors' figure, about 0.16 pJ of the mean.

The parameter files of the five corners (model/params) were written again
by ``make model-params`` at commit 905310e, which also brings their timing
fields to the circuit of notes 18 and 19. Their E_WCLOCK lies between
0.0009 and 0.0125 pJ over the corners and modes.

Simulation accuracy
===================

22 Low-power read figures moved by a circuit change that they do not see
-------------------------------------------------------------------------

After the write path change of entry 19, the low-power read access at tt,
1.55 V went from 2.437 to 2.550 ns and its DOUT hold from 2.071 to 2.169 ns
(read_lp, ``signoff sim signoff/brulat.toml read_lp --corner tt --at
vdd=1.55 --at temp=25``, at commits 41a09dc and 0dd7163), although no read
node touches the write decoder or driver, and the model's low-power access
error rose from 3.7 to 8.0%.

Cause: read_lp kept its largest step at the 0.25 ns print step (entry 13).
The long-channel stages of the low-power delay chain have edges of several
hundred ps, and at that step their timing followed where the time points of
unrelated edges happened to fall. With inner nodes saved, RWL_EN_B fell
between 1.316 and 1.421 ns after RCLK in four identical read cycles of one
run. The same two decks run again with a largest step of 0.05 ns gave the
following times of DOUT bit 0 crossing half supply in cycle 4, in ns.

==============  ============  ============  ============
Circuit         0.25 ns step  0.10 ns step  0.05 ns step
==============  ============  ============  ============
41a09dc         2.419         2.328         2.289
0dd7163         2.501         2.344         2.287
==============  ============  ============  ============

At 0.05 ns the two circuits agree within 2 ps and the four cycles within
11 ps. The fast-mode read deck, run again at tt, 1.62 V, 0 C with a 0.02 ns
step against its 0.1 ns, moved access by 3 ps (1.548 against 1.551 ns) and
DOUT hold by 20 ps (1.317 against 1.297 ns, the 0.1 ns figure the shorter).
The decks were the run decks of signoff sim with a changed .tran line and
inner nodes saved, run by hand.

Fix: read_lp takes a largest step of 0.05 ns, which costs about four times
the time points (7,000 against 1,900). Its figures at the 0.25 ns step, in
the CI runs and records before this entry, read access up to 0.2 ns long
and DOUT hold long by as much, which is the unsafe side for hold. The model
bench's own low-power reads keep their 0.1 ns step, within about 50 ps of
the finer one.

Column read under mismatch
==========================

23 Far-cell zero read over the column's share under mismatch
------------------------------------------------------------

The column_read bench at ss, 1.62 V, 0 C with 50 mismatch samples gave RWL
to DOUT of 0.720 to 0.841 ns, sigma 25.6 ps, against 0.749 ns without
mismatch, and 6 samples over the column's share of 0.8 ns (``signoff sim
signoff/column.toml column_read --corner ss --samples 50 -j 2`` at commit
549003b, extracted column). The slow read is a zero from word 15 after a
one. No row of the read path ran mismatch before.

Cause: the output path after LAT_EN held most of the share. In the run
without mismatch LAT_EN crossed half supply 0.271 ns after RWL, with RBL
already at 0.44 V. LAT_B followed 0.109 ns later, held 0.222 ns after LAT_B
and DOUT 0.148 ns after held. The minimum local inverter drove LAT_B into the
gate of pi2, and two 1.26 um PMOS in series raised held against the gates of
the DOUT driver and the feedback inverter. In the worst sample (2) LAT_EN
came 52 ps late from the timing block's own mismatch, and the output path
added 53 ps more, most of it in LAT_B.

Fix: the sizes were first tried by hand on copies of the run deck of that
command, with the devices of the extracted column and of the fifteen
schematic column I/Os resized and the drawn junction areas kept, so the
figures below are estimates at ss, 1.62 V, 0 C without mismatch.

=====  ============================================  ================  ================
Trial  Change against commit 549003b                 Zero after a one  One after a zero
=====  ============================================  ================  ================
-      none                                          0.749 ns          0.524 ns
a      LAT_B inverter an inv2 (entry 24)             0.751 ns          0.589 ns
b      LAT_B inverter NMOS 0.84 um (entry 24)        0.722 ns          0.552 ns
c      DOUT driver NMOS 1.26 um                      0.726 ns          0.532 ns
d      pi1 2.10 um alone                             0.693 ns          0.525 ns
e      pi2 2.10 um alone                             0.724 ns          0.523 ns
f      pi1 and pi2 1.68 um                           0.694 ns          0.524 ns
g      pi1 and pi2 2.10 um                           0.664 ns          0.524 ns
h      f and feedback PMOS 0.42 um                   0.684 ns          0.519 ns
i      f and LAT_B inverter NMOS 0.84, PMOS 0.42 um  0.640 ns          0.529 ns
j      i and feedback PMOS 0.42 um                   0.629 ns          0.523 ns
k      j and DOUT driver NMOS 1.26 um                0.605 ns          0.532 ns
=====  ============================================  ================  ================

Trial j was taken. pi1 gains more than pi2, because RBL is still falling
when LAT_EN opens the latch. Both are 1.68 um, which is as far as the input
pair reaches down to the rbl line without moving the rows below, so pi1 now
takes its gate contact on that line. The LAT_B inverter is skewed, with two
0.42 um NMOS fingers (the second stands left of the lower row with no PMOS
under it) and a 0.42 um PMOS, so that it loads the LAT_EN spine as the inv1
did. Its rising edge, now 77 ps later at ss, only turns pi2 off and the
keeper's NMOS on after LAT_EN has already shut the latch's NMOS, and RBL
rises 0.96 ns after LAT_EN falls (0.41 ns at ff, 1.98 V, 0 C). The feedback
PMOS only raises back, which the keeper needs once LAT_EN is low, and at
0.42 um it takes 0.42 um of gate off held. A 1.26 um driver NMOS (trial k)
would add 24 ps, but it needs a taller lower row, which moves the PRE_B,
LAT_EN and DOUT ports.

With the column drawn and extracted again, column_read gave 0.649 ns at ss
(0.618 to 0.716 ns over the 50 samples, sigma 19.9 ps, worst sample 10),
0.432 ns at tt and 0.314 ns at ff, against 0.749, 0.493 and 0.366 ns before
(``signoff run -j 2 signoff/column.toml`` at commit 27b2ad4, which passed
with 143 devices and 40 ports matching and 92.6 fF of wiring). In the ss
run without mismatch LAT_B now follows LAT_EN by 0.082 ns, held LAT_B by
0.173 ns and DOUT held by 0.129 ns. The one-after-zero read, which LAT_EN
times through the latch's NMOS, stays at 0.528 ns. The new row
column_read_mismatch holds every one of the 50 samples to 0.8 ns, and
doc/column_mismatch.rst records both modes at ss and the earliest DOUT
departure at ff.

The macro benches gave the following, each ``signoff sim signoff/brulat.toml
BENCH --corner C -j 1`` with column 15 extracted, with ``--at vdd=1.55``
for power_lp and with the supply and temperature of the table for read_lp
and the sf run of read_fast. The runs before the change are at commit
549003b, and those after it on the circuit of commit 9f15c86. The figures
marked CI are those of the clean-clone CI run of commit d720491.

==========  ================  ===================  =============  =============
Bench       Corner            Figure               Before         After
==========  ================  ===================  =============  =============
read_fast   ss, 1.62 V, 0 C   access_ns            1.953          1.872
read_fast   ss, 1.62 V, 70 C  access_ns            1.918          1.860
read_fast   ff, 1.98 V, 0 C   dout_hold_ns         0.754          0.753
read_fast   ff, 1.62 V, 0 C   dout_glitch_pct      0.30           0.37
read_fast   ss, 1.62 V, 70 C  dout_glitch_pct      0.31           0.33
read_fast   sf, 1.62 V, 0 C   access_ns            1.649 (CI)     1.543
read_fast   sf, 1.62 V, 0 C   dout_glitch_pct      0.35 (CI)      0.40
read_lp     ss, 1.45 V, 0 C   access_ns            3.529 (CI)     3.405
read_lp     ff, 1.65 V, 0 C   dout_hold_ns         1.481 (CI)     1.481
read_lp     ff, 1.65 V, 0 C   dout_glitch_pct                     0.32
power_lp    tt, 1.55 V        power_uw             49.5 (CI)      50.5
power_lp    tt, 1.55 V        read_energy_pj       1.61 (CI)      1.639
==========  ================  ===================  =============  =============

Fast-mode access at ss is still set by the zero read of column 15, and the
schematic columns went from 1.902 to 1.840 ns. Both holds stay where they
were, because a one read, timed by LAT_EN through the latch's NMOS, still
moves DOUT first. In column_read at ff, 0 C the faster zero read leaves its
old word 33 ps after the one read at 1.98 V in fast mode and 59 ps after it
at 1.65 V in low-power mode, from the RCLK pin. The DOUT excursion in
repeated reads rose by up to 0.07 points, to 0.40% of VDD at sf against a
limit of 10%. A read costs 0.028 pJ more, from the wider gates that LAT_B
and RBL switch in every column. Every read bench read 0 wrong bits of 96.

The one read still limits DOUT hold under mismatch. In the record of
doc/column_mismatch.rst the earliest departure at ff, 1.98 V, 0 C in fast
mode falls 25 ps below the run without mismatch, to 0.736 ns, and 5 of the
50 samples of that testbench are under the datasheet's t_oh of 0.74 ns. The
macro's own hold there, 0.753 ns, is 8 ps shorter than the testbench's. This
path was not changed here (0.760 ns without mismatch before, 0.761 ns after)
and is left open. Estimated as in the trials above, xni1 and xni2 at 0.63 um
would delay the departure by 8 ps and slow the one-after-zero read at ss by
31 ps, which stays under the zero read, and a 1.26 um driver PMOS would
delay it by 2.5 ps only.

24 LAT_B inverter sized up on the LAT_EN spine
----------------------------------------------

The first trial drew the local LAT_B inverter as an inv2 (0.84 um NMOS,
1.68 um PMOS). The zero-after-one read stayed at 0.751 ns against 0.749 ns,
and the one-after-zero read went from 0.524 to 0.589 ns (estimates of entry
23, ss, 1.62 V, 0 C).

Cause: the sixteen column I/Os load the LAT_EN spine, and 1.26 um more gate
in each delayed LAT_EN by 39 ps and slowed its edge. What LAT_B gained,
LAT_EN lost, and the one-after-zero read, which the latch's NMOS takes from
the spine directly, lost 65 ps. The NMOS alone at 0.84 um (trial b) still
delayed LAT_EN by 11 ps and the one-after-zero read by 28 ps.

Fix: the inverter is skewed, with 0.84 um of NMOS and a 0.42 um PMOS, so
the spine carries 1.26 um of its gate in each column as before. LAT_EN then
crosses half supply 5 ps earlier than before, because the NMOS gates are
0.15 um long against 0.18 um, and LAT_B falls 41 ps sooner.

25 Read figures off by up to 26 ps under a step cap alone
---------------------------------------------------------

The step caps of the read benches were checked against much finer steps on
the run decks of ``signoff sim signoff/brulat.toml read_lp`` and
``read_fast`` at commit 549003b, with only the .tran line and the options
changed and ngspice run by hand with signoff's start-up file. Access and
DOUT hold, in ns, with the time of the transient analysis, were the
following.

=========================================  ============  ============  ============  ==========
Deck                                       Access (ns)   Hold (ns)     Analysis (s)  Points
=========================================  ============  ============  ============  ==========
read_lp, tt, 1.45 V, 0 C, 0.02 ns step     2.816         2.499         654           17,189
read_lp, tt, 0.05 ns step (entry 22)       2.835         2.506         256           6,987
read_lp, tt, 0.25 ns step, trtol = 1       2.822         2.496         130           3,185
read_lp, tt, 0.10 ns step, trtol = 1       2.824         2.503         190           4,889
read_lp, ff, 1.65 V, 0 C, 0.02 ns step     1.643         1.475         not kept      not kept
read_lp, ff, 0.05 ns step (entry 22)       1.670         1.481         not kept      not kept
read_lp, ff, 0.25 ns step, trtol = 1       1.651         1.474         not kept      not kept
read_fast, ff, 1.98 V, 0 C, 0.01 ns step   0.822         0.749         403           10,240
read_fast, ff, 0.10 ns step                0.837         0.753         60            1,443
read_fast, ff, 0.10 ns step, trtol = 1     0.823         0.750         113           2,400
=========================================  ============  ============  ============  ==========

Cause: a step cap alone does not bound the error at the slow edges.
ngspice's truncation error tolerance is loose by default (trtol = 7), so
even under a 0.05 ns cap the edges of the low-power chain were placed up to
26 ps late, and both read benches read DOUT hold 4 to 6 ps long, the unsafe
side of the dout_hold rows.

Fix: both read benches run with trtol = 1. read_lp goes back to a 0.25 ns
cap, which reads access within 8 ps and hold within 3 ps of the finest deck
at half the cost of the 0.05 ns cap, and read_fast keeps its 0.1 ns cap and
costs about twice as much, within 2 ps. The model bench and the wire
crossing take the option with the read bench's .tran line. The full-array
benches were not changed: trtol = 1 doubled their time points, and their
RA window reads use a grid of breakpoints instead (entry 26).

26 RA window reads timed at the array benches' largest step
------------------------------------------------------------

Once the ra_window rows judged each window read at t_acc (every bit past
VDD/2 by then and at its level at 90% of the cycle), array_lp failed 24 of
its 96 window bits at ss (``signoff sim signoff/brulat.toml array_lp
--corner ss -j 1`` at commit b560b03, macro with the extracted edge column).
Every failing bit was falling, in the reads of cycles 55 to 57, whose last
DOUT crossing of half supply came 3.71 to 3.76 ns after RCLK against the
3.61 ns t_acc. Cycle 55 moves no RA near the edge, and reads of the main
sequence in the same run crossed as late as 3.92 ns, against 3.53 ns from
read_lp at the same corner.

Cause: the largest step of the array benches, 4 ns in low-power mode and
1 ns in fast mode (entry 13), is the coarse step of entry 22. The sample at
90% of the cycle never saw it, because DOUT has long settled there.

The run decks of signoff sim were run again by hand at ss with a changed
step, and gave the following latest crossings of half supply in the window
reads, in ns after RCLK.

============  ==============  =========================  ===================
Mode          Bench's step    Breakpoints every 0.05 ns  0.05 ns whole run
============  ==============  =========================  ===================
fast          1.973           1.894                      not run
low power     3.757           3.505                      3.516
============  ==============  =========================  ===================

The breakpoints ran from 0.3 ns before each window edge to 3.0 ns after it
in fast mode and 4.5 ns after it in low-power mode. The low-power deck at a
0.05 ns largest step took 48,060 time points against 7,419.

Fix: scripts/gen_stimulus.py types a PWL source on a node of its own into
the array stimulus, with a corner every 0.05 ns from 0.2 ns before each
window edge to 0.5 ns past t_acc. Every corner is a breakpoint, so the step
stays under 0.05 ns there, and the rest of the run keeps its own step. The
two benches then gave no wrong bit at ss, with the latest window read at
1.909 ns in fast mode and 3.528 ns in low-power mode (the same commands at
commit ef8baa8). The other figures of the two runs did not move, and the
time points rose from 6,389 to 7,534 and from 7,419 to 9,413.

The RA searches of the input timing record judge their timed reads against
t_acc too, and their low-power decks now take a 0.05 ns largest step
(``make input-timing-ra`` at commit ef8baa8). Fourteen of the sixteen
figures came out as before. The low-power hold with the RA bits rising went
from -0.11 to -0.10 ns at ss and from 0.03 to -0.05 ns at ff, where the
earlier first fail was an access of 1.770 ns against a 1.768 ns bound, 5%
over a reference read taken at the 0.25 ns step. No probe of the new
searches failed on access.

27 Model timing and energy of one supply
----------------------------------------

Every parameter of the model came from block runs at the corner's own
supplies (1.80 V and 1.55 V at tt), and VDD was read only by the check of the
supply range. At tt, 1.62 V the model gave the access of 1.80 V, 1.252 ns,
where the transistor macro with the extracted column gave 1.558 ns, 20%
later. The ff file was taken at 70 C, so its DOUT hold said nothing of ff at
0 C, where the transistors' hold is shortest.

Cause: one block run a mode, at one supply, and no temperature named in the
file.

Fix: the block runs are made at both ends of each mode's supply range (1.62
and 1.98 V in fast mode, 1.45 and 1.65 V in low-power mode) at the corner's
temperature, which the parameter file names. The model reads a time through
its reciprocal and every other parameter on a straight line in VDD between
the two ends. Block runs at tt in the middle of each range gave the following
against the two ways of reading the ends (working tree of commit 969ad74,
``brulat.modelparams.mode_parameters`` at 1.80 and 1.55 V with the header of
``make model-params``).

=====================================  ===========  ==============  ===============
Figure                                 Block run    Time through    Straight line
                                       at mid       its reciprocal  in the time
=====================================  ===========  ==============  ===============
Access, fast mode, 1.80 V              1.256 ns     +1.1%           +4.5%
DOUT hold, fast mode, 1.80 V           1.034 ns     +1.0%           +4.6%
Access, low-power mode, 1.55 V         2.336 ns     -0.04%          +2.4%
DOUT hold, low-power mode, 1.55 V      2.024 ns     +0.7%           +3.2%
=====================================  ===========  ==============  ===============

The energies on a straight line were within 1.4% of the block runs at mid
supply, and the leakage within 5%. The hold read through the reciprocal lies
10 and 14 ps above the block run at mid supply, inside the 20 ps by which
T_HOLD is taken below the fastest block path (entry 14). At the same
supplies the CI run of commit d720491 gave the transistors 1.269 and
2.316 ns of access and 1.079 and 2.052 ns of hold, against the model's
1.269 and 2.335 ns and 1.044 and 2.038 ns.

28 Model access earlier than the transistors
--------------------------------------------

The record of commit 523b875 (``make model-hold``) had the model's fast-mode
access below the transistors' at every corner, by 9 to 68 ps (1.885 against
1.953 ns at ss). The macro's read deck at ss, 1.62 V, 0 C was run by hand
with the spines, the word lines and the bitlines and latch nodes of columns
0 and 15 saved, beside the block decks, on the working tree after commit
549003b. Four causes were found, the last the largest.

- The output block replayed LAT_EN as a ramp over the whole swing that
  lasted the spine's 10 to 90% time, so its edge was 25% fast.
- The clock path block's fifteen other column I/Os read a one in every
  cycle, so no latch flipped as LAT_EN rose. With every latch flipping,
  LAT_EN at tt, 1.62 V crossed half supply 7 to 10 ps later.
- The output block opened the latch on a settled RBL. In the macro at ss,
  1.62 V, 0 C and a 0.02 ns step, LAT_EN crosses half supply with the
  schematic column's RBL at 0.77 V, still above the trip of 0.72 V, and
  the drawn column's at 0.35 V. Opening the latch as the macro does
  lengthened LAT_EN to DOUT by 4 ps at tt, 1.62 V and 6 ps at ss, 1.62 V.
- The model bench's transistor reads took read_fast's largest step of
  0.1 ns. At ss, 1.62 V, 0 C the zero read's access was 1.953 ns at that
  step and 1.895 ns at 0.02 ns. At 0.1 ns LAT_EN crossed half supply
  1.046 ns after PRE_B in cycle 4 and 1.015 ns in cycle 2, which reads the
  same word after the same one; at 0.02 ns both took 1.002 ns. At tt,
  1.62 V, 25 C the access was 1.558 ns at 0.1 and 0.05 ns and 1.540 ns at
  0.02 ns. The block runs, at 0.05 ns, gave LAT_EN 1.010 ns after PRE_B at
  ss, 1.62 V, 24 ps earlier than at 0.1 ns. The low-power read at tt, 1.45 V
  gave 2.759 ns at read_lp's 0.05 ns and 2.739 ns at 0.02 ns, and its DOUT
  hold moved by 5 ps.

Fix: the output block replays LAT_EN over 1/0.8 of its 10 to 90% time, and
the clock path block flips all sixteen latches in its timed cycles. The
flips come before the address cycles, because with them in the same cycles
the latches' coupling into the spine moved charge between the probes' supply
and the main one and took 0.013 pJ from E_ADDRESS at tt, 1.62 V. The
leakage is taken six periods after the last flip, because the probes'
supply was still settling 20 ns after one and raised I_LEAK at tt, 1.62 V
from 0.045 to 0.073 uA. A second
output run opens the latch a gap after the word line crosses half supply,
the gap being the clock path's LAT_EN less its word line, both from PRE_B,
and times LAT_EN to DOUT there (T_OUT_LATCH). The access is the later of the
word line, RBL fall and output from the trip, and of LAT_EN and that output.
The model bench's fast-mode transistor reads cap read_fast's step at
0.02 ns, and the block runs take the same step in fast mode and read_lp's
0.05 ns in low-power mode. The block runs at ss, 1.62 V then give an access
of 1.899 ns against the transistors' 1.895 ns at 0.02 ns.

The record made on the circuit of entry 23, at the CI commit's code
(``make model-record`` at commit 0005eaf, doc/model_record.rst), has the
model's DOUT hold 14 to 45 ps under the transistors' at all twenty points,
and its access at most 0.05% early (ss, fast mode, 1.62 V, 1 ps) and at
most 2.5% late. The read benches themselves now hold ngspice's truncation
error tight (entry 25), and the model bench's transistor reads take that
option beside their own step cap.

Two block runs stopped with ngspice's step too small once the step was
shared: the clock block at ss, 0.02 ns, at the end of the run, and the
low-power output block at ss, 0.05 ns, on a source's edge, both where the
time fell on a whole number of steps. The block runs take their largest step
2% under the print step.

The model bench at tt (``signoff sim signoff/brulat.toml model --corner tt
-j 1``, two ngspice runs at a time) took 336 s of wall time and 443 s of CPU
at commit 549003b, with two block sets and two transistor reads, and 835 s
and 1,658 s at the working tree after commit 969ad74, with four of each, on
a machine that other simulations loaded to a load average of 7 to 8. The
low-power reads took 5.4 minutes of it, the fast reads at 0.02 ns 4 minutes
and the block runs 4.5 minutes.

Drawn macro
===========

Entries 29 to 33 were met while the whole macro was drawn (layout/brulat.py
and one script a block, `make layout`). Their figures come from the macro
extracted by Magic, capacitance only, unless they say otherwise.

29 Column implant short of its own pitch
----------------------------------------

Sixteen copies of the drawn column side by side failed psdm.1 at 165 places
in KLayout's deck, every one on a cell's supply edge between two columns.

Cause: the p-tap implant on the right of each cell stopped at 6.575 um, so
that of the next column's left tap stood 0.025 um away, far under the
0.38 um spacing. The column had only ever been checked alone.

Fix: the right tap implant runs to the 6.60 um pitch and merges with the
next column's. The read decoder's driver implant runs to its edge at x = 0
for the same reason and abuts column 0's.

30 Periphery under Magic's full rules
-------------------------------------

Each periphery block passed KLayout's deck before Magic's full rules, and
Magic then failed several of them on the same few rules.

Cause: Magic wants a poly contact 0.235 um from P diffusion (licon.9 with
psdm.5a) where KLayout's deck asks 0.19 um, a tap contact 0.12 um in from
the tap's end, li 0.08 um past a row of licons that it treats as one
contact area, and mcon 0.19 um apart where licon may be 0.17 um. Two
placements also moved shapes off the 5 nm grid: mirrored rows placed at
r x 1.86 in floating point (a 1 nm step at y = 14.88) and folded fingers on
a 0.465 um pitch.

Fix: gate contacts beside a PMOS sit 0.32 um from its edge, tap contacts
and li ends keep Magic's margins, mcon rows have their own 0.36 um pitch,
and every placement is snapped to the 5 nm grid. In the address latch,
pin drops grouped by x alone had joined two latch nodes in different rows
into one met2 line (LVS found 42 nets against 43); drops are now grouped by
x and row.

31 Drawn timing block half again slower than its schematic
----------------------------------------------------------

The first drawn macro read in 2.310 ns at tt, 1.62 V, 0 C in fast mode
(`signoff sim signoff/brulat.toml read_fast --corner tt`, working tree
before commit 6ba9eac). The same deck on the schematic macro with no wire
estimate read in 1.386 ns, and DOUT hold grew by as much.

Cause: the timing block's own wires. A deck of the timing block alone, its
schematic beside its extraction at tt, 1.62 V, 0 C with the macro's
extracted loads on its outputs, gave RWL_EN_B 0.983 ns against 0.627 ns and
LAT_EN 1.974 ns against 1.236 ns after RCLK. Every stage of the chain was
30 to 100% slower, since each minimum inverter and long-channel stage now
drives 2 to 8 fF of wire beside a gate load of about 1.5 fF. The macro's
spines also came out heavier than their estimates (PRE_B 25.8 fF, LAT_EN
47.1 fF, RWL_EN_B 15.0 fF against 12 fF each).

Fix: the block was set again for its drawn wires. The four inverters of the
short T_p chain and two of the three long-channel stages are gone, the one
long stage left is 0.55 um long, the two T_l stages have their own length
(0.37 um at first, 0.22 um after entry 34), the RCLK input is an inv4 and
the last PRE_B stage is skewed toward its rising edge. The LAT_EN delay after RWL_EN_B was set 0.25 ns longer than
the schematic's, because the drawn word line and bitline are that much
slower. The same deck then gave RWL_EN_B 0.603 ns and LAT_EN 1.440 ns, with
the falling edges' non-overlap at least the schematic's in both modes, and
the drawn block has 12 fewer devices. At ss, 1.62 V, 0 C the macro then
read in 2.146 ns, and at 1.45 V in low-power mode in 3.529 ns.

32 Word lines three times their estimate
----------------------------------------

Each read word line carries 29.2 fF of wire in the extraction, and each
write word line 34.5 fF, against the 9 fF that the schematic benches
estimated for all 16 columns. Read bitlines came out lighter (8.5 fF against
12 fF).

Cause: the met1 word lines run 105.6 um at 0.23 um width with the other word
line of the row 0.14 um away, over the cells' poly and li, so coupling to
the neighbour and the cell's own wiring carry most of it.

Fix: the read path was timed again on the drawn macro (entry 31). The
model's block runs no longer use estimates: each net between blocks carries
its capacitance in the macro's extraction, read from the cell netlist of the
same run.

33 Write-bitline crossing shorted to the supply
-----------------------------------------------

The planted fault that crosses bit 7's write bitlines between its driver and
the array first shorted WBLB to VDD, so LVS reported the supply instead of
the crossing.

Cause: the lower crossing wire in met1 ran 0.25 um above the array's top
edge, over the met1 pad of the cell's VDD contact on that edge.

Fix: the crossing runs 0.45 um above the edge, clear of the pads, and LVS
now reports only the two exchanged bitlines.

34 Read access at ss over the datasheet's t_acc
-----------------------------------------------

With the timing block of entry 31 the drawn macro read in 2.146 ns at ss,
1.62 V, 0 C and in 3.529 ns at 1.45 V, over the rows access_fast_datasheet
(1.91 ns) and access_lp_datasheet (3.44 ns) that hold the datasheet's t_acc
(``signoff sim signoff/brulat.toml read_fast --corner ss`` and ``read_lp``,
commit 6ba9eac).

Cause: the output latch still opened 0.25 ns after the drawn bitline
crossed half supply at tt, a margin carried over from the schematic, while
DOUT never moved on a zero read after a zero (0.35% of VDD at ss).

Fix: the two T_l stages were shortened in steps, each read at ss, 1.62 V,
0 C on a copy of the tree: 0.30 um gave 2.014 ns, and 0.22 um gives
1.892 ns, with 3.134 ns at 1.45 V in low-power mode and the DOUT excursion
still 0.35% at ss and 0.39% at sf. The planted fault that shortens T_l had
drawn the two stages at the minimum length, which now leaves DOUT quiet
(0.34% at tt, 0 C, 1.62 V), so the fault now takes LAT_EN from RCLK(T_p)
instead, and DOUT then pulses to 102% of VDD.

35 Address latch closing late
-----------------------------

The drawn macro's latch closed 0.262 ns after RCLK at ss, 1.62 V, 0 C in
fast mode (``signoff sim signoff/brulat.toml array_fast --corner ss``,
commit 6ba9eac), over the 0.25 ns of the row hold_latch_fast.

Cause: OPEN carries 12.6 fF of drawn wire, and the NOR's one 1.26 um RCLK
pull-down set its fall, after which CLOSE only starts to rise. A deck of
the latch alone at ss, its schematic beside its extraction, gave CLOSE
within 0.3 V of VDD 0.241 ns after RCLK against 0.139 ns.

Fix: the RCLK pull-down went to 2.52 um, drawn as two fingers on one
drain, which gave 0.186 ns in the same deck. At 1.45 V, the low-power row's
supply, it still gave 0.237 ns, and the macro adds about 20 ps of RCLK pin
wire to the 0.25 ns row hold_latch_lp. The CLOSE pull-up is now 7.56 um in
three fingers and the RCLK pull-down 2.74 um (1.37 um a finger, the widest
that keeps the shared gate contact 0.19 um from the diffusion), and the
deck gives 0.159 ns at 1.62 V and 0.202 ns at 1.45 V.

36 Read word line slow under its drawn wire
-------------------------------------------

A deck of the read decoder alone at tt, 1.62 V, 0 C, with 45 fF on the
selected word line (its 29.2 fF of drawn wire and sixteen read-buffer
gates), gave RWL_EN_B falling to RWL rising in 0.404 ns from the extraction
against 0.339 ns from the schematic, on the read access path that holds
only 18 ps to its row at ss (entry 34).

Cause: the inv4 driver was sized for 9 fF of estimated wire. Growing only
the rising-edge devices (driver and group gate PMOS) slowed the fall to
0.409 ns, because the larger driver loads the row NAND's output, which one
0.84 um PMOS pulls up.

Fix: the RWL driver is 5.88 um PMOS and 2.52 um NMOS, the row NAND 1.68 um
NMOS and 1.47 um PMOS, and the group gate's PMOS stack 5.74 um. The deck
gives 0.305 ns rising and 0.360 ns falling. The decoder grew from 12.94 to
15.00 um wide, and 120 um of gate, of which about 13 um switch on each
read.


37 Write word line off late in low-power mode
---------------------------------------------

The drawn macro takes WWL under 0.4 V 0.2725 ns after WCLK falls at ss,
1.45 V, 0 C (``signoff sim signoff/brulat.toml array_lp --corner ss``, commit
9819c5f), over the 0.25 ns of the row hold_wwl_lp. Fast mode gives
0.220 ns at ss, 1.62 V.

Cause: each write word line carries 34.5 fF of drawn wire and 32 access
gates, about 52 fF against the 45 fF that the 3.0 um pull-down was sized
for, and the block's own WCLK route (13.7 fF) and en_b spine (13.2 fF) add
about 14 ps each. A deck of the write decoder alone at that corner, with
52 fF on the selected line, gave 0.317 ns from the extraction against
0.304 ns from the schematic.

Attempt: the pull-down, the en_b pull-up and the WCLK NMOS were swept in
the schematic. Every one of the 16 pull-downs hangs on en_b, so a wider one
slows en_b as much as it speeds the line (4.5 um gave 0.309 ns against
0.304 ns), and the best sizes found gained 13 ps while slowing the rise by
0.18 ns. A buffered en_b was slower still. The block was left as it was.
Gating en_b per group of four rows with the high predecode, so that only the
selected group's pull-downs load it, is the change that remains; the row
stays pending.

38 Low-power DOUT hold under its row
------------------------------------

With the timing block of entries 31 and 34 the drawn macro holds DOUT
1.352 ns after RCLK in low-power mode at ff, 1.65 V, 70 C (``signoff sim
signoff/brulat.toml read_lp --corner ff``, commit d1f8092), under the
1.46 ns of the row dout_hold_lp. Fast mode holds
0.792 ns against 0.74 ns.

Cause: the low-power T_p now comes from one long stage where three stood,
so the output latch opens earlier after RCLK, and the hold, which the
latch's opening sets, shrank with it.

Attempt: the long stage at 0.75 um instead of 0.55 um raised the hold to
1.387 ns at that corner and the access at ss, 1.45 V only from 3.134 to
3.156 ns, but a gate that long does not fit the block's 0.42 um column
pitch (it fails licon.5 and poly.7, and LVS reads it as 0.67 um), so it was
not kept. A second pair of long stages in the low-power chain, which the
block's rows have room for, is the change that remains; the row stays
pending.

39 Reads with RA moving at the window's edges
---------------------------------------------

With RA moving 0.15 ns before and 0.10 ns after RCLK rises, the drawn macro
returns 20 wrong bits of 96 at ss, 1.62 V, 0 C in fast mode, whose reads of
the window take 2.379 ns against 1.875 ns for the read bench's, and 24
wrong bits at ss, 1.45 V in low-power mode (``signoff sim
signoff/brulat.toml array_fast --corner ss`` and ``array_lp``, commit
d7bd010). The clean-clone CI run of commit 9ef9449 gives the same at ss,
and 16 wrong bits at fs in fast mode and 24 at fs and 16 at tt and sf in
low-power mode, where the window's reads take no longer than t_acc, so
those are wrong words and not late ones. The rows ra_window_fast and
ra_window_lp read at t_acc (2.0 and 3.61 ns) and fail.

Cause: not analysed yet. The address path is slower once drawn, with 12 to
17 fF of wire on each of the eight address lines that the latch's minimum
output inverters drive, and the read decoder's predecoded lines carry 9 to
10 fF. In low-power mode the latch closes 0.225 ns after RCLK at that
corner, where the schematic closed in 0.187 ns, so an address launched
0.10 ns after RCLK may also reach the decoder before the latch shuts. Which
edge of the window fails has not been read from the runs.

Fix: none yet; both rows stand in signoff/pending.

40 Planted SPEED fault that stopped the model bench
---------------------------------------------------

The first clean-clone CI run of the drawn macro (commit 4249e0e) did not
catch the planted fault that ties the timing block's SPEED input to VDD:
the model bench stopped with "the macro's extraction has no capacitance on
pre_b", so the row model_access_lp gave no value instead of failing.

Cause: under a layout fault LVS no longer matches, and the extraction keeps
only the names of nets labelled in the macro's top cell. The model's block
runs read the wire of pre_b, lat_en, rwl_en_b, the word lines, rbl0 and the
write bitlines from the extraction by name, and those nets were labelled
only inside the blocks.

Fix: layout/brulat.py labels each of those nets on its metal in the top
cell. LVS still matches the clean macro, and in a copy with the fault
applied the extraction names pre_b again.
