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
* The truncation error is held tight, since at the default the long-channel
* edges of the low-power delay chain land up to 26 ps late even under a
* 0.05 ns step cap (doc/design_notes.rst, entries 22 and 25).
.option trtol=1
.tran 0.25n 341n 0 0.25n
.include dout.inc
.end
