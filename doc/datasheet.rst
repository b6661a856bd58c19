=====================================================
Brulat 16 x 16 two-port 8T SRAM macro, SKY130
=====================================================

Brulat is a 16-word by 16-bit SRAM macro with one read port and one write
port, for small tables that are read on every clock cycle. It is built from
8T cells in SKY130 with the nfet_01v8 and pfet_01v8 devices only. The read
bitline of each column is precharged while RCLK is low and swings rail to rail
during evaluate, so the macro has no sense amplifier, reference or self-timed
sense enable. A pin selects a fast mode (100 MHz, 1.62 to 1.98 V) or a
low-power mode (25 MHz, 1.45 to 1.65 V).

Each figure below names the run that made it and whether it comes from the
drawn macro extracted by Magic, from the schematic cell, or from the
real-number model. The whole macro is drawn, and its extraction carries the
wire capacitance of every net at the PDK's typical interconnect, with no
estimated load. The corners do not scale it. Section 5.4 adds the shift of
the kit's interconnect spread to the timing limits.

1 Features
==========

- 256 bits as 16 words of 16 bits, one read and one write in every cycle.
- A read returns the word from before the same cycle's write, also at the same
  address.
- Fast-mode read access 2.3 ns at most (1.88 ns at ss, 0 C, 1.62 V),
  low-power read access 3.75 ns at most (3.11 ns at ss, 0 C, 1.45 V), each
  limit covering the slow wire and the mismatch tail.
- 72.4 uW at 25 MHz and 1.55 V and 395 uW at 100 MHz and 1.80 V with a
  write every other cycle, DIN and WA held while WE is low, and 21 of the 32
  reads from words not yet written (section 6); 2.26 pJ per read in
  low-power mode with WE low in that cycle and the one before; 0.207 uA
  standby at ff, 1.98 V and 70 C.
- 9,339 um² drawn, 36.5 um² a bit, against 11,557 um² of cells for a
  flip-flop register file of the same size from the stock flow.
- A real-number SystemVerilog model (model/brulat.sv) and a self-test
  controller (rtl/brulat_bist.sv) with checkerboard and March C- tests.

2 Block diagram
===============

The read path and the write path share only the array.

::

    RA[3:0]        RCLK   SPEED                      WA[3:0]  WE  WCLK
       |             |      |                           |      |    |
   +---v---------+ +-v------v-----+                 +---v------v----v--+
   | read address| | timing block |                 | write decoder    |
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

3 Pins
======

The macro has the following pins.

============  =========  ================================================================
Pin           Direction  Function
============  =========  ================================================================
VDD, VSS      supply     1.62 to 1.98 V in fast mode, 1.45 to 1.65 V in low-power mode
RCLK          input      Read clock. Precharge while low, evaluate while high
RA[3:0]       input      Read address, captured at the RCLK rising edge
DOUT[15:0]    output     Read data, valid one access time after RCLK rises, held through
                         precharge and into the next read
WCLK          input      Write clock, normally the complement of RCLK. The selected word
                         line is high while WCLK is high
WE            input      Write enable
WA[3:0]       input      Write address, stable while WCLK is high
DIN[15:0]     input      Write data, stable while WCLK is high
SPEED         input      1 selects fast mode, 0 selects low-power mode
============  =========  ================================================================

4 Operating conditions
======================

The macro runs in the following modes. Temperature is 0 to 70 C in both.

===========  =====  ===============  ==========
Mode         SPEED  VDD              Clock
===========  =====  ===============  ==========
Fast         1      1.62 to 1.98 V   100 MHz
Low power    0      1.45 to 1.65 V   25 MHz
===========  =====  ===============  ==========

SPEED may be 1 only while VDD is at least 1.62 V, so it is set to 0 before
the supply is lowered and raised only after the supply is up. SPEED changes
only while RCLK is low. Both clocks stop low. The system drives WCLK as the
complement of RCLK and launches RA, WA, WE and DIN from flip-flops on the
RCLK rising edge, so a write falls in the precharge half of its read cycle.

