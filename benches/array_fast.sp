Brulat array, fast mode, checkerboard and same-address cycles at 100 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/array_fast.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* 52 cycles; brulat.biterrors samples DOUT at 90 percent of each cycle
.tran 0.1n 541n
.include dout.inc

* ------------------------------------------------------------------------
* Hold budgets
* ------------------------------------------------------------------------
* Address latch closed after the RCLK pin rises, at cycle 10
.save v(rclk) v(wclk) v(xdut.xralatch.open) v(xdut.wwl1)
.meas tran latch_close_s  trig v(rclk) val={vdd/2} rise=11  targ v(xdut.xralatch.open) val={vdd/2} fall=11

* Word 1 is written in cycle 1; its WWL falls under 0.4 V after WCLK falls
.meas tran wwl_off_s  trig v(wclk) val={vdd/2} fall=2  targ v(xdut.wwl1) val=0.4 fall=1

.meas tran latch_close_ns  param='latch_close_s*1e9'
.meas tran wwl_off_ns      param='wwl_off_s*1e9'
.end
