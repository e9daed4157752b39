karcv modes: whole circuit and sequencer, high to low range at 0.5 pF, then a reset release
.include include/whole.inc
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* rst_n low at power-up and again for 32 cycles from 350 us
Vrstn rstns 0 PWL(0 0 32.2u 0 32.205u {dvdd} 350.2u {dvdd} 350.205u 0 382.2u 0 382.205u {dvdd})
* low range from 190 us, after the first rise of valid has been compared
Vrng rngs 0 PWL(0 0 190.2u 0 190.205u {dvdd})

Vdc dcp 0 0.5

.control
save outp outn valid
tran 20n 540u
let vout = v(outp) - v(outn)
wrdata modes_out.txt vout v(valid)
.endc
.end
