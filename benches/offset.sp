karcv offset: whole circuit, high range, output at dC = 0 referred to the input
.include include/whole.inc
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrstn rstns 0 PWL(0 0 32.2u 0 32.205u {dvdd})
Vrng rngs 0 0

* dC 0, then 1 pF at a carrier zero crossing for this sample's own gain
* Each window starts once the output has settled (tt with mismatch): within 0.05 fF of its
* final value by 80 us, and within 0.02% of the step 35 us after it.
Vdc dcp 0 PWL(0 0 90u 0 90.002u 1)

.control
save outp outn
tran 40n 135u
let vout = v(outp) - v(outn)
meas tran vout_0 avg vout from=80u to=90u
meas tran vout_1 avg vout from=125u to=135u
let gain_v_per_ff = (vout_1 - vout_0)/1000
let offset_ff = vout_0/gain_v_per_ff
print offset_ff
.endc
.end
