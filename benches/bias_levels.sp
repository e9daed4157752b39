* bias_levels: vicm and vocm of karcv_bias against 0.3 and 0.5 avdd, with every block's bias diode as load

Vavdd avdd 0 {vdd}
Iibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias

* each block's input diode, through an ammeter
Vmca ib_ca dca 0
Xdca dca dca 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6
Vmcmo ib_cmo dcmo 0
Xdcmo dcmo dcmo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4.8 as=2.4 pd=17.2 ps=8.6
Vmdemod ib_demod ddemod 0
Xddemod ddemod ddemod 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=4 ad=2.4 as=3.6 pd=10.4 ps=15.6
Vmlpf ib_lpf dlpf 0
Xdlpf dlpf dlpf 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

.control
op
let avdd_v = v(avdd)
let vicm_v = v(vicm)
let vocm_v = v(vocm)
let vicm_error_mv = 1000 * (vicm_v - 0.3 * avdd_v)
let vocm_error_mv = 1000 * (vocm_v - 0.5 * avdd_v)
let i_ca = 1e6 * i(vmca)
let i_cmo = 1e6 * i(vmcmo)
let i_demod = 1e6 * i(vmdemod)
let i_lpf = 1e6 * i(vmlpf)
echo "op vicm $&vicm_v V, vocm $&vocm_v V, avdd $&avdd_v V"
echo "op block currents $&i_ca, $&i_cmo, $&i_demod, $&i_lpf uA"

* A leg far from 10 uA means a mirror out of saturation, and the levels would mean nothing.
let i_low = min(min(i_ca, i_cmo), min(i_demod, i_lpf))
let i_high = max(max(i_ca, i_cmo), max(i_demod, i_lpf))
if (i_low > 8) & (i_high < 12)
  echo "vicm_error_mv = $&vicm_error_mv"
  echo "vocm_error_mv = $&vocm_error_mv"
else
  echo "no figure printed, a bias leg is off 10 uA by more than 20%"
end
.endc
.end
