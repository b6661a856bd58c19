read clock path: timing block, read address latch and read decoder

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
* Four fast-mode cycles at 100 MHz run from vdd. SPEED then falls with RCLK
* low, the supply steps down to vdd_lp, and three low-power cycles follow at
* 25 MHz. RA alternates between words 5 and 10, which differ in every bit,
* and moves 0.5 ns after each RCLK rising edge.
vdd      vdd         0  pwl(0 0  1n {vdd}  44n {vdd}  45n {vdd_lp})

vrclk    rclk_src    0  pwl(0 0
+                           5n 0    5.1n {vdd}       10n {vdd}      10.1n 0
+                          15n 0   15.1n {vdd}       20n {vdd}      20.1n 0
+                          25n 0   25.1n {vdd}       30n {vdd}      30.1n 0
+                          35n 0   35.1n {vdd}       40n {vdd}      40.1n 0
+                          60n 0   60.1n {vdd_lp}    80n {vdd_lp}   80.1n 0
+                         100n 0  100.1n {vdd_lp}   120n {vdd_lp}  120.1n 0
+                         140n 0  140.1n {vdd_lp}   160n {vdd_lp}  160.1n 0)

vspeed   speed_src   0  pwl(0 0  1n {vdd}  42n {vdd}  42.1n 0)

* bits set in word 5 (RA0, RA2) and in word 10 (RA1, RA3)
vword5   word5_src   0  pwl(0 0  1n {vdd}
+                         5.5n {vdd}      5.6n 0        15.5n 0       15.6n {vdd}
+                        25.5n {vdd}     25.6n 0        35.5n 0       35.6n {vdd}
+                          44n {vdd}       45n {vdd_lp}
+                        60.5n {vdd_lp}  60.6n 0       100.5n 0      100.6n {vdd_lp}
+                       140.5n {vdd_lp} 140.6n 0)
vword10  word10_src  0  pwl(0 0
+                         5.5n 0          5.6n {vdd}    15.5n {vdd}   15.6n 0
+                        25.5n 0         25.6n {vdd}    35.5n {vdd}   35.6n 0
+                        60.5n 0         60.6n {vdd_lp} 100.5n {vdd_lp} 100.6n 0
+                       140.5n 0        140.6n {vdd_lp})

rrclk    rclk_src    rclk   1k
rspeed   speed_src   speed  1k
rra0     word5_src   ra0    1k
rra1     word10_src  ra1    1k
rra2     word5_src   ra2    1k
rra3     word10_src  ra3    1k

* ------------------------------------------------------------------------
* Read clock path
* ------------------------------------------------------------------------
xtiming   rclk  speed  rclk_d  pre_b  rwl_en_b  lat_en  vdd  0  brulat_timing
xralatch  ra0 ra1 ra2 ra3  rclk  rclk_d  a0 a1 a2 a3  ab0 ab1 ab2 ab3  vdd  0  brulat_ralatch
xrdec     a0 a1 a2 a3  ab0 ab1 ab2 ab3  rwl_en_b
+         rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+         vdd  0  brulat_rdec

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------
* spine wires
cpre     pre_b   0  {12f*wire}
clat     lat_en  0  {12f*wire}
crwlen   rwl_en_b  0  {12f*wire}

