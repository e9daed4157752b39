karcv modes: whole circuit and sequencer, power-up, high to low range at 0.5 pF, then a reset release
.include include/whole.inc
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* Each event waits for the comparison 100 cycles after the previous rise of valid (ending near 181, 333 and 518 us).
* rst_n low at power-up and again for 32 cycles from 334 us. The reset clears the range
* synchroniser while range_lo is still high, so a second range change follows the release by
* three cycles and valid rises near 417 us.
Vrstn rstns 0 PWL(0 0 32.2u 0 32.205u {dvdd} 334.2u {dvdd} 334.205u 0 366.2u 0 366.205u {dvdd})
* low range from 181 us; the synchroniser starts the new frame three cycles later
Vrng rngs 0 PWL(0 0 181.2u 0 181.205u {dvdd})

Vdc dcp 0 0.5

.control
save outp outn valid
tran 40n 520u
let vout = v(outp) - v(outn)
wrdata modes_out.txt vout v(valid)
.endc
.end
