Brulat array, low-power mode, checkerboard, same-address and RA window cycles at 25 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/array_lp.inc

* latch clock gates for the hold budget
.save v(xdut.xralatch.close)

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* 58 cycles from vdd_lp; brulat.biterrors samples DOUT at 90 percent of
* each cycle, and the RA window cycles at t_acc as well
* The stimulus holds the step under 0.05 ns around the RA window reads
* with a grid of breakpoints, because they are judged at t_acc.
* The largest step is a tenth of the 40 ns cycle. Without it ngspice
* holds every step to the print step, and the edges are refined by the
* error control in either case.
.tran 0.25n 2341n 0 4n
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
* Taken once both input devices are cut, OPEN under 0.3 V for the NMOS and
* CLOSE within 0.3 V of the supply for the PMOS. At half swing of OPEN the
* NMOS still conducts.
let open_gate = v(vdd)[length(v(vdd))-1] - 0.3
set open_gate = "$&open_gate"
meas tran nmos_cut_s trig v(rclk) val=$half td=419n rise=1 targ v(xdut.xralatch.open) val=0.3 td=419n fall=1
meas tran pmos_cut_s trig v(rclk) val=$half td=419n rise=1 targ v(xdut.xralatch.close) val=$open_gate td=419n rise=1

* word 1 is written in cycle 1, its WWL under 0.4 V after WCLK falls
meas tran wwl_off_s trig v(wclk) val=$half fall=2 targ v(xdut.wwl1) val=0.4 fall=1

* cycle 49 reads and writes word 5, WWL must rise after RWL is off
meas tran same_gap_s trig v(xdut.rwl5) val=$half td=1980n fall=1 targ v(xdut.wwl5) val=$half td=1980n rise=1

let latch_close_ns = 1e9*max(nmos_cut_s, pmos_cut_s)
let wwl_off_ns = wwl_off_s*1e9
let same_gap_ns = same_gap_s*1e9
print latch_close_ns wwl_off_ns same_gap_ns
.endc
.end