* column I/Os on the spines, RBL held high
xioload0   vdd  pre_b  lat_en  dout_load0   vdd  0  brulat_colio
xioload1   vdd  pre_b  lat_en  dout_load1   vdd  0  brulat_colio
xioload2   vdd  pre_b  lat_en  dout_load2   vdd  0  brulat_colio
xioload3   vdd  pre_b  lat_en  dout_load3   vdd  0  brulat_colio
xioload4   vdd  pre_b  lat_en  dout_load4   vdd  0  brulat_colio
xioload5   vdd  pre_b  lat_en  dout_load5   vdd  0  brulat_colio
xioload6   vdd  pre_b  lat_en  dout_load6   vdd  0  brulat_colio
xioload7   vdd  pre_b  lat_en  dout_load7   vdd  0  brulat_colio
xioload8   vdd  pre_b  lat_en  dout_load8   vdd  0  brulat_colio
xioload9   vdd  pre_b  lat_en  dout_load9   vdd  0  brulat_colio
xioload10  vdd  pre_b  lat_en  dout_load10  vdd  0  brulat_colio
xioload11  vdd  pre_b  lat_en  dout_load11  vdd  0  brulat_colio
xioload12  vdd  pre_b  lat_en  dout_load12  vdd  0  brulat_colio
xioload13  vdd  pre_b  lat_en  dout_load13  vdd  0  brulat_colio
xioload14  vdd  pre_b  lat_en  dout_load14  vdd  0  brulat_colio
xioload15  vdd  pre_b  lat_en  dout_load15  vdd  0  brulat_colio

* gated predecode lines along four rows
chigh0   xrdec.high0  0  {3f*wire}
chigh1   xrdec.high1  0  {3f*wire}
chigh2   xrdec.high2  0  {3f*wire}
chigh3   xrdec.high3  0  {3f*wire}

* word-line wires
cwire0   rwl0   0  {9f*wire}
cwire1   rwl1   0  {9f*wire}
cwire2   rwl2   0  {9f*wire}
cwire3   rwl3   0  {9f*wire}
cwire4   rwl4   0  {9f*wire}
cwire5   rwl5   0  {9f*wire}
cwire6   rwl6   0  {9f*wire}
cwire7   rwl7   0  {9f*wire}
cwire8   rwl8   0  {9f*wire}
cwire9   rwl9   0  {9f*wire}
cwire10  rwl10  0  {9f*wire}
cwire11  rwl11  0  {9f*wire}
cwire12  rwl12  0  {9f*wire}
cwire13  rwl13  0  {9f*wire}
cwire14  rwl14  0  {9f*wire}
cwire15  rwl15  0  {9f*wire}

* read devices N2 of the two watched rows
* Drain and source are grounded, which gives the full inverted-channel
* gate charge of a cell whose N1 is on.
xread5_0  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_1  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_2  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_3  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_4  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_5  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_6  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_7  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_8  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_9  0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_10 0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_11 0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_12 0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_13 0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_14 0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread5_15 0  rwl5  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88

xread10_0  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_1  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_2  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_3  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_4  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_5  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_6  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_7  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_8  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_9  0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_10 0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_11 0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_12 0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_13 0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_14 0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread10_15 0  rwl10 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
.tran 0.1n 165n
.save v(rclk) v(rclk_d) v(pre_b) v(rwl_en_b) v(lat_en) v(rwl5) v(rwl10) v(xralatch.open)

* fast mode, cycle at 25 ns reading word 5
.meas tran pre_rise_fast_s     trig v(rclk)    val={vdd/2}       td=24n   rise=1  targ v(pre_b)         val={vdd/2}       td=24n   rise=1
.meas tran tp_fast_s           trig v(pre_b)   val={vdd/2}       td=24n   rise=1  targ v(rwl_en_b)        val={vdd/2}       td=24n   fall=1
.meas tran th_fast_s           trig v(pre_b)   val={vdd/2}       td=24n   rise=1  targ v(lat_en)        val={vdd/2}       td=24n   rise=1
.meas tran rwl_rise_fast_s     trig v(rclk)    val={vdd/2}       td=24n   rise=1  targ v(rwl5)          val={vdd/2}       td=24n   rise=1
.meas tran gap_rise_fast_s     trig v(pre_b)   val={vdd/2}       td=24n   rise=1  targ v(rwl5)          val={vdd/2}       td=24n   rise=1
.meas tran gate_close_fast_s   trig v(rclk)    val={vdd/2}       td=24n   rise=1  targ v(xralatch.open) val={0.2*vdd}     td=24n   fall=1
.meas tran pin_close_fast_s    trig v(rclk)    val={vdd/2}       td=24n   rise=1  targ v(rclk)          val={0.8*vdd}     td=24n   rise=1

