karcv offset: whole circuit, high range, output at dC = 0 referred to the input
.include include/whole.inc
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})

* Supplies ramp in 1 us from a plain zero operating point, and rst_n rises after four
* more cycles: amp_rst falls at 6 us and blank at 22 us. A 32-cycle reset gave the same
* output waveform, later by the extra cycles.
Vrstn rstns 0 PWL(0 0 5.2u 0 5.205u {dvdd})
Vrng rngs 0 0

* dC 0, then 1 pF at a carrier zero crossing for this sample's own gain
* The first window starts 24 us after blank falls and the second 25 us after the step; with
* mismatch the offset then reads within 0.01 fF of its value from fully settled windows at tt.
Vdc dcp 0 PWL(0 0 51u 0 51.002u 1)

.option klu

.control
* XSPICE parts make ngspice drop trtol to 1; 7 gives the same figures (design notes)
set xtrtol=7
save outp outn
tran 40n 81u
let vout = v(outp) - v(outn)
meas tran vout_0 avg vout from=46u to=51u
meas tran vout_1 avg vout from=76u to=81u
let gain_v_per_ff = (vout_1 - vout_0)/1000
let offset_ff = vout_0/gain_v_per_ff
print offset_ff
.endc
.end
