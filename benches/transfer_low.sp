karcv transfer_low: whole circuit, low range, dC -0.5, 0, 0.5 pF
.include include/whole.inc
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})

* supplies up in 1 us, reset released four cycles later; amp_rst falls at 6 us, blank at 22 us
Vrstn rstns 0 PWL(0 0 5.2u 0 5.205u {dvdd})
Vrng rngs 0 {dvdd}

* dC steps at carrier zero crossings, 50 us apart, windows as in transfer_high
Vdc dcp 0 PWL(0 -0.5 82u -0.5 82.002u 0 132u 0 132.002u 0.5)

.option klu

.control
* XSPICE parts make ngspice drop trtol to 1; 7 gives the same figures (design notes)
set xtrtol=7
save outp outn xafe.cap xafe.can xafe.vocm
tran 20n 182u
let vout = v(outp) - v(outn)
meas tran vout_m05 avg vout from=77u to=82u
meas tran vout_0 avg vout from=127u to=132u
meas tran vout_p05 avg vout from=177u to=182u
echo "-0.5 $&vout_m05" > transfer_points.txt
echo "0 $&vout_0" >> transfer_points.txt
echo "0.5 $&vout_p05" >> transfer_points.txt

* largest excursion of a CA output from vocm
let excp = abs(v(xafe.cap) - v(xafe.vocm))
let excn = abs(v(xafe.can) - v(xafe.vocm))
meas tran excp_max max excp from=23u to=182u
meas tran excn_max max excn from=23u to=182u
let ca_excursion_v = (excp_max + excn_max + abs(excp_max - excn_max))/2
print ca_excursion_v
.endc
.end
