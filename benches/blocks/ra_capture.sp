RA capture: read address latch against RA of both directions near RCLK

* ------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------
* Fast-mode cycles from vdd. Words 15 and 0 alternate, so every RA bit
* rises in one read and falls in the next. After three settling reads,
* cycles 3 to 84 launch RA a setup before the edge, and cycles 85 to 166
* move it a hold after the edge to the next word. The grid runs from 0.70
* down to -0.30 ns in 25 ps steps, each value falling first, then rising.
* Low-power mode captures through the same devices, so it runs here as
* the same deck at vdd = vdd_lp.
.include ../stimulus/ra_capture.inc

* ------------------------------------------------------------------------
* Read clock path
* ------------------------------------------------------------------------
xtiming   rclk  speed  rclk_d  pre_b  rwl_en_b  lat_en  vdd  0  brulat_timing
xralatch  ra0 ra1 ra2 ra3  rclk  rclk_d  a0 a1 a2 a3  ab0 ab1 ab2 ab3  vdd  0  brulat_ralatch
xrdec     a0 a1 a2 a3  ab0 ab1 ab2 ab3  rwl_en_b
+         rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+         vdd  0  brulat_rdec

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------
* spine wires
cpre     pre_b   0  {12f*wire}
clat     lat_en  0  {12f*wire}
crwlen   rwl_en_b  0  {12f*wire}

* column I/Os on the spines, RBL held high
xioload0   vdd  pre_b  lat_en  dout_load0   vdd  0  brulat_colio
xioload1   vdd  pre_b  lat_en  dout_load1   vdd  0  brulat_colio
xioload2   vdd  pre_b  lat_en  dout_load2   vdd  0  brulat_colio
xioload3   vdd  pre_b  lat_en  dout_load3   vdd  0  brulat_colio
xioload4   vdd  pre_b  lat_en  dout_load4   vdd  0  brulat_colio
xioload5   vdd  pre_b  lat_en  dout_load5   vdd  0  brulat_colio
xioload6   vdd  pre_b  lat_en  dout_load6   vdd  0  brulat_colio
xioload7   vdd  pre_b  lat_en  dout_load7   vdd  0  brulat_colio
xioload8   vdd  pre_b  lat_en  dout_load8   vdd  0  brulat_colio
xioload9   vdd  pre_b  lat_en  dout_load9   vdd  0  brulat_colio
xioload10  vdd  pre_b  lat_en  dout_load10  vdd  0  brulat_colio
xioload11  vdd  pre_b  lat_en  dout_load11  vdd  0  brulat_colio
xioload12  vdd  pre_b  lat_en  dout_load12  vdd  0  brulat_colio
xioload13  vdd  pre_b  lat_en  dout_load13  vdd  0  brulat_colio
xioload14  vdd  pre_b  lat_en  dout_load14  vdd  0  brulat_colio
xioload15  vdd  pre_b  lat_en  dout_load15  vdd  0  brulat_colio

* gated predecode lines along four rows
chigh0   xrdec.high0  0  {3f*wire}
chigh1   xrdec.high1  0  {3f*wire}
chigh2   xrdec.high2  0  {3f*wire}
chigh3   xrdec.high3  0  {3f*wire}

* word-line wires
cwire0   rwl0   0  {9f*wire}
cwire1   rwl1   0  {9f*wire}
cwire2   rwl2   0  {9f*wire}
cwire3   rwl3   0  {9f*wire}
cwire4   rwl4   0  {9f*wire}
cwire5   rwl5   0  {9f*wire}
cwire6   rwl6   0  {9f*wire}
cwire7   rwl7   0  {9f*wire}
cwire8   rwl8   0  {9f*wire}
cwire9   rwl9   0  {9f*wire}
cwire10  rwl10  0  {9f*wire}
cwire11  rwl11  0  {9f*wire}
cwire12  rwl12  0  {9f*wire}
cwire13  rwl13  0  {9f*wire}
cwire14  rwl14  0  {9f*wire}
cwire15  rwl15  0  {9f*wire}

* read devices N2 of the two rows read, as in the read_path bench
xread0_0  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_1  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_2  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_3  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_4  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_5  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_6  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_7  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_8  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_9  0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_10 0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_11 0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_12 0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_13 0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_14 0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread0_15 0  rwl0  0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88

xread15_0  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_1  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_2  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_3  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_4  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_5  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_6  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_7  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_8  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_9  0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_10 0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_11 0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_12 0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_13 0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_14 0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xread15_15 0  rwl15 0  0  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
.tran 0.1n 1701n
.save v(vdd) v(rclk) v(xralatch.open) v(xralatch.close) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+     v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.control
set num_threads=1
run

let supply = v(vdd)[length(v(vdd))-1]
let half = 0.5*supply
set half = "$&half"
let shut = 0.3
let open_gate = supply - 0.3
set shut = "$&shut"
set open_gate = "$&open_gate"

