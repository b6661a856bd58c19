Brulat read access, low-power mode at 25 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/read_lp.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* word 15 holds zeros and word 14 ones; cycles 3, 4 and 6 change every
* bit of DOUT, and cycles 5 and 7 read the same word again
* The largest step is a tenth of the 40 ns cycle. Without it ngspice
* holds every step to the print step, and the edges are refined by the
* error control in either case.
.tran 0.25n 341n 0 4n
.include dout.inc
.end
