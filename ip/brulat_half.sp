* ------------------------------------------------------------------------
* brulat_half.sp  half latch of the bit cell with write access
* ------------------------------------------------------------------------
* Junction areas assume a 0.29 um drain extension, ad = 0.29 W and
* pd = 2 (W + 0.29).

.subckt brulat_half in out bl wwl vdd vss
xp  out  in   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.35  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long, so the access device wins at fs and the off PMOS leaks 6 pA, not 2 nA
xn  out  in   vss  vss  sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.1885  as=0.1885  pd=1.88  ps=1.88  $ outweighs the access device, so the cell holds with WWL and both bitlines high
xa  bl   wwl  out  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ minimum, the long PMOS gives the fs write its margin
.ends
