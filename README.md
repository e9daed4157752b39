# karcv

karcv is a continuous-time, carrier-modulated capacitance-to-voltage readout IP for a MEMS gyroscope, on SKY130 with g5v0d10v5 devices, cap_mim_m3_1 and res_high_po, from one 5 V supply. The sensor's proof mass carries a 1 MHz, 1 Vpp carrier, so a difference between its two 4 pF sense capacitors arrives at the inputs as a 1 MHz charge. A charge amplifier with input common-mode feedback turns that charge into a 1 MHz voltage, a Gilbert-cell demodulator brings it to baseband, and a two-integrator low-pass filter removes the carrier products. A SystemVerilog sequencer resets the amplifier every 512 carrier cycles and blanks the output for the next 16, and a pin selects a full scale of ±2 pF or ±0.5 pF.

```
carrier -> Cs+/Cs- -> inp/inn -> CA (Ci 1.0/0.25 pF, SC CMFB) -> Gilbert demod -> biquad LPF -> outp/outn
                         ^  CMO drives Cfb onto both inputs          ^ lo/lob           ^ blk
bias: ibias 10 uA -> block currents, vicm, vocm     sequencer (1.8 V) -> clkgen level shifters
```

The input common-mode amplifier (CMO) senses the mean of the two inputs and drives two 4 pF feedback capacitors onto them in antiphase to the carrier, so the charge amplifier sees only the differential charge. Nothing else gives the inputs a DC path, so the sequencer resets them once a frame and the amplifier's offset becomes a DC step that the demodulator moves to the carrier frequency.

## Results

The figures are from `.ci/run` (that is, `make test`, which builds the layout and then runs `signoff run` on signoff/karcv.toml and signoff/karcv_ca.toml) in a fresh clone of commit 983a060 with an empty HOME, on 2026-12-23. signoff/karcv.toml ended SIGNOFF PASS, with every row met and its four planted faults caught. signoff/karcv_ca.toml ended SIGNOFF OPEN, with zero DRC errors, an LVS match, its planted layout fault caught and its rows met in figure but open, as the next paragraph explains. 168 pytest tests passed. That commit moved the charge amplifier's output straps away from its bias nets (doc/design_notes.md); the run of 42849e1 before it also ended SIGNOFF PASS and SIGNOFF OPEN in the same way, and a last run of e788bbf, which changes only documents and signoff/pending since 983a060, gave the same verdicts and figures in 40.7 minutes. A run leaves its own tables in build/signoff/NAME/spec/table.md. The [datasheet](doc/datasheet.md) gives every figure with its limit, source and run, the model, the system resolution and the plots.

