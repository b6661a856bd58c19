Brulat edge column, reads clocked by the timing block as in the macro

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
* Words 14 and 15 are written with a zero together, then word 14 alone with
* a one, while RCLK is low, so that both states come from the write driver.
* Word 15 is the farthest from the column I/O. Five reads follow at
* 100 MHz, with RA launched 0.5 ns after each edge:
*
*   edge 14 ns  word 14  one, from whatever DOUT held after power-up
*   edge 24 ns  word 15  zero after a one
*   edge 34 ns  word 15  zero after a zero
*   edge 44 ns  word 14  one after a zero
*   edge 54 ns  word 14  one after a one
*
* PRE_B, LAT_EN and RWL come from the timing block, the address latch and
* the read decoder of the macro, with no preset of DOUT. The parameter
* speed sets the SPEED pin, 1 for fast mode and 0 for low-power mode. The
* low-power reads keep the 100 MHz clock. At ss, 1.45 V RBL is precharged
* and DOUT valid within each 5 ns half cycle, so a slower clock would only
* move the edges that the measurements start from.
.include ../ip/brulat_wdrv.sp
.include ../ip/brulat_timing.sp
.include ../ip/brulat_ralatch.sp
.include ../ip/brulat_rdec.sp
.include ../ip/brulat_colio.sp

.param speed = 1

vvdd     vdd        0  pwl(0 0  1n {vdd})

vwe      we_src     0  pwl(0 0  2n 0  2.1n {vdd}  11n {vdd}  11.1n 0)
vdin     din_src    0  pwl(0 0  7n 0  7.1n {vdd})
vwwl15   wwl15_src  0  pwl(0 0  3n 0  3.1n {vdd}  5.5n {vdd}  5.6n 0)
vwwl14   wwl14_src  0  pwl(0 0  3n 0  3.1n {vdd}  5.5n {vdd}  5.6n 0
+                             8n 0  8.1n {vdd}  10.5n {vdd}  10.6n 0)

vrclk    rclk_src   0  pulse(0 {vdd} 13.95n 0.1n 0.1n 4.9n 10n 5)
vspeed   speed_src  0  pwl(0 0  1n {speed*vdd})
vra0     ra0_src    0  pwl(0 0  14.45n 0  14.55n {vdd}  34.45n {vdd}  34.55n 0)
vra1     ra1_src    0  pwl(0 0  1n {vdd})

rwe      we_src     we      1k
rdin     din_src    din     1k
rwwl15   wwl15_src  wwl15   1k
rwwl14   wwl14_src  wwl14   1k
rrclk    rclk_src   rclk    1k
rspeed   speed_src  speed   1k
rra0     ra0_src    ra0     1k
rra1     ra1_src    ra1     1k

* ------------------------------------------------------------------------
* Read clock path of the macro
* ------------------------------------------------------------------------
xtiming   rclk speed rclk_d pre_b rwl_en_b lat_en vdd 0  brulat_timing
xralatch  ra0 ra1 ra1 ra1 rclk rclk_d a0 a1 a2 a3 ab0 ab1 ab2 ab3 vdd 0  brulat_ralatch
xrdec     a0 a1 a2 a3 ab0 ab1 ab2 ab3 rwl_en_b
+         rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+         vdd 0  brulat_rdec

* ------------------------------------------------------------------------
* Column, its write driver and its load
* ------------------------------------------------------------------------
xwdrv  din  we  wbl  wblb  vdd  0  brulat_wdrv

xdut   wbl wblb rbl
+      rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl14 wwl15
+      pre_b lat_en dout vdd 0  brulat_column_edge

cdout  dout  0  10f

