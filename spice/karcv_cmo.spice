* karcv input common-mode amplifier with its feedback capacitors
.subckt karcv_cmo avdd avss ib inp inn cmo vicm vocm rst rstb

* bias diode and pmos reference
Xmn_in ib ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmn_ref pbias ib avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmp_ref pbias pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=4.8 pd=17.2 ps=17.2

* input stage tail, 60 uA
Xmp_tail tail pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=28.8 as=28.8 pd=97.2 ps=97.2

* input pair, four fingers a device in one common-centroid row
* One half-size device on each input adds the two currents, so the pair sees only their mean.
* w=40 gives about 0.5 mS a side in weak inversion for about 0.1 pF on each CA input.
Xmp_inp diode inp tail avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42.4 ps=42.4
Xmp_inn diode inn tail avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42.4 ps=42.4
Xmp_ref1 out1 vicm tail avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42.4 ps=42.4
Xmp_ref2 out1 vicm tail avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42.4 ps=42.4

* first stage load, two fingers a side in A B B A order
* Long for low flicker at the carrier. W/L is 24 so that Xmn_out (l=1) still sinks about
* 150 uA at reset; w=40 left the CMO output 1 V off vocm at release at ff_hot.
Xmn_lda diode diode avss avss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=2 ad=28.8 as=14.4 pd=98.4 ps=49.2
Xmn_ldb out1 diode avss avss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 nf=2 ad=14.4 as=14.4 pd=49.2 ps=49.2

* output stage, 150 uA
* W/L of 100 against the load's 24 sinks about 150 uA with out1 at the diode level; the ratio
* is not 5, because the load's longer channel needs more Vgs for its current.
* l=1, not 0.5: at 0.5 um, DIBL made this device sink 270 uA at reset and pulled vocm down.
Xmn_out cmo out1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
* Two 60 um fingers on a shared drain, because the kit's models stop at 100 um a finger.
Xmp_out cmo pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 nf=2 ad=36 as=72 pd=121.2 ps=242.4

* miller compensation
* Rz of about 4.5 kohm puts a left-half-plane zero near the second pole (6 pF of Cfb load).
* Cc is 1.25 pF and Rz 4.5 kohm, not 1 pF and 3 kohm, because the drawn block's wiring on
* the load mirror and the first-stage output left 53 deg at ff 85 C where 63 was planned.
Xrz out1 comp avss sky130_fd_pr__res_high_po w=1.41 l=18
Xcc1 comp cmo sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
Xcc2 comp cmo sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
Xcc3 comp cmo sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33
Xcc4 comp cmo sky130_fd_pr__cap_mim_m3_1 w=12.33 l=12.33

* reset of output to vocm
Xsn_out cmo rst vocm avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
Xsp_out cmo rstb vocm avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4.8 as=4.8 pd=17.2 ps=17.2

* reset of first stage
* out1 is shorted to the load diode, which is its own level in balance.
Xsn_bal out1 rst diode avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
Xsp_bal out1 rstb diode avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

* feedback capacitors, 16 square units a side
* Bottom plates face cmo, which is driven, so their parasitic stays off the inputs.
Xcfbp1 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp2 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp3 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp4 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp5 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp6 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp7 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp8 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp9 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp10 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp11 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp12 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp13 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp14 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp15 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbp16 inp cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn1 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn2 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn3 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn4 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn5 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn6 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn7 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn8 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn9 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn10 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn11 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn12 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn13 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn14 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn15 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Xcfbn16 inn cmo sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends karcv_cmo