* ------------------------------------------------------------------------
* Latch closed
* ------------------------------------------------------------------------
* The later of OPEN under 0.3 V, which cuts the input NMOS, and CLOSE
* within 0.3 V of the supply, which cuts the input PMOS. Cycle 1.
meas tran nmos_cut_s trig v(rclk) val=$half td=29n rise=1 targ v(xralatch.open) val=$shut td=29n fall=1
meas tran pmos_cut_s trig v(rclk) val=$half td=29n rise=1 targ v(xralatch.close) val=$open_gate td=29n rise=1
let latch_close_ns = 1e9*max(nmos_cut_s, pmos_cut_s)

* ------------------------------------------------------------------------
* Capture grid
* ------------------------------------------------------------------------
* Rows other than the one read are summed, so a glitch on any of them shows.
let others0 = v(rwl1)+v(rwl2)+v(rwl3)+v(rwl4)+v(rwl5)+v(rwl6)+v(rwl7)+v(rwl8)+v(rwl9)+v(rwl10)+v(rwl11)+v(rwl12)+v(rwl13)+v(rwl14)+v(rwl15)
let others15 = v(rwl0)+v(rwl1)+v(rwl2)+v(rwl3)+v(rwl4)+v(rwl5)+v(rwl6)+v(rwl7)+v(rwl8)+v(rwl9)+v(rwl10)+v(rwl11)+v(rwl12)+v(rwl13)+v(rwl14)

* reference word-line rise, RA launched 0.5 ns after the edge before
meas tran ref0_s when v(rwl0)=$half rise=1 td=30n
meas tran ref15_s when v(rwl15)=$half rise=1 td=40n
let ref0_ns = 1e9*ref0_s - 30
let ref15_ns = 1e9*ref15_s - 40

* A read passes when its row is past half supply no more than 50 ps after
* the reference, peaks above 0.8 of the supply, and the other rows together
* stay under 0.2 of it.
let fall_ok = 1
let rise_ok = 1
let late_fails = 0
let top = 0.7
let step = 0.025
let points = 41
let setup_fall_ns = top + step
let setup_rise_ns = top + step
let hold_rise_ns = top + step
let hold_fall_ns = top + step
let j = 0
while j lt 4*points
  let cycle = 3 + j
  let edge = 20 + 10*cycle
  let odd = j - 2*floor(j/2)
  let test = floor(j/2) - points*floor(j/(2*points))
  let grid = top - step*test
  let from = edge*1e-9
  let to = (edge + 10)*1e-9
  set from = "$&from"
  set to = "$&to"
  if odd = 0
    let late = (edge + ref0_ns + 0.05)*1e-9
    set late = "$&late"
    meas tran peak max v(rwl0) from=$from to=$to
    meas tran wrong max others0 from=$from to=$to
    meas tran onset find v(rwl0) at=$late
  else
    let late = (edge + ref15_ns + 0.05)*1e-9
    set late = "$&late"
    meas tran peak max v(rwl15) from=$from to=$to
    meas tran wrong max others15 from=$from to=$to
    meas tran onset find v(rwl15) at=$late
  end
  let pass = (peak gt 0.8*supply) * (wrong lt 0.2*supply) * (onset gt half)
  if j = 2*points
    let fall_ok = 1
    let rise_ok = 1
  end
  if odd = 0
    if fall_ok * pass gt 0
      if j lt 2*points
        let setup_fall_ns = grid
      else
        let hold_rise_ns = grid
      end
    else
      if pass gt 0
        let late_fails = late_fails + 1
      end
      let fall_ok = 0
    end
  else
    if rise_ok * pass gt 0
      if j lt 2*points
        let setup_rise_ns = grid
      else
        let hold_fall_ns = grid
      end
    else
      if pass gt 0
        let late_fails = late_fails + 1
      end
      let rise_ok = 0
    end
  end
  let j = j + 1
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
* Each setup and hold is the last value of the grid that passes with every
* larger value passing too. A figure of 0.725 means that 0.70 ns already
* fails, and one of -0.30 passes at the end of the grid, so its true value
* is lower. passes_after_fail counts reads that pass below a failing value.
let bottom = top - step*(points - 1)
let top_fails = (setup_fall_ns gt top) + (setup_rise_ns gt top) + (hold_fall_ns gt top) + (hold_rise_ns gt top)
let bottom_passes = (setup_fall_ns lt (bottom + 0.001)) + (setup_rise_ns lt (bottom + 0.001)) + (hold_fall_ns lt (bottom + 0.001)) + (hold_rise_ns lt (bottom + 0.001))
let passes_after_fail = late_fails
print latch_close_ns setup_fall_ns setup_rise_ns hold_fall_ns hold_rise_ns passes_after_fail top_fails bottom_passes ref0_ns ref15_ns
.endc
.end
