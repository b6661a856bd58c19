* ------------------------------------------------------------------------
* brulat_ralatch.sp  read address latch with its local clock gate
* ------------------------------------------------------------------------

.include brulat_gates.sp

* ------------------------------------------------------------------------
* Local clock gate
* ------------------------------------------------------------------------

.subckt brulat_ralatch_nor a b y vdd vss
xpa  n1  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ stack of two, doubled
xpb  y   b  n1   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ stack of two, doubled
xna  y   a  vss  vss  sky130_fd_pr__nfet_01v8  w=2.74  l=0.15  ad=0.795  as=0.795  pd=6.06  ps=6.06  $ OPEN also drives the widened CLOSE PMOS
xnb  y   b  vss  vss  sky130_fd_pr__nfet_01v8  w=1.37  l=0.15  ad=0.397  as=0.397  pd=3.32  ps=3.32  $ shares the diffusion of xna
.ends

* ------------------------------------------------------------------------
* One latch bit, transparent while OPEN is high
* ------------------------------------------------------------------------

.subckt brulat_ralatch_bit d open close q q_b vdd vss

* clocked input inverter, store = not D
* CLOSE gates the pull-up and OPEN the pull-down, so both halves stay on
* until the local clock gate switches and a falling D is taken as late as a
* rising one. The PMOS use L = 0.18 um because a wide PMOS at 0.15 um leaks
* about 25 nA/um at ff, 70 C.
xpd   up1    d       vdd    vdd  sky130_fd_pr__pfet_01v8  w=2.10  l=0.18  ad=0.609  as=0.609  pd=4.78  ps=4.78  $ stack of two, 2.5 times the NMOS
xpk   store  close   up1    vdd  sky130_fd_pr__pfet_01v8  w=2.10  l=0.18  ad=0.609  as=0.609  pd=4.78  ps=4.78  $ stack of two, 2.5 times the NMOS
xnk   store  open    down1  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ stack of two, doubled
xnd   down1  d       vss    vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ stack of two, doubled

* keeper, active while closed
* Longer channels let the input stage win the short overlap as the latch
* opens, while CLOSE is still high.
xfwd  store  back    vdd    vss  brulat_inv1
xpf1  kp     back    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.30  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak keeper
xpf2  store  open    kp     vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.30  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak keeper
xnf2  store  close   kn     vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.30  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak keeper
xnf1  kn     back    vss    vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.30  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ weak keeper

* outputs to the predecoder
xq    store  q       vdd    vss  brulat_inv1
xqb   back   q_b     vdd    vss  brulat_inv1

.ends

* ------------------------------------------------------------------------
* Read address latch
* ------------------------------------------------------------------------

.subckt brulat_ralatch ra0 ra1 ra2 ra3 rclk rclk_d a0 a1 a2 a3 ab0 ab1 ab2 ab3 vdd vss

* local clock gate
* OPEN is taken from the pin here, never from the PRE_B spine, so the latch
* closes within two gates of RCLK rising and holds an address launched
* 0.5 ns after the edge.
xopen   rclk   rclk_d  open   vdd  vss  brulat_ralatch_nor
* CLOSE rises through a wide PMOS, because the input PMOS stay on until it
* is within 0.3 V of the supply.
xclosep close  open  vdd  vdd  sky130_fd_pr__pfet_01v8  w=7.56  l=0.18  ad=2.192  as=2.192  pd=15.70  ps=15.70  $ widened, CLOSE carries its drawn wire
xclosen close  open  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ a slow fall only reopens the latch later

* address bits
xbit0   ra0  open  close  a0  ab0  vdd  vss  brulat_ralatch_bit
xbit1   ra1  open  close  a1  ab1  vdd  vss  brulat_ralatch_bit
xbit2   ra2  open  close  a2  ab2  vdd  vss  brulat_ralatch_bit
xbit3   ra3  open  close  a3  ab3  vdd  vss  brulat_ralatch_bit

.ends