"Extracted core" means the bench ran the extracted karcv_ca with the other blocks as schematics, which is what the specification asks for ("extracted where drawn"). signoff's analog kind fails a row while any block of its bench has no layout, so resolution and the four loop rows of signoff/karcv_ca.toml stand in signoff/pending with a reason that starts with "tool:", and the same rows in signoff/karcv.toml, run on the same decks with the extracted core, gate in their place.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| Resolution, high range, .noise estimate | at most 0.3 aF/rtHz | 0.0897 | 0.0755 | 0.1009 | noise | extracted core | met |
| Resolution, stretch | at most 0.15 aF/rtHz | 0.0897 | 0.0755 | 0.1009 | noise | extracted core | met |
| Reset kT/C by equation (6) of Noise and mismatch optimization for capacitive MEMS readout (section 5), reported | none | 21.2 | 19.5 | 22.8 | noise | extracted core | reported |
| Sensitivity, high range | 1.36 to 1.84 mV/fF | 1.558 | 1.415 | 1.726 | transfer_high | extracted core | met |
| Sensitivity, low range | 5.44 to 7.36 mV/fF | 6.159 | 5.619 | 6.768 | transfer_low | extracted core | met |
| Nonlinearity, high range, five points | at most 2% FS | 0.130 | 0.037 | 0.313 | transfer_high | extracted core | met |
| Nonlinearity, stretch | at most 0.5% FS | 0.130 | 0.037 | 0.313 | transfer_high | extracted core | met |
| Offset, high range, mean ± 3 sigma of 30 samples | ±20 fF | -14.5 to 17.0 | | | offset | extracted core | met |
| Input common-mode loop gain at 1 MHz | at least 20 dB | 26.1 | 26.7 | 25.8 | cm_input | extracted core | met |
| Input common-mode loop phase margin | at least 55 deg | 77.9 | 88.7 | 69.9 | cm_input | extracted core | met |
| Output CMFB loop gain at DC | at least 60 dB | 66.2 | 65.1 | 66.4 | cm_output | extracted core | met |
| Output CMFB loop phase margin | at least 55 deg | 78.0 | 79.5 | 78.4 | cm_output | extracted core | met |
| Reset recovery, CA carrier error 16 cycles after release | at most 1% | 5.0e-5 | 4.9e-5 | 4.3e-5 | recovery | extracted core | met |
| Supply current, 5 V | at most 2 mA | 1.593 | | | transfer_high | extracted core | met |
| CA differential loop phase margin | at least 55 deg | 64.2 | 65.0 | 61.5 | stability | extracted core | met |
| Filter phase margin, differential | at least 55 deg | 88.1 | 97.2 | 81.7 | stability | schematic | met |
| Filter phase margin, common mode | at least 55 deg | 76.7 | 79.3 | 74.0 | stability | schematic | met |
| Startup, supplies at 90% to output within 1% | at most 100 us | 70.8 | 75.2 | 66.2 | startup | extracted core | met |
| Reset period at the switches | 512 cycles | 512 | | | frame | extracted core | met |
| Blanking after reset release | 16 cycles | 16 | | | frame | extracted core | met |
| Whole-frame gain, 2.75 kHz AM at full scale | 1.36 to 1.84 mV/fF | 1.532 | | | frame | extracted core | met |
| Output error where valid rises (own row) | at most 1% | 0.199 | 0.079 | 0.009 | modes | extracted core | met |
| CMO output at reset release, distance from vocm (own row) | at most 0.2 V | 0.135 | 0.115 | 0.135 | recovery | extracted core | met |
| Model against transistors, high-range sensitivity | at most 3% | 0.602 | 0.202 | 1.03 | model | model, extracted core | met |
| Model offset from Cfb mismatch, mean ± 3 sigma of 30 samples (own row) | ±20 fF | −1.91 to 1.68 | | | model_offset | model | met |
| Sequencer bench, failures and unknown outputs, RTL | 0 and 0 | 0, 0 | | | seq_bench | RTL | met |
| Sequencer bench on the routed netlist (own rows) | 0 and 0 | 0, 0 | | | seq_flow | gate netlist | met |
| Sequencer setup and hold slack, slow, 5% derate | at least 0 ns | 297.55, 0.748 | | | seq_flow | routed | met |
| Sequencer setup and hold slack, fast, 5% derate | at least 0 ns | 299.07, 0.116 | | | seq_flow | routed | met |
| Sequencer route violations | 0 | 0 | | | seq_flow | routed | met |

Against the schematic runs of the same circuit (doc/crossings.md, after the demodulator retrim), the drawn core lowers the sensitivity by 0.7 to 1.1% in the high range and by 1.0 to 2.0% in the low range, and raises the resolution figure by 4% at tt. The CI run took 41.5 minutes on 8 cores (229 CPU-minutes), 11.5 minutes over its 30-minute aim, with crossing runs going beside it at low priority; the run of 42849e1, with the machine to itself, took 38.5 minutes (195 CPU-minutes). The frame bench is the long pole: signoff started it 16 minutes into the run, and it took 16.1 minutes on the extracted core in the run of 42849e1 (18.1 in the last run) against about 13 on the schematic, over its 15-minute bound, so the spec check of signoff/karcv.toml ended after 32 minutes. The four faults then took 5.5 minutes (the lo/lob swap reruns the model bench at three corners, the CMO without its reset the recovery bench) and signoff/karcv_ca.toml about one minute. Against the run of 10f0791 (32.4 minutes), the model and model offset benches, the sequencer's bench and flow and the three new faults cost about 6 minutes of wall time, most of it the faults, which start only after the spec check; the model offset bench alone uses about 28 CPU-minutes, because each of its 30 samples repeats the gain chain's block runs.

The crossings of the specification's ranges (fast and hot at low supply, slow and cold at high supply, slow and hot, and the passive cross corners) were run by hand for each block's shortest bench and for transfer_high, transfer_low and modes on the schematic core, where every row held, and for transfer_high, transfer_low, modes and (at two crossings) frame on the extracted core. The first extracted runs found four misses, and the strap-order change of 983a060 mended two of them. Two are left: the low range reads 5.387 mV/fF at ff, 85 C, 5.5 V with high passives against its 5.44 floor, and the high range 1.846 mV/fF at ss, -40 C, 4.5 V with low passives against its 1.84 top. These are in doc/crossings.md and signoff/pending; the offset bench was not run at the crossings.

Rows that are not met, and every part not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Drawn core