* ------------------------------------------------------------------------
* The other 15 columns as loads
* ------------------------------------------------------------------------
* Their column I/Os load the spines with RBL held high, and their read
* devices load word lines 14 and 15. Wires are the macro's estimates.
cw_pre_b   pre_b   0  {12f*wire}
cw_lat_en  lat_en  0  {12f*wire}
cw_rwl_en  rwl_en_b  0  {12f*wire}
cw_high0   xrdec.high0  0  {3f*wire}
cw_high1   xrdec.high1  0  {3f*wire}
cw_high2   xrdec.high2  0  {3f*wire}
cw_high3   xrdec.high3  0  {3f*wire}
cw_rwl14   rwl14   0  {9f*wire}
cw_rwl15   rwl15   0  {9f*wire}

xio0   vdd  pre_b  lat_en  dout0   vdd  0  brulat_colio
xio1   vdd  pre_b  lat_en  dout1   vdd  0  brulat_colio
xio2   vdd  pre_b  lat_en  dout2   vdd  0  brulat_colio
xio3   vdd  pre_b  lat_en  dout3   vdd  0  brulat_colio
xio4   vdd  pre_b  lat_en  dout4   vdd  0  brulat_colio
xio5   vdd  pre_b  lat_en  dout5   vdd  0  brulat_colio
xio6   vdd  pre_b  lat_en  dout6   vdd  0  brulat_colio
xio7   vdd  pre_b  lat_en  dout7   vdd  0  brulat_colio
xio8   vdd  pre_b  lat_en  dout8   vdd  0  brulat_colio
xio9   vdd  pre_b  lat_en  dout9   vdd  0  brulat_colio
xio10  vdd  pre_b  lat_en  dout10  vdd  0  brulat_colio
xio11  vdd  pre_b  lat_en  dout11  vdd  0  brulat_colio
xio12  vdd  pre_b  lat_en  dout12  vdd  0  brulat_colio
xio13  vdd  pre_b  lat_en  dout13  vdd  0  brulat_colio
xio14  vdd  pre_b  lat_en  dout14  vdd  0  brulat_colio

* read devices of the other columns, as in the bit cell
xg14_0   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_1   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_2   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_3   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_4   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_5   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_6   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_7   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_8   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_9   0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_10  0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_11  0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_12  0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_13  0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg14_14  0 rwl14 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_0   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_1   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_2   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_3   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_4   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_5   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_6   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_7   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_8   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_9   0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_10  0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_11  0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_12  0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_13  0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88
xg15_14  0 rwl15 0 0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
.tran 0.05n 64n 0.2n
.save v(rclk) v(rwl14) v(rwl15) v(dout)

* RWL at the column port to DOUT, a zero after a one and a one after a zero
.meas tran zero_s  trig v(rwl15) val={vdd/2} td=24n rise=1  targ v(dout) val={vdd/2} td=24n fall=1
.meas tran one_s   trig v(rwl14) val={vdd/2} td=44n rise=1  targ v(dout) val={vdd/2} td=44n rise=1

* the same reads from the RCLK pin, to DOUT valid and to DOUT leaving its
* old level by a tenth of the supply
.meas tran zero_acc    trig v(rclk) val={vdd/2} td=23.5n rise=1  targ v(dout) val={vdd/2} td=24n fall=1
.meas tran one_acc     trig v(rclk) val={vdd/2} td=43.5n rise=1  targ v(dout) val={vdd/2} td=44n rise=1
.meas tran zero_leave  trig v(rclk) val={vdd/2} td=23.5n rise=1  targ v(dout) val={0.9*vdd} td=24n fall=1
.meas tran one_leave   trig v(rclk) val={vdd/2} td=43.5n rise=1  targ v(dout) val={0.1*vdd} td=44n rise=1

* DOUT must not move while the word it holds is read again
.meas tran zero_high  max v(dout) from=34n to=44n
.meas tran one_low    min v(dout) from=54n to=64n

* figures in the units of their rows
.meas tran rwl_to_dout_ns  param='max(zero_s,one_s)*1e9'
.meas tran rclk_to_dout_ns param='max(zero_acc,one_acc)*1e9'
.meas tran dout_leave_ns   param='min(zero_leave,one_leave)*1e9'
.meas tran zero_rise_mv    param='zero_high*1e3'
.meas tran one_droop_mv    param='(vdd-one_low)*1e3'
.end
