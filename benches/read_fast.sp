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
* The largest step stays at the print step. A longer one moved access,
* DOUT hold and glitch by more than 1 ps or 0.5 % (doc/design_notes.rst).
* The truncation error is held tight too, since at the default DOUT hold
* read 4 ps long against a 0.01 ns step (entry 25).
.option trtol=1
.tran 0.1n 101n 0 0.1n
.include dout.inc
.end
