* ------------------------------------------------------------------------
* dout.inc  saves DOUT and writes it for the post step
* ------------------------------------------------------------------------
* Measurements are control commands, never .meas cards: in batch mode a deck
* with both a .meas card and a control run is simulated twice.

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
set wr_singlescale
set wr_vecnames
run
rusage tranpoints traniter trantime
wrdata dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc
