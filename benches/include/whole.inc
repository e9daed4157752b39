* whole circuit: karcv_afe with the sensor, the sequencer, the bias current and the output load
* The deck drives avdd, dvdd, rstns, rngs and dcp (dC in pF).
.include spice/karcv_afe.spice
.include sensor.inc
.include sequencer.inc
Ibias avdd ibias 10u
Xafe avdd 0 dvdd ibias inp inn vicm clk amp_rst blank range_q outp outn karcv_afe
Cloadp outp 0 5p
Cloadn outn 0 5p
