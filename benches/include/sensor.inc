* sensor: Cs+/Cs- = 4 pF +/- dC/2, 3 pF pads, carrier at vicm + 0.5 V sine through 1 kohm
* v(dcp) holds dC in pF; the charge-based elements move only the dC part.
Vcar car 0 SIN(0 0.5 1meg)
Ecar pmx car vicm 0 1
Rcar pmx pm 1k
Csp pm inp 4p
Csn pm inn 4p
Bdsp pm inp I=ddt(0.5e-12*v(dcp)*v(pm,inp))
Bdsn pm inn I=ddt(-0.5e-12*v(dcp)*v(pm,inn))
Cpadp inp 0 3p
Cpadn inn 0 3p
