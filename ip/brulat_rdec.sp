* ------------------------------------------------------------------------
* brulat_rdec.sp  read address decoder and word-line drivers
* ------------------------------------------------------------------------

.include brulat_gates.sp

* ------------------------------------------------------------------------
* Row gate and RWL driver
* ------------------------------------------------------------------------

.subckt brulat_rdec_nand a b y vdd vss
xpa  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.47  l=0.18  ad=0.426  as=0.426  pd=3.52  ps=3.52  $ drives the larger driver, the word-line fall
xpb  y  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.47  l=0.18  ad=0.426  as=0.426  pd=3.52  ps=3.52  $ drawn equal to xpa on one diffusion
xna  y  a  n1   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ stack of two, drives the larger driver, the word-line rise
xnb  n1 b  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ stack of two, drives the larger driver, the word-line rise
.ends

.subckt brulat_rdec_drive a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.88  l=0.18  ad=1.705  as=1.705  pd=12.34 ps=12.34  $ 29 fF of wire and 16 read-buffer gates
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=2.52  l=0.15  ad=0.731  as=0.731  pd=5.62  ps=5.62   $ keeps the word-line fall
.ends

* ------------------------------------------------------------------------
* Group gate, NOR of the group select and RWL_EN_B
* ------------------------------------------------------------------------
.subckt brulat_rdec_gate sel_b en_b y vdd vss
xps  n1  sel_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=5.74  l=0.18  ad=1.665  as=1.665  pd=12.06 ps=12.06 $ stack of two, seven times the NMOS, drives four row NANDs and 6 fF of line
xpe  y   en_b   n1   vdd  sky130_fd_pr__pfet_01v8  w=5.74  l=0.18  ad=1.665  as=1.665  pd=12.06 ps=12.06 $ stack of two, seven times the NMOS, drives four row NANDs and 6 fF of line
xns  y   sel_b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ one NMOS pulls down alone
xne  y   en_b   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ one NMOS pulls down alone
.ends

.subckt brulat_rdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 rwl_en_b
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss

* ------------------------------------------------------------------------
* Predecode, low pair A1 A0
* ------------------------------------------------------------------------
xlow0n  ab1  ab0  low0_b  vdd  vss  brulat_nand2
xlow1n  ab1  a0   low1_b  vdd  vss  brulat_nand2
xlow2n  a1   ab0  low2_b  vdd  vss  brulat_nand2
xlow3n  a1   a0   low3_b  vdd  vss  brulat_nand2
xlow0   low0_b  low0  vdd  vss  brulat_inv2
xlow1   low1_b  low1  vdd  vss  brulat_inv2
xlow2   low2_b  low2  vdd  vss  brulat_inv2
xlow3   low3_b  low3  vdd  vss  brulat_inv2

* ------------------------------------------------------------------------
* Predecode, high pair A3 A2, gated by RWL_EN_B
* ------------------------------------------------------------------------
* RWL_EN_B arrives last, so it takes the input next to the output. Only
* the selected group's line moves with the clock.
xhigh0n  ab3  ab2  high0_b  vdd  vss  brulat_nand2
xhigh1n  ab3  a2   high1_b  vdd  vss  brulat_nand2
xhigh2n  a3   ab2  high2_b  vdd  vss  brulat_nand2
xhigh3n  a3   a2   high3_b  vdd  vss  brulat_nand2
xhigh0   high0_b  rwl_en_b  high0  vdd  vss  brulat_rdec_gate
xhigh1   high1_b  rwl_en_b  high1  vdd  vss  brulat_rdec_gate
xhigh2   high2_b  rwl_en_b  high2  vdd  vss  brulat_rdec_gate
xhigh3   high3_b  rwl_en_b  high3  vdd  vss  brulat_rdec_gate

* ------------------------------------------------------------------------
* Row gates and RWL drivers
* ------------------------------------------------------------------------
* The gated high line arrives last, so it takes the input next to the output.
xrow0   high0  low0  row0_b   vdd  vss  brulat_rdec_nand
xrow1   high0  low1  row1_b   vdd  vss  brulat_rdec_nand
xrow2   high0  low2  row2_b   vdd  vss  brulat_rdec_nand
xrow3   high0  low3  row3_b   vdd  vss  brulat_rdec_nand
xrow4   high1  low0  row4_b   vdd  vss  brulat_rdec_nand
xrow5   high1  low1  row5_b   vdd  vss  brulat_rdec_nand
xrow6   high1  low2  row6_b   vdd  vss  brulat_rdec_nand
xrow7   high1  low3  row7_b   vdd  vss  brulat_rdec_nand
xrow8   high2  low0  row8_b   vdd  vss  brulat_rdec_nand
xrow9   high2  low1  row9_b   vdd  vss  brulat_rdec_nand
xrow10  high2  low2  row10_b  vdd  vss  brulat_rdec_nand
xrow11  high2  low3  row11_b  vdd  vss  brulat_rdec_nand
xrow12  high3  low0  row12_b  vdd  vss  brulat_rdec_nand
xrow13  high3  low1  row13_b  vdd  vss  brulat_rdec_nand
xrow14  high3  low2  row14_b  vdd  vss  brulat_rdec_nand
xrow15  high3  low3  row15_b  vdd  vss  brulat_rdec_nand

xdrv0   row0_b    rwl0   vdd  vss  brulat_rdec_drive
xdrv1   row1_b    rwl1   vdd  vss  brulat_rdec_drive
xdrv2   row2_b    rwl2   vdd  vss  brulat_rdec_drive
xdrv3   row3_b    rwl3   vdd  vss  brulat_rdec_drive
xdrv4   row4_b    rwl4   vdd  vss  brulat_rdec_drive
xdrv5   row5_b    rwl5   vdd  vss  brulat_rdec_drive
xdrv6   row6_b    rwl6   vdd  vss  brulat_rdec_drive
xdrv7   row7_b    rwl7   vdd  vss  brulat_rdec_drive
xdrv8   row8_b    rwl8   vdd  vss  brulat_rdec_drive
xdrv9   row9_b    rwl9   vdd  vss  brulat_rdec_drive
xdrv10  row10_b   rwl10  vdd  vss  brulat_rdec_drive
xdrv11  row11_b   rwl11  vdd  vss  brulat_rdec_drive
xdrv12  row12_b   rwl12  vdd  vss  brulat_rdec_drive
xdrv13  row13_b   rwl13  vdd  vss  brulat_rdec_drive
xdrv14  row14_b   rwl14  vdd  vss  brulat_rdec_drive
xdrv15  row15_b   rwl15  vdd  vss  brulat_rdec_drive

.ends
