karcv block run: CMO feedback capacitors at 1 MHz

* supplies and bias
Vavdd avdd 0 {vdd}
Ibias avdd ibias 10u
Xbias avdd 0 ibias vicm vocm ib_ca ib_cmo ib_demod ib_lpf karcv_bias
Rld_ca ib_ca 0 100k
Rld_demod ib_demod 0 100k
Rld_lpf ib_lpf 0 100k

* 1 F holds vicm and vocm still at 1 MHz without moving the operating point.
Cvicm vicm 0 1
Cvocm vocm 0 1

* reset open
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* inputs held at vicm through sources whose currents are read, cmo driven
Vinp inp vicm dc 0 ac 0
Vinn inn vicm dc 0 ac 0
Vcmo cmo vocm dc 0 ac 1
Xcmo avdd 0 ib_cmo inp inn cmo vicm vocm rst rstb karcv_cmo

.control
op
ac lin 1 1meg 1meg
let ip_im = imag(i(vinp))
let in_im = imag(i(vinn))
let vd_re = real(v(cmo) - v(vicm))
echo "ip_im $&ip_im" > results.txt
echo "in_im $&in_im" >> results.txt
echo "vdrive $&vd_re" >> results.txt
.endc

.end
