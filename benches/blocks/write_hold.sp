Brulat write decoder, WWL hold edge and hold-off against WCLK

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
vvdd   vdd   0     {vdd}
vwclk  wsrc  0     pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0)
rwclk  wsrc  wclk  1k
vwe    we    0     {vdd}
vwa0   wa0   0     {vdd}
vwa1   wa1   0     0
vwa2   wa2   0     0
vwa3   wa3   0     0

xdut  wa0 wa1 wa2 wa3 we wclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 brulat_wdec

* ------------------------------------------------------------------------
* Word-line loads, 9 fF of wire and 32 access gates of 0.42 um
* ------------------------------------------------------------------------
.subckt write_hold_load wwl
cwire  wwl  0  {9f*wire}
xg1    0  wwl  0  0  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.949  as=1.949  pd=14.02  ps=14.02
xg2    0  wwl  0  0  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15  ad=1.949  as=1.949  pd=14.02  ps=14.02
.ends

xload0  wwl0  write_hold_load
xload1  wwl1  write_hold_load
xload2  wwl2  write_hold_load
xload3  wwl3  write_hold_load
xload4  wwl4  write_hold_load
xload5  wwl5  write_hold_load
xload6  wwl6  write_hold_load
xload7  wwl7  write_hold_load
xload8  wwl8  write_hold_load
xload9  wwl9  write_hold_load
xload10 wwl10 write_hold_load
xload11 wwl11 write_hold_load
xload12 wwl12 write_hold_load
xload13 wwl13 write_hold_load
xload14 wwl14 write_hold_load
xload15 wwl15 write_hold_load
cspine  xdut.en_b  0  {12f*wire}

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
.tran 0.01n 14n
.save v(wclk) v(xdut.en_b) v(wwl0) v(wwl1)
.meas tran hold_edge_s  trig v(wclk) val={vdd/2} fall=1  targ v(wwl1) val=0.4 fall=1
.meas tran hold_off_s   trig v(wclk) val={vdd/2} rise=1  targ v(wwl1) val={vdd/2} rise=1
.meas tran idle_peak    max  v(wwl0)

.meas tran hold_edge_ns  param='hold_edge_s*1e9'
.meas tran hold_off_ns   param='hold_off_s*1e9'
.end
