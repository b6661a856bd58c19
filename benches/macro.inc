* ------------------------------------------------------------------------
* macro.inc  macro instance with its wire and pin loads
* ------------------------------------------------------------------------

* The macro is the extraction of its drawn layout, which signoff supplies
* with the cells, so the deck includes no netlist of its own.

xdut rclk ra0 ra1 ra2 ra3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ wclk we wa0 wa1 wa2 wa3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ speed vdd vss brulat

* DOUT, a flip-flop input and its wire
cdout0  dout0  0 10f
cdout1  dout1  0 10f
cdout2  dout2  0 10f
cdout3  dout3  0 10f
cdout4  dout4  0 10f
cdout5  dout5  0 10f
cdout6  dout6  0 10f
cdout7  dout7  0 10f
cdout8  dout8  0 10f
cdout9  dout9  0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f
