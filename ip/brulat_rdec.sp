* ------------------------------------------------------------------------
* brulat_rdec.sp  read address decoder and word-line drivers
* ------------------------------------------------------------------------

.include brulat_gates.sp

.subckt brulat_rdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 rwl_en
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
* Predecode, high pair A3 A2
* ------------------------------------------------------------------------
xhigh0n  ab3  ab2  high0_b  vdd  vss  brulat_nand2
xhigh1n  ab3  a2   high1_b  vdd  vss  brulat_nand2
xhigh2n  a3   ab2  high2_b  vdd  vss  brulat_nand2
xhigh3n  a3   a2   high3_b  vdd  vss  brulat_nand2
xhigh0   high0_b  high0  vdd  vss  brulat_inv2
xhigh1   high1_b  high1  vdd  vss  brulat_inv2
xhigh2   high2_b  high2  vdd  vss  brulat_inv2
xhigh3   high3_b  high3  vdd  vss  brulat_inv2

* ------------------------------------------------------------------------
* Row gates and RWL drivers
* ------------------------------------------------------------------------
* RWL_EN arrives last, so it takes the input next to the output.
xrow0   rwl_en  low0  high0  row0_b   vdd  vss  brulat_nand3
xrow1   rwl_en  low1  high0  row1_b   vdd  vss  brulat_nand3
xrow2   rwl_en  low2  high0  row2_b   vdd  vss  brulat_nand3
xrow3   rwl_en  low3  high0  row3_b   vdd  vss  brulat_nand3
xrow4   rwl_en  low0  high1  row4_b   vdd  vss  brulat_nand3
xrow5   rwl_en  low1  high1  row5_b   vdd  vss  brulat_nand3
xrow6   rwl_en  low2  high1  row6_b   vdd  vss  brulat_nand3
xrow7   rwl_en  low3  high1  row7_b   vdd  vss  brulat_nand3
xrow8   rwl_en  low0  high2  row8_b   vdd  vss  brulat_nand3
xrow9   rwl_en  low1  high2  row9_b   vdd  vss  brulat_nand3
xrow10  rwl_en  low2  high2  row10_b  vdd  vss  brulat_nand3
xrow11  rwl_en  low3  high2  row11_b  vdd  vss  brulat_nand3
xrow12  rwl_en  low0  high3  row12_b  vdd  vss  brulat_nand3
xrow13  rwl_en  low1  high3  row13_b  vdd  vss  brulat_nand3
xrow14  rwl_en  low2  high3  row14_b  vdd  vss  brulat_nand3
xrow15  rwl_en  low3  high3  row15_b  vdd  vss  brulat_nand3

xdrv0   row0_b   rwl0   vdd  vss  brulat_inv4
xdrv1   row1_b   rwl1   vdd  vss  brulat_inv4
xdrv2   row2_b   rwl2   vdd  vss  brulat_inv4
xdrv3   row3_b   rwl3   vdd  vss  brulat_inv4
xdrv4   row4_b   rwl4   vdd  vss  brulat_inv4
xdrv5   row5_b   rwl5   vdd  vss  brulat_inv4
xdrv6   row6_b   rwl6   vdd  vss  brulat_inv4
xdrv7   row7_b   rwl7   vdd  vss  brulat_inv4
xdrv8   row8_b   rwl8   vdd  vss  brulat_inv4
xdrv9   row9_b   rwl9   vdd  vss  brulat_inv4
xdrv10  row10_b  rwl10  vdd  vss  brulat_inv4
xdrv11  row11_b  rwl11  vdd  vss  brulat_inv4
xdrv12  row12_b  rwl12  vdd  vss  brulat_inv4
xdrv13  row13_b  rwl13  vdd  vss  brulat_inv4
xdrv14  row14_b  rwl14  vdd  vss  brulat_inv4
xdrv15  row15_b  rwl15  vdd  vss  brulat_inv4

.ends
