* ------------------------------------------------------------------------
* brulat_wdrv.sp  write bitline driver of one column
* ------------------------------------------------------------------------

.include brulat_gates.sp

.subckt brulat_wdrv din we wbl wblb vdd vss

* ------------------------------------------------------------------------
* Local inputs
* ------------------------------------------------------------------------
xwe1   we      we_n     vdd  vss  brulat_inv1
xwe2   we_n    we_loc   vdd  vss  brulat_inv2
xdin   din     din_n    vdd  vss  brulat_inv1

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
