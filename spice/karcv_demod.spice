* karcv_demod: Gilbert-cell demodulator, degenerated NMOS pair, resistive loads
.subckt karcv_demod avdd avss ib inp inn outp outn lo lob

* bias reference
* the PMOS reference runs at 5 uA to save supply current
Xnb ib ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=13.8 ps=13.8
Xnr pbias ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=0.87 as=1.16 pd=6.9 ps=9.2
Xpr pbias pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail sources
* 85 uA each; two tails so that Rdeg carries no DC drop
Xnt1 srcp ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=68 l=2 nf=34 ad=9.86 as=10.15 pd=78.9 ps=81.2
Xnt2 srcn ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=68 l=2 nf=34 ad=9.86 as=10.15 pd=78.9 ps=81.2

* input pair
* gm 1.3 mS at 85 uA, gm*Rdeg about 27
* Body tied to source in deep n-well, since body effect would lower the gain
* by gm/(gm + gmb), which moves with process and temperature
Xm1 drp inp srcp srcp sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=20 ad=29 as=31.9 pd=217.9 ps=239.7
Xm2 drn inn srcn srcn sky130_fd_pr__nfet_g5v0d10v5 w=200 l=1 nf=20 ad=29 as=31.9 pd=217.9 ps=239.7

* degeneration
* 20.8 kohm sets the gain with the load ratio; linear to 1.4 V differential peak
Xrdeg srcp srcn avss sky130_fd_pr__res_high_po w=2.85 l=181.3

* quad gate drivers
* Each quad gate is driven by an inverter from the opposite clock phase. The
* pull-up is strong and the pull-down weak, so the quad makes before it breaks.
* With a plain 0/avdd crossing both switches of a side would be off for a few
* ns, and the pair drain would collapse into triode at every edge.
Xpa gp lob avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xna gp lob avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpb gn lo avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb2 gn lo avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switching quad
* The on switch sits in triode, so each pair drain follows the output it is
* connected to.
Xq1 outn gp drp avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xq2 outp gn drp avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xq3 outp gp drn avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xq4 outn gn drn avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* loads
* 45 kohm, 1120 um^2 each; the filter's 20 kohm input resistors are in parallel
Xrlp avdd outp avss sky130_fd_pr__res_high_po w=2.85 l=393.8
Xrln avdd outn avss sky130_fd_pr__res_high_po w=2.85 l=393.8

* load bleed sources
* 65 uA each carries most of the tail current, so the loads drop only 1.6 V
* and the pair keeps 0.1 V of drain-source margin at the full-scale peak
Xpbp outp pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=260 l=10 nf=13 ad=40.6 as=34.8 pd=284.1 ps=243.5
Xpbn outn pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=260 l=10 nf=13 ad=40.6 as=34.8 pd=284.1 ps=243.5

* estimated wiring
Cwip inp avss 20f
Cwin inn avss 20f
Cwop outp avss 40f
Cwon outn avss 40f
Cwlo lo avss 30f
Cwlb lob avss 30f
.ends karcv_demod
