Brulat edge column, read access from RWL to DOUT

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
* Words 14 and 15 are written with a zero together, then word 14 alone with
* a one, so that both states come from the write driver and not from power-
* up. Word 15 is the farthest from the column I/O. PRE_B holds RBL high
* through the writes. Two reads follow, word 15 from 14 ns and word 14 from
* 24 ns. In each, precharge ends first, the latch opens 0.2 ns later and
* RWL rises 0.4 ns after that.
*
* LAT_EN also opens for 0.5 ns during each precharge, which sets DOUT high
* before every read. Without it DOUT was still rising out of the zero read
* when word 14 was selected at ss, and the droop figure measured that rise.
.include ../ip/brulat_wdrv.sp

vvdd     vdd        0  pwl(0 0  1n {vdd})

vwe      we_src     0  pwl(0 0  2n 0  2.1n {vdd}  11n {vdd}  11.1n 0)
vdin     din_src    0  pwl(0 0  7n 0  7.1n {vdd})
vwwl15   wwl15_src  0  pwl(0 0  3n 0  3.1n {vdd}  5.5n {vdd}  5.6n 0)
vwwl14   wwl14_src  0  pwl(0 0  3n 0  3.1n {vdd}  5.5n {vdd}  5.6n 0
+                             8n 0  8.1n {vdd}  10.5n {vdd}  10.6n 0)

vpre     pre_src    0  pwl(0 0  14n 0  14.1n {vdd}  19.4n {vdd}  19.5n 0
+                             24n 0  24.1n {vdd}  29.4n {vdd}  29.5n 0)
vlat     lat_src    0  pwl(0 0  12n 0  12.1n {vdd}  12.5n {vdd}  12.6n 0
+                             14.2n 0  14.3n {vdd}  19n {vdd}  19.1n 0
+                             21n 0  21.1n {vdd}  21.5n {vdd}  21.6n 0
+                             24.2n 0  24.3n {vdd}  29n {vdd}  29.1n 0)
vrwl15   rwl15_src  0  pwl(0 0  14.6n 0  14.7n {vdd}  19n {vdd}  19.1n 0)
vrwl14   rwl14_src  0  pwl(0 0  24.6n 0  24.7n {vdd}  29n {vdd}  29.1n 0)

rwe      we_src     we      1k
rdin     din_src    din     1k
rwwl15   wwl15_src  wwl15   1k
rwwl14   wwl14_src  wwl14   1k
rpre     pre_src    pre_b   1k
rlat     lat_src    lat_en  1k
rrwl15   rwl15_src  rwl15   1k
rrwl14   rwl14_src  rwl14   1k

* ------------------------------------------------------------------------
* Column, its write driver and its load
* ------------------------------------------------------------------------
xwdrv  din  we  wbl  wblb  vdd  0  brulat_wdrv

xdut   wbl wblb rbl
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl14 rwl15
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl14 wwl15
+      pre_b lat_en dout vdd 0  brulat_column_edge

cdout  dout  0  10f

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
.tran 0.05n 31n
.save v(rwl15) v(rwl14) v(dout) v(rbl)

* zero from word 15, RWL at the column port to DOUT falling
.meas tran access_s  trig v(rwl15) val={vdd/2} td=14n rise=1  targ v(dout) val={vdd/2} td=14n fall=1

* one from word 14, DOUT must stay high while RWL is up
.meas tran dout_low  min v(dout) from=24.8n to=29n

* figures in the units of their rows
.meas tran rwl_to_dout_ns  param='access_s*1e9'
.meas tran one_droop_mv    param='(vdd-dout_low)*1e3'
.end
