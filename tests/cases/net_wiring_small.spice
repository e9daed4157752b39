* small extracted netlist for the wiring report
.subckt cell a b c
Cw0 a b 2e-15
Cw1 a c 3e-15
Cw2 b c 1e-15
.ends cell
