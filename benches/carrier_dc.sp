karcv carrier_dc: transfer_high with the carrier centred on 0 V instead of vicm, a recorded failing case
.include include/whole.inc
.param carrier_follows=0
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrstn rstns 0 PWL(0 0 32.2u 0 32.205u {dvdd})
Vrng rngs 0 0

* dC steps at carrier zero crossings, 60 us apart
Vdc dcp 0 PWL(0 -2 110u -2 110.002u -1 170u -1 170.002u 0 230u 0 230.002u 1 290u 1 290.002u 2)

.control
save outp outn xafe.cap xafe.can xafe.vocm vavdd#branch
tran 20n 350u
let vout = v(outp) - v(outn)
* settled output, last 15 carrier cycles of each step
meas tran vout_m2 avg vout from=95u to=110u
meas tran vout_m1 avg vout from=155u to=170u
meas tran vout_0 avg vout from=215u to=230u
meas tran vout_p1 avg vout from=275u to=290u
meas tran vout_p2 avg vout from=335u to=350u
meas tran iavdd avg vavdd#branch from=60u to=350u
let idd_ma = -iavdd*1e3
print idd_ma
echo "-2 $&vout_m2" > transfer_points.txt
echo "-1 $&vout_m1" >> transfer_points.txt
echo "0 $&vout_0" >> transfer_points.txt
echo "1 $&vout_p1" >> transfer_points.txt
echo "2 $&vout_p2" >> transfer_points.txt
* largest excursion of a CA output from vocm
let excp = abs(v(xafe.cap) - v(xafe.vocm))
let excn = abs(v(xafe.can) - v(xafe.vocm))
meas tran excp_max max excp from=50u to=350u
meas tran excn_max max excn from=50u to=350u
let ca_excursion_v = (excp_max + excn_max + abs(excp_max - excn_max))/2
print ca_excursion_v
.endc
.end
