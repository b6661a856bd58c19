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
* with the clock where four did.
xlat   lat_en   lat_b    vdd  vss  brulat_inv1

* ------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------
xpch   rbl  pre_b    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ 25 fF to VDD in 0.5 ns at ss, light on the PRE_B spine

* ------------------------------------------------------------------------
* Output latch, transparent while LAT_EN is high
* ------------------------------------------------------------------------
* input clocked inverter, held = not RBL
xpi1   pi      rbl      vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.18  ad=0.365  as=0.365  pd=3.10  ps=3.10  $ held rises in time at ss with drawn wiring
xpi2   held    lat_b    pi   vdd  sky130_fd_pr__pfet_01v8  w=1.26  l=0.18  ad=0.365  as=0.365  pd=3.10  ps=3.10  $ held rises in time at ss with drawn wiring
xni2   held    lat_en   ni   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ stack of two, doubled
xni1   ni      rbl      vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ RBL trip near VDD/2

* feedback, active while LAT_EN is low
xfb    held    back     vdd  vss  brulat_inv1
xpf1   pf      back     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum
xpf2   held    lat_en   pf   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum
xnf2   held    lat_b    nf   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum
xnf1   nf      back     vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ keeper only, minimum

* ------------------------------------------------------------------------
* DOUT driver into 10 fF
* ------------------------------------------------------------------------
xdrv   held    dout     vdd  vss  brulat_inv2

.ends
