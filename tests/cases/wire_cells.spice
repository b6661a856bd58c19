* cells of a wire scaling test
.subckt brulat_column_edge rbl dout vdd vss
X0 dout rbl vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Cw0 rbl vss 2e-15
Cw1 rbl dout 3.5f
cw2 dout vdd 0.5F
.ends brulat_column_edge

.subckt brulat_colio rbl dout vdd vss
X0 dout rbl vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
Cload dout vss 7f
.ends brulat_colio
