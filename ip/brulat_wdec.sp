* ------------------------------------------------------------------------
* brulat_wdec.sp  static write decoder and word-line drivers
* ------------------------------------------------------------------------

.include brulat_gates.sp

.subckt brulat_wdec wa0 wa1 wa2 wa3 we wclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vss

* ------------------------------------------------------------------------
* Enable and address buffers
* ------------------------------------------------------------------------
* WA enters through a NOR with wen, which sits on the supply side of the
* PMOS stack, so that a moving WA charges no node while WE is low.
xwen  we    wen   vdd  vss  brulat_inv1
xwet  wen   wet   vdd  vss  brulat_inv1
xa0n  wen   wa0   a0n  vdd  vss  brulat_wdec_nor
xa0t  a0n   a0t   vdd  vss  brulat_inv1
xa1n  wen   wa1   a1n  vdd  vss  brulat_wdec_nor
xa1t  a1n   a1t   vdd  vss  brulat_inv1
xa2n  wen   wa2   a2n  vdd  vss  brulat_wdec_nor
xa2t  a2n   a2t   vdd  vss  brulat_inv1
xa3n  wen   wa3   a3n  vdd  vss  brulat_wdec_nor
xa3t  a3n   a3t   vdd  vss  brulat_inv1

* ------------------------------------------------------------------------
* Predecode, low pair WA1 WA0
* ------------------------------------------------------------------------
xlo0n  a1n  a0n  lo0n  vdd  vss  brulat_nand2
xlo1n  a1n  a0t  lo1n  vdd  vss  brulat_nand2
xlo2n  a1t  a0n  lo2n  vdd  vss  brulat_nand2
xlo3n  a1t  a0t  lo3n  vdd  vss  brulat_nand2
xlo0   lo0n  lo0  vdd  vss  brulat_inv2
xlo1   lo1n  lo1  vdd  vss  brulat_inv2
xlo2   lo2n  lo2  vdd  vss  brulat_inv2
xlo3   lo3n  lo3  vdd  vss  brulat_inv2

* ------------------------------------------------------------------------
* Predecode, high pair WA3 WA2 with WE
* ------------------------------------------------------------------------
xhi0n  a3n  a2n  wet  hi0n  vdd  vss  brulat_nand3
xhi1n  a3n  a2t  wet  hi1n  vdd  vss  brulat_nand3
xhi2n  a3t  a2n  wet  hi2n  vdd  vss  brulat_nand3
xhi3n  a3t  a2t  wet  hi3n  vdd  vss  brulat_nand3
xhi0   hi0n  hi0  vdd  vss  brulat_inv2
xhi1   hi1n  hi1  vdd  vss  brulat_inv2
xhi2   hi2n  hi2  vdd  vss  brulat_inv2
xhi3   hi3n  hi3  vdd  vss  brulat_inv2

* ------------------------------------------------------------------------
* Write clock enable
* ------------------------------------------------------------------------
* WWL rises only after the delayed copy of WCLK is high too, so a write never
* reaches a cell that the read of the same cycle is still sensing. WWL falls
* from the undelayed WCLK, two stages after the pin.
* The first hold-off stage also takes WE, so with WE low hold2 stays low and
* en_b stays high whatever WCLK does.
xhold1  wclk   wet    hold1  vdd  vss  brulat_wdec_slow_nand
xhold2  hold1  hold2  vdd    vss  brulat_wdec_slow
xen     wclk   hold2  en_b   vdd  vss  brulat_wdec_enable

* ------------------------------------------------------------------------
* Row select and word-line drivers, row = 4 WA3:WA2 + WA1:WA0
* ------------------------------------------------------------------------
xsel0   lo0  hi0  sel0   vdd  vss  brulat_nand2
xsel1   lo1  hi0  sel1   vdd  vss  brulat_nand2
xsel2   lo2  hi0  sel2   vdd  vss  brulat_nand2
xsel3   lo3  hi0  sel3   vdd  vss  brulat_nand2
xsel4   lo0  hi1  sel4   vdd  vss  brulat_nand2
xsel5   lo1  hi1  sel5   vdd  vss  brulat_nand2
xsel6   lo2  hi1  sel6   vdd  vss  brulat_nand2
xsel7   lo3  hi1  sel7   vdd  vss  brulat_nand2
xsel8   lo0  hi2  sel8   vdd  vss  brulat_nand2
xsel9   lo1  hi2  sel9   vdd  vss  brulat_nand2
xsel10  lo2  hi2  sel10  vdd  vss  brulat_nand2
xsel11  lo3  hi2  sel11  vdd  vss  brulat_nand2
xsel12  lo0  hi3  sel12  vdd  vss  brulat_nand2
xsel13  lo1  hi3  sel13  vdd  vss  brulat_nand2
xsel14  lo2  hi3  sel14  vdd  vss  brulat_nand2
xsel15  lo3  hi3  sel15  vdd  vss  brulat_nand2

