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
* The largest step is 0.05 ns. At the 0.25 ns print step the long-channel
* edges of the low-power delay chain moved access and hold by up to 0.2 ns
* from one circuit change to the next (doc/design_notes.rst, entry 22).
.tran 0.25n 341n 0 0.05n
.include dout.inc
.end
