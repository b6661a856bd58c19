* ------------------------------------------------------------------------
* brulat_wdrv.sp  write bitline driver of one column
* ------------------------------------------------------------------------

.include brulat_gates.sp

.subckt brulat_wdrv din we wbl wblb vdd vss

* ------------------------------------------------------------------------
* Data latch, transparent while WE is high
* ------------------------------------------------------------------------
* The bitlines keep the last data written while WE is low, so a write
* charges only the bitline of a bit whose data changed. The WE pin cuts the
* input's NMOS and enables the keeper's PMOS directly, and we_n follows one
* stage later. A DIN that moves while WE is low reaches only the inner
* nodes of the input stacks.
xwe    we      we_n                    vdd  vss  brulat_inv1
xin    din     we      we_n    data_n  vdd  vss  brulat_wdrv_input
xdata  data_n  data                    vdd  vss  brulat_inv1
xkeep  data    we_n    we      data_n  vdd  vss  brulat_wdrv_keeper

* ------------------------------------------------------------------------
* Bitline drivers, WBL = data and WBLB = not data
* ------------------------------------------------------------------------
xwbl   data_n  wbl                     vdd  vss  brulat_wdrv_bitline
xwblb  data    wblb                    vdd  vss  brulat_wdrv_bitline

.ends

* ------------------------------------------------------------------------
* Bitline inverter, strong pull-down against the cell's pull-up
* ------------------------------------------------------------------------
.subckt brulat_wdrv_bitline a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ as one PMOS of the former NAND, the same bitline rise
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=1.20  l=0.15  ad=0.348  as=0.348  pd=2.98  ps=2.98  $ holds WBL as low as the former stack of two 2.0 um devices under the access current
.ends

* ------------------------------------------------------------------------
* Latch input, clocked inverter with the enables on the supply sides
* ------------------------------------------------------------------------
.subckt brulat_wdrv_input a en en_b y vdd vss
xpe  n1  en_b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as in brulat_inv1; the data has half a cycle
xpa  y   a     n1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as xpe
xna  y   a     n2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum width
xne  n2  en    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum width
.ends

* ------------------------------------------------------------------------
* Latch keeper, clocked inverter enabled while WE is low
* ------------------------------------------------------------------------
.subckt brulat_wdrv_keeper a en en_b y vdd vss
xpa  n1  a     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as in brulat_inv1
xpe  y   en_b  n1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as xpa; gated by the WE pin, it holds data_n against a DIN rise that comes as a fast WE edge falls (write_driver bench)
xne  y   en    n2   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ on with we_n, twice the minimum to pull back a DIN fall that meets a fast WE fall (write_driver bench)
xna  n2  a     vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as xne
.ends
