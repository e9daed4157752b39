* a PMOS pair's two fingers between two dummies, fed by a tail source, as Magic writes it:
* the tail net's whole area and perimeter sit on one dummy terminal on top of every share
.subckt row vdd tail outa outb ina inb bias
X0 outa ina tail vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=10.6 as=3 ps=10.6 w=10 l=1
X1 tail tail tail vdd sky130_fd_pr__pfet_g5v0d10v5 ad=6 pd=21.2 as=38.4 ps=134 w=10 l=1
X2 tail inb outb vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=10.6 as=3 ps=10.6 w=10 l=1
X3 tail tail tail vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=10.6 as=0 ps=0 w=10 l=1
X4 tail bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=14.4 pd=49.2 as=14.4 ps=49.2 w=24 l=2
Cw0 tail vdd 5e-15
.ends row
