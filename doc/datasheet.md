# karcv datasheet

karcv reads the sense capacitors of a tuning-fork MEMS gyroscope and gives a differential voltage proportional to their difference, dC = Cs+ − Cs−. The proof mass carries a 1 MHz, 1 Vpp sine, so dC arrives at the two sense electrodes as a 1 MHz charge. A charge amplifier with input common-mode feedback turns that charge into a 1 MHz voltage, a Gilbert-cell demodulator clocked by clk brings it back to baseband and a 50 kHz two-integrator low-pass filter removes the carrier products. The rate signal is the 2.75 kHz envelope of dC, which the filter passes flat with its ±20 Hz rate band. One pin selects a full scale of ±2 pF or ±0.5 pF, and the output is 3.2 V differential at either full scale.

The IP is built on SKY130 with g5v0d10v5 devices, cap_mim_m3_1 capacitors and res_high_po resistors. The analog part runs from one 4.5 to 5.5 V supply. The frame sequencer is standard-cell logic (sky130_fd_sc_hd) on the product chip's 1.8 V core supply.

```
carrier -> Cs+/Cs- -> inp/inn -> CA (Ci 1.0/0.25 pF, SC CMFB) -> Gilbert demod -> biquad LPF -> outp/outn
                         ^  CMO drives Cfb onto both inputs          ^ lo/lob           ^ blk
bias: ibias 10 uA -> block currents, vicm, vocm     sequencer (1.8 V) -> clkgen level shifters
```

## Operation

The sense electrodes have no DC path, so the sequencer resets the charge amplifier once every 512 clk cycles. In count 0 of each frame the reset gates tie the inputs to vicm, the outputs to vocm and the common-mode amplifier's output to vocm. The filter then holds its state for 16 more cycles while the amplifier recovers (blank), and valid is asserted from count 48 to 511, once the filter has settled again. A change of range_lo is synchronised to clk, restarts the frame, and moves the range switches only inside count 0.

| Signal | Asserted |
|---|---|
| amp_rst (internal) | count 0, and while rst_n is low |
| blank (internal) | count 0 to 16, and while rst_n is low |
| range_q (internal) | takes the synchronised range_lo on the falling clk edge inside count 0 |
| valid | count 48 to 511 |

The proof mass must sit at vicm in DC. The carrier driver follows the vicm pin within ±0.1 V, or every change of dC leaves a baseband charge on the integrating capacitors until the next reset.

## Pins

| Pin | Direction | Domain | Range and use |
|---|---|---|---|
| avdd, avss | supply | analog | 4.5 to 5.5 V |
| dvdd | supply | logic | 1.62 to 1.98 V, sequencer and level-shifter inputs |
| inp, inn | in | analog | sense electrodes of Cs+ and Cs−, held at vicm |
| vicm | out | analog | 0.3 avdd, high impedance, for the carrier driver to follow |
| ibias | in | analog | 10 µA into the pin |
| clk | in | dvdd | 1 MHz, rising at the carrier's rising zero crossing |
| rst_n | in | dvdd | low for at least 32 clk cycles with clk running at power-up |
| range_lo | in | dvdd | 0 for ±2 pF (high range), 1 for ±0.5 pF (low range) |
| outp, outn | out | analog | differential around avdd/2, positive for dC > 0, 1.6 V a side at full scale |
| valid | out | dvdd | high while the output is settled |

## Conditions

Every figure below is taken with the sensor and sources the specification gives.

| Condition | Value |
|---|---|
| Sense capacitors | 4 pF ± dC/2 each, 3 pF of pad capacitance to ground on each electrode |
| Carrier | V(vicm) + 0.5 V sine at 1 MHz, through 1 kΩ |
| clk, rst_n, range_lo | dvdd levels through 50 Ω, 5 ns edges |
| ibias | ideal 10 µA |
| Output load | 5 pF on each output |
| Corners | tt: tt, 5.0 V, 27 °C, dvdd 1.8 V. ss_cold: ss, 4.5 V, −40 °C, high res and cap, dvdd 1.62 V. ff_hot: ff, 5.5 V, 85 °C, low res and cap, dvdd 1.98 V |

