Brulat array, low-power mode, checkerboard and same-address cycles at 25 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/array_lp.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* 52 cycles from vdd_lp; brulat.biterrors samples DOUT at 90 percent of each cycle
* The largest step is a tenth of the 40 ns cycle. Without it ngspice
* holds every step to the print step, and the edges are refined by the
* error control in either case.
.tran 0.25n 2101n 0 4n
.include dout.inc
.save v(vdd) v(rclk) v(wclk) v(xdut.xralatch.open) v(xdut.wwl1) v(xdut.rwl5) v(xdut.wwl5)

* ngspice runs the control sections in file order on the one simulation
* that dout.inc starts.
.control

* ------------------------------------------------------------------------
* Hold budgets
* ------------------------------------------------------------------------
let half = 0.5*v(vdd)[length(v(vdd))-1]
set half = "$&half"

* address latch closed after the RCLK pin rises, cycle 10
meas tran latch_close_s trig v(rclk) val=$half rise=11 targ v(xdut.xralatch.open) val=$half fall=11

* word 1 is written in cycle 1, its WWL under 0.4 V after WCLK falls
meas tran wwl_off_s trig v(wclk) val=$half fall=2 targ v(xdut.wwl1) val=0.4 fall=1

* cycle 49 reads and writes word 5, WWL must rise after RWL is off
meas tran same_gap_s trig v(xdut.rwl5) val=$half td=1980n fall=1 targ v(xdut.wwl5) val=$half td=1980n rise=1

let latch_close_ns = latch_close_s*1e9
let wwl_off_ns = wwl_off_s*1e9
let same_gap_ns = same_gap_s*1e9
print latch_close_ns wwl_off_ns same_gap_ns
.endc
.end
