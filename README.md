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

The figures below come from the schematic, with estimated wire loads,
simulated by `signoff run -j 6 signoff/brulat.toml` in `bash .ci/run` on a
clean clone of commit ec69eb6 on 2026-12-24. Each is the worst over the
corners and mismatch samples that its row names. No layout is drawn yet, so
no figure comes from the extracted column, and the model is not built yet.

| Figure | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| Bit errors, fast mode, 752 bits | 0 | 0 | every corner | schematic |
| Bit errors, low-power mode, 752 bits | 0 | 0 | every corner | schematic |
| Same-address read of old data, both modes | 0 | 0 | every corner | schematic |
| Read access, fast mode, 1.62 V | 4 ns (stretch 2.5 ns) | 1.867 ns | ss, 0 C, 1.62 V | schematic |
| Read access, low-power mode, 1.45 V | 15 ns | 3.527 ns | ss, 0 C, 1.45 V | schematic |
| Average power, low-power mode, 25 MHz, 1.55 V | 100 uW | 74.0 uW | tt | schematic |
| Energy per read, low-power mode, 1.55 V | stretch 1 pJ | 2.42 pJ (stretch missed) | tt | schematic |
| Standby current, clocks stopped | 5 uA | 0.193 uA | ff, 1.98 V, 70 C | schematic |
| Hold SNM, 1.45 V, 50 samples a corner | at least 250 mV | 423.8 mV | sf, 1.45 V, mismatch sample 18 | schematic cell |
| Write margin, sf, 1.45 V, 50 samples | at least 150 mV | 531.6 mV | sf, 0 C, mismatch sample 1 | schematic cell |
| Write margin, fs, 1.45 V, 50 samples (project row) | at least 150 mV | 270.6 mV | fs, 0 C, mismatch sample 1 | schematic cell |
| RCLK pin to address latch closed | 0.25 ns | 0.065 ns | fs, low-power mode | schematic |
| WCLK pin falling to WWL under 0.4 V | 0.25 ns | 0.226 ns | ss, low-power mode | schematic |
| RWL off to WWL on, same word, WCLK 0.2 ns early | at least 0 ns | 0.172 ns | ff, fast mode | schematic |

The model rows (read access of the model against the transistors) and the
rows of the self-test controller are not built yet and stand in
signoff/pending.

The same run notes that an operating point of the write-margin bench converged
only through ngspice's fallback. Its logs show dynamic gmin stepping failing
and true gmin stepping completing, in 14 of the 200 runs (two sweeps each),
all at sf. One of them (sf, 0 C, mismatch sample 14, side A) was run again in
pieces and its sweep read point by point: Q is at 1.247 V on the last step
before the flip (WBL 0.727 V), and from WBL 0.726 V down to 0.688 V, 26 of the
39 steps land on the cell's metastable balance point (Q 0.51 to 0.60 V, QB
0.73 to 0.82 V) instead of the written state (Q 0.17 V). Every one of those
steps has Q below QB, so the margin, read at the first step where Q falls
below QB, is the flip point to within one 1 mV step: 726.1 mV on that side.
The other 13 runs were not run again.

The full-array benches cost the following at the typical corner (ngspice 45
with KLU, one thread, from rusage in each run of the same sign-off run).

| Bench | Simulated time | Time points | CPU time |
|---|---|---|---|
| array_fast | 541 ns | 8,406 | 439 s |
| array_lp | 2,101 ns | 12,559 | 597 s |

## 3 Pins and operation

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V in fast mode, 1.45 to 1.65 V in low-power mode |
| RCLK | input | Read clock. Precharge while low, evaluate while high |
| RA[3:0] | input | Read address, captured at the RCLK rising edge |
| DOUT[15:0] | output | Read data, valid one access time after RCLK rises, held through precharge |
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

No block of the macro is a feedback amplifier or a self-biased circuit, so
no stability or start-up row applies. The table below gives the reason for
each block.

| Block | Why no stability or start-up row applies |
|---|---|
| Half cell and bit cell | A cross-coupled latch, bistable by design. It powers up in either state and every bench writes it before reading it |
| Column I/O | Precharge switch, a clocked output latch and inverters. The latch loop is closed only while LAT_EN is low and holds either level |
| Timing block | An open chain of inverters and gates from RCLK, with no loop |
| Read address latch | Four clocked latches like the output latch, and a NOR clock gate |
| Read decoder, write decoder | Static NAND and NOR gates and inverting drivers, with no loop |
| Write driver | Static NAND gates from DIN and WE |

No block draws a bias current or holds a reference, so nothing has to start
up. The supply ramps from 0 V in every macro bench with the clocks low.

## 4 Files

| Path | Contents |
|---|---|
| ip/ | one subcircuit a file; brulat.sp and the two column files are typed out by scripts/gen_netlists.py |
| benches/ | ngspice decks, one for each transistor row; stimulus/ and wireloads.inc are typed out by scripts |
| benches/blocks/ | block benches run by hand (cell leakage, read clock path) |
| brulat/ | measurement package: bit errors, access time, butterfly SNM, write margin |
| tests/ | pytest tests of the package, with inputs in tests/cases/ |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review and design notes |

## 5 Sign-off and tests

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
runs `signoff run -j 6 signoff/brulat.toml`, and prints signoff/pending.
Working runs of one bench at one corner use
`signoff sim signoff/brulat.toml BENCH --corner tt`.
