Brulat read access, fast mode at 100 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/read_fast.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* word 15 holds zeros and word 14 ones; cycles 3 and 4 read 14 then 15
.tran 0.1n 81n
.include dout.inc
.end