The charge amplifier, karcv_ca, is drawn: its bias mirrors and cascode references, the folded-cascode amplifier, the SC CMFB, the reset and range gates and the Ci array. layout/karcv_ca.py draws it with plain klayout.db shapes, and `make layout` writes build/layout/karcv_ca.gds, extracts it with Magic through `signoff extract` (capacitance only) and merges the extracted fingers back into nf instances with layout/merge_fingers.py, keeping every extracted capacitor. Both sign-off configurations simulate that merged netlist, so every bench in the results above runs the extracted core, while the other blocks stay schematics with junction areas and the estimated wiring between blocks in karcv_afe.

![karcv_ca layout](doc/karcv_ca_layout.png)

The transistors stand in rows of finger islands with the schematic's finger width and count, a body tap beside every island, gate bars below and met1 straps up to met2 tracks. Each track runs left to a column of met3 straps, one a net, where the ports and the nets that benches probe are labelled; the Ci row and the CMFB capacitors sit above the rows, and the CMFB gate-line resistor sits under the load transistors so that ctlg stays a short local net. The straps and tracks follow one order in which every input and output has quiet nets beside it, its twin has the same kind of neighbours, and neither output runs beside a bias net.

| Part | Arrangement |
|---|---|
| Input pair, four 10-finger segments a side | two rows, ABBA over BAAB, a dummy finger at each row end |
| Input cascodes, folding sinks | interleaved ABBA in one row and ABBA over four short rows |
| Ci, four 250 fF units a side | one row D A B A B B A B A D, the fixed units third and fourth |
| CMFB capacitors and switches | mirrored about the core's axis |

| Figure | Value |
|---|---|
| Core, drawn (signoff figure karcv_ca.area_um2) | 218.7 um x 649.4 um, 142,030 um2 |
| Extracted | 364 fingers, merged to 59 instances, with 769 capacitors |
| Extracted wiring capacitance, inp and inn | 611.4 fF and 614.9 fF |
| Extracted wiring capacitance, outp and outn | 221.3 fF and 162.6 fF |

These figures are from the extracted layout of the CI run of 983a060; the wiring capacitance is the sum of every extracted capacitor on the net (layout/net_wiring.py on that run's build/extracted/karcv_ca.spice). On inp and inn it is mostly the pair's gates beside their own source and drain straps (about 200 fF to tail and 200 fF to the drain a side), which adds about 2% to the input node's 25.7 pF. outp carries 59 fF more than outn, because its strap column stands six places further from the core and its tracks are longer.

## Commands

| Job | Command |
|---|---|
| The whole circuit at typical, printing its figures (transfer_high, transfer_low and frame side by side; 14.1 minutes on 8 cores with little else running, the frame bench being the long one) | `make typical` |
| The model's linearity and AM records, and the sensitivity against the carrier source impedance (doc/records, doc/plots) | `make model-records`, `make source-impedance` |
| The model's two-point sensitivity for a parameter file | `python3 model/run_model.py PARAMS.json` |
| Tests and sign-off, as CI runs them after its installs | `make test` |
| One bench at one corner while designing | `signoff sim signoff/karcv.toml BENCH --corner tt` |
| Build the sequencer RTL and its d_cosim wrapper | `make rtl` |
| Draw, extract and merge the charge amplifier core | `make layout` |
| Redraw the layout picture from the GDS | `make layout-picture` |
| DRC, LVS and the extracted core's loops and noise | `signoff run signoff/karcv_ca.toml` |

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`. The record targets draw their plots with matplotlib (`python3 -m pip install matplotlib`), which CI does not install, since it runs no record. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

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
| model/ | karcv_model, the real-number model of the whole IP, its Icarus driver and the long records |
| flow/ | the sequencer through the stock OpenROAD flow on sky130hd, its constraints and the timing and gate-level runs |
| benches/ | one ngspice deck a bench, the shared sensor and sequencer fixtures, the d_cosim wrapper and the Python measurements run after a deck; benches/model holds the model's block runs and command benches, benches/seq the sequencer's self-checking testbench |
| layout/ | the core's layout script, its extraction configuration, the finger merge, the wiring report and the picture script |
| signoff/ | the locked limits, the two sign-off configurations (karcv.toml for every row, karcv_ca.toml for the drawn core) and the pending list |
| tests/ | pytest tests of the RTL build, the measurements and the finger merge, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design notes (failures met, with cause and fix), the design review, the crossing runs, the long records and the plots |

The sequencer runs inside the transistor benches as Icarus through ngspice's d_cosim, and its outputs reach karcv_afe through the kit's sky130_fd_sc_hd buffers. The sense capacitors are a bench element that keeps charge, so dC can step inside one transient at carrier zero crossings.
