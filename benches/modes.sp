karcv modes: whole circuit and sequencer, power-up, high to low range at 0.5 pF, then a reset release
.include include/whole.inc
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})

* Supplies ramp in 1 us and rst_n rises at 5.2 us. Each event waits for the comparison 100
* cycles after the previous rise of valid (ending near 155, 307 and 491 us). rst_n goes low again
* for 32 cycles from 307 us. The reset clears the range synchroniser while range_lo is still
* high, so a second range change follows the release by three cycles and valid rises near 390 us.
Vrstn rstns 0 PWL(0 0 5.2u 0 5.205u {dvdd} 307.2u {dvdd} 307.205u 0 339.2u 0 339.205u {dvdd})
* low range from 154 us; the synchroniser starts the new frame three cycles later
Vrng rngs 0 PWL(0 0 154.2u 0 154.205u {dvdd})

Vdc dcp 0 0.5

.option klu

.control
* XSPICE parts make ngspice drop trtol to 1; 7 gives the same figures (design notes)
set xtrtol=7
save outp outn valid
tran 40n 493u
let vout = v(outp) - v(outn)
wrdata modes_out.txt vout v(valid)
.endc
.end
