Brulat standby current, clocks stopped low

* ------------------------------------------------------------------------
* Macro, loads and pins
* ------------------------------------------------------------------------
.include macro.inc
.include stimulus/standby.inc

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* Zeros are written into every word, then the clocks stop low with WE high
* and DIN all ones, which opposes every stored bit so that both write
* access devices of each cell leak.
* The largest step is a tenth of the 10 ns cycle. Without it ngspice
* holds every step to the print step, and the edges are refined by the
* error control in either case.
.tran 0.1n 581n 0 1n
.save i(vvdd)

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
.control
run
rusage tranpoints traniter trantime
meas tran supply_avg avg i(vvdd) from=480n to=580n
let idd_ua = -supply_avg*1e6
print idd_ua
.endc
.end
