karcv supply: avdd ripple near the carrier, referred to the input in aF per mV

* supplies and bias
* The ripple enters at avdd alone; the bias reference current stays ideal.
Vavdd avdd 0 dc {vdd} ac 0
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

* sensor with dC = 10 fF, carrier source at vicm through 1 kOhm
Vcar car vicm dc 0 ac 1
Rcar car pm 1k
Csp pm inp 4.005p
Csn pm inn 3.995p
Cpadp inp 0 3p
Cpadn inn 0 3p

* amplifiers, the demodulator's input pair as a capacitor (as in the noise bench)
Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo
Xca avdd 0 ib_ca inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca
Cdemp outp 0 0.3p
Cdemn outn 0 0.3p

* DC closures, from the shared servo
.include include/dc_servo.inc
Xsv avdd inp inn outp outn cmo xca.ctl xca.vref vicm vocm karcv_dc_servo

.control
set dc_servos = ( xsv )
set dc_ok = 1
op
.include include/dc_servo_op.inc

* carrier path, then avdd path, both at the carrier plus 2.75 kHz
ac lin 1 1.00275meg 1.00275meg
alter vcar acmag=0
alter vavdd acmag=1
ac lin 1 1.00275meg 1.00275meg
let signal = ac1.outp - ac1.outn
let ripple = ac2.outp - ac2.outn

* A ripple of 1 mV at avdd reads as the dC that gives the same output:
* dC = (ripple / signal) * 1 mV * 10 fF / 0.5 V of carrier.
let supply_af = abs(ripple/signal)*1e-3*10e-15/0.5*1e18
let signal_mag = abs(signal)
let ripple_mag = abs(ripple)
echo "carrier path $&signal_mag V/V, avdd path $&ripple_mag V/V"
if $dc_ok = 1
  echo "supply_af_per_mv = $&supply_af"
else
  echo "no figure: see the operating-point checks above"
end
.endc

.end