xwwl0   sel0   en_b  wwl0   vdd  vss  brulat_wdec_driver
xwwl1   sel1   en_b  wwl1   vdd  vss  brulat_wdec_driver
xwwl2   sel2   en_b  wwl2   vdd  vss  brulat_wdec_driver
xwwl3   sel3   en_b  wwl3   vdd  vss  brulat_wdec_driver
xwwl4   sel4   en_b  wwl4   vdd  vss  brulat_wdec_driver
xwwl5   sel5   en_b  wwl5   vdd  vss  brulat_wdec_driver
xwwl6   sel6   en_b  wwl6   vdd  vss  brulat_wdec_driver
xwwl7   sel7   en_b  wwl7   vdd  vss  brulat_wdec_driver
xwwl8   sel8   en_b  wwl8   vdd  vss  brulat_wdec_driver
xwwl9   sel9   en_b  wwl9   vdd  vss  brulat_wdec_driver
xwwl10  sel10  en_b  wwl10  vdd  vss  brulat_wdec_driver
xwwl11  sel11  en_b  wwl11  vdd  vss  brulat_wdec_driver
xwwl12  sel12  en_b  wwl12  vdd  vss  brulat_wdec_driver
xwwl13  sel13  en_b  wwl13  vdd  vss  brulat_wdec_driver
xwwl14  sel14  en_b  wwl14  vdd  vss  brulat_wdec_driver
xwwl15  sel15  en_b  wwl15  vdd  vss  brulat_wdec_driver

.ends

* ------------------------------------------------------------------------
* Hold-off stage, long channel for delay at low current
* ------------------------------------------------------------------------
.subckt brulat_wdec_slow a y vdd vss
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.50  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ long channel sets the stage delay
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long channel sets the stage delay
.ends

* ------------------------------------------------------------------------
* Address gate, NOR with the enable on the supply side of the PMOS stack
* ------------------------------------------------------------------------
.subckt brulat_wdec_nor a b y vdd vss
xpa  n1  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as in brulat_inv1, so a high WA leaks no more in standby
xpb  y   b  n1   vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.18  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as xpa; the rise has half a cycle and the hold-off
xna  y   a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum width
xnb  y   b  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ minimum width
.ends

* ------------------------------------------------------------------------
* Hold-off stage gated by WE, long channel on the WCLK side
* ------------------------------------------------------------------------
.subckt brulat_wdec_slow_nand clk en y vdd vss
xpc  y   clk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.50  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ as in brulat_wdec_slow, same WCLK load and delay
xpe  y   en   vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ only holds y high while WE is low
xne  y   en   n1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26  $ short and wide, adds little to the stage delay
xnc  n1  clk  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.50  ad=0.122  as=0.122  pd=1.42  ps=1.42  $ long channel sets the stage delay
.ends

* ------------------------------------------------------------------------
* Enable NAND, skewed for a fast rise from WCLK
* ------------------------------------------------------------------------
.subckt brulat_wdec_enable wclk hold en_b vdd vss
xpw  en_b  wclk  vdd  vdd  sky130_fd_pr__pfet_01v8  w=24.0  l=0.18  ad=6.960  as=6.960  pd=48.58 ps=48.58  $ 110 fF up in 0.12 ns at ss 1.45 V, the WWL hold edge
xph  en_b  hold  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.00  l=0.18  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ holds en_b high while WE is low, never the first to switch in a write
xnw  en_b  wclk  n1   vss  sky130_fd_pr__nfet_01v8  w=3.00  l=0.15  ad=0.870  as=0.870  pd=6.58  ps=6.58   $ half of xnh, so WCLK carries less and xpw fights less on the hold edge
xnh  n1    hold  vss  vss  sky130_fd_pr__nfet_01v8  w=6.00  l=0.15  ad=1.740  as=1.740  pd=12.58 ps=12.58  $ sets the WWL rise with xnw
.ends

* ------------------------------------------------------------------------
* Word-line driver, WWL = NOR(select, enable)
* ------------------------------------------------------------------------
.subckt brulat_wdec_driver sel en_b wwl vdd vss
xps  mid  sel   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.00  l=0.18  ad=0.290  as=0.290  pd=2.58  ps=2.58  $ rise has half a cycle, keeps the en_b load low
xpe  wwl  en_b  mid  vdd  sky130_fd_pr__pfet_01v8  w=1.00  l=0.18  ad=0.290  as=0.290  pd=2.58  ps=2.58  $ rise has half a cycle, keeps the en_b load low
xns  wwl  sel   vss  vss  sky130_fd_pr__nfet_01v8  w=1.00  l=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58  $ holds an unselected row low
xne  wwl  en_b  vss  vss  sky130_fd_pr__nfet_01v8  w=3.00  l=0.15  ad=0.870  as=0.870  pd=6.58  ps=6.58  $ 45 fF under 0.4 V in 0.1 ns at ss 1.45 V
.ends
