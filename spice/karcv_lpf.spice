* karcv_lpf: two-integrator biquad low-pass, gain 4.7, 50 kHz Butterworth, holds while blanked
.subckt karcv_lpf avdd avss ib inp inn outp outn vocm blk blkb

* bias reference
* NMOS units of 5 uA, 200 um^2 each, keep the first-stage loads quiet at 2.75 kHz
Xnb ib ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xnr pb ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xpr pb pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* amplifier 1, input pair
* 2000 um^2 a device for flicker, near weak inversion, gm 0.22 mS at 15 uA
Xpt1 t1 pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32
Xpi1p x1p ga1p t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=5 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
Xpi1n x1n ga1n t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=5 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38

* amplifier 1, gate resistors
* About 100 ohm each, standing for the gate poly. The loop testbench opens
* these to break the differential and common-mode loops.
Xrg1p a1p ga1p avss sky130_fd_pr__res_high_po w=5.73 l=0.5
Xrg1n a1n ga1n avss sky130_fd_pr__res_high_po w=5.73 l=0.5
Xrg1c cm1 gc1 avss sky130_fd_pr__res_high_po w=5.73 l=0.5

* amplifier 1, input clamp
* Without these the amplifier has a second stable state with both outputs
* at avdd, the virtual grounds pulled up through the feedback resistors and
* the input pair cut off. The clamps share the tail bias gate, so they stay
* off while the tail has its working headroom and pass the tail current into
* the first-stage outputs once the tail node rises close to avdd.
Xpk1p x1p pb t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xpk1n x1n pb t1 t1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* amplifier 1, first-stage loads
* two thirds fixed, one third steered by the CMFB, to keep the CM loop slower
Xnf1p x1p ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xnf1n x1n ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xnc1p x1p ctrl1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnc1n x1n ctrl1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* amplifier 1, output stage
* about 60 uA a side, gm 1 mS for the second pole
Xpo1p o1p pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
Xpo1n o1n pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
Xno1p o1p x1p avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xno1n o1n x1n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74

* amplifier 1, Miller compensation
* 10 pF with a 2 kohm nulling resistor, over 80 deg of phase margin at the corners
Xrz1p x1p z1p avss sky130_fd_pr__res_high_po w=1.41 l=8.6
Xrz1n x1n z1n avss sky130_fd_pr__res_high_po w=1.41 l=8.6
Xcc1p z1p o1p sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xcc1n z1n o1n sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* amplifier 1, common-mode feedback
* 200 kohm sense resistors, bypassed by 0.5 pF for the CM loop phase
Xrs1p o1p cm1 avss sky130_fd_pr__res_high_po w=0.35 l=199
Xrs1n o1n cm1 avss sky130_fd_pr__res_high_po w=0.35 l=199
Xcs1p cm1 o1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xcs1n cm1 o1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xpct1 tc1 pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xpc1a ctrl1 gc1 tc1 tc1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xpc1b dm1 vocm tc1 tc1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xnd1a ctrl1 ctrl1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnd1b dm1 dm1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* amplifier 2, input pair
Xpt2 t2 pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32
Xpi2p x2p ga2p t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=5 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38
Xpi2n x2n ga2n t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=5 nf=20 ad=63.8 as=63.8 pd=446.38 ps=446.38

* amplifier 2, gate resistors
Xrg2p a2p ga2p avss sky130_fd_pr__res_high_po w=5.73 l=0.5
Xrg2n a2n ga2n avss sky130_fd_pr__res_high_po w=5.73 l=0.5
Xrg2c cm2 gc2 avss sky130_fd_pr__res_high_po w=5.73 l=0.5

* amplifier 2, input clamp
Xpk2p x2p pb t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xpk2n x2n pb t2 t2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* amplifier 2, first-stage loads
Xnf2p x2p ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xnf2n x2n ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xnc2p x2p ctrl2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnc2n x2n ctrl2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* amplifier 2, output stage
Xpo2p outp pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
Xpo2n outn pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 nf=10 ad=17.4 as=17.4 pd=123.48 ps=123.48
Xno2p outp x2p avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xno2n outn x2n avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74

