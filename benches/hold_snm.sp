brulat hold SNM butterfly of two half cells

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
* Write drivers hold both bitlines high when idle, and WWL is low for hold.
vdd   vdd  0  {vdd}
vwwl  wwl  0  0
vin   in   0  0

* ------------------------------------------------------------------------
* Half cells
* ------------------------------------------------------------------------
* Two instances, so that each inverter draws its own mismatch.
xa  in  out_a  vdd  wwl  vdd  0  brulat_half
xb  in  out_b  vdd  wwl  vdd  0  brulat_half

* ------------------------------------------------------------------------
* Transfer curves
* ------------------------------------------------------------------------
.dc vin 0 {vdd} 1m
.save v(out_a) v(out_b)

.control
set wr_singlescale
set wr_vecnames
run
wrdata butterfly.dat v(out_a) v(out_b)
.endc

.end
