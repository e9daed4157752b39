karcv transfer_low: whole circuit, low range, dC -0.5, 0, 0.5 pF
.include include/whole.inc
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrstn rstns 0 PWL(0 0 32.2u 0 32.205u {dvdd})
Vrng rngs 0 {dvdd}

* dC steps at carrier zero crossings, 60 us apart
Vdc dcp 0 PWL(0 -0.5 110u -0.5 110.002u 0 170u 0 170.002u 0.5)

.control
save outp outn xafe.cap xafe.can xafe.vocm vavdd#branch
tran 20n 230u
let vout = v(outp) - v(outn)
* settled output, last 15 carrier cycles of each step
meas tran vout_m05 avg vout from=95u to=110u
meas tran vout_0 avg vout from=155u to=170u
meas tran vout_p05 avg vout from=215u to=230u
echo "-0.5 $&vout_m05" > transfer_points.txt
echo "0 $&vout_0" >> transfer_points.txt
echo "0.5 $&vout_p05" >> transfer_points.txt
* largest excursion of a CA output from vocm
let excp = abs(v(xafe.cap) - v(xafe.vocm))
let excn = abs(v(xafe.can) - v(xafe.vocm))
meas tran excp_max max excp from=50u to=230u
meas tran excn_max max excn from=50u to=230u
let ca_excursion_v = (excp_max + excn_max + abs(excp_max - excn_max))/2
print ca_excursion_v
.endc
.end
