* sensor: Cs+/Cs- = 4 pF +/- dC/2, 3 pF pads, carrier at vicm + 0.5 V sine through 1 kohm
* v(dcp) holds dC in pF. The dC part is a 1 pF capacitor driven by a scaled copy of the
* voltage across Cs, and the same current is drawn from the proof mass, so charge is kept.
* A B source with ddt() is not used: its own difference formula drifts against the
* simulator's integration and leaves a false baseband charge on Ci.
* carrier_follows = 1: the carrier driver holds the proof mass at vicm (0 centres it on 0 V)
.param carrier_follows=1
Vcar car 0 SIN(0 0.5 1meg)
Ecar pmx car vicm 0 {carrier_follows}
Rcar pmx pm 1k
Csp pm inp 4p
Csn pm inn 4p
Bdcp dcxp 0 V=v(inp)+0.5*v(dcp)*v(pm,inp)
Vdcp dcxp dcyp 0
Cdcp dcyp inp 1p
Fdcp pm 0 Vdcp 1
Bdcn dcxn 0 V=v(inn)-0.5*v(dcp)*v(pm,inn)
Vdcn dcxn dcyn 0
Cdcn dcyn inn 1p
Fdcn pm 0 Vdcn 1
Cpadp inp 0 3p
Cpadn inn 0 3p
