* demodulator-like case: gp switches both outputs and sits beside outp only
.subckt cell outp outn gp gn avss
Cw0 outp gp 10e-15
Cw1 outn gn 10e-15
Cw2 outp avss 20e-15
Cw3 outn avss 20e-15
.ends cell
