* ------------------------------------------------------------------------
* brulat_bitcell.sp  8T cell, latch with a two-NMOS read buffer
* ------------------------------------------------------------------------
* Junction areas assume a 0.29 um drain extension, ad = 0.29 W and
* pd = 2 (W + 0.29).

.include brulat_half.sp

.subckt brulat_bitcell wbl wblb wwl rbl rwl vdd vss

* latch, q driven by xa and qb by xb
xa  qb  q   wbl   wwl  vdd  vss  brulat_half
xb  q   qb  wblb  wwl  vdd  vss  brulat_half

* read buffer, a stored zero pulls RBL low
xn1  stack  qb   vss    vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88  $ 22 fF RBL to the latch trip in 0.35 ns at ss 1.62 V
xn2  rbl    rwl  stack  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88  $ as xn1, and leaks 12 pA into RBL at ff when off

.ends
