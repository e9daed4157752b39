karcv block run: charge amplifier AC at 1 MHz with the chain load

* range: 0 high, 1 low
.param low_range=0

* supplies and bias
Vavdd avdd 0 {vdd}
Ibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias

* controls through 50 ohm, reset open, SC CMFB frozen in ph1
Vrst rst_src 0 0
Rrst rst_src rst 50
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src rstb 50
Vrng rng_src 0 {low_range*vdd}
Rrng rng_src rng 50
Vrngb rngb_src 0 {(1-low_range)*vdd}
Rrngb rngb_src rngb 50
Vph1 ph1_src 0 {vdd}
Rph1 ph1_src ph1 50
Vph1b ph1b_src 0 0
Rph1b ph1b_src ph1b 50
Vph2 ph2_src 0 0
Rph2 ph2_src ph2 50
Vph2b ph2b_src 0 {vdd}
Rph2b ph2b_src ph2b 50

* sensor at 4 pF a side, carrier source at vicm through 1 kOhm
* .control sets Csp and Csn to 4 pF +/- dC/2 for each case: +10 fF and -10 fF for the gain, and
* the range's full scale both ways as a check. The extracted CA gives about 0.28 fF of output at
* dC = 0, which one run at +10 fF counted as 1.2% of gain, so the gain is taken from each pair's
* difference.
.csparam cs_mid = 4e-12
.csparam half_pos = 5e-15
.csparam half_neg = -5e-15
.csparam half_fs_pos = {(1 - 0.75*low_range)*1e-12}
.csparam half_fs_neg = {-(1 - 0.75*low_range)*1e-12}
Vcar car vicm dc 0 ac 1
Rcar car pm 1k
Csp pm inp 4p
Csn pm inn 4p
Cpadp inp 0 3p
Cpadn inn 0 3p

* amplifiers
Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo
Xca avdd 0 ib_ca inp inn cap can vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca
Cw_cap cap 0 15f
Cw_can can 0 15f
Cw_cmo cmo 0 20f

* chain load, lo held high
* The demodulator and the filter behind it load the CA as in karcv_afe. With lo static the
* demodulator's input pair keeps its bootstrapped capacitance, which is all the CA sees.
Vlo lo 0 {vdd}
Vlob lob 0 0
Xdemod avdd 0 ib_demod cap can dmp dmn lo lob karcv_demod
Cw_dmp dmp 0 20f
Cw_dmn dmn 0 20f
Vblk blk 0 0
Vblkb blkb 0 {vdd}
Xlpf avdd 0 ib_lpf dmp dmn outp outn vocm blk blkb karcv_lpf
Cloadp outp 0 5p
Cloadn outn 0 5p

* DC closures, from the shared servo
.include ../include/dc_servo.inc
Xsv avdd inp inn cap can cmo xca.ctl xca.vref vicm vocm karcv_dc_servo

.control
op
set dc_servos = ( xsv )
set dc_ok = 1
.include ../include/dc_servo_op.inc
if $dc_ok = 1
  let dc_ff = 2e15*half_pos
  let dc_fs_ff = 2e15*half_fs_pos
  echo "dc_ff $&dc_ff" > results.txt
  echo "dc_fs_ff $&dc_fs_ff" >> results.txt
  foreach case pos neg fs_pos fs_neg
    let csp_value = cs_mid + half_{$case}
    let csn_value = cs_mid - half_{$case}
    alter csp = $&csp_value
    alter csn = $&csn_value
    ac lin 1 1meg 1meg
    let vd = v(cap) - v(can)
    let vs = v(car) - v(vicm)
    let vc = v(cmo)
    let vd_re = real(vd)
    let vd_im = imag(vd)
    let vs_re = real(vs)
    let vs_im = imag(vs)
    let vc_re = real(vc)
    let vc_im = imag(vc)
    echo "vdiff_{$case}_re $&vd_re" >> results.txt
    echo "vdiff_{$case}_im $&vd_im" >> results.txt
    echo "vsource_{$case}_re $&vs_re" >> results.txt
    echo "vsource_{$case}_im $&vs_im" >> results.txt
    echo "vcmo_{$case}_re $&vc_re" >> results.txt
    echo "vcmo_{$case}_im $&vc_im" >> results.txt
  end
else
  echo "no figures: operating point off"
end
.endc

.end
