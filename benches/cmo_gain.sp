* cmo_gain: karcv_cmo gain at 1 MHz driving its own Cfb into the rest of each input node

Vavdd avdd 0 {vdd}
Iib avdd ib 10u
Vvicm vicm 0 {0.3*vdd}
Vvocm vocm 0 {0.5*vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* ac drive at the reference input
Vinj acin 0 dc 0 ac 1
Eref vicm_cmo vicm acin 0 1

* rest of each input node: sense capacitor to the proof mass, pad, and the CA's Ci and
* input pair in common mode, which make the node 13.6 pF with Cfb
Rcar vicm pm 1k
Csp pm inp 4p
Csn pm inn 4p
Cpadp inp 0 3p
Cpadn inn 0 3p
Ccap inp 0 2p
Ccan inn 0 2p

Xcmo avdd 0 ib inp inn cmo vicm_cmo vocm rst rstb karcv_cmo

* DC closure of Cfb, charged to vicm - vocm as reset leaves it
* Junction gmin would outweigh the 1 Tohm paths.
.option gmin=1e-16
Bfbp fbp 0 V=v(cmo)-v(vocm)+v(vicm)
Rfbp fbp inp 1T
Bfbn fbn 0 V=v(cmo)-v(vocm)+v(vicm)
Rfbn fbn inn 1T

.control
op
let op_inp = v(inp)
let op_inn = v(inn)
let op_cmo = v(cmo)
let op_vicm = v(vicm)
let op_avdd = v(avdd)
echo "op inp $&op_inp V, inn $&op_inn V, vicm $&op_vicm V, cmo $&op_cmo V"
set op_ok = 1
if max(abs(op_inp - op_vicm), abs(op_inn - op_vicm)) > 0.02
  echo "check inputs off vicm by more than 20 mV"
  set op_ok = 0
end
if (op_cmo < 0.5) | (op_cmo > op_avdd - 0.5)
  echo "check CMO output within 0.5 V of a rail"
  set op_ok = 0
end

ac lin 3 0.9meg 1.1meg
* gain from the pair's input difference to the output, and the loop's feedback factor
let incm = (v(inp) + v(inn)) / 2
let gain = mag(v(cmo) / (v(vicm_cmo) - incm))
let beta = mag(incm / v(cmo))
let gain_1meg_db = db(gain[1])
let gbw_mhz = gain[1] * frequency[1] / 1e6
let feedback = beta[1]
let loop_1meg_db = db(gain[1] * beta[1])
echo "feedback factor $&feedback, loop gain at 1 MHz $&loop_1meg_db dB"

if $op_ok = 1
  echo "gain_1meg_db = $&gain_1meg_db"
  echo "gbw_mhz = $&gbw_mhz"
else
  echo "no figure printed, operating point out of range"
end
.endc
.end
