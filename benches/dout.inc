* ------------------------------------------------------------------------
* dout.inc  saves DOUT and writes it for the post step
* ------------------------------------------------------------------------

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
set wr_singlescale
set wr_vecnames
run
wrdata dout.dat v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
rusage tranpoints traniter trantime
.endc
