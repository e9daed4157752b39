* karcv_demod: Gilbert-cell demodulator, one tail, split degeneration, resistive loads
.subckt karcv_demod avdd avss ib inp inn outp outn lo lob

* bias reference
Xnb ib ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=4 ad=2.4 as=3.6 pd=10.4 ps=15.6

* tail
* 280 uA, 28 units of the reference with the same finger. One tail feeds both sides
* through equal resistors, so its noise, flicker included, reaches the outputs as
* common mode. Split tails put each tail's noise straight into its own side.
* A constant-gm tail held the gain over temperature but took the pair out of saturation
* at ff, 85 C, 4.5 V, low passives (design notes).
Xnt tail ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=224 l=2 nf=112 ad=76.8 as=76.8 pd=332.8 ps=332.8

* input pair
* Body tied to source, because body effect would scale the gain by gm/(gm + gmb),
* which moves with process.
Xm1 drp inp srcp srcp sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=40 ad=120 as=144 pd=424 ps=508.8
Xm2 drn inn srcn srcn sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=40 ad=120 as=144 pd=424 ps=508.8

* degeneration
* 6.07 kohm a side, drawn like the loads so that the gain is a resistor ratio but
* for 1/gm. Each drops 0.74 V at tt. The linear range grows with that drop,
* and the full-scale peak plus the CA's worst offset is 1.33 V differential.
Xrdp srcp tail avss sky130_fd_pr__res_high_po w=2.85 l=52
Xrdn srcn tail avss sky130_fd_pr__res_high_po w=2.85 l=52

* quad gate drivers
* Each quad gate is driven by an inverter from the opposite clock phase, with
* a strong pull-up and a weak pull-down, so the quad makes before it breaks.
* Driven straight from lo/lob, both switches of a side are off for a few ns
* around the crossing and the pair drain collapses into triode at every edge.
Xpa gp lob avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
Xna gp lob avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04
Xpb gn lo avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
Xnb2 gn lo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04

* switching quad
* The on switch is in triode, so each pair drain follows the output it feeds.
* No ripple capacitor across the outputs: the make-before-break overlap would
* short it and cost 4% of gain that depends on edge speed.
Xq1 outn gp drp avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=6 as=3 pd=22.4 ps=11.2
Xq2 outp gn drp avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3 as=3 pd=11.2 ps=11.2
Xq3 outp gp drn avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=6 as=3 pd=22.4 ps=11.2
Xq4 outn gn drn avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=3 as=3 pd=11.2 ps=11.2

* loads
* 10.8 kohm, with the filter's 20 kohm inputs to its virtual grounds in parallel.
* They carry the whole pair current, and no bleed source adds noise at the outputs.
* The value sets the output common mode, which must stay high enough for the pair
* to remain in saturation at the full-scale peak while each output dips by its
* carrier swing (about 0.8 V at ss -40 C 4.5 V).
* Each load is two parallel pairs of bodies in series, 1072 um2 a side, because their
* mismatch reaches the output unchopped and sets most of the offset.
Xrlp1 avdd lmp avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrlp2 avdd lmp avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrlp3 lmp outp avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrlp4 lmp outp avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrln1 lmn avdd avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrln2 lmn avdd avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrln3 outn lmn avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrln4 outn lmn avss sky130_fd_pr__res_high_po w=2.85 l=94

.ends karcv_demod
