* two fingers of one PMOS, the second drawn the other way round
.subckt pair vdd out gate
X0 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 pd=5.6 as=3 ps=11.2 w=5 l=1
Cw0 out gate 1.25e-15
X1 vdd gate out vdd sky130_fd_pr__pfet_g5v0d10v5
+ w=5 l=1 as=1.4 ps=5.4 ad=2.9 pd=10.8
Cw1 out vdd 3.5e-16
.ends pair