.meas tran rwl_fall_fast_s     trig v(rclk)    val={vdd/2}       td=29n   fall=1  targ v(rwl5)          val={vdd/2}       td=29n   fall=1
.meas tran rwl_en_fall_fast_s  trig v(rclk)    val={vdd/2}       td=29n   fall=1  targ v(rwl_en_b)        val={vdd/2}       td=29n   rise=1
.meas tran lat_en_fall_fast_s  trig v(rclk)    val={vdd/2}       td=29n   fall=1  targ v(lat_en)        val={vdd/2}       td=29n   fall=1
.meas tran pre_fall_fast_s     trig v(rclk)    val={vdd/2}       td=29n   fall=1  targ v(pre_b)         val={vdd/2}       td=29n   fall=1
.meas tran gap_fall_fast_s     trig v(rwl5)    val={vdd/2}       td=29n   fall=1  targ v(pre_b)         val={vdd/2}       td=29n   fall=1
.meas tran reopen_fast_s       trig v(rwl5)    val={0.2*vdd}     td=29n   fall=1  targ v(rclk_d)        val={0.8*vdd}     td=29n   fall=1

* fast mode word lines, words 5 and 10 read at 25 ns and 35 ns
.meas tran selected5_fast      max  v(rwl5)   from=25n  to=35n
.meas tran wrong10_fast        max  v(rwl10)  from=25n  to=35n
.meas tran selected10_fast     max  v(rwl10)  from=35n  to=44n
.meas tran wrong5_fast         max  v(rwl5)   from=35n  to=44n

* low-power mode, cycle at 140 ns reading word 5
.meas tran pre_rise_low_s      trig v(rclk)    val={vdd_lp/2}    td=139n  rise=1  targ v(pre_b)         val={vdd_lp/2}    td=139n  rise=1
.meas tran tp_low_s            trig v(pre_b)   val={vdd_lp/2}    td=139n  rise=1  targ v(rwl_en_b)        val={vdd_lp/2}    td=139n  fall=1
.meas tran th_low_s            trig v(pre_b)   val={vdd_lp/2}    td=139n  rise=1  targ v(lat_en)        val={vdd_lp/2}    td=139n  rise=1
.meas tran rwl_rise_low_s      trig v(rclk)    val={vdd_lp/2}    td=139n  rise=1  targ v(rwl5)          val={vdd_lp/2}    td=139n  rise=1
.meas tran gap_rise_low_s      trig v(pre_b)   val={vdd_lp/2}    td=139n  rise=1  targ v(rwl5)          val={vdd_lp/2}    td=139n  rise=1
.meas tran gate_close_low_s    trig v(rclk)    val={vdd_lp/2}    td=139n  rise=1  targ v(xralatch.open) val={0.2*vdd_lp}  td=139n  fall=1
.meas tran pin_close_low_s     trig v(rclk)    val={vdd_lp/2}    td=139n  rise=1  targ v(rclk)          val={0.8*vdd_lp}  td=139n  rise=1

.meas tran rwl_fall_low_s      trig v(rclk)    val={vdd_lp/2}    td=159n  fall=1  targ v(rwl5)          val={vdd_lp/2}    td=159n  fall=1
.meas tran rwl_en_fall_low_s   trig v(rclk)    val={vdd_lp/2}    td=159n  fall=1  targ v(rwl_en_b)        val={vdd_lp/2}    td=159n  rise=1
.meas tran lat_en_fall_low_s   trig v(rclk)    val={vdd_lp/2}    td=159n  fall=1  targ v(lat_en)        val={vdd_lp/2}    td=159n  fall=1
.meas tran pre_fall_low_s      trig v(rclk)    val={vdd_lp/2}    td=159n  fall=1  targ v(pre_b)         val={vdd_lp/2}    td=159n  fall=1
.meas tran gap_fall_low_s      trig v(rwl5)    val={vdd_lp/2}    td=159n  fall=1  targ v(pre_b)         val={vdd_lp/2}    td=159n  fall=1
.meas tran reopen_low_s        trig v(rwl5)    val={0.2*vdd_lp}  td=159n  fall=1  targ v(rclk_d)        val={0.8*vdd_lp}  td=159n  fall=1

