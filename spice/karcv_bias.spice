* karcv bias: current mirrors, vicm and vocm references
.subckt karcv_bias avdd avss ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf

* input diode
* l=8 keeps the legs within about 1% although their drains sit 2.5 V above this diode.
Xmn_in ibias ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2

* nmos mirror legs
Xmn_ref pref ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2
Xmn_cas pcas ibias avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=4.8 pd=17.2 ps=17.2

* cascode gate
* Narrow long diode sits about 2 V below avdd, which leaves the mirror devices 0.6 V of drain swing.
Xmp_casd pcas pcas avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2

* pmos reference, low-voltage cascode
Xmp_ref sref pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmc_ref pref pcas sref avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* block currents, cascoded
Xmp_ca sca pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmc_ca ib_ca pcas sca avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
Xmp_cmo scmo pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmc_cmo ib_cmo pcas scmo avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
Xmp_demod sdemod pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmc_demod ib_demod pcas sdemod avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
Xmp_lpf slpf pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmc_lpf ib_lpf pcas slpf avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* reference divider
* Ten equal units, 5 uA at 5 V. vicm is tapped three units up and vocm five.
Xr1 avss d1 avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr2 d1 d2 avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr3 d2 tap_icm avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr4 tap_icm d4 avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr5 d4 tap_ocm avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr6 tap_ocm d6 avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr7 d6 d7 avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr8 d7 d8 avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr9 d8 d9 avss sky130_fd_pr__res_high_po w=0.69 l=200
Xr10 d9 avdd avss sky130_fd_pr__res_high_po w=0.69 l=200

* vicm buffer, first stage
Xmi_tail itail pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_inm ia vicm itail avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_inp io1 tap_icm itail avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_lda ia ia avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=1.2 pd=9.2 ps=4.6
Xmi_ldb io1 ia avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=1.2 pd=9.2 ps=4.6

* vicm buffer, output stage
* 60 uA class A, since the carrier pushes 25 uA peak into vicm during each reset.
* six w=8 units, interleaved with the mirror legs
Xmi_src1 vicm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_src2 vicm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_src3 vicm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_src4 vicm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_src5 vicm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_src6 vicm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmi_snk vicm io1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=14.4 as=14.4 pd=49.2 ps=49.2
Xci_cc io1 vicm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* vocm buffer, first stage
Xmo_tail otail pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmo_inm oa vocm otail avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmo_inp oo1 tap_ocm otail avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmo_lda oa oa avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=1.2 pd=9.2 ps=4.6
Xmo_ldb oo1 oa avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2.4 as=1.2 pd=9.2 ps=4.6

* vocm buffer, output stage
* three w=8 units, interleaved with the mirror legs
Xmo_src1 vocm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmo_src2 vocm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmo_src3 vocm pref avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=4.8 as=2.4 pd=17.2 ps=8.6
Xmo_snk vocm oo1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=7.2 as=7.2 pd=25.2 ps=25.2
Xco_cc oo1 vocm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends karcv_bias
