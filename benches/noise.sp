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

* sensor with dC = 10 fF, carrier source at vicm through 1 kOhm
Vcar car vicm dc 0 ac 1
Rcar car pm 1k
Csp pm inp 4.005p
Csn pm inn 3.995p
Cpadp inp 0 3p
Cpadn inn 0 3p

* amplifiers, 0.3 pF a side standing in for the demodulator input pair
Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo
Xca avdd 0 ib_ca inp inn outp outn vicm vocm rst rstb rng rngb ph1 ph1b ph2 ph2b karcv_ca
Cdemp outp 0 0.3p
Cdemn outn 0 0.3p

* DC closures
* 1 Tohm across each Ci and each Cfb, in series with the voltage that reset leaves on it,
* the Ci paths with a DC-only servo on the input common mode against junction leakage.
* The CMFB control node gets 1 Tohm from a servo, vref plus a gain of 1000 on the output
* common-mode error, because the off switches on that node leak more than 1 Tohm when hot.
* The servo sees the outputs through 1 Tohm and 1 F, so it acts at DC only.
Ricmp inp icm_dc 1T
Ricmn inn icm_dc 1T
Cicm icm_dc 0 1
Bcip cip_dc 0 V=v(outn)-v(vocm)+v(vicm)-1e3*(v(icm_dc)-v(vicm))
Rcip cip_dc inp 1T
Bcin cin_dc 0 V=v(outp)-v(vocm)+v(vicm)-1e3*(v(icm_dc)-v(vicm))
Rcin cin_dc inn 1T
Bfbp fbp_dc 0 V=v(cmo)-v(vocm)+v(vicm)
Rfbp fbp_dc inp 1T
Bfbn fbn_dc 0 V=v(cmo)-v(vocm)+v(vicm)
Rfbn fbn_dc inn 1T
Rocmp outp ocm_dc 1T
Rocmn outn ocm_dc 1T
Cocm ocm_dc 0 1
Bctl ctl_dc 0 V=v(xca.vref)+1e3*(v(ocm_dc)-v(vocm))
Rctl ctl_dc xca.ctl 1T

* differential test current for Ct, off except in that run
Ictp 0 inp dc 0 ac 0
Ictn 0 inn dc 0 ac 0 180

* temperature for kT
Btemp temp_c 0 V=temper
Rtemp temp_c 0 1meg

* Junction gmin (1e-12 S a junction) would outweigh the 1 Tohm closures.
.option gmin=1e-16

.control
set sqrnoise
set ok = 1

op
let vinp = v(inp)
let vinn = v(inn)
let voutp = v(outp)
let voutn = v(outn)
let vcmo = v(cmo)
let vctl = v(xca.ctl)
let vicm_op = v(vicm)
let vocm_op = v(vocm)
let supply = v(avdd)
set supply = "$&supply"
let temp_k = v(temp_c) + 273.15
set temp_k = "$&temp_k"
echo "op inp $&vinp V, inn $&vinn V, vicm $&vicm_op V"
echo "op outp $&voutp V, outn $&voutn V, vocm $&vocm_op V"
echo "op cmo $&vcmo V, ctl $&vctl V"
if max(abs(vinp - vicm_op), abs(vinn - vicm_op)) > 0.02
  echo "check inputs off vicm by more than 20 mV"
  set ok = 0
end
if max(abs(voutp - vocm_op), abs(voutn - vocm_op)) > 0.05
  echo "check outputs off vocm by more than 50 mV"
  set ok = 0
