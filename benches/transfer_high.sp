karcv transfer_high: whole circuit, high range, dC -2, -1, 0, 1, 2 pF
.include include/whole.inc
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})

* supplies up in 1 us, reset released four cycles later; amp_rst falls at 6 us, blank at 22 us
Vrstn rstns 0 PWL(0 0 5.2u 0 5.205u {dvdd})
Vrng rngs 0 0

* dC steps at carrier zero crossings, 50 us apart. The reset is released once, at -2 pF, and the
* other four inputs follow inside the same frame, so every point carries that reset step; a static
* input reset at its own value is not what this bench measures.
* Each window is the last 5 us before the next step. The first point settles from the
* filter's start-up state and gets 55 us after blank falls.
Vdc dcp 0 PWL(0 -2 82u -2 82.002u -1 132u -1 132.002u 0 182u 0 182.002u 1 232u 1 232.002u 2)

.option klu

.control
* XSPICE parts make ngspice drop trtol to 1; 7 gives the same figures (design notes)
set xtrtol=7
save outp outn xafe.cap xafe.can xafe.vocm vavdd#branch
tran 20n 282u
let vout = v(outp) - v(outn)
meas tran vout_m2 avg vout from=77u to=82u
meas tran vout_m1 avg vout from=127u to=132u
meas tran vout_0 avg vout from=177u to=182u
meas tran vout_p1 avg vout from=227u to=232u
meas tran vout_p2 avg vout from=277u to=282u
meas tran iavdd avg vavdd#branch from=30u to=282u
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
meas tran excp_max max excp from=23u to=282u
meas tran excn_max max excn from=23u to=282u
let ca_excursion_v = (excp_max + excn_max + abs(excp_max - excn_max))/2
print ca_excursion_v
.endc
.end