5 Timing
========

5.1 Read and write cycle
------------------------

RA is captured as RCLK rises. DOUT keeps the previous word until the output
hold time and then changes once to the new word, which is valid by the access
time. The write word line is high while WCLK is high, so WA, WE and DIN must
be set up before WCLK rises and held after it falls.

::

                      |<----- cycle, 10 ns in fast mode ----->|
   RCLK     __________/-------------------\___________________/-----------
   RA       ==== A1 ====X================= A2 ==================X=========
                |<--->| t_su(RA)
   DOUT     ====== A0 =====X??X============= word A1 ======================
                      |<-->| t_oh
                      |<----->| t_acc
   WCLK     ----------\___________________/-------------------\___________
   WA, WE,  ==== W0 ====X================= W1 ==================X=========
   DIN                  |<--- t_su(W) --->|                   |-| t_h(W)

t_acc and t_oh are taken from the RCLK rising edge, t_su(RA) and t_h(RA)
against it, t_su(W) against WCLK rising and t_h(W) against WCLK falling. In
the diagram every input moves 0.5 ns after RCLK rises, as it does from a
system flip-flop, which meets the holds by a wide margin. t_lead is how
long WCLK may rise before RCLK falls.

5.2 Read access and output hold
-------------------------------

The read access is the last DOUT bit's last crossing of VDD/2 after RCLK
rises, in reads that change every bit. The output hold is the first time any
DOUT bit moves 10% of VDD from its old word. The following table gives both
at each corner at the low end of each supply, from the drawn macro in the
clean-clone CI run of commit 9ef9449 (``bash .ci/run``, 2026-12-25), rows
access_fast and access_lp, each at 0 and 70 C. These are corner figures at
typical interconnect without mismatch, and section 5.4 adds the wire and
mismatch shifts.

======  ==========  ================  ===============  ================  ===============
Corner  Temp (C)    Fast access (ns)  Fast hold (ns)   Low-power access  Low-power hold
                    1.62 V            1.62 V           1.45 V (ns)       1.45 V (ns)
======  ==========  ================  ===============  ================  ===============
tt      0           1.526             1.398            2.484             2.294
tt      70          1.483             1.360            2.313             2.150
ss      0           1.875             1.698            3.114             2.839
ss      70          1.812             1.648            2.862             2.631
ff      0           1.239             1.142            1.969             1.840
ff      70          1.217             1.122            1.872             1.754
fs      0           1.516             1.368            2.424             2.207
fs      70          1.514             1.364            2.347             2.144
sf      0           1.595             1.485            2.708             2.544
sf      70          1.498             1.398            2.376             2.241
======  ==========  ================  ===============  ================  ===============

The output hold is shortest at the top of each supply range. At ff it is at
least 0.792 ns in fast mode (1.98 V, 0 C) and 1.353 ns in low-power mode
(1.65 V, 70 C), rows dout_hold_fast and dout_hold_lp of the same run at
both temperatures; the low-power figure is under its row (section 5.4).
Both read benches run with ngspice's truncation error held tight
(trtol = 1), within 8 ps of a step ten times finer (design notes, entry 25).

Access against supply at three corners is shown below (make datasheet-runs,
each corner at its own temperature). The curves were made on the schematic
macro with its edge column drawn, before the whole macro was drawn, and
were not made again; the drawn macro reads about 0.05 to 0.10 ns later than
they show at the low end of each supply (the table above).

.. image:: access_supply.png
   :alt: Read access against VDD at tt, ss and ff in both modes

5.3 Input setup and hold
------------------------