## Results

The rows come from `signoff run signoff/karcv.toml` in CI (`.ci/run`) on a fresh clone of commit 983a060 with an empty HOME, on 2026-12-23, which ended SIGNOFF PASS. The circuits, layout, decks and benches of this release are those of that commit. "Extracted core" means the bench ran the drawn charge amplifier as extracted from its layout, with the other blocks as schematics.

| Parameter | Limit | tt (typical) | ss_cold | ff_hot | Worst | Source | Run |
|---|---|---|---|---|---|---|---|
| Sensitivity, high range (mV/fF) | 1.36 to 1.84 | 1.558 | 1.415 | 1.726 | 1.415 | extracted core | transfer_high, CI |
| Sensitivity, low range (mV/fF) | 5.44 to 7.36 | 6.159 | 5.619 | 6.768 | 5.619 | extracted core | transfer_low, CI |
| Nonlinearity, high range, five points (% FS) | at most 2 (stretch 0.5) | 0.130 | 0.037 | 0.313 | 0.313 | extracted core | transfer_high, CI |
| Resolution, high range, .noise estimate (aF/rtHz) | at most 0.3 (stretch 0.15) | 0.0897 | 0.0755 | 0.1009 | 0.1009 | extracted core | noise, CI |
| Reset kT/C, reported (aF) | none | 21.2 | 19.5 | 22.8 | 22.8 | extracted core | noise, CI |
| Input offset, high range, mean ± 3σ of 30 samples (fF) | ±20 | −14.5 to 17.0 | | | 17.0 | extracted core | offset, CI |
| Input offset from Cfb mismatch alone, model, mean ± 3σ of 30 samples (fF) | ±20 (own row) | −1.91 to 1.68 | | | 1.91 | model with block runs | model_offset, CI |
| Input common-mode loop gain at 1 MHz (dB) | at least 20 | 26.1 | 26.7 | 25.8 | 25.8 | extracted core | cm_input, CI |
| Input common-mode loop phase margin (deg) | at least 55 | 77.9 | 88.7 | 69.9 | 69.9 | extracted core | cm_input, CI |
| Output CMFB loop gain at DC (dB) | at least 60 | 66.2 | 65.1 | 66.4 | 65.1 | extracted core | cm_output, CI |
| Output CMFB loop phase margin (deg) | at least 55 | 78.0 | 79.5 | 78.4 | 78.0 | extracted core | cm_output, CI |
| CA differential loop phase margin (deg) | at least 55 | 64.2 | 65.0 | 61.5 | 61.5 | extracted core | stability, CI |
| Filter phase margin, differential and common mode (deg) | at least 55 | 88.1, 76.7 | 97.2, 79.3 | 81.7, 74.0 | 74.0 | schematic | stability, CI |
| Reset recovery, CA carrier error 16 cycles after release (%) | at most 1 | 5.0e-5 | 4.9e-5 | 4.3e-5 | 5.0e-5 | extracted core | recovery, CI |
| CMO output at reset release, distance from vocm (V) | at most 0.2 (own row) | 0.135 | 0.114 | 0.135 | 0.135 | extracted core | recovery, CI |
| Supply current at 5 V (mA) | at most 2 | 1.593 | | | 1.593 | extracted core | transfer_high, CI |
| Startup, supplies at 90% to output within 1% (µs) | at most 100 | 70.8 | 75.2 | 66.2 | 75.2 | extracted core | startup, CI |
| Output error where valid rises (%) | at most 1 (own row) | 0.199 | 0.079 | 0.009 | 0.199 | extracted core | modes, CI |
| Reset period and blanking at the switches (cycles) | 512 and 16 | 512, 16 | | | | extracted core | frame, CI |
| Whole-frame gain, 2.75 kHz AM at full scale (mV/fF) | 1.36 to 1.84 | 1.532 | | | 1.532 | extracted core | frame, CI |
| Model against transistors, high-range sensitivity (%) | at most 3 | 0.602 | 0.202 | 1.032 | 1.032 | model and extracted core | model, CI |
| Sequencer bench, failures and unknown outputs, RTL | 0 and 0 | 0, 0 | | | | RTL in Icarus | seq_bench, CI |
| Sequencer bench on the routed netlist, failures and unknown outputs | 0 and 0 (own rows) | 0, 0 | | | | gate netlist in Icarus | seq_flow, CI |
| Sequencer setup and hold slack, slow corner, 5% derate (ns) | at least 0 | 297.55, 0.748 | | | | routed, ss −40 °C 1.60 V Liberty | seq_flow, CI |
| Sequencer setup and hold slack, fast corner, 5% derate (ns) | at least 0 | 299.07, 0.116 | | | | routed, ff −40 °C 1.95 V Liberty | seq_flow, CI |
| Sequencer route violations | 0 | 0 | | | | routed | seq_flow, CI |

