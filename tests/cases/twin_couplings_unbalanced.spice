* differential stage with more wiring on inp than on inn
.subckt stage inp inn outp outn avss
Cw0 inp avss 10e-15
Cw1 inn avss 8e-15
Cw2 outp avss 6e-15
Cw3 outn avss 6.1e-15
.ends stage