The least setup and hold of each input were found by bisection to 10 ps on
the transistor macro with the extracted column (``make input-timing``,
record doc/input_timing.rst). RA was searched with its four bits rising and
with them falling, at ss, 0 C and the low end of each mode's supply and at
ff, 70 C and the high end (``make input-timing-ra`` at commit ef8baa8, with
the read clocks of this release). An RA read passes only when it returns the
intended word and its last DOUT bit crosses VDD/2 for the last time within
the t_acc of section 5.4, timed from the RCLK pin as in section 5.2. The
write inputs were searched at commit b996735, setup at ss and hold at ff,
each moved alone in a cycle of its own. The write decoder and drivers have
changed since (WE gates WCLK, WA and DIN at their first stage, and each
driver latches DIN while WE is high), and the write inputs were not searched
again. Their figures below are those of the earlier write path, and the
sign-off rows that launch WA, WE and DIN 0.5 ns after the edge and bound the
word line's fall hold for the present one. In that search a read passed when
it returned the intended word within 5% of its normal access, and a write
when the target word took its data and the other word kept its own. A
negative figure means that the input may still change after the edge (setup)
or before it (hold). The search ran from -1 to +1 ns, and an input that
passed over the whole range is given as at most -1 ns. The table gives the
worse corner of each.

=================  ============  ==============  ===============  =====================
Input              Against       Fast mode (ns)  Low power (ns)   Worse corner
=================  ============  ==============  ===============  =====================
RA setup, rising   RCLK rising   0.09            0.11             ss, 0 C, low supply
RA setup, falling  RCLK rising   0.08            0.12             ss, 0 C, low supply
RA hold, rising    RCLK rising   -0.04           -0.05            ff, 70 C, high supply
RA hold, falling   RCLK rising   -0.01           -0.02            ff, 70 C, high supply
WA setup           WCLK rising   at most -1      at most -1       ss, 0 C, low supply
WE setup           WCLK rising   at most -1      at most -1       ss, 0 C, low supply
DIN setup          WCLK rising   at most -1      at most -1       ss, 0 C, low supply
WA hold            WCLK falling  -0.57           -0.80            ff, 70 C, high supply
WE hold            WCLK falling  at most -1      at most -1       ff, 70 C, high supply
DIN hold           WCLK falling  -0.01           -0.02            ff, 70 C, high supply
WCLK lead          RCLK falling  0.95            1.37             ff, 70 C, high supply
=================  ============  ==============  ===============  =====================

The searches above ran on the schematic periphery with the extracted
column and were not run again on the drawn macro. On the drawn macro the
sign-off rows give the following (clean-clone CI run of commit 9ef9449 (``bash .ci/run``, 2026-12-25), drawn
macro). The read address latch is closed (OPEN under 0.3 V and CLOSE within
0.3 V of VDD) at most 0.225 ns after the RCLK pin rises, and WWL
falls under 0.4 V at most 0.278 ns after the WCLK pin falls (rows
hold_latch and hold_wwl); the low-power word-line figure misses its 0.25 ns
row at ss (design notes, entry 37). The rows ra_window_fast and
ra_window_lp read six words a mode at every corner with every RA bit
moving both ways 0.15 ns before and 0.10 ns after RCLK rises, and every bit
of those reads must be past VDD/2 from the former t_acc (2.0 and 3.61 ns) to
the end of the cycle. At ss the drawn macro returns wrong bits in both
modes (design notes, entry 39), so the RA setup and hold of section 5.4 are
not met by the drawn macro at ss, and both rows stand in signoff/pending.
The write limits take the larger of the record and the word-line bound.
The WCLK lead was found only at ss and ff, so the limit stays at the 0.2 ns
that the same-address rows test at every corner.

5.4 Timing summary
------------------

