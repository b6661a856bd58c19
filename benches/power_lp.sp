Brulat power and read energy, low-power mode at 25 MHz

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/power_lp.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* cycles 0 to 31 read and write in turn, 32 to 40 only read
* The largest step stays at the print step. A 4 ns or 1 ns step lowered
* the read energy by 5 % or 1.2 % (doc/design_notes.rst).
.tran 0.25n 1661n 0 0.25n
.save i(vvdd) v(vdd)

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
.control
run
rusage tranpoints traniter trantime

* Read energy starts one cycle after the last write, so that the WE edge
* that ends it is not counted as a read.
let supply = v(vdd)[length(v(vdd))-1]
meas tran supply_avg avg i(vvdd) from=20n to=1300n
meas tran read_charge integ i(vvdd) from=1340n to=1660n
let power_uw = -supply_avg*supply*1e6
let read_energy_pj = -read_charge*supply/8*1e12
print power_uw read_energy_pj
.endc
.end