"CI" is the run of commit 983a060 named above. The four planted faults of that configuration (blanking one cycle short, the CMO's Miller capacitors on vocm, the CMO without its reset, lo and lob swapped) were each caught by their row in the same run. The sequencer's slow and fast corners are its own Liberty corners, so its rows stand in the tt column. The filter phase margins come from the schematic filter, which is not drawn.

Resolution is a .noise estimate of the charge amplifier alone, at the carrier plus 2.75 kHz, times the input node's capacitance over the 0.5 V carrier amplitude. Reset kT/C is a DC step once a frame, which the demodulator rejects, and is given by equation (6) of Noise and mismatch optimization for capacitive MEMS readout.

### System resolution

The resolution row counts the charge amplifier alone. The model adds what follows it. Square-wave demodulation folds down the noise at every odd harmonic of the carrier as well, which raises the charge amplifier's figure by π/2, and the demodulator and filter add their own noise at 2.75 kHz. The downstream figure is a .noise estimate with lo held static, in which the noise of the devices ahead of the switching quad is taken at the carrier (where the switches bring it from) and the rest at 2.75 kHz. It is referred to the input through the charge amplifier's in-phase gain and the demodulator's conversion gain. These figures come from the model bench's block runs in CI (extracted core, other blocks schematic) and gate nothing.

| Figure (aF/rtHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge amplifier, .noise estimate | 0.090 | 0.075 | 0.101 |
| Charge amplifier, times π/2 for square-wave folding | 0.141 | 0.119 | 0.158 |
| Demodulator and filter, referred to the input | 0.300 | 0.361 | 0.244 |
| System, root sum of squares | 0.331 | 0.380 | 0.291 |

The demodulator and filter put 118, 128 and 107 nV/rtHz at the filter input at tt, ss_cold and ff_hot, mostly the white noise of the demodulator's two tail sources, where the plan allowed 42 nV/rtHz. The system figure is therefore above 0.3 aF/rtHz at tt and ss_cold. The AM record below, from the model with these densities, shows a floor of 544 nV/rtHz at the output at tt, or 0.35 aF/rtHz. A quieter demodulator is the first improvement for a product that needs the system figure.

### Crossings

The specification's ranges also allow five crossings of process, supply, temperature and passives. The whole circuit ran at each of them on the extracted core of this release (doc/crossings.md, `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER`, 2026-12-23). Two rows miss there, and they stand in signoff/pending.

| Figure | Limit | ff, 85 °C, 4.5 V, low RC | ss, −40 °C, 5.5 V | ss, 85 °C, 4.5 V | ss, −40 °C, 4.5 V, low RC | ff, 85 °C, 5.5 V, high RC |
|---|---|---|---|---|---|---|
| Sensitivity, high range (mV/fF) | 1.36 to 1.84 | 1.721 | 1.400 | 1.383 | 1.846, missed | 1.369 |
| Nonlinearity, high range (% FS) | at most 2 (stretch 0.5) | 0.61, stretch missed | 0.045 | 0.114 | 1.57, stretch missed | 0.070 |
| Sensitivity, low range (mV/fF) | 5.44 to 7.36 | 6.699 | 5.560 | 5.448 | 7.337 | 5.387, missed |
| Output error where valid rises (%) | at most 1 | 0.009 | 0.106 | 0.176 | 0.023 | 0.194 |
| Whole-frame gain, 2.75 kHz AM (mV/fF) | 1.36 to 1.84 | 1.706 | | | 1.768 | |

On the schematic core every one of these rows held at all five crossings (doc/crossings.md). The drawn core lowers the gain by 1 to 2% at most crossings, which takes the low range under its floor at ff, 85 °C, 5.5 V with high passives. At ss, −40 °C, 4.5 V with low passives the PMOS-only Ci switches stop conducting at the lower output's troughs at +2 pF, which expands that point and puts the high range 0.3% over its top. The low range spans 5.387 to 7.337 mV/fF over the crossings, a ratio of 1.362 against the window's 1.353, so a gain trim cannot mend both ends. The offset bench was not run at the crossings.

## Model

model/karcv_model.sv is a real-number SystemVerilog model of the whole IP for system simulation in Icarus. It has the IP's logic pins, a real input for dC in fF and a real output for outp − outn in volts, and it runs the sequencer's RTL (karcv_seq) inside, so its reset, blanking, range change and valid are the real logic's. The analog part is modelled at baseband with a fixed 50 ns step.

| Stage | Model |
|---|---|
| Charge amplifier | v_ca = G_ca · cos(φ_ca) · (dC + k_off · ΔCfb + noise), zero while amp_rst is high, G_ca and φ_ca by range |
| Demodulator | v_dm = G_dm · (v_ca − a3 · v_ca³) + downstream noise |
| Filter | H(s) = K ω0² / (s² + s ω0/Q + ω0²), exact zero-order-hold update, both states held while blank is high |
| Noise | seeded Gaussian samples, the charge amplifier's density times π/2 at the input and the downstream density at the filter input |

Every parameter comes from transistor block runs at the same corner (benches/model/block_runs.py): an AC run of the charge amplifier with the common-mode amplifier, bias and sensor in each range, a transient of the demodulator into the filter at three input amplitudes, an AC fit of the filter, the noise bench's own deck and the downstream .noise run. Its values from the model bench in CI (extracted core, other blocks schematic):

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| CA gain, high range (mV/fF), phase (deg) | 0.4965, −6.20 | 0.4378, −5.56 | 0.5671, −7.00 |
| CA gain, low range (mV/fF), phase (deg) | 1.9818, −9.13 | 1.7495, −7.79 | 2.2595, −10.91 |
| Demodulator gain, cubic term (1/V²) | 0.7954, 0.0034 | 0.8139, 0.0018 | 0.7781, 0.0054 |
| Filter gain, f0 (kHz), Q | 4.002, 46.4, 0.762 | 4.002, 38.1, 0.754 | 4.002, 58.2, 0.771 |
| Offset per fF of Cfb imbalance (fF/fF) | −0.973 | −0.862 | −1.111 |
| CA noise (aF/rtHz), downstream noise at the filter input (nV/rtHz) | 0.0897, 118 | 0.0755, 128 | 0.1009, 107 |

The model bench compares the model with a whole-circuit transistor transient of its own, dC stepped from −2 pF to +2 pF in the high range, both measured over the same windows:

| Corner | Model (mV/fF) | Transistors (mV/fF) | Error (%) |
|---|---|---|---|
| tt | 1.5662 | 1.5568 | 0.602 |
| ss_cold | 1.4177 | 1.4149 | 0.202 |
| ff_hot | 1.7407 | 1.7230 | 1.032 |

The model's only offset is the Cfb mismatch, which the kit's mismatch switch turns on only in a seeded sample. At the corners it is zero. The model_offset bench runs 30 seeded samples at tt, reads each sample's Cfb values from a short run of karcv_cmo and gives the model's offset: its Cfb imbalance has a sigma of 0.61 fF and its offset runs from −1.91 to 1.68 fF as mean ± 3σ (model_offset in CI, and the same figures from `signoff sim signoff/karcv.toml model_offset --samples 30` by hand), inside the plan's 2 fF share for Cfb mismatch. The transistor offset row's spread, −14.4 to 16.8 fF, is much wider, because the demodulator's and filter's mismatch, which the model leaves out, dominates it.

To run the model: `python3 model/run_model.py PARAMS.json` prints its two-point sensitivity in both ranges for a parameter file such as the model_params.json that `signoff sim signoff/karcv.toml model_blocks --corner tt` writes.

## Plots

The long records are make targets, outside CI. `make model-records` runs the tt block runs and then the model, and writes doc/records/model_records.md with these two plots. `make source-impedance` runs the transistor sweep at tt and ss_cold and writes doc/records/source_impedance.md with the third.

![Model linearity, both ranges](plots/model_linearity.png)

Linearity from the model at tt, 41 points in each range with the tt block-run parameters (make model-records at commit 3b9fec4, 2026-12-23, doc/records/model_records.md, on the layout before the strap-order change, whose tt parameters differ by less than 0.1%). The best-fit sensitivity is 1.568 mV/fF in the high range and 6.212 mV/fF in the low range, with 0.17 and 0.18% of full scale nonlinearity, mostly the demodulator's cubic term. The transistor bench gives 0.176% at tt from five points.

![Model AM spectrum](plots/model_am_spectrum.png)

The 2.75 kHz rate channel from the model at tt: dC = 1 pF · (1 + 0.2 sin(2π·10 Hz·t)) · sin(2π·2.75 kHz·t) over 1000 frames (0.51 s, 1.95 Hz resolution), noise on (the same make model-records run). The rate sidebands at ±10 Hz stand at −20.0 dBc as they are put in, and the gain at 2.75 kHz is 1.570 mV/fF. Blanking mixes the signal with the 1953 Hz frame rate, which puts lines at 797 Hz and 4703 Hz and their neighbours at −42.6 dBc, all outside the ±20 Hz rate band.

![Sensitivity against the carrier source resistance](plots/sensitivity_vs_source.png)

Sensitivity against the carrier source's resistance, from two-point transistor transients on the extracted core at tt and ss_cold (source_impedance bench, 2026-12-23, doc/records/source_impedance.md). The sweep ran on the layout before the strap-order change of commit 983a060, which moves the two-point sensitivity at tt and 1 kΩ by 0.05% (1.5563 to 1.5568 mV/fF in the model bench). The sensitivity stays inside the ±15% window up to 6.2 kΩ at tt and 3.3 kΩ at ss_cold, so the carrier driver's output resistance should stay under about 3 kΩ.

## Layout

The charge amplifier core is drawn, 218.7 µm × 649.4 µm (142,030 µm²), from one klayout.db script. The input pair is a two-row common centroid (ABBA over BAAB) with end dummies, the Ci units stand in one interleaved row with a dummy at each end, and the CMFB capacitors and switches are mirrored about the core's axis. Extraction gives 611 fF and 615 fF of wiring on inp and inn, which adds about 2% to the input node's 25.7 pF, and 221 fF and 163 fF on outp and outn (layout/net_wiring.py on the extracted netlist of the CI run of 983a060). Neither output strap runs beside a bias net, because outp's carrier on the bias lines moved the output common mode with dC. The other blocks are not drawn yet.

![karcv_ca layout](karcv_ca_layout.png)

## Integration notes

- Hold rst_n low for at least 32 clk cycles after both supplies are up, with clk running, so that the CMFB capacitors charge before the first frame.
- The output is valid only while valid is high. Between frames it holds the last value for 17 cycles and then settles for 31 more.
- The carrier source's impedance moves the gain, because it forms a pole with the 8 pF of sensor and pad at each electrode. The plot above gives the largest impedance that keeps the ±15% window.
- The input offset is set by the Cfb mismatch and the downstream stages (±20 fF at 3σ). The specification leaves trimming to later work.
