* karcv_ca: fully differential charge amplifier with range-switched Ci and SC output CMFB
.subckt karcv_ca avdd avss ib inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b

* bias mirrors, 10 uA units
* NMOS unit w=2 l=8, PMOS unit w=10 l=1; big devices keep these finger widths
Xnb ib ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xnbp vbp ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xpbp vbp vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Xnbc vcp ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xpbc vcn vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
Xnbt vbt ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6

* cascode references
* long narrow diode, sets vbt about 2.4 V below avdd so the tail mirror sees the diode's Vds
Xptc vbt vbt avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3.7 ad=0.29 as=0.29 pd=2.6 ps=2.6
* long narrow diode, sets vcp about 2.4 V below avdd
Xpcas vcp vcp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3.3 ad=0.29 as=0.29 pd=2.6 ps=2.6
* long narrow diode, sets vcn near 2.4 V, so the folding sinks sit out of triode
Xncas vcn vcn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=9 ad=0.23 as=0.23 pd=2.2 ps=2.2

* CMFB reference, one-seventh replica of a half circuit
* vref is the load gate voltage that balances the replica, so tail and sink ratio errors
* cancel out of the output common mode.
Xtailr tailrc vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=32.9 l=1 nf=3 ad=9.5 as=9.5 pd=36 ps=36
Xtailrc tailr vbt tailrc avdd sky130_fd_pr__pfet_g5v0d10v5 w=32.9 l=1 nf=3 ad=9.5 as=9.5 pd=36 ps=36
Xinr dr vicm tailr tailr sky130_fd_pr__pfet_g5v0d10v5 w=572 l=1 nf=6 ad=166 as=166 pd=580 ps=580
Xicr foldr avss dr avdd sky130_fd_pr__pfet_g5v0d10v5 w=57.14 l=1 ad=16.6 as=16.6 pd=115 ps=115
Xfoldr foldr ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=4 ad=2.3 as=2.3 pd=14 ps=14
Xcasnr vref vcn foldr avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.7 as=1.7 pd=13 ps=13
Xloadr vref vref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* input tail, 460 uA, cascoded
* The output common mode reaches the inputs through Ci and moves the tail, so the tail
* needs a cascode for the CMFB loop gain.
Xtail tailc vbp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=460 l=1 nf=46 ad=133 as=133 pd=515 ps=515
Xtailc tail vbt tailc avdd sky130_fd_pr__pfet_g5v0d10v5 w=460 l=1 nf=46 ad=133 as=133 pd=515 ps=515

* input pair, four segments a side
* 4.4 mS and about 4 pF of Cgs+Cgb a side at 230 uA, weak inversion; body on the tail
Xina1 da inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012
Xina2 da inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012
Xina3 da inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012
Xina4 da inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012
Xinb1 db inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012
Xinb2 db inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012
Xinb3 db inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012
Xinb4 db inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=10 ad=290 as=290 pd=1012 ps=1012

* input cascodes, gates on avss, body on avdd to lift the input drains
* They hold the input drains still, because the folding node swings about ten times the
* input and would multiply the pair's 0.8 pF of Cgd into the input node.
* L = 1 and 400 um a side, so the cascodes stay in saturation at 85 C. Wide short devices
* left them 0.07 to 0.12 V of Vsd at the hot corners, least at 4.5 V (the body effect falls
* with avdd), which cut the low range's crossover and its gain at low supply.
Xica1 fa avss da avdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=29 as=58 pd=201 ps=402
Xica2 fa avss da avdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=29 as=58 pd=201 ps=402
Xicb1 fb avss db avdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=29 as=58 pd=201 ps=402
Xicb2 fb avss db avdd sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=2 ad=29 as=58 pd=201 ps=402

* folding sinks, 275 uA
* Long and run at 0.75 V of overdrive, so their thermal and flicker noise together stay
* under half the input pair's (gm about 0.5 mS against 4.4 mS).
Xfolda fa ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=56 l=8 nf=28 ad=16 as=16 pd=115 ps=115
Xfoldb fb ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=56 l=8 nf=28 ad=16 as=16 pd=115 ps=115

