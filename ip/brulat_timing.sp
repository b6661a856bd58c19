* ------------------------------------------------------------------------
* brulat_timing.sp  read clock delay chain and spine drivers
* ------------------------------------------------------------------------

.include brulat_gates.sp

* ------------------------------------------------------------------------
* Delay stages
* ------------------------------------------------------------------------
* Long channels buy delay for less switched charge than extra stages would.
* Equal widths leave rise and fall unequal, which cancels over the T_l
* pair but not in the single T_p stage.

.subckt brulat_timing_long a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.55  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ one stage sets the low-power T_p
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.55  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same length as the PMOS
.ends

.subckt brulat_timing_delay a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.22  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ T_l wires add the rest of the delay
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.22  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ same length as the PMOS
.ends

* Only the rising PRE_B edge is timed against the word line, so the PMOS
* alone is doubled.
.subckt brulat_timing_skew a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.18  ad=0.974  as=0.974  pd=7.30  ps=7.30  $ rising PRE_B into 40 fF
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ falling edge has slack
.ends

* ------------------------------------------------------------------------
* Timing block
* ------------------------------------------------------------------------

.subckt brulat_timing rclk speed rclk_d pre_b rwl_en_b lat_en vdd vss

* clock and mode inputs
xin     rclk     rclk_b   vdd  vss  brulat_inv4    $ rclk_b runs through three rows
xspeed  speed    speed_b  vdd  vss  brulat_inv1

* short section
* The fast-mode T_p has no inverters of its own. The mux and the drawn
* RCLK_B and TP_B wires give the delay the word line needs after PRE_B.

* long section, taps for low-power mode
* The NOR holds the section at its RCLK-low levels while SPEED is high, so
* it draws no power in fast mode and the mux sees no step at a mode change.
xgate   rclk_b   speed    long0    vdd  vss  brulat_nor2
xl1     long0    long1    vdd  vss  brulat_timing_long    $ single stage, so the wire loads it carries stay few

* T_p select, delayed RCLK inverted
xpf     rclk_b   speed    tp_fast  vdd  vss  brulat_nand2
xpl     long1    speed_b  tp_low   vdd  vss  brulat_nand2
xpm     tp_fast  tp_low   tp_b     vdd  vss  brulat_nand2

* delayed clocks for the address latch and the output latch
* Two long stages after T_p hold the address latch shut until the word
* line is off, and open the output latch only once a read zero has pulled
* RBL well below the latch trip, so that DOUT never pulses on a repeated
* read of a zero.
xdly1   tp_b     dly1     vdd  vss  brulat_timing_delay   $ own length, tuned for T_l
xdly2   dly1     tl_b     vdd  vss  brulat_timing_delay   $ own length, tuned for T_l
xdly3   tl_b     rclk_d   vdd  vss  brulat_inv2

* PRE_B = RCLK or RCLK(T_p)
* The spine carries only the 16 precharge gates and its wire, so a small
* driver sets the edge the non-overlap needs and little more.
xpre1   rclk_b   tp_b     pre_or   vdd  vss  brulat_nand2
xpre2   pre_or   pre_n    vdd  vss  brulat_inv1
xpre3   pre_n    pre_b    vdd  vss  brulat_timing_skew    $ PMOS doubled for the rising edge

* RWL_EN_B = not (RCLK and RCLK(T_p))
* Active low into the read predecoder, which gates it with the upper
* address pair, so it drives four gates and not the 16 row gates.
xrwl1   rclk_b   tp_b     rwl_and   vdd  vss  brulat_nor2
xrwl2   rwl_and  rwl_en_b vdd  vss  brulat_inv4

* LAT_EN = RCLK and RCLK(T_l)
* The latch's NMOS now takes the spine itself. Two inverters on T_l alone
* give back the delay of the column's own LAT_EN buffers, so the latch
* still opens on a settled RBL, and its closing stays on RCLK.
xlatd1  tl_b     tl_d     vdd  vss  brulat_inv1
xlatd2  tl_d     tl_late  vdd  vss  brulat_inv1
xlat1   rclk_b   tl_late  lat_and  vdd  vss  brulat_nor2
xlat2   lat_and  lat_n    vdd  vss  brulat_inv2
xlat3   lat_n    lat_en   vdd  vss  brulat_inv8

.ends
