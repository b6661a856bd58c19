brulat bit cell write margin, one sweep on each bitline

* ------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------
* The swept bitlines are driven directly, since a series resistor would
* move the flip point by its IR drop.
vdd    vdd      0     {vdd}
vwwl   wwl_src  0     {vdd}
vrwl   rwl_src  0     0
vrbl   rbl_src  0     {vdd}
vwbl   wbl      0     {vdd}
vwblb  wblb     0     {vdd}
rwwl   wwl_src  wwl   1k
rrwl   rwl_src  rwl   1k
rrbl   rbl_src  rbl   1k

xcell  wbl  wblb  wwl  rbl  rwl  vdd  0  brulat_bitcell

* ------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------
* qstart = 1 stores q = 1 for the sweep of WBL, 0 stores qb = 1 for WBLB.
.param qstart = 1
.nodeset v(xcell.q)={qstart*vdd} v(xcell.qb)={(1-qstart)*vdd}
.save v(xcell.q) v(xcell.qb)

* ------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------
* Each sweep is written only when it holds its start state at the first
* point and reaches 0 V. A sweep that stops early or starts in the wrong
* state leaves its file missing, which fails the run.
.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set top = "$&supply"
let points = floor(supply/1m + 0.5) + 1

* side A, q = 1, WBL falls
dc vwbl $top 0 -1m
let good = length(v(xcell.q)) ge points and v(xcell.q)[0] - v(xcell.qb)[0] gt 0.5*supply
if good
  wrdata write_a.dat v(xcell.q) v(xcell.qb)
else
  echo "Error: side A sweep failed or did not start with q = 1"
end
destroy all

* side B, qb = 1, WBLB falls
alterparam qstart = 0
reset
dc vwblb $top 0 -1m
let good = length(v(xcell.q)) ge points and v(xcell.qb)[0] - v(xcell.q)[0] gt 0.5*supply
if good
  wrdata write_b.dat v(xcell.q) v(xcell.qb)
else
  echo "Error: side B sweep failed or did not start with qb = 1"
end
.endc

.end
