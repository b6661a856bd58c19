===================
Brulat design notes
===================

Each entry is a failure met while the circuit was built, with its cause and
its fix. Figures name the bench and corner that gave them, and all come from
schematic runs.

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