end
if (vcmo < 0.5) | (vcmo > supply - 0.5)
  echo "check CMO output within 0.5 V of a rail"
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
* Every term of every block is written to noise_terms.txt in the run folder. The charge
* amplifier's own devices are listed here and checked, since a fully-on NMOS there would
* give a negative term.
print all > noise_terms.txt
set bad_terms = 0
foreach device xnb.msky130_fd_pr__nfet_g5v0d10v5 xnbp.msky130_fd_pr__nfet_g5v0d10v5 xpbp.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xnbc.msky130_fd_pr__nfet_g5v0d10v5 xpbc.msky130_fd_pr__pfet_g5v0d10v5 xnbt.msky130_fd_pr__nfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xptc.msky130_fd_pr__pfet_g5v0d10v5 xpcas.msky130_fd_pr__pfet_g5v0d10v5 xncas.msky130_fd_pr__nfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xtailr.msky130_fd_pr__pfet_g5v0d10v5 xtailrc.msky130_fd_pr__pfet_g5v0d10v5 xinr.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xicr.msky130_fd_pr__pfet_g5v0d10v5 xfoldr.msky130_fd_pr__nfet_g5v0d10v5 xcasnr.msky130_fd_pr__nfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xloadr.msky130_fd_pr__pfet_g5v0d10v5 xtail.msky130_fd_pr__pfet_g5v0d10v5 xtailc.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xina1.msky130_fd_pr__pfet_g5v0d10v5 xina2.msky130_fd_pr__pfet_g5v0d10v5 xina3.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xina4.msky130_fd_pr__pfet_g5v0d10v5 xinb1.msky130_fd_pr__pfet_g5v0d10v5 xinb2.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xinb3.msky130_fd_pr__pfet_g5v0d10v5 xinb4.msky130_fd_pr__pfet_g5v0d10v5 xica1.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xica2.msky130_fd_pr__pfet_g5v0d10v5 xicb1.msky130_fd_pr__pfet_g5v0d10v5 xicb2.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xfolda.msky130_fd_pr__nfet_g5v0d10v5 xfoldb.msky130_fd_pr__nfet_g5v0d10v5 xcasna.msky130_fd_pr__nfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xcasnb.msky130_fd_pr__nfet_g5v0d10v5 xcaspa.msky130_fd_pr__pfet_g5v0d10v5 xcaspb.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xloada.msky130_fd_pr__pfet_g5v0d10v5 xloadb.msky130_fd_pr__pfet_g5v0d10v5 xs1p.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xs1pr.msky130_fd_pr__pfet_g5v0d10v5 xs1n.msky130_fd_pr__pfet_g5v0d10v5 xs1nr.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xs2po.msky130_fd_pr__nfet_g5v0d10v5 xs2pop.msky130_fd_pr__pfet_g5v0d10v5 xs2pi.msky130_fd_pr__nfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xs2pip.msky130_fd_pr__pfet_g5v0d10v5 xs2no.msky130_fd_pr__nfet_g5v0d10v5 xs2nop.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xs2ni.msky130_fd_pr__nfet_g5v0d10v5 xs2nip.msky130_fd_pr__pfet_g5v0d10v5 xswfa.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xswfb.msky130_fd_pr__pfet_g5v0d10v5 xswra.msky130_fd_pr__pfet_g5v0d10v5 xswrb.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xswta.msky130_fd_pr__pfet_g5v0d10v5 xswtb.msky130_fd_pr__pfet_g5v0d10v5 xrinpn.msky130_fd_pr__nfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xrinpp.msky130_fd_pr__pfet_g5v0d10v5 xrinnn.msky130_fd_pr__nfet_g5v0d10v5 xrinnp.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xroutpn.msky130_fd_pr__nfet_g5v0d10v5 xroutpp.msky130_fd_pr__pfet_g5v0d10v5 xroutnn.msky130_fd_pr__nfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach device xroutnp.msky130_fd_pr__pfet_g5v0d10v5 xrctln.msky130_fd_pr__nfet_g5v0d10v5 xrctlp.msky130_fd_pr__pfet_g5v0d10v5
  let term = "onoise.m.xca.$device"
  echo "term xca.$device $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
foreach part rhead rbody
  let term = "onoise_r.xca.xrg.$part"
  echo "term xca.xrg.$part $&term V^2/Hz"
  let good = term >= 0
  if good = 0
    set bad_terms = 1
  end
end
if $bad_terms = 1
  echo "check a charge amplifier noise term is negative or not a number"
  set ok = 0
end

if $ok = 1
  let res_af = vn_in*10e-15/0.5*1e18
  echo "noise resolution and kT/C are .noise and hand estimates, not a periodic noise analysis"
  echo "resolution_af = $&res_af"
  echo "ktc_af = $ktc_af"
else
  echo "no figure: see the checks above"
end
.endc

.end
