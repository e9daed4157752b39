* karcv_demod: Gilbert-cell demodulator, one tail, split degeneration, resistive loads
.subckt karcv_demod avdd avss ib inp inn outp outn lo lob

* bias reference
Xnb ib ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=4 ad=1.74 as=2.32 pd=13.8 ps=18.4

* tail
* 280 uA, 28 units of the reference with the same finger. One tail feeds both sides
* through equal resistors, so its noise, flicker included, reaches the outputs as
* common mode. Split tails put each tail's noise straight into its own side.
Xnt tail ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=224 l=2 nf=112 ad=32.5 as=33.1 pd=256.5 ps=261.1

* input pair
* Body tied to source, because body effect would scale the gain by gm/(gm + gmb),
* which moves with process.
Xm1 drp inp srcp srcp sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
Xm2 drn inn srcn srcn sky130_fd_pr__nfet_g5v0d10v5 w=400 l=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* degeneration
* 6.07 kohm a side, drawn like the loads so that the gain is a resistor ratio but
* for 1/gm. Each drops 0.85 V at 140 uA. The linear range grows with that drop,
* and the full-scale peak plus the CA's worst offset is 1.33 V differential.
Xrdp srcp tail avss sky130_fd_pr__res_high_po w=2.85 l=52
Xrdn srcn tail avss sky130_fd_pr__res_high_po w=2.85 l=52

* quad gate drivers
* Each quad gate is driven by an inverter from the opposite clock phase, with
* a strong pull-up and a weak pull-down, so the quad makes before it breaks.
* Driven straight from lo/lob, both switches of a side are off for a few ns
* around the crossing and the pair drain collapses into triode at every edge.
Xpa gp lob avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xna gp lob avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpb gn lo avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb2 gn lo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switching quad
* The on switch is in triode, so each pair drain follows the output it feeds.
* No ripple capacitor across the outputs: the make-before-break overlap would
* short it and cost 4% of gain that depends on edge speed.
Xq1 outn gp drp avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xq2 outp gn drp avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xq3 outp gp drn avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xq4 outn gn drn avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* loads
* 10.8 kohm, with the filter's 20 kohm inputs to its virtual grounds in parallel.
* They carry the whole pair current, and no bleed source adds noise at the outputs.
* The value sets the output common mode, which must stay high enough for the pair
* to remain in saturation at the full-scale peak while each output dips by its
* carrier swing (about 0.8 V at ss -40 C 4.5 V).
Xrlp avdd outp avss sky130_fd_pr__res_high_po w=2.85 l=94
Xrln avdd outn avss sky130_fd_pr__res_high_po w=2.85 l=94

* estimated wiring
Cwip inp avss 20f
Cwin inn avss 20f
Cwop outp avss 40f
Cwon outn avss 40f
Cwlo lo avss 30f
Cwlb lob avss 30f
Cwgp gp avss 10f
Cwgn gn avss 10f
.ends karcv_demod
