* karcv_demod: Gilbert-cell demodulator, degenerated NMOS pair, resistive loads
.subckt karcv_demod avdd avss ib inp inn outp outn lo lob

* bias reference
* the PMOS reference runs at 5 uA to save supply current
Xnb ib ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=4 ad=1.74 as=2.32 pd=13.8 ps=18.4
Xnr pbias ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xpr pbias pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail sources
* 85 uA each, two tails so that Rdeg carries no DC current
Xnt1 srcp ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=68 l=2 nf=34 ad=9.86 as=10.15 pd=78.9 ps=81.2
Xnt2 srcn ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=68 l=2 nf=34 ad=9.86 as=10.15 pd=78.9 ps=81.2

* input pair
* gm 1.4 mS at 85 uA (1.2 mS at ff_hot), gm*Rdeg 22 to 40 over the corners
* Body is tied to source in a deep n-well, because body effect would scale
* the gain by gm/(gm + gmb), about 0.8, and that moves with process.
Xm1 drp inp srcp srcp sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=20 ad=29 as=31.9 pd=217.9 ps=239.7
Xm2 drn inn srcn srcn sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=20 ad=29 as=31.9 pd=217.9 ps=239.7

* degeneration
* 21.0 kohm, trimmed for a conversion gain of about 0.79 at tt, which centres the
* whole-circuit sensitivity between the ss -40 C low-passive and the ff 85 C
* high-passive crossings; the pair stays linear to about 1.4 V differential peak,
* where it carries 64 of its 85 uA
Xrdeg srcp srcn avss sky130_fd_pr__res_high_po w=2.85 l=182.9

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
* 45 kohm, 1120 um^2 each, in parallel with the filter's 20 kohm inputs
Xrlp avdd outp avss sky130_fd_pr__res_high_po w=2.85 l=393.8
Xrln avdd outn avss sky130_fd_pr__res_high_po w=2.85 l=393.8

* load bleed sources
* 65 uA each carries most of the tail current, so the loads drop only 1.6 V.
* The output common mode then sits 0.9 V above the input common mode, which
* keeps the pair in saturation at the full-scale peak. Long channels keep
* their output resistance well above the 13.8 kohm load.
Xpbp outp pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=260 l=10 nf=13 ad=40.6 as=34.8 pd=284.1 ps=243.5
Xpbn outn pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=260 l=10 nf=13 ad=40.6 as=34.8 pd=284.1 ps=243.5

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
