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
* The largest step stays at the print step. A longer one moved access,
* DOUT hold and glitch by more than 1 ps or 0.5 % (doc/design_notes.rst).
.tran 0.25n 341n 0 0.25n
.include dout.inc
.end
