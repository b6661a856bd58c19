* ------------------------------------------------------------------------
* brulat_gates.sp  shared static gates of the periphery
* ------------------------------------------------------------------------
* Junction areas assume a 0.29 um drain extension, ad = 0.29 W and
* pd = 2 (W + 0.29). PMOS are twice the NMOS width for equal edges.
* Every PMOS is drawn at L = 0.18 um. At 0.15 um a PMOS wider than 0.42 um
* leaks about 25 nA/um at ff, 1.98 V and 70 C, which alone would spend the
* periphery's standby budget; 0.18 um leaks 20 times less for 13% less drive.

* ------------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------------

.subckt brulat_inv1 a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ twice the NMOS for equal edges
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum width
.ends

.subckt brulat_inv2 a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94   $ twice the NMOS
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ drives a few gates and a short wire
.ends

.subckt brulat_inv4 a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.18  ad=0.974  as=0.974  pd=7.30  ps=7.30   $ twice the NMOS
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94   $ word line or 10 fF output pin
.ends

.subckt brulat_inv8 a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=6.72  l=0.18  ad=1.949  as=1.949  pd=14.02 ps=14.02  $ twice the NMOS
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15  ad=0.974  as=0.974  pd=7.30  ps=7.30   $ spine of 16 gates and 12 fF
.ends

* ------------------------------------------------------------------------
* NAND and NOR
* ------------------------------------------------------------------------

.subckt brulat_nand2 a b y vdd vss
xpa  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ one PMOS pulls up alone
xpb  y  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ one PMOS pulls up alone
xna  y  a  n1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ stack of two, doubled
xnb  n1 b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ stack of two, doubled
.ends

.subckt brulat_nand3 a b c y vdd vss
xpa  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ one PMOS pulls up alone
xpb  y  b  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ one PMOS pulls up alone
xpc  y  c  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ one PMOS pulls up alone
xna  y  a  n1   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.10  ps=3.10  $ stack of three, tripled
xnb  n1 b  n2   vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.10  ps=3.10  $ stack of three, tripled
xnc  n2 c  vss  vss  sky130_fd_pr__nfet_01v8  w=1.26  l=0.15  ad=0.365  as=0.365  pd=3.10  ps=3.10  $ stack of three, tripled
.ends

.subckt brulat_nor2 a b y vdd vss
xpa  n1 a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ stack of two, doubled
xpb  y  b  n1   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ stack of two, doubled
xna  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ one NMOS pulls down alone
xnb  y  b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ one NMOS pulls down alone
.ends
