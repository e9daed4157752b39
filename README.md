# karcv

karcv is a continuous-time, carrier-modulated capacitance-to-voltage readout IP for a MEMS gyroscope, on SKY130 with g5v0d10v5 devices, cap_mim_m3_1 and res_high_po, from one 5 V supply. The sensor's proof mass carries a 1 MHz, 1 Vpp carrier, so a difference between its two 4 pF sense capacitors arrives at the inputs as a 1 MHz charge. A charge amplifier with input common-mode feedback turns that charge into a 1 MHz voltage, a Gilbert-cell demodulator brings it to baseband, and a two-integrator low-pass filter removes the carrier products. A SystemVerilog sequencer resets the amplifier every 512 carrier cycles and blanks the output for the next 16, and a pin selects a full scale of ±2 pF or ±0.5 pF.

```
carrier -> Cs+/Cs- -> inp/inn -> CA (Ci 1.0/0.25 pF, SC CMFB) -> Gilbert demod -> biquad LPF -> outp/outn
                         ^  CMO drives Cfb onto both inputs          ^ lo/lob           ^ blk
bias: ibias 10 uA -> block currents, vicm, vocm     sequencer (1.8 V) -> clkgen level shifters
```

The input common-mode amplifier (CMO) senses the mean of the two inputs and drives two 4 pF feedback capacitors onto them in antiphase to the carrier, so the charge amplifier sees only the differential charge. Nothing else gives the inputs a DC path, so the sequencer resets them once a frame and the amplifier's offset becomes a DC step that the demodulator moves to the carrier frequency.

## Results

Every figure here is from a schematic simulation with junction areas and estimated wire loads. Nothing has been drawn or extracted yet, and no figure comes from the model, which does not exist yet. The figures were made by `.ci/run` (that is, `make test`, whose sign-off step is `signoff run signoff/karcv.toml`) in a fresh clone of commit ed9b77f on 2026-12-22, which ended SIGNOFF OPEN with every built row met. A run leaves its own table in build/signoff/karcv/spec/table.md.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Resolution, high range, .noise estimate | at most 0.3 aF/rtHz | 0.0861 | 0.0724 | 0.0969 | noise | met |
| Resolution, stretch | at most 0.15 aF/rtHz | 0.0861 | 0.0724 | 0.0969 | noise | met |
| Reset kT/C by equation (6) of Noise and mismatch optimization for capacitive MEMS readout (section 5), reported | none | 20.9 | 19.2 | 22.4 | noise | reported |
| Sensitivity, high range | 1.36 to 1.84 mV/fF | 1.584 | 1.436 | 1.758 | transfer_high | met |
| Sensitivity, low range | 5.44 to 7.36 mV/fF | 6.296 | 5.721 | 6.958 | transfer_low | met |
| Nonlinearity, high range, five points | at most 2% FS | 0.135 | 0.046 | 0.324 | transfer_high | met |
| Nonlinearity, stretch | at most 0.5% FS | 0.135 | 0.046 | 0.324 | transfer_high | met |
| Offset, high range, mean ± 3 sigma of 30 samples | ±20 fF | -17.5 to 16.0 | | | offset | met |
| Input common-mode loop gain at 1 MHz | at least 20 dB | 26.3 | 26.9 | 26.0 | cm_input | met |
| Input common-mode loop phase margin | at least 55 deg | 81.2 | 91.8 | 73.5 | cm_input | met |
| Output CMFB loop gain at DC | at least 60 dB | 66.8 | 65.6 | 67.2 | cm_output | met |
| Output CMFB loop phase margin | at least 55 deg | 82.3 | 83.3 | 83.1 | cm_output | met |
| Reset recovery, CA carrier error 16 cycles after release | at most 1% | 1.7e-6 | 1.1e-6 | 5.0e-6 | recovery | met |
| Supply current, 5 V | at most 2 mA | 1.592 | | | transfer_high | met |
| CA differential loop phase margin | at least 55 deg | 64.3 | 64.5 | 62.1 | stability | met |
| Filter phase margin, differential | at least 55 deg | 88.1 | 97.2 | 81.7 | stability | met |
| Filter phase margin, common mode | at least 55 deg | 76.7 | 79.3 | 74.0 | stability | met |
| Startup, supplies at 90% to output within 1% | at most 100 us | 70.8 | 75.2 | 66.2 | startup | met |
| Reset period at the switches | 512 cycles | 512 | | | frame | met |
| Blanking after reset release | 16 cycles | 16 | | | frame | met |
| Whole-frame gain, 2.75 kHz AM at full scale | 1.36 to 1.84 mV/fF | 1.558 | | | frame | met |
| Output error where valid rises (own row) | at most 1% | 0.199 | 0.079 | 0.009 | modes | met |
| Model against transistors | at most 3% | | | | model | not built |
| Sequencer bench, reset test, flow slack and routing | as locked | | | | seq_bench, seq_flow | not built |

The crossings of the specification's ranges (fast and hot at low supply, slow and cold at high supply, slow and hot, and the passive cross corners) were run by hand for each block's shortest bench and are in doc/crossings.md.

Rows that are not met, and every part not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Commands

| Job | Command |
|---|---|
| The whole circuit at typical, printing its figures (transfer_high, transfer_low, frame) | `make typical` |
| Tests and sign-off, as CI runs them after its installs | `make test` |
| One bench at one corner while designing | `signoff sim signoff/karcv.toml BENCH --corner tt` |
| Build the sequencer RTL and its d_cosim wrapper | `make rtl` |

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| avdd, avss | supply | 4.5 to 5.5 V | every analog block |
| dvdd | supply | 1.62 to 1.98 V | sequencer and level-shifter inputs |
| inp, inn | in | analog | sense electrodes of Cs+ and Cs- |
| vicm | out | analog | input common-mode level, 0.3 avdd; the carrier driver holds the proof mass at it |
| ibias | in | analog | 10 uA into the pin |
| clk | in | dvdd | 1 MHz, rising at the carrier's rising zero crossing |
| rst_n | in | dvdd | sequencer reset, low for at least 32 clk cycles at power-up |
| range_lo | in | dvdd | 0 for ±2 pF, 1 for ±0.5 pF |
| outp, outn | out | analog | differential output around avdd/2, positive for dC > 0 |
| valid | out | dvdd | high from count 48 to 511 of each frame |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and karcv_afe, the analog top |
| rtl/ | karcv_seq, the frame sequencer |
| benches/ | one ngspice deck a bench, the shared sensor and sequencer fixtures, the d_cosim wrapper and the Python measurements run after a deck |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | pytest tests of the RTL build and of the measurements, with their inputs in tests/cases/ |
| doc/ | design notes (failures met, with cause and fix) and the design review |

The sequencer runs inside the transistor benches as Icarus through ngspice's d_cosim, and its outputs reach karcv_afe through the kit's sky130_fd_sc_hd buffers. The sense capacitors are a bench element that keeps charge, so dC can step inside one transient at carrier zero crossings.
