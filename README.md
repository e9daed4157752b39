# karcv

karcv is a continuous-time, carrier-modulated capacitance-to-voltage readout IP for a MEMS gyroscope, on SKY130 with g5v0d10v5 devices, cap_mim_m3_1 and res_high_po, from one 5 V supply. A charge amplifier with input common-mode feedback reads the sense capacitors under a 1 MHz carrier. A Gilbert-cell demodulator and a two-integrator low-pass filter follow, and a SystemVerilog sequencer resets and blanks the chain every 512 carrier cycles.

```
carrier -> Cs+/Cs- -> inp/inn -> CA (Ci 1.0/0.25 pF, SC CMFB) -> Gilbert demod -> biquad LPF -> outp/outn
                         ^  CMO drives Cfb onto both inputs          ^ lo/lob           ^ blank
bias: ibias 10 uA -> block currents, vicm, vocm     sequencer (1.8 V) -> clkgen level shifters
```

## Status

Only the sequencer RTL (rtl/karcv_seq.sv) exists so far. The analog blocks, the benches, the model and the layout are not built yet, so the table of results is empty. Every row of the specification stands open in signoff/pending with its reason.

| Figure | Value | Run |
|---|---|---|
| every row | not measured | no bench exists yet |

## Commands

| Job | Command |
|---|---|
| Tests and sign-off (what .ci/run calls after its installs) | `make test` |
| Build the RTL | `make rtl` |

The project needs `signoff`, the sign-off command installed on this machine. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.