* amplifier 2, Miller compensation
Xrz2p x2p z2p avss sky130_fd_pr__res_high_po w=1.41 l=8.6
Xrz2n x2n z2n avss sky130_fd_pr__res_high_po w=1.41 l=8.6
Xcc2p z2p outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xcc2n z2n outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* amplifier 2, common-mode feedback
Xrs2p outp cm2 avss sky130_fd_pr__res_high_po w=0.35 l=199
Xrs2n outn cm2 avss sky130_fd_pr__res_high_po w=0.35 l=199
Xcs2p cm2 outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xcs2n cm2 outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xpct2 tc2 pb avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xpc2a ctrl2 gc2 tc2 tc2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xpc2b dm2 vocm tc2 tc2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
Xnd2a ctrl2 ctrl2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnd2b dm2 dm2 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* integrating capacitors
* 40 pF a side for the first integrator and 80 pF for the second, in 10 pF units.
* The second integrator's larger capacitor lets its input resistor be halved, which
* was the largest noise term of the filter referred to its input.
Xc1p0 a1n o1p sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc1p1 a1n o1p sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc1p2 a1n o1p sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc1p3 a1n o1p sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc1n0 a1p o1n sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc1n1 a1p o1n sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc1n2 a1p o1n sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc1n3 a1p o1n sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p0 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p1 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p2 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p3 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p4 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p5 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p6 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2p7 a2n outp sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n0 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n1 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n2 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n3 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n4 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n5 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n6 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
Xc2n7 a2p outn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56

* filter resistors
* input 20 k, damping 56.3 k, second integrator 33.2 k, feedback 94.3 k
* DC gain is R4/R1, 4.70. With the demodulator's 0.69 it leaves about 1% at the high
* range's top (ff, -40 C, 5.5 V, low passives) and at both ranges' floors (ff, 85 C,
* 4.5 V, high passives). R4 returns to the opposite input of amplifier 1, which gives
* the two-integrator loop its inversion.
Xr1p inp g1p avss sky130_fd_pr__res_high_po w=2.85 l=174.3
Xr1n inn g1n avss sky130_fd_pr__res_high_po w=2.85 l=174.3
Xr2p o1p g2p avss sky130_fd_pr__res_high_po w=2.85 l=493.1
Xr2n o1n g2n avss sky130_fd_pr__res_high_po w=2.85 l=493.1
Xr3p o1p g3p avss sky130_fd_pr__res_high_po w=2.85 l=291.0
Xr3n o1n g3n avss sky130_fd_pr__res_high_po w=2.85 l=291.0
Xr4p outp g4p avss sky130_fd_pr__res_high_po w=2.85 l=825.9
Xr4n outn g4n avss sky130_fd_pr__res_high_po w=2.85 l=825.9

* blanking gates
* Each gate sits at the virtual-ground end of its resistor, so opening it
* leaves both integrators holding their charge. Widths scale with 1/R to
* keep the on-resistance a fixed fraction of each resistor.
Xng1p g1p blkb a1n avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpg1p g1p blk a1n avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xng1n g1n blkb a1p avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpg1n g1n blk a1p avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xng2p g2p blkb a1n avss sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
Xpg2p g2p blk a1n avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.2 l=0.5 ad=2.09 as=2.09 pd=14.98 ps=14.98
Xng2n g2n blkb a1p avss sky130_fd_pr__nfet_g5v0d10v5 w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
Xpg2n g2n blk a1p avdd sky130_fd_pr__pfet_g5v0d10v5 w=7.2 l=0.5 ad=2.09 as=2.09 pd=14.98 ps=14.98
Xng3p g3p blkb a2n avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpg3p g3p blk a2n avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xng3n g3n blkb a2p avss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpg3n g3n blk a2p avdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xng4p g4p blkb a1p avss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58
Xpg4p g4p blk a1p avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xng4n g4n blkb a1n avss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58
Xpg4n g4n blk a1n avdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wiring
Cwa1p a1p avss 50f
Cwa1n a1n avss 50f
Cwa2p a2p avss 50f
Cwa2n a2n avss 50f
Cwo1p o1p avss 80f
Cwo1n o1n avss 80f
Cwoutp outp avss 100f
Cwoutn outn avss 100f
Cwinp inp avss 50f
Cwinn inn avss 50f
.ends karcv_lpf