The access and output hold limits cover the worst corner of section 5.2,
the wire at its worse end on every capacitor and the tail of local
mismatch, which no CI corner holds together. The drawn macro is extracted
at typical interconnect, and the CI corners do not scale it. The wire
shift is taken from the wire crossing (doc/crossings_wire.rst, ``make
crossings-wire`` at commit 9819c5f, drawn macro), whose slow case scales
every extracted capacitor by 1.40 at ss and whose fast case by 0.75 at ff,
against the same corner with the extraction as it is. The crossing ran
before the read decoder and address latch were grown (design notes,
entries 35 and 36), which moves the corner figure by 17 ps and the shift
by less. The mismatch shift is taken from the column's mismatch record
(doc/column_mismatch.rst, ``make column-mismatch`` at commit 27b2ad4, 50
fixed-seed samples of the extracted column with the schematic timing
block, address latch and decoder that clock it), which was not run again on
the drawn macro. It is the larger of three sigma and the worst of the 50
samples. The corner figures are those of the read benches at 0 C in the
clean-clone CI run of commit 9ef9449 (``bash .ci/run``, 2026-12-25) (drawn macro). The following table gives how
each limit is made up, in ns.

=====  =========  ======================  ======  ======  ========  =====  =========
Limit  Mode       Corner                  Corner  Wire    Mismatch  Sum    Published
=====  =========  ======================  ======  ======  ========  =====  =========
t_acc  Fast       ss, 0 C, 1.62 V         1.875   +0.273  +0.077    2.225  2.3
t_acc  Low power  ss, 0 C, 1.45 V         3.114   +0.461  +0.141    3.716  3.75
t_oh   Fast       ff, 0 C, 1.98 V         0.792   -0.071  -0.031    0.690  0.65
t_oh   Low power  ff, 0 C, 1.65 V         1.356   -0.119  -0.040    1.197  1.15
=====  =========  ======================  ======  ======  ========  =====  =========

Sigma is 23.3 ps and 44.0 ps for the access and 10.2 ps and 13.4 ps for the
hold, in fast and low-power mode. The worst sample sets the access shift
and three sigma the hold shift. The access limits are rounded up and the
holds rounded down. The drawn wire's spread moves the read far more than
the estimated wire did (+0.273 ns against +0.009 ns at ss in fast mode),
because every capacitor of the macro now scales, so t_acc and t_oh were
widened from 2.0, 3.61, 0.70 and 1.42 ns. The project rows keep the former
budget at the nominal wire: access_fast_datasheet and access_lp_datasheet
hold every sign-off run to 1.91 and 3.44 ns, and dout_hold_fast and
dout_hold_lp to 0.74 and 1.46 ns. The drawn macro meets all but the last,
which stands in signoff/pending (design notes, entry 38). The self-test
controller's constraints take the published 2.3 and 0.65 ns. Every other
access and hold figure of this datasheet is a corner figure of the drawn
macro at typical interconnect, with no mismatch, unless it says otherwise.

The input limits take the figures of section 5.3. The model checks them
and drives DOUT to X when one is broken. The following table gives every
timing limit.

=========  ===================================================  ===========  ===========  ====
Symbol     Parameter                                            Fast mode    Low power    Unit
=========  ===================================================  ===========  ===========  ====
t_acc      RCLK rising to DOUT valid, at most                   2.3          3.75         ns
t_oh       RCLK rising to DOUT leaving its old word, at least   0.65         1.15         ns
t_su(RA)   RA setup to RCLK rising, at least                    0.15         0.15         ns
t_h(RA)    RA hold after RCLK rising, at least                  0.10         0.10         ns
t_su(W)    WA, WE, DIN setup to WCLK rising, at least           0            0            ns
t_h(W)     WA, WE, DIN hold after WCLK falling, at least        0.25         0.25         ns
t_lead     WCLK rising before RCLK falling, at most             0.2          0.2          ns
=========  ===================================================  ===========  ===========  ====

WA, WE and DIN must stay stable while WCLK is high. The drawn macro does
not yet meet t_su(RA) and t_h(RA) at ss (section 5.3), nor the former
low-power t_oh budget of 1.46 ns at ff that its row holds, and both stand
in signoff/pending. The specification's
limits on read access are 4 ns in fast mode and 15 ns in low-power mode.

