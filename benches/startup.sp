karcv startup: whole circuit and sequencer from a supply ramp, timed on outp - outn
.include include/whole.inc
Vavdd avdd 0 PWL(0 0 10u {vdd})
Vdvdd dvdd 0 PWL(0 0 10u {dvdd})
* rst_n low for 32 clk cycles after both supplies reach 90% at 9 us
Vrstn rstns 0 PWL(0 0 41.2u 0 41.205u {dvdd})
Vrng rngs 0 0

* supplies as a share of their final values
Bavdd_share avdd_share 0 V=v(avdd)/{vdd}
Bdvdd_share dvdd_share 0 V=v(dvdd)/{dvdd}
Ravdd_share avdd_share 0 1meg
Rdvdd_share dvdd_share 0 1meg

* full-scale input
Vdc dcp 0 2

.option klu

.control
* XSPICE parts make ngspice drop trtol to 1; 7 gives the same figures (design notes)
set xtrtol=7
save outp outn avdd_share dvdd_share
tran 20n 120u
meas tran t_avdd WHEN v(avdd_share)=0.9 RISE=1
meas tran t_dvdd WHEN v(dvdd_share)=0.9 RISE=1
let t_supplies = (t_avdd + t_dvdd + abs(t_avdd - t_dvdd))/2
let vout = v(outp) - v(outn)
meas tran vout_final avg vout from=105u to=120u
* last time the output leaves the 1% band, 1% of the 3.2 V full-scale output
let err = abs(vout - vout_final)
meas tran t_settled WHEN err=0.032 CROSS=LAST
let valid_us = (t_settled - t_supplies)*1e6
print vout_final valid_us
.endc
.end
