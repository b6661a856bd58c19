* ------------------------------------------------------------------------
* brulat_colio.sp  read bitline precharge and output latch
* ------------------------------------------------------------------------

.include brulat_gates.sp

.subckt brulat_colio rbl pre_b lat_en dout vdd vss

* ------------------------------------------------------------------------
* Local LAT_EN inverter
* ------------------------------------------------------------------------
* The spines drive the precharge device and the latch's NMOS directly.
* Only the latch's PMOS side needs LAT_B, so one inverter a column switches
* with the clock where four did. LAT_B falling opens the read of a zero,
* the column's slowest path, so the inverter is skewed toward its NMOS.
* Its rising edge comes after LAT_EN has already shut the latch's NMOS.
xlatp  lat_b    lat_en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ closing edge only; 1.26 um of gate on LAT_EN, as an inv1
xlatn  lat_b    lat_en   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ LAT_B falls 41 ps sooner at ss than at 0.42, two fingers

* ------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------
xpch   rbl  pre_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ 25 fF to VDD in 0.5 ns at ss, light on the PRE_B spine

* ------------------------------------------------------------------------
* Output latch, transparent while LAT_EN is high
* ------------------------------------------------------------------------
* input clocked inverter, held = not RBL
xpi1   pi      rbl      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ held rise times a zero read, 55 ps sooner at ss than at 1.26
xpi2   held    lat_b    pi   vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.18  ad=0.487  as=0.487  pd=3.94  ps=3.94  $ matches xpi1, late input next to held
xni2   held    lat_en   ni   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ stack of two, doubled
xni1   ni      rbl      vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ RBL trip near VDD/2

* feedback, active while LAT_EN is low
xfbp   back     held     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ light on held; back matters only once LAT_EN is low
xfbn   back     held     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum width
xpf1   pf      back     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum
xpf2   held    lat_en   pf   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum
xnf2   held    lat_b    nf   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum
xnf1   nf      back     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum

* ------------------------------------------------------------------------
* DOUT driver into 10 fF
* ------------------------------------------------------------------------
xdrv   held    dout     vdd  vss  brulat_inv2

.ends