6 Power
=======

The specification's power figures come from the drawn macro in the
clean-clone CI run of commit 9ef9449 (``bash .ci/run``, 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 50 18 10 22

   * - Figure
     - Condition
     - Result
     - Limit
   * - Average power at 25 MHz: a random word read in every cycle, a random
       word written in every other cycle, DIN and WA held while WE is low,
       and 21 of the 32 reads from words not yet written
     - tt, 1.55 V
     - 72.4 uW
     - 100 uW
   * - Energy per read cycle, WE low in that cycle and the one before
     - tt, 1.55 V
     - 2.26 pJ
     - 1 pJ (stretch, missed)
   * - Average power at 100 MHz, with the same kind of stimulus (a write
       every other cycle, DIN and WA held while WE is low, 21 of the 32
       reads from words not yet written)
     - tt, 1.80 V
     - 395 uW
     - 300 uW (project row, missed)
   * - Energy per read cycle, WE low in that cycle and the one before, fast
       mode
     - tt, 1.80 V
     - 2.76 pJ
     -
   * - Standby current, clocks stopped low
     - ff, 1.98 V, 70 C
     - 0.207 uA
     - 5 uA

The power rows are the power_lp and power_fast benches over 32 cycles. They
do not bound a stimulus that writes every word before the window and moves
DIN and WA in every cycle, which can draw more; that stimulus has not been
run.

The drawn macro spends 38% more per read than the schematic macro with
estimated wire did (1.64 pJ), because its word lines and spines carry two
to four times the estimate (design notes, entry 32). The fast-mode row of
300 uW stands in signoff/pending.

The model takes its energy parameters from block runs at each corner
(section 8). At tt they give the following energies per event in pJ, at
both ends of each mode's supply (model/params of commit 9ef9449, ``make
model-params`` on the drawn blocks).

===========================================  ========  ========  ========  ========
Event                                        Fast      Fast      Low       Low
                                             1.62 V    1.98 V    1.45 V    1.65 V
===========================================  ========  ========  ========  ========
Read clocks and column I/O, every cycle      1.407     2.138     1.150     1.505
WCLK and write decoder, every cycle, WE low  0.007     0.001     0.006     0.008
Each RA bit that changes                     0.175     0.268     0.139     0.182
Each stored zero read (RBL fall, recharge)   0.056     0.085     0.045     0.059
Each DOUT bit that rises, 10 fF              0.050     0.075     0.040     0.052
Each DOUT bit that falls, 10 fF              0.021     0.032     0.017     0.022
Enabled write (latches, decoder, word line)  0.504     0.778     0.400     0.525
Each write bitline that rises                0.065     0.098     0.052     0.068
===========================================  ========  ========  ========  ========

The write drivers latch DIN while WE is high and keep their bitlines while
WE is low, so a write charges only the bitline of each bit whose data
changed. A DIN that changes on the edge where WE falls, as flip-flops on
RCLK launch it (section 4), can pass the latch before WE closes it, because
the WE pin carries the sixteen drivers and the write decoder and its edge is
slow; the first cycle with WE low after a write can then swing the write
bitlines once. Later cycles with WE low move no write node. The cycle in
which WE falls therefore costs more than the read-energy rows above. A cycle
after one with WE low that neither writes nor changes DOUT or RA, reading a
word of ones, costs 1.41 pJ in fast mode at 1.62 V and 1.16 pJ in low-power
mode at 1.45 V, with leakage added.

An average read of random data costs the parts below, summed by the model
from the parameter file before the whole macro was drawn; the picture was
not made again. doc/energy.rst gives the energy of each block
measured on the transistor macro, before and after the clocking was
reworked, and the least energy that this architecture allows.

.. image:: energy_read.png
   :alt: Energy of an average read by block at tt in both modes

7 Cell stability
================

