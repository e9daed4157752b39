* demod_gain: karcv_demod conversion gain at full scale into the filter's input resistors

Vavdd avdd 0 {vdd}
Vvocm vocm 0 {0.5*vdd}
Vlo lo0 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
Vlob lob0 0 pulse({vdd} 0 0 5n 5n 495n 1u)
Vhi hi 0 {vdd}
Vlow lw 0 0

* one demodulator: CA output as a carrier around vocm, differential peak amp, plus a DC offset off
.subckt demod_copy avdd vocm lo0 lob0 amp=0 off=0
Iib avdd ib 10u
Bsp sp 0 V = v(vocm) + {off/2} + {amp/2} * sin(6.283185307e6 * time)
Bsn sn 0 V = v(vocm) - {off/2} - {amp/2} * sin(6.283185307e6 * time)
Rsp sp inp 100
Rsn sn inn 100
Rlo lo0 lo 50
Rlob lob0 lob 50
Xdemod avdd 0 ib inp inn outp outn lo lob karcv_demod

* filter input: 20 kohm and the closed blanking gate into the first integrator's virtual ground
Xr1p outp g1p 0 sky130_fd_pr__res_high_po w=2.85 l=174.3
Xr1n outn g1n 0 sky130_fd_pr__res_high_po w=2.85 l=174.3
Xng1p g1p avdd vg 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpg1p g1p 0 vg avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xng1n g1n avdd vg 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xpg1n g1n 0 vg avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The virtual grounds sit at the mean of the three resistor returns, 20 k from the
* demodulator and 56.3 k and 95.4 k from filter nodes held at vocm.
Bvg vg 0 V = v(vocm) + 0.639 * ((v(outp) + v(outn)) / 2 - v(vocm))
.ends demod_copy

* switching, no carrier and full scale (1.0 V differential peak)
Xzero avdd vocm lo0 lob0 demod_copy amp=0
Xfull avdd vocm lo0 lob0 demod_copy amp=1.0

* lo held high, for the degeneration
Xdc0 avdd vocm hi lw demod_copy off=0
Xdc1 avdd vocm hi lw demod_copy off=0.1

.control
save v(xzero.outp) v(xzero.outn) v(xfull.outp) v(xfull.outn) v(xzero.inp)
+ v(xzero.xdemod.tail) v(xzero.xdemod.drp) v(xzero.xdemod.drn)
+ v(xdc0.xdemod.srcp) v(xdc0.xdemod.srcn) v(xdc1.xdemod.srcp) v(xdc1.xdemod.srcn) v(avdd)
+ v(xdc0.outp) v(xdc0.outn) v(xdc1.outp) v(xdc1.outn)
op
* source swing over gate swing is gm Rdeg / (1 + gm Rdeg) with the body on the source
let follow = (v(xdc1.xdemod.srcp) - v(xdc1.xdemod.srcn) - v(xdc0.xdemod.srcp) + v(xdc0.xdemod.srcn)) / 0.1
let gm_rdeg = follow / (1 - follow)

* the static gain is the resistor ratio times follow, so 2/pi of the ratio is what the
* conversion gain would be with no 1/gm and no compression
let static_gain = (v(xdc1.outp) - v(xdc1.outn) - v(xdc0.outp) + v(xdc0.outn)) / 0.1
let ideal_gain = 2 / pi * static_gain / follow
let out_cm = (v(xzero.outp) + v(xzero.outn)) / 2
let in_cm = v(xzero.inp)
let tail_v = v(xzero.xdemod.tail)
let drain_v = min(v(xzero.xdemod.drp), v(xzero.xdemod.drn))
let avdd_v = v(avdd)
echo "op outputs $&out_cm V, inputs $&in_cm V, pair drains $&drain_v V, tail $&tail_v V, gm Rdeg $&gm_rdeg"

* The pair must be saturated with the tail source conducting, and the loads must not be at a rail.
set op_ok = 1
if drain_v < in_cm - 0.5
  echo "check pair drains more than 0.5 V under the gates"
  set op_ok = 0
end
if tail_v < 0.2
  echo "check tail node under 0.2 V"
  set op_ok = 0
end
if out_cm > avdd_v - 0.3
  echo "check outputs within 0.3 V of avdd"
  set op_ok = 0
end

tran 5n 10u 0 5n
linearize

* mean over the last five carrier cycles
let npts = length(time)
if npts = 2001
  let zero = mean((v(xzero.outp) - v(xzero.outn))[1000,1999])
  let full = mean((v(xfull.outp) - v(xfull.outn))[1000,1999])
  let conversion_gain = (full - zero) / 1.0
  let gain_loss_pct = 100 * (1 - conversion_gain / op1.ideal_gain)
  if $op_ok = 1
    echo "conversion_gain = $&conversion_gain"
    echo "gain_loss_pct = $&gain_loss_pct"
    echo "gm_rdeg = $&op1.gm_rdeg"
  else
    echo "no figure printed, operating point out of range"
  end
else
  echo "no figure printed: linearized transient has $&npts points, 2001 expected"
end
.endc
.end
