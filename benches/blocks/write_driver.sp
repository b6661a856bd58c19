Brulat write driver, bitline hold during writes and the latch as WE falls

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
* Cycles of 10 ns with WWL high in the second half of each write, as WCLK
* would hold it. Word 0 is written zero, one, then zero, and after each of
* the last two writes DIN moves against the written data on the same edge
* as WE falls (20.5 and 40.5 ns). WE then stays low while DIN moves every
* 5 ns from 50.5 ns.
vvdd   vdd      0  pwl(0 0  1n {vdd})
vwe    we_src   0  pwl(0 0  1.95n 0  2.05n {vdd}  20.45n {vdd}  20.55n 0
+                         30.45n 0  30.55n {vdd}  40.45n {vdd}  40.55n 0)
vdin   din_src  0  pwl(0 0  10.45n 0  10.55n {vdd}  20.45n {vdd}  20.55n 0
+                         40.45n 0  40.55n {vdd}  50.45n {vdd}  50.55n 0  55.45n 0  55.55n {vdd}
+                         60.45n {vdd}  60.55n 0  65.45n 0  65.55n {vdd}  70.45n {vdd}  70.55n 0
+                         75.45n 0  75.55n {vdd}  80.45n {vdd}  80.55n 0  85.45n 0  85.55n {vdd})
vwwl   wwl_src  0  pwl(0 0  5.95n 0  6.05n {vdd}  9.95n {vdd}  10.05n 0
+                         15.95n 0  16.05n {vdd}  19.95n {vdd}  20.05n 0
+                         35.95n 0  36.05n {vdd}  39.95n {vdd}  40.05n 0)

rwe    we_src   we   1k
rdin   din_src  din  1k
rwwl   wwl_src  wwl  1k

xdut   din  we  wbl  wblb  vdd  0  brulat_wdrv

* ------------------------------------------------------------------------
* One column's write bitlines
* ------------------------------------------------------------------------
* Wire estimate, the written cell and the drains of the other 15 access
* devices on each line.
cwbl   wbl   0  {12f*wire}
cwblb  wblb  0  {12f*wire}
cwwl   wwl   0  {9f*wire}
vrbl   rbl   0  {vdd}

xcell  wbl  wblb  wwl  rbl  0  vdd  0  brulat_bitcell

.subckt write_driver_drains line
xd1   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd2   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd3   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd4   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd5   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd6   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd7   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd8   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd9   line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd10  line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd11  line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd12  line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd13  line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd14  line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xd15  line  0  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
.ends

xwbl   wbl   write_driver_drains
xwblb  wblb  write_driver_drains

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
* bump_mv is the highest that the low bitline rises while the word line
* opens on a cell holding the other value. The race figures are the
* furthest that WBL moves from its written level once DIN and WE have moved
* together, and idle_charge_fc the charge drawn while DIN moves with WE
* low.
.tran 0.01n 100n
.save v(vdd) v(wbl) v(wblb) v(xcell.q) i(vvdd)

.control
run
meas tran bump_one   max v(wblb) from=16n to=20n
meas tran bump_zero  max v(wbl)  from=36n to=40n
meas tran low_after  min v(wbl)  from=20.3n to=30n
meas tran high_after max v(wbl)  from=40.3n to=50n
meas tran idle_q     integ i(vvdd) from=50.3n to=90n
meas tran q_one      find v(xcell.q) at=29n
meas tran q_zero     find v(xcell.q) at=49n
let supply = v(vdd)[length(v(vdd))-1]
let bump_mv = 1000*max(bump_one, bump_zero)
let race_fall_mv = 1000*(supply - low_after)
let race_rise_mv = 1000*high_after
let idle_charge_fc = -idle_q*1e15
let written_one_v = q_one
let written_zero_v = q_zero
print bump_mv race_fall_mv race_rise_mv idle_charge_fc written_one_v written_zero_v
.endc
.end