The cell's hold SNM serves as its read SNM too, because the read port does
not disturb the latch. Write margin is the highest write-bitline voltage
that still flips the cell, the smaller of its two sides. Both come from the
schematic cell with the PDK's mismatch models, 1,000 fixed-seed samples a
case (doc/mismatch.rst, run of commit 42e0276).

============  ======  ========  ==========  ==========  =========  ==========  ==========
Figure        Corner  Temp (C)  Supply (V)  Least (mV)  Mean (mV)  Sigma (mV)  Limit (mV)
============  ======  ========  ==========  ==========  =========  ==========  ==========
Hold SNM      tt      25        1.45        507.6       563.2      16.4        250
Hold SNM      ss      0         1.45        515.3       568.5      16.3        250
Hold SNM      ff      70        1.45        488.0       550.2      16.6        250
Hold SNM      fs      70        1.45        553.8       618.6      11.8        250
Hold SNM      sf      0         1.45        422.9       476.2      16.4        250
Write margin  sf      0         1.45        507.6       651.5      45.8        150
Write margin  sf      70        1.45        513.6       657.6      45.8        150
Write margin  fs      0         1.45        245.6       390.4      45.8        150
Write margin  fs      70        1.45        253.6       400.3      46.4        150
============  ======  ========  ==========  ==========  =========  ==========  ==========

The butterfly and the write sweep of the worst sign-off samples are shown
below (make datasheet-runs, schematic cell, signoff's mismatch seeds 18 and 1).

.. image:: cell_curves.png
   :alt: Hold butterfly at sf and write sweep at fs, 0 C

The histogram of the case nearest its limit, write margin at fs and 0 C,
follows.

.. image:: mismatch_histogram.png
   :alt: Write margin at fs, 0 C, 1.45 V, 1,000 samples

8 Model
=======

model/brulat.sv is a real-number SystemVerilog model with the macro's pins.
Its read access follows the circuit's path. From PRE_B at the spine two
paths meet at the output latch, the word line with the RBL fall to the
latch trip and LAT_EN at the spine. DOUT moves once both have reached the
latch, so the access is the later of the two paths, each with its own
output stage:

   t_acc = t_clock + max(T_p + t_driver + C_RBL (VDD - V_trip) / I_read + t_out,RBL,  T_latch + t_out,LAT)

where t_clock runs from the RCLK pin to PRE_B at the spine, T_p is the
non-overlap to RWL_EN, t_driver the read word line at half supply, C_RBL the
larger read bitline of the schematic and the drawn column, V_trip the RBL
level that flips the output latch, I_read the cell's read current averaged
over that swing and T_latch the time from PRE_B to LAT_EN, both at the
spine. t_out,RBL is the latch and DOUT driver into 10 fF timed from RBL at
the trip with the latch open, and t_out,LAT the same stage timed from
LAT_EN with the latch opening onto an RBL that is still falling, as in the
macro. Each term comes from its own block run at the corner, on the drawn
blocks' own extractions, with each net between blocks loaded by its
capacitance in the drawn macro's extraction. The model prints which path
sets the access. LAT_EN sets it at tt at both ends of both supplies.

Every parameter is taken at both ends of each mode's supply range (fast
mode 1.62 and 1.98 V, low-power mode 1.45 and 1.65 V) at the corner's own
temperature: 25 C at tt, 0 C at ss and sf, and 70 C at ff and fs. The model
reads them at its VDD input through the share s = (VDD - VDD_low) /
(VDD_high - VDD_low) of the range. Each time T follows its reciprocal,
1/T = 1/T_low + s (1/T_high - 1/T_low), because a path's speed is close to
linear in VDD, and every other parameter follows a straight line. The
parameter file states the corner and its temperature.

