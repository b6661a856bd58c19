brulat bit cell leakage storing zero, idle and opposed bitlines

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
* WBL is low while WWL pulses, which writes q = 0. WBLB falls at 40 ns to
* oppose the stored zero.
vdd    vdd       0  {vdd}
vwwl   wwl_src   0  pwl(0 0  1n 0  1.1n {vdd}  3n {vdd}  3.1n 0)
vrwl   rwl_src   0  0
vrbl   rbl_src   0  {vdd}
vwbl   wbl_src   0  pwl(0 0  4n 0  4.1n {vdd})
vwblb  wblb_src  0  pwl(0 {vdd}  40n {vdd}  40.1n 0)

rwwl   wwl_src   wwl   1k
rrwl   rwl_src   rwl   1k
rrbl   rbl_src   rbl   1k
rwbl   wbl_src   wbl   1k
rwblb  wblb_src  wblb  1k

* wire loads of one row and one column
cwwl   wwl   0  {9f*wire}
crwl   rwl   0  {9f*wire}
crbl   rbl   0  {12f*wire}
cwbl   wbl   0  {12f*wire}
cwblb  wblb  0  {12f*wire}

xcell  wbl  wblb  wwl  rbl  rwl  vdd  0  brulat_bitcell

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
* Supply current is everything drawn from the sources at VDD, so the
* opposed state leaves out WBLB, which then sinks current at 0 V. The
* figures are printed only when the cell still holds q = 0.
.tran 0.1n 70n
.save i(vdd) i(vrbl) i(vwbl) i(vwblb) v(xcell.q)

.control
run
let supply = @vdd[dc]
let drawn_idle = -(i(vdd) + i(vrbl) + i(vwbl) + i(vwblb))
let drawn_opposed = -(i(vdd) + i(vrbl) + i(vwbl))
meas tran idle_a avg drawn_idle from=20n to=35n
meas tran opposed_a avg drawn_opposed from=55n to=70n
meas tran q_idle_v find v(xcell.q) at=35n
meas tran q_opposed_v find v(xcell.q) at=70n

let good = q_idle_v lt 0.1*supply and q_opposed_v lt 0.1*supply
if good
  let leak_idle_na = idle_a*1e9
  let leak_opposed_na = opposed_a*1e9
  print leak_idle_na leak_opposed_na
else
  echo "Error: the cell lost its stored zero"
end
.endc

.end
