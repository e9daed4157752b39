karcv frame: whole circuit and sequencer, the first frame up to the next release, 2.75 kHz AM input at full scale
.include include/whole.inc
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})

* supplies up in 1 us, reset released four cycles later; amp_rst falls at 6 us
Vrstn rstns 0 PWL(0 0 5.2u 0 5.205u {dvdd})
Vrng rngs 0 0

* dC = 2 pF sin(2 pi 2.75 kHz (t + 27 us))
* The 26.73 degree phase keeps the modulation where it stood against the frame when the
* reset was released at 32.2 us, since the whole-frame gain moves with the phase at the blank.
Vdc dcp 0 SIN(0 2 2750 0 0 26.73)

.option klu

.control
* XSPICE parts make ngspice drop trtol to 1; 7 gives the same figures (design notes)
set xtrtol=7
save outp outn valid xafe.rst xafe.blk xafe.cap xafe.can xafe.vocm
tran 40n 531u

* timing at the switches, in whole clk cycles
* rst can cross 2.5 V while the supplies ramp, so crossings count from 2 us; the period runs
* from the first release to the second, near 518 us.
meas tran trst_f1 WHEN v(xafe.rst)=2.5 TD=2u FALL=1
meas tran trst_f2 WHEN v(xafe.rst)=2.5 TD=2u FALL=2
meas tran tblk_f1 WHEN v(xafe.blk)=2.5 TD=2u FALL=1
let reset_period_cycles = floor((trst_f2 - trst_f1)/1u + 0.5)
let blank_cycles = floor((tblk_f1 - trst_f1)/1u + 0.5)
print reset_period_cycles blank_cycles

* largest excursion of a CA output from vocm
let excp = abs(v(xafe.cap) - v(xafe.vocm))
let excn = abs(v(xafe.can) - v(xafe.vocm))
meas tran excp_max max excp from=23u to=531u
meas tran excn_max max excn from=23u to=531u
let ca_excursion_v = (excp_max + excn_max + abs(excp_max - excn_max))/2
print ca_excursion_v

let vout = v(outp) - v(outn)
wrdata frame_out.txt vout v(xafe.rst) v(valid)
.endc
.end
