* ------------------------------------------------------------------------
* brulat_wdrv.sp  write bitline driver of one column
* ------------------------------------------------------------------------

.include brulat_gates.sp

.subckt brulat_wdrv din we wbl wblb vdd vss

* ------------------------------------------------------------------------
* Local inputs
* ------------------------------------------------------------------------
* din_n is the complement of DIN while WE is high and stays low while WE is
* low, so a moving DIN then charges no node.
xwe1   we      we_n     vdd  vss  brulat_inv1
xwe2   we_n    we_loc   vdd  vss  brulat_inv2
xdin   we_n    din      din_n  vdd  vss  brulat_wdrv_nor

* ------------------------------------------------------------------------
* WBL = NAND(WE, not DIN), WBLB = NAND(WE, DIN)
* ------------------------------------------------------------------------
xwbl   we_loc  din_n  wbl   vdd  vss  brulat_wdrv_nand
xwblb  we_loc  din    wblb  vdd  vss  brulat_wdrv_nand

.ends

* ------------------------------------------------------------------------
* Bitline NAND, strong pull-down against the cell's pull-up
* ------------------------------------------------------------------------
.subckt brulat_wdrv_nand a b y vdd vss
xpa  y   a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ restores 25 fF within a cycle
xpb  y   b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ restores 25 fF within a cycle
xna  y   a  n1   vss  sky130_fd_pr__nfet_01v8  w=2.00  l=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58  $ stack holds WBL near 0 V under the access current
xnb  n1  b  vss  vss  sky130_fd_pr__nfet_01v8  w=2.00  l=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58  $ stack holds WBL near 0 V under the access current
.ends

* ------------------------------------------------------------------------
* DIN gate, NOR with the enable on the supply side of the PMOS stack
* ------------------------------------------------------------------------
.subckt brulat_wdrv_nor a b y vdd vss
xpa  n1  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as in brulat_inv1, so a high DIN leaks no more in standby
xpb  y   b  n1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as xpa; the rise has half a cycle
xna  y   a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum width
xnb  y   b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum width
.ends