The output hold is the faster of two block paths: a probe column I/O on the
real spine, and LAT_EN at the spine plus the output block. It is taken
20 ps lower than that, because the transistors' earliest DOUT bit moves by
8 to 14 ps from one read cycle to the next, so the model never shows a
longer hold than the transistors. The model drives the bits that change to
X from the output hold time to the access time. A broken input rule (setup
or hold, SPEED moving while RCLK is high, VDD outside the mode's range)
drives DOUT to X and prints the reason. Energy is summed per event with the
parameters of section 6.

``make model-params`` writes one parameter file a corner under
model/params/, and ``-I model/params/CORNER`` selects it. The model bench of
sign-off runs the block simulations at tt, the read benches' cycles on the
model in Icarus and on the drawn macro's extraction, at
both ends of each mode's supply, and the rows judge the worse end.

The model bench of the clean-clone CI run of commit 9ef9449 (``bash
.ci/run``, 2026-12-25) gives the following figures at tt, 25 C, with the
drawn blocks and the drawn macro simulated from their extractions in the
same run. The access is the latest of the read cycles that change every
DOUT bit, the hold the earliest, and the energy the mean of the six
read-only cycles of the read sequence.

=====================================  ============  ============  =======  ======
Figure                                 Model         Transistors   Error    Limit
=====================================  ============  ============  =======  ======
Read access, fast mode, 1.62 V         1.490 ns      1.508 ns      1.2%     15%
Read access, fast mode, 1.98 V         1.025 ns      1.037 ns      1.2%     15%
Read access, low-power mode, 1.45 V    2.387 ns      2.413 ns      1.1%     15%
Read access, low-power mode, 1.65 V    1.754 ns      1.764 ns      0.6%     15%
DOUT hold, fast mode, 1.62 V           1.308 ns      1.383 ns      5.4%     15%
DOUT hold, fast mode, 1.98 V           0.896 ns      0.954 ns      6.1%     15%
DOUT hold, low-power mode, 1.45 V      2.141 ns      2.235 ns      4.2%     15%
DOUT hold, low-power mode, 1.65 V      1.568 ns      1.636 ns      4.1%     15%
Energy per read, fast mode, 1.62 V     2.330 pJ      2.482 pJ      6.1%
Energy per read, fast mode, 1.98 V     3.525 pJ      3.763 pJ      6.3%
Energy per read, low power, 1.45 V     1.888 pJ      2.014 pJ      6.3%     15%
Energy per read, low power, 1.65 V     2.466 pJ      2.630 pJ      6.2%     15%
=====================================  ============  ============  =======  ======

The model's access is now 0.6% to 1.2% earlier than the transistors', inside
the 2% of the rows model_early_fast and model_early_lp; the cause of that
has not been analysed. Its hold is shorter at all four points, the safe
side, and its energy 6% low.

The record of every corner at both supply ends (doc/model_record.rst,
``make model-record`` at commit 0005eaf, each corner at its own
temperature, model against the transistor macro with the extracted column)
was made before the whole macro was drawn and was not made again. It gave
the following least margins over its twenty points.

=========================================  ==============================================
Figure                                     Least margin, where
=========================================  ==============================================
Model hold less transistors' hold          -14 ps, ff, low-power mode, 1.65 V
Model access early against transistors'    0.05% (1 ps), ss, fast mode, 1.62 V
Model access late against transistors'     2.5% at most, ff, low-power mode, 1.65 V
=========================================  ==============================================

The model never holds DOUT longer than the transistors in that record. The
committed parameter files of ss, ff, fs and sf were written by ``make
model-params`` at commit 969ad74, before the column's output path was
widened, and the record's runs took their parameters from their own block
runs.

9 Self-test controller
======================

rtl/brulat_bist.sv is a self-test controller in synthesisable
SystemVerilog for the macro's ports. It runs from the clock that drives
RCLK, with WCLK as its complement, and every output comes straight from a
register. A rising edge of start begins a run of 147 cycles: the 48-cycle
checkerboard sequence, in which each word is read in the cycle that writes
the inverse into the word below it and every inverse is then read back, and a
March C- over the 16 words, in which each read and its write share one cycle
on the same address. A read is compared with its expected word one cycle
after DOUT is sampled, and the first failing word and its lowest failing bit
are kept.

The controller has the following ports.

==========  =========  =====  ==========================================================
Port        Direction  Width  Function
==========  =========  =====  ==========================================================
clk         in         1      Clock, the macro's RCLK; WCLK is its complement
rst_n       in         1      Asynchronous reset, active low; every output goes to 0
start       in         1      A rising edge starts a run when idle
ra          out        4      Read address
wa          out        4      Write address
we          out        1      Write enable
din         out        16     Write data
dout        in         16     The macro's DOUT
busy        out        1      High while a run is in progress
done        out        1      High after a run, until the next start
fail        out        1      At least one read mismatched
fail_addr   out        4      Word of the first failing read
fail_bit    out        4      Lowest failing bit of that read
==========  =========  =====  ==========================================================

The two tests take the following cycles.

===================================================================  ======
Test                                                                 Cycles
===================================================================  ======
Checkerboard, each word read as its neighbour takes the inverse      48
March C-, six elements of 16 cycles                                  96
Flush of the last compares                                           3
===================================================================  ======

Its self-checking bench runs it around the model in Icarus in both modes.
The good model passes, and copies of the model with a stuck bit, a coupling
fault between neighbouring words and two addresses on one word are each
caught with the right first failing word. A reset test with every input
unknown until reset finds no unknown output after reset.

The kit's stock OpenROAD flow places and routes it on sky130hd at 100 MHz
(scripts/bist_flow.sh), timed at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty with a 5% derate. Its port budgets are those of
section 5.4. It gives the following figures (bench bist_flow of the
clean-clone CI run of commit 9ef9449, 87 s of flow).

=====================================  ============
Figure                                 Value
=====================================  ============
Worst setup slack, slow corner         2.598 ns
Worst setup slack, fast corner         4.224 ns
Worst hold slack, fast corner          0.162 ns
Worst hold slack, slow corner          0.185 ns
Detailed-route violations              0
Cells, including 72 flip-flops         374
Cell area                              4,128 um²
Core area                              7,888 um²
=====================================  ============

.. image:: bist_layout.png
   :alt: The routed self-test controller

10 Layout
=========

The macro is drawn by klayout.db scripts, one a block, and passes DRC in
KLayout's deck and Magic's full rules and LVS in netgen (signoff/macro.toml,
which also checks its LEF view). Its pins are on met2 at its edges and its
supply pins are four pairs of met4 stripes that run its height. The LEF
view, views/brulat.lef, gives the outline, every pin on its metal and
obstructions over all other metal from li1 to met4. The drawn layout gives
the following sizes.

=====================================  ============================
Item                                   Value
=====================================  ============================
Macro outline                          178.77 x 52.24 um, 9,339 um²
Area per bit                           36.5 um²
Cell pitch                             6.60 x 1.86 um
Cell area per bit                      12.28 um²
Column, 16 cells and I/O               6.60 x 37.175 um
=====================================  ============================

A 16 x 16 register file of flip-flops with the same ports, through the
stock OpenROAD flow on sky130hd at 100 MHz, has 11,557 um² of cells in a
core of 23,753 um² (doc/ffrf_area.rst, ``make ffrf-area``).

Pins lie on the outline as follows.

=========================  =====  =========================================
Pins                       Metal  Edge
=========================  =====  =========================================
DIN[15:0]                  met2   top, one on each column's pitch
WE, WA[3:0], WCLK          met2   top, above the write decoder
DOUT[15:0]                 met2   bottom, one on each column's pitch
SPEED                      met2   bottom, below the timing block
RA[3:0], RCLK              met2   left, beside the address latch
vdd, vss                   met4   four pairs of stripes, bottom to top
=========================  =====  =========================================

.. image:: macro_layout.png
   :alt: The drawn macro

.. image:: column_layout.png
   :alt: One drawn column
