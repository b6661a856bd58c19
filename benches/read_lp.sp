Brulat read access, low-power mode at 25 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/read_lp.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* word 15 holds zeros and word 14 ones; cycles 3 and 4 read 14 then 15
.tran 0.25n 261n
.include dout.inc
.end
