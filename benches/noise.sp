karcv noise: charge amplifier resolution at the carrier, high range

* supplies and bias
Vavdd avdd 0 {vdd}
Ibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Rld_demod ib_demod 0 100k
Rld_lpf ib_lpf 0 100k

* controls through 50 ohm, reset open, high range, SC CMFB frozen in ph1
Vrst rst_src 0 0
Rrst rst_src rst 50
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 50
Vrng rng_src 0 0
Rrng rng_src rng 50
Vrngb rngb_src 0 {vdd}
Rrngb rngb_src rngb 50
Vph1 ph1_src 0 {vdd}
Rph1 ph1_src ph1 50
Vph1b ph1b_src 0 0
Rph1b ph1b_src ph1b 50
Vph2 ph2_src 0 0
Rph2 ph2_src ph2 50
Vph2b ph2b_src 0 {vdd}
Rph2b ph2b_src ph2b 50

* sensor with dC = 10 fF, carrier source at vicm through 1 kOhm; the full-scale run alters Csp and Csn
Vcar car vicm dc 0 ac 1
Rcar car pm 1k
Csp pm inp 4.005p
Csn pm inn 3.995p
Cpadp inp 0 3p
Cpadn inn 0 3p

* amplifiers
Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo
Xca avdd 0 ib_ca inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca

* demodulator load
* A capacitor stands in for the demodulator's input pair. With lo static, one pull-down of
* the demodulator's quad drivers is a fully-on nfet_g5v0d10v5, whose model noise goes
* negative at -40 C. 0.3 pF is more than the pair's bootstrapped input capacitance.
Cdemp outp 0 0.3p
Cdemn outn 0 0.3p

* DC closures, from the shared servo: Cfb, each Ci and the CMFB control node
.include include/dc_servo.inc
Xsv avdd inp inn outp outn cmo xca.ctl xca.vref vicm vocm karcv_dc_servo

* differential test current for Ct, off except in that run
Ictp 0 inp dc 0 ac 0
Ictn 0 inn dc 0 ac 0 180

* temperature for kT
Btemp temp_c 0 V=temper
Rtemp temp_c 0 1meg

.control
set sqrnoise
set ok = 1

op
let supply = v(avdd)
set supply = "$&supply"
let temp_k = v(temp_c) + 273.15
set temp_k = "$&temp_k"
set dc_servos = ( xsv )
set dc_ok = 1
.include include/dc_servo_op.inc
if $dc_ok = 0
  set ok = 0
end

* input node capacitance
* Ct is the imaginary part of the differential admittance of inp, taken with the reset
* gates closed as they are the moment they open (Ci then sits on the held outputs).
alter vrst dc=$supply
alter vrstb dc=0
alter vcar acmag=0
alter ictp acmag=1
alter ictn acmag=1
op
ac lin 1 1.00275meg 1.00275meg
let admittance = 1/v(inp)
let ct = imag(admittance)/(2*pi*1.00275e6)
let ct_pf = ct*1e12
echo "node Ct $&ct_pf pF"
* reset kT/C: the density 2kT/(Ct fs) of equation (6) of Noise and mismatch optimization for
* capacitive MEMS readout, fs the 1.953 kHz frame rate, referred to the input through Ct over the
* 0.5 V carrier amplitude, in aF/rtHz
let ktc_af = sqrt(2*1.380649e-23*$temp_k/(ct*1e6/512))*ct/0.5*1e18
set ktc_af = "$&ktc_af"
alter vrst dc=0
alter vrstb dc=$supply
alter vcar acmag=1
alter ictp acmag=0
alter ictn acmag=0

* noise at the carrier plus 2.75 kHz, high range
op
noise v(outp,outn) vcar lin 1 1.00275meg 1.00275meg 1
let nz_in = inoise_spectrum
let nz_out = onoise_spectrum
let vn_in = sqrt(nz_in)
let vn_out = sqrt(nz_out)
echo "noise .noise estimate at 1.00275 MHz, input-referred at the carrier source $&vn_in V/rtHz, differential output $&vn_out V/rtHz"
let good = nz_in > 0
if good = 0
  echo "check input-referred noise is not a positive number"
  set ok = 0
end

* device terms
* Every noise term of every device goes to noise_terms.txt (noise_terms_fs.txt at full
* scale) for the post step, which lists them and judges each run's terms.
print all > noise_terms.txt

if $ok = 1
  let res_af = vn_in*10e-15/0.5*1e18
  echo "resolution $&res_af" > noise_estimate.txt
  echo "ktc $ktc_af" >> noise_estimate.txt
else
  echo "no figure: see the checks above"
end

* full scale, dC = +2 pF
* The 2 pF imbalance lets the input common-mode noise (CMO and carrier source) reach the
* output, which it hardly does at 10 fF. Same estimate, referred through the full-scale dC.
alter csp = 5p
alter csn = 3p
set dc_ok = 1
op
.include include/dc_servo_op.inc
set ok_fs = $ok
if $dc_ok = 0
  set ok_fs = 0
end

noise v(outp,outn) vcar lin 1 1.00275meg 1.00275meg 1
let nz_in = inoise_spectrum
let nz_out = onoise_spectrum
let vn_in = sqrt(nz_in)
let vn_out = sqrt(nz_out)
echo "noise at dC = +2 pF, .noise estimate at 1.00275 MHz, input-referred at the carrier source $&vn_in V/rtHz, differential output $&vn_out V/rtHz"
let good = nz_in > 0
if good = 0
  echo "check input-referred noise at full scale is not a positive number"
  set ok_fs = 0
end
print all > noise_terms_fs.txt

if $ok_fs = 1
  let res_fs_af = vn_in*2e-12/0.5*1e18
  echo "resolution_fs $&res_fs_af" > noise_estimate_fs.txt
else
  echo "no full-scale figure: see the checks above"
end
.endc

.end
