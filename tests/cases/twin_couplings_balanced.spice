* differential stage whose twin nets are wired alike
.subckt stage inp inn outp outn clka clkb avdd avss
Cw0 inp avss 10e-15
Cw1 inn avss 10.4e-15
Cw2 inp outn 6e-15
Cw3 inn outp 6.3e-15
Cw4 outp avdd 6e-15
Cw5 outn avdd 5.8e-15
Cw6 inp clka 7e-15
Cw7 inn clkb 7.2e-15
Cw8 outp avss 2e-15
.ends stage
