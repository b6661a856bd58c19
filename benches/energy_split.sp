Brulat read energy of each block, low-power mode at 25 MHz

* ------------------------------------------------------------------------
* Macro on one supply pin a block, loads and pins
* ------------------------------------------------------------------------
.include ../ip/brulat_column.sp
.include brulat_split.inc
.include split_wireloads.inc
.include stimulus/power_lp.inc

xdut rclk ra0 ra1 ra2 ra3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ wclk we wa0 wa1 wa2 wa3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ speed vdd_timing vdd_ralatch vdd_rdec vdd_wdec vdd_wdrv vdd_column vss brulat_split

* block supplies
* Each 0 V source carries its block's current out of the one supply vvdd,
* so the blocks add up to what power_lp measures.
vtiming  vdd  vdd_timing   0
vralatch vdd  vdd_ralatch  0
vrdec    vdd  vdd_rdec     0
vwdec    vdd  vdd_wdec     0
vwdrv    vdd  vdd_wdrv     0
vcolumn  vdd  vdd_column   0

* DOUT, a flip-flop input and its wire
cdout0  dout0  0 10f
cdout1  dout1  0 10f
cdout2  dout2  0 10f
cdout3  dout3  0 10f
cdout4  dout4  0 10f
cdout5  dout5  0 10f
cdout6  dout6  0 10f
cdout7  dout7  0 10f
cdout8  dout8  0 10f
cdout9  dout9  0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
* the cycles and step of power_lp
.tran 0.25n 1661n 0 0.25n
.save i(vvdd) v(vdd) i(vtiming) i(vralatch) i(vrdec) i(vwdec) i(vwdrv) i(vcolumn)

* ------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------
.control
run
rusage tranpoints traniter trantime

* the eight read-only cycles that power_lp takes for its read energy
let supply = v(vdd)[length(v(vdd))-1]
meas tran timing_charge  integ i(vtiming)  from=1340n to=1660n
meas tran ralatch_charge integ i(vralatch) from=1340n to=1660n
meas tran rdec_charge    integ i(vrdec)    from=1340n to=1660n
meas tran wdec_charge    integ i(vwdec)    from=1340n to=1660n
meas tran wdrv_charge    integ i(vwdrv)    from=1340n to=1660n
meas tran column_charge  integ i(vcolumn)  from=1340n to=1660n
meas tran supply_charge  integ i(vvdd)     from=1340n to=1660n

let timing_pj  = timing_charge*supply/8*1e12
let ralatch_pj = ralatch_charge*supply/8*1e12
let rdec_pj    = rdec_charge*supply/8*1e12
let wdec_pj    = wdec_charge*supply/8*1e12
let wdrv_pj    = wdrv_charge*supply/8*1e12
let column_pj  = column_charge*supply/8*1e12
let sum_pj     = timing_pj+ralatch_pj+rdec_pj+wdec_pj+wdrv_pj+column_pj
let read_energy_pj = -supply_charge*supply/8*1e12
print timing_pj ralatch_pj rdec_pj wdec_pj wdrv_pj column_pj sum_pj read_energy_pj
.endc
.end
