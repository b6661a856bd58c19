Brulat gate charge of the minimum devices, for the energy floor

* ------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------
* Each gate swings from rail to rail with drain and source held at the rail
* it starts from, so the charge is that of the channel and both overlaps.
vdd    vdd    0  {vdd}
vnmos  nmos   0  pwl(0 0  1n 0  1.1n {vdd})
vpmos  pmos   0  pwl(0 {vdd}  1n {vdd}  1.1n 0)
vread  read   0  pwl(0 0  1n 0  1.1n {vdd})

xn  0    nmos  0    0    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp  vdd  pmos  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42
xr  0    read  0    0    sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88

* ------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------
.tran 1p 3n
.save i(vnmos) i(vpmos) i(vread) v(vdd)

.control
set num_threads=1
run
meas tran q_nmos integ i(vnmos) from=0.5n to=3n
meas tran q_pmos integ i(vpmos) from=0.5n to=3n
meas tran q_read integ i(vread) from=0.5n to=3n
let supply = v(vdd)[length(v(vdd))-1]
let nmos_gate_ff = -q_nmos/supply*1e15
let pmos_gate_ff = q_pmos/supply*1e15
let read_gate_ff = -q_read/supply*1e15
print nmos_gate_ff pmos_gate_ff read_gate_ff
.endc
.end