* low-power word lines, words 10 and 5 read at 100 ns and 140 ns
.meas tran selected10_low      max  v(rwl10)  from=100n  to=140n
.meas tran wrong5_low          max  v(rwl5)   from=100n  to=140n
.meas tran selected5_low       max  v(rwl5)   from=140n  to=165n
.meas tran wrong10_low         max  v(rwl10)  from=140n  to=165n

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
* Times are in ns from the RCLK pin at half supply. gap_rise runs from PRE_B
* rising to the word line rising, gap_fall from the word line falling to
* PRE_B falling, and reopen from the word line at 0.2 of the supply to rclk_d
* at 0.8, where the latch pull-up starts to conduct. The latch counts as
* closed once the pin is at 0.8 of the supply and OPEN is down to 0.2.
* Word-line peaks are a share of the supply.
.meas tran pre_rise_fast_ns    param='pre_rise_fast_s*1e9'
.meas tran tp_fast_ns          param='tp_fast_s*1e9'
.meas tran th_fast_ns          param='th_fast_s*1e9'
.meas tran rwl_rise_fast_ns    param='rwl_rise_fast_s*1e9'
.meas tran rwl_fall_fast_ns    param='rwl_fall_fast_s*1e9'
.meas tran rwl_en_fall_fast_ns param='rwl_en_fall_fast_s*1e9'
.meas tran lat_en_fall_fast_ns param='lat_en_fall_fast_s*1e9'
.meas tran pre_fall_fast_ns    param='pre_fall_fast_s*1e9'
.meas tran gap_rise_fast_ns    param='gap_rise_fast_s*1e9'
.meas tran gap_fall_fast_ns    param='gap_fall_fast_s*1e9'
.meas tran reopen_fast_ns      param='reopen_fast_s*1e9'
.meas tran latch_close_fast_ns param='max(gate_close_fast_s, pin_close_fast_s)*1e9'
.meas tran selected_row_fast   param='min(selected5_fast, selected10_fast)/vdd'
.meas tran wrong_row_fast      param='max(wrong10_fast, wrong5_fast)/vdd'

.meas tran pre_rise_low_ns     param='pre_rise_low_s*1e9'
.meas tran tp_low_ns           param='tp_low_s*1e9'
.meas tran th_low_ns           param='th_low_s*1e9'
.meas tran rwl_rise_low_ns     param='rwl_rise_low_s*1e9'
.meas tran rwl_fall_low_ns     param='rwl_fall_low_s*1e9'
.meas tran rwl_en_fall_low_ns  param='rwl_en_fall_low_s*1e9'
.meas tran lat_en_fall_low_ns  param='lat_en_fall_low_s*1e9'
.meas tran pre_fall_low_ns     param='pre_fall_low_s*1e9'
.meas tran gap_rise_low_ns     param='gap_rise_low_s*1e9'
.meas tran gap_fall_low_ns     param='gap_fall_low_s*1e9'
.meas tran reopen_low_ns       param='reopen_low_s*1e9'
.meas tran latch_close_low_ns  param='max(gate_close_low_s, pin_close_low_s)*1e9'
.meas tran selected_row_low    param='min(selected10_low, selected5_low)/vdd_lp'
.meas tran wrong_row_low       param='max(wrong5_low, wrong10_low)/vdd_lp'

.end