* NMOS cascodes, 48 uA
Xcasna outn vcn fa avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=45 ps=45
Xcasnb outp vcn fb avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=45 ps=45

* PMOS cascodes
Xcaspa outn vcp pa avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 nf=4 ad=11.6 as=11.6 pd=45 ps=45
Xcaspb outp vcp pb avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=3 nf=4 ad=11.6 as=11.6 pd=45 ps=45

* output loads, CMFB controlled
Xloada pa ctlg avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=2 nf=7 ad=4 as=4 pd=22 ps=22
Xloadb pb ctlg avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=14 l=2 nf=7 ad=4 as=4 pd=22 ps=22

* load gate line, about 10 kOhm
* Keeps the ph2 charge steps off the load gates, with its pole well above the CMFB
* crossover. The testbench breaks the CMFB loop across it, so keep the ctl and ctlg names.
Xrg ctl ctlg avss sky130_fd_pr__res_high_po w=0.69 l=19.5

* CMFB sense capacitors, 120 fF
Xccp outp ctl sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
Xccn outn ctl sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* CMFB switched capacitors, 60 fF
Xcsp csop csip sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
Xcsn cson csin sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33

* CMFB ph1 switches, charge Cs to vocm - vref
* PMOS alone, because they stay on through the frozen-phase AC and noise runs
Xs1p csop ph1b vocm avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xs1pr csip ph1b vref avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xs1n cson ph1b vocm avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xs1nr csin ph1b vref avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* CMFB ph2 switches, Cs across Cc
Xs2po csop ph2 outp avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xs2pop csop ph2b outp avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xs2pi csip ph2 ctl avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xs2pip csip ph2b ctl avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xs2no cson ph2 outn avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xs2nop cson ph2b outn avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xs2ni csin ph2 ctl avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
Xs2nip csin ph2b ctl avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* integrating capacitors, 250 fF units
Xcia1 inp cifa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcia2 inp cira sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcia3 inp cira sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcia4 inp cira sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcib1 inn cifb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcib2 inn cirb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcib3 inn cirb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcib4 inn cirb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* output-side switches, w=7 PMOS and w=2 NMOS per unit
* The fixed unit has an always-on copy so that all four units see the same series resistance.
* The PMOS alone stopped conducting at the output troughs at ss, -40 C, 4.5 V. With the NMOS
* halves a unit stays between 0.86 and 1.14 kOhm over the output swing (DC sweeps at tt,
* ff_hot and ss, -40 C, 4.5 V).
Xswfa cifa avss outn avdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2 as=2 pd=14.6 ps=14.6
Xswfan cifa avdd outn avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xswfb cifb avss outp avdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2 as=2 pd=14.6 ps=14.6
Xswfbn cifb avdd outp avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xswra cira rng outn avdd sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 nf=3 ad=4 as=6 pd=20 ps=28
Xswran cira rngb outn avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=5.2 ps=5.2
Xswrb cirb rng outp avdd sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 nf=3 ad=4 as=6 pd=20 ps=28
Xswrbn cirb rngb outp avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=5.2 ps=5.2
Xswta cira rngb vocm avdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2 as=2 pd=14.6 ps=14.6
Xswtan cira rng vocm avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xswtb cirb rngb vocm avdd sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2 as=2 pd=14.6 ps=14.6
Xswtbn cirb rng vocm avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* input reset gates
Xrinpn inp rst vicm avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xrinpp inp rstb vicm avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xrinnn inn rst vicm avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xrinnp inn rstb vicm avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* output reset gates
Xroutpn outp rst vocm avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xroutpp outp rstb vocm avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xroutnn outn rst vocm avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
Xroutnp outn rstb vocm avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6

* CMFB control reset gate
* Two fingers, one each side of the CMFB switches' middle, so ctl's switches stay mirrored.
Xrctln ctl rst vref avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=2 ad=0.6 as=0.6 pd=3.4 ps=3.4
Xrctlp ctl rstb vref avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=2 ad=1.2 as=1.2 pd=4.4 ps=4.4

.ends karcv_ca
