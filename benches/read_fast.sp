Brulat read access, fast mode at 100 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/read_fast.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* word 15 holds zeros and word 14 ones; cycles 3, 4 and 6 change every
* bit of DOUT, and cycles 5 and 7 read the same word again
* The largest step is a tenth of the 10 ns cycle. Without it ngspice
* holds every step to the print step, and the edges are refined by the
* error control in either case.
.tran 0.1n 101n 0 1n
.include dout.inc
.end
