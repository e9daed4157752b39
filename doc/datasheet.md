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

The clock block delays lo by about 11° of the carrier (11.2° at tt, 13.5° at ss_cold, and 8.3° at ff, −40 °C, 5.5 V with low RC to 14.6° at ff, 85 °C, 4.5 V with high RC in runs of the block alone) through an RC in each of the lo and lob chains, so that the demodulator switches near the zero crossings of the charge amplifier's output, which lags the carrier by 7.5° in the high range and 12.5° in the low at tt. clk must therefore rise at the carrier's rising zero crossing (Input tolerances).

The proof mass must sit at vicm in DC. The carrier driver follows the vicm pin within ±0.1 V, or every change of dC leaves a baseband charge on the integrating capacitors until the next reset.

## Pins

| Pin | Direction | Domain | Range and use |
|---|---|---|---|
| avdd, avss | supply | analog | 4.5 to 5.5 V |
| dvdd | supply | logic | 1.62 to 1.98 V, sequencer and level-shifter inputs |
| inp, inn | in | analog | sense electrodes of Cs+ and Cs−, held at vicm |
| vicm | out | analog | 0.3 avdd, high impedance, for the carrier driver to follow |
| ibias | in | analog | 10 µA into the pin |
| clk | in | dvdd | 1 MHz, rising at the carrier's rising zero crossing, 50% duty; 45% duty moves the offset by +78 fF and the sensitivity by −2.0%, and 50 ns (18°) of lag the sensitivity by −6.4% (Input tolerances) |
| rst_n | in | dvdd | low for at least 32 clk cycles with clk running at power-up |
| range_lo | in | dvdd | 0 for ±2 pF (high range), 1 for ±0.5 pF (low range) |
| outp, outn | out | analog | differential around avdd/2, positive for dC > 0, 1.6 V a side at full scale |
| valid | out | dvdd | high while the output is settled |

## Conditions

Every figure below is taken with the sensor and sources the specification gives.

| Condition | Value |
|---|---|
| Sense capacitors | 4 pF ± dC/2 each, 3 pF of pad capacitance to ground on each electrode |
| Carrier | V(vicm) + 0.5 V sine at 1 MHz, through 1 kΩ; the sensitivity follows its amplitude (+9.8% at 0.55 V) and falls with its source resistance (Plots) |
| clk, rst_n, range_lo | dvdd levels through 50 Ω, 5 ns edges |
| ibias | ideal 10 µA |
| Output load | 5 pF on each output |
| Corners | tt: tt, 5.0 V, 27 °C, dvdd 1.8 V. ss_cold: ss, 4.5 V, −40 °C, high res and cap, dvdd 1.62 V. ff_hot: ff, 5.5 V, 85 °C, low res and cap, dvdd 1.98 V |

## Results

The rows come from `signoff run signoff/karcv.toml` in CI (`.ci/run`) on a fresh clone of commit 68db74e with an empty HOME, on 2026-12-24, which met all 33 rows and caught four of the five planted faults; the fifth (lo and lob swapped) leaves the model bench with no value and is listed in signoff/pending, so the configuration ended SIGNOFF OPEN and is not signed off. The circuits, layouts, decks and benches of this release are those of that commit. "Extracted blocks" means the bench ran the drawn charge amplifier, bias, input common-mode amplifier and demodulator as extracted from their layouts, with the filter and the clock block as schematics.

| Parameter | Limit | tt (typical) | ss_cold | ff_hot | Worst | Source | Run |
|---|---|---|---|---|---|---|---|
| Sensitivity, high range (mV/fF) | 1.36 to 1.84 | 1.593 | 1.428 | 1.774 | 1.774 | extracted blocks | transfer_high, CI |
| Sensitivity, low range (mV/fF) | 5.44 to 7.36 | 6.311 | 5.709 | 6.935 | 5.709 | extracted blocks | transfer_low, CI |
| Nonlinearity, high range, five points stepped in one frame after one reset at −2 pF (% FS) | at most 2 (stretch 0.5) | 0.194 | 0.089 | 0.445 | 0.445 | extracted blocks | transfer_high, CI |
| Resolution of the CA, high range, .noise estimate (aF/rtHz) | at most 0.3 (stretch 0.15) | 0.0914 | 0.0769 | 0.1027 | 0.1027 | extracted blocks | noise, CI |
| Resolution of the CA at dC = +2 pF, .noise estimate (aF/rtHz) | at most 0.3 (own row) | 0.1073 | 0.0909 | 0.1200 | 0.1200 | extracted blocks | noise, CI |
| Rate-channel resolution, whole chain, .noise estimates (aF/rtHz) | at most 0.3 (own row, stretch 0.2) | 0.187 | 0.173 | 0.196 | 0.196 | block runs, extracted blocks | model, CI |
| Reset kT/C, equation (6)'s density referred to the input, reported (aF/rtHz) | none | 21.5 | 19.8 | 22.7 | 22.7 | extracted blocks | noise, CI |
| Input offset, high range, mean ± 3σ of 30 samples (fF) | ±20 | −10.2 to 10.6 | | | 10.6 | extracted blocks | offset, CI |
| Input offset from Cfb mismatch alone, model, mean ± 3σ of 30 samples (fF) | ±20 (own row) | −1.44 to 1.36 | | | −1.44 | model with block runs | model_offset, CI |
| Input common-mode loop gain at 1 MHz (dB) | at least 20 | 24.2 | 24.7 | 23.9 | 23.9 | extracted blocks | cm_input, CI |
| Input common-mode loop phase margin (deg) | at least 55 | 79.1 | 87.4 | 68.2 | 68.2 | extracted blocks | cm_input, CI |
| Output CMFB loop gain at DC (dB) | at least 60 | 66.3 | 65.2 | 66.5 | 65.2 | extracted blocks | cm_output, CI |
| Output CMFB loop phase margin (deg) | at least 55 | 76.7 | 78.0 | 76.5 | 76.5 | extracted blocks | cm_output, CI |
| CA differential loop phase margin (deg) | at least 55 | 74.8 | 74.7 | 75.0 | 74.7 | extracted blocks | stability, CI |
| Filter phase margin, differential and common mode (deg) | at least 55 | 87.7, 76.9 | 97.0, 79.2 | 81.6, 74.2 | 74.2 | schematic | stability, CI |
| Reset recovery, CA carrier error 16 cycles after release (%) | at most 1 | 9.4e-6 | 1.2e-5 | 6.3e-6 | 1.2e-5 | extracted blocks | recovery, CI |
| CMO output at reset release, distance from vocm (V) | at most 0.2 (own row) | 0.113 | 0.091 | 0.123 | 0.123 | extracted blocks | recovery, CI |
| Supply current at 5 V (mA) | at most 2 | 1.698 | | | 1.698 | extracted blocks | transfer_high, CI |
| Startup, supplies at 90% to output within 1% (µs) | at most 100 | 70.8 | 75.2 | 66.2 | 75.2 | extracted blocks | startup, CI |
| Output error where valid rises (%) | at most 1 (own row) | 0.197 | 0.240 | 0.020 | 0.240 | extracted blocks | modes, CI |
| Reset period and blanking at the switches (cycles) | 512 and 16 | 512, 16 | | | | extracted blocks | frame, CI |
| Whole-frame gain, 2.75 kHz AM at full scale, over the first frame, blank included (mV/fF) | 1.36 to 1.84 | 1.559 | | | 1.559 | extracted blocks | frame, CI |
| Model against transistors, high-range sensitivity (%) | at most 3 | 0.185 | 0.068 | 0.629 | 0.629 | model and extracted blocks | model, CI |
| Sequencer bench, failures and unknown outputs, RTL | 0 and 0 | 0, 0 | | | | RTL in Icarus | seq_bench, CI |
| Sequencer bench on the routed netlist, failures and unknown outputs | 0 and 0 (own rows) | 0, 0 | | | | gate netlist in Icarus | seq_flow, CI |
| Sequencer setup and hold slack, slow corner, 5% derate (ns) | at least 0 | 297.55, 0.748 | | | | routed, ss −40 °C 1.60 V Liberty | seq_flow, CI |
| Sequencer setup and hold slack, fast corner, 5% derate (ns) | at least 0 | 299.07, 0.116 | | | | routed, ff −40 °C 1.95 V Liberty | seq_flow, CI |
| Sequencer route violations | 0 | 0 | | | | routed | seq_flow, CI |

"CI" is the run of commit 68db74e named above. The five planted faults of that configuration (blanking one cycle short, the CMO's Miller capacitors on vocm, the CMO without its reset, one Cfb unit of one side removed, lo and lob swapped); the first four were caught by their rows in the same run, and the fifth left the model bench with no value (signoff/pending). The sequencer's slow and fast corners are its own Liberty corners, so its rows stand in the tt column. The filter phase margins come from the schematic filter, which is not drawn.

The CA's resolution is a .noise estimate of the charge amplifier alone, at the carrier plus 2.75 kHz, times the input node's capacitance over the 0.5 V carrier amplitude. At dC = +2 pF the input common-mode noise reaches the output through the sense capacitors' imbalance, so the figure rises by about 17%. Reset kT/C is a DC step once a frame, which the demodulator rejects. Its figure is the density of equation (6) of Noise and mismatch optimization for capacitive MEMS readout, 2kT/(Ct·fs) with fs the 1.953 kHz frame rate, referred to the input through Ct over the 0.5 V carrier amplitude, in aF/rtHz.

The nonlinearity rows come from transfer_high, which resets once at −2 pF and then steps dC through −1, 0, +1 and +2 pF inside the same frame, so every point carries the reset step of −2 pF. A static input, reset at its own value in every frame so that its reset step follows dC, reads a larger nonlinearity, which this release has not measured.

The output CMFB loop's phase margin fell from about 89 to 76 degrees with the redrawn core, because the old core's Ci bottom plates coupled about 300 fF to the tail's bias lines, a second common-mode path that the strap order removed; the 76 degrees is the loop itself (design notes). The input loop's margin was restored with a larger Miller network once the CMO was drawn.

### Offset

The offset reads −10.2 to 10.6 fF (mean +0.2 fF, 3σ 10.4 fF) in CI, against −15.6 to 18.1 fF before the demodulator's loads grew from 268 to 1072 µm² each at the same 10.8 kΩ. The terms below come from seeded operating points of the bias, demodulator and filter schematics at tt with the kit's mismatch on, lo held high and then low so that everything ahead of the switching quad cancels in the mean of the two, referred to the input by the sensitivity at tt (scratch decks on commit c9f6c4b, 2026-12-24; the Cfb term from the model_offset bench in CI). Charge injection at the reset switches and the CA's and CMO's own terms appear only in a transient and were not separated, so the whole-circuit figure is the offset bench's.

| Term | 3σ, referred to the input (fF) | Samples |
|---|---|---|
| Demodulator loads (and the rest of the demodulator, unchopped) | 8.7 | 100 |
| Demodulator tail, bias and quad with ideal loads | 1.9 | 40 |
| Filter, with the tail, bias and quad, ideal demodulator loads | 5.4 | 40 |
| Demodulator and filter together, at the filter output | 11.0 | 100 |
| Input pair and degeneration of the demodulator | 0 at DC, chopped to the carrier | |
| Cfb mismatch (model offset bench) | 1.4 | 30 |
| Whole circuit, offset bench | 10.4 (mean +0.2) | 30 |

The loads' term is 19.9 fF with the earlier 268 µm² bodies in the same kind of run, and the kit's res_high_po coefficient (2.06% over the root of the area in µm²) gives about the same. The demodulator and filter now make nearly all of the offset, and the filter's share is the next to shrink.

### Drawn blocks alone

signoff/karcv_ca.toml judges each drawn block on its own as well, with a short bench holding the block with its real source and load, and rows of the project's own taken from the plan's budgets (CI run of fd12f29, extracted blocks; these blocks did not change).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| vicm against 0.3 avdd (mV) | bias_levels | ±100 | 1.02 | 1.50 | 1.32 | met |
| vocm against 0.5 avdd (mV) | bias_levels | ±100 | 0.87 | 1.37 | 1.12 | met |
| CMO gain at 1 MHz times 1 MHz, into its Cfb load (MHz) | cmo_gain | at least 34 | 53.2 | 52.8 | 55.9 | met |
| Demodulator conversion gain at full scale, shortfall from 2/π of its resistor ratio (%) | demod_gain | at most 4.76 | 7.44 | 5.65 | 9.56 | missed |

The demodulator's limit is what gm·Rdeg of 20 allows, the sensitivity-spread budget's figure. Its pair runs in moderate inversion at 140 µA a side, so gm·Rdeg is 13.4, 17.9 and 10.3, and the conversion gain's spread over the corners, ±1.8%, is what the sensitivity window actually spends on it (Gain spread).

### System resolution

The resolution row counts the charge amplifier alone. The rate channel adds what follows it. Square-wave demodulation folds down the noise at every odd harmonic of the carrier as well, which raises the charge amplifier's figure by π/2, and the demodulator and filter add their own noise at 2.75 kHz. The downstream figure is a .noise estimate with lo held static, in which the noise of the devices ahead of the switching quad is taken at the carrier (where the switches bring it from) and the rest at 2.75 kHz. It is referred to the input through the charge amplifier's in-phase gain and the demodulator's conversion gain. The model bench prints the result (system_resolution_af), which own rows gate at 0.3 and, as a stretch goal, 0.2 aF/rtHz. These figures come from its block runs in CI (extracted blocks, the filter a schematic).

| Figure (aF/rtHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge amplifier, .noise estimate | 0.0914 | 0.0769 | 0.1027 |
| Charge amplifier, times π/2 for square-wave folding | 0.144 | 0.121 | 0.161 |
| Demodulator and filter, referred to the input | 0.120 | 0.123 | 0.111 |
| System, root sum of squares | 0.187 | 0.173 | 0.196 |
| Earlier release (CI run of 983a060), system | 0.331 | 0.380 | 0.291 |

The demodulator and filter put 40.8, 37.5 and 42.5 nV/rtHz at the filter input at tt, ss_cold and ff_hot, against a budget of 45 (CI run of 68db74e, the demodulator extracted). Their noise power splits as follows (per cent of the downstream power, from the device terms of the CI run of 801bd51 with the demodulator as a schematic, whose downstream figures are the same to 0.1 nV/rtHz):

| Source | tt | ss_cold | ff_hot |
|---|---|---|---|
| Filter amplifiers (input pairs, loads, CMFB) and blanking gates | 26.1 | 25.1 | 28.1 |
| Filter input resistors R1 (20 kΩ) | 16.9 | 17.1 | 16.5 |
| Demodulator degeneration (2 × 6.07 kΩ) | 14.9 | 15.4 | 14.0 |
| Filter damping resistors R2 (56.3 kΩ) | 14.2 | 14.3 | 13.8 |
| Demodulator loads (2 × 10.8 kΩ) | 9.1 | 9.2 | 8.9 |
| Filter second-integrator resistors R3 (33.2 kΩ) | 8.4 | 8.5 | 8.2 |
| Filter feedback resistors R4 (95.4 kΩ) | 8.4 | 8.5 | 8.2 |
| Demodulator pair | 2.0 | 1.7 | 2.4 |
| Demodulator tail and its reference, quad and drivers, bias | under 0.1 | under 0.1 | under 0.1 |

The tail's noise is common mode, because one tail feeds both sides through equal resistors; with split tails it was 69% of 118 nV/rtHz. In the whole chain the charge amplifier is 58, 48 and 67% of the power at tt, ss_cold and ff_hot. The model's AM record (Plots) shows the same floor at the output, 312 nV/rtHz.

### Gain spread

The sensitivity at each corner against tt, split by block, from the model bench's block runs in CI (the charge amplifier's gain in phase with lo, G·cos(φ + lo's lag), the demodulator's conversion gain and the filter's DC gain), beside the model's and the transistor benches' totals:

| Term | ss_cold | ff_hot |
|---|---|---|
| Charge amplifier, gain in phase with lo (MIM absolute value, its loop gain, its phase against lo's lag) | −12.19% | +14.36% |
| Demodulator conversion gain (1/gm against the degeneration) | +1.70% | −1.90% |
| Filter DC gain (a resistor ratio) | +0.02% | −0.04% |
| Product, model | −10.68% | +12.16% |
| transfer_high, transistors | −10.38% | +11.33% |

The charge amplifier's term is nearly all the MIM capacitor's absolute value (1/Ci moves −11.6% and +14.7% between the kit's cap corners). The demodulator's term is ±1.8%, against ±2.3% in the earlier release; with lo held static its transconductance gain is 1.102, 1.084 and 1.063, and the switched gain is 2/π of it to four places at every corner (demod_range), so the switching adds nothing. The filter's gain is a ratio of like resistors.

### Crossings

The specification's ranges also allow seven crossings of process, supply, temperature and passives. The whole circuit and each block bench ran at each of them with every drawn block extracted, outside CI (doc/crossings.md, `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER` on commit 9af658e's circuits, 2026-12-24). RC stands for the kit's res and cap corners together.

| Figure | Limit | ff, 85 °C, 4.5 V, low RC | ss, −40 °C, 5.5 V | ss, 85 °C, 4.5 V | ss, −40 °C, 4.5 V, low RC | ff, 85 °C, 5.5 V, high RC | ff, 85 °C, 4.5 V, high RC | ff, −40 °C, 5.5 V, low RC |
|---|---|---|---|---|---|---|---|---|
| Sensitivity, high range (mV/fF) | 1.36 to 1.84 | 1.754 | 1.431 | 1.385 | 1.816 | 1.405 | 1.379 | 1.822 |
| Nonlinearity, high range, five points stepped in one frame after one reset at −2 pF (% FS) | at most 2 (stretch 0.5) | 0.71, stretch missed | 0.056 | 0.55, stretch missed | 0.44 | 0.095 | 0.69, stretch missed | 0.33 |
| Sensitivity, low range (mV/fF) | 5.44 to 7.36 | 6.882 | 5.719 | 5.518 | 7.202 | 5.570 | 5.494 | 7.216 |
| Output error where valid rises (%) | at most 1 | 0.012 | 0.175 | 0.122 | 0.035 | 0.126 | 0.187 | 0.013 |
| Resolution, .noise estimate (aF/rtHz) | at most 0.3 | 0.104 | no figure | 0.111 | 0.072 | 0.109 | 0.111 | no figure |
| Loops: input CM gain (dB), output CMFB gain (dB), worst phase margin (deg) | 20, 60, 55 | 23.5, 63.2, 68.5 | 25.2, 67.4, 74.7 | 22.6, 63.7, 73.7 | 25.5, 63.7, 75.0 | 23.1, 68.1, 73.8 | 22.7, 64.8, 74.0 | 26.1, 66.6, 76.0 |
| Startup (µs) | at most 100 | 66.7 | 75.1 | 77.1 | 65.2 | 77.1 | 77.2 | 65.2 |
| Input offset, mean ± 3σ of 30 samples (fF) | ±20 | −8.4 to 8.6 | | | −7.9 to 8.2 | | | |
| Whole-frame gain (mV/fF), period and blank (cycles) | 1.36 to 1.84; 512 and 16 | 1.730; 512, 16 | | | | | | |

Every row holds at every crossing where its bench gives a figure. The noise bench gives none at the two crossings at −40 °C and 5.5 V, because there the kit gives the fully-on NMOS halves of the Ci switches a negative thermal noise too large to count as zero. The least gain is at ff, 85 °C, 4.5 V with high RC and the most at ff, −40 °C, 5.5 V with low RC: the high range keeps 1.4% over its floor and 1.0% under its top, and the low range 1.0% over its floor and 2.0% under its top. A demodulator tail from a constant-gm loop, tried for the scale-factor drift, broke the nonlinearity row and both sensitivity windows at these crossings and was taken out (doc/crossings.md).

### Input tolerances

Each figure is a transfer_high run at tt on the extracted blocks with one input changed in the bench (`signoff sim signoff/karcv.toml transfer_high --corner tt` on scratch copies of the circuits with the change in the bench include, outside CI). The two clk rows are runs of commit 9af658e's circuits, against the same bench's 1.593 mV/fF and +9.8 mV at dC = 0 (+6.2 fF) on that commit. The carrier amplitude row is a run of commit 438a73c's circuits, against that release's CI figures of 1.602 mV/fF and −3.3 mV (−2.0 fF), and was not repeated.

| Input | Changed to | Sensitivity | Offset at dC = 0 |
|---|---|---|---|
| clk duty cycle | 45% high (50% nominal) | 1.561 mV/fF, −2.0% | +78 fF (+121 mV) |
| clk phase against the carrier | 50 ns (18°) late | 1.492 mV/fF, −6.4% | −8.0 fF (−11.9 mV) |
| Carrier amplitude | 0.55 V peak (+10%) | 1.759 mV/fF, +9.8% | −2.1 fF |
| Carrier source resistance | 50 Ω to 10 kΩ (1 kΩ nominal) | 1.592 mV/fF at 1 kΩ; −0.5% at 2 kΩ, −4.4% at 5 kΩ and −17.6% at 10 kΩ; inside 1.36 to 1.84 mV/fF up to 8.5 kΩ at tt and 5.5 kΩ at ss_cold (two-point transistor runs on the extracted blocks, source_impedance on commit 9af658e's circuits, plot below) | not measured |

The duty cycle sets the offset. The CA's output carries a DC level after each reset (its offset and the reset step), and a clock that is not square demodulates a part of it to DC in proportion to the duty cycle's distance from 50%, about 15 fF of offset per per cent here. The clock must be square to within a few tenths of a per cent for the offset budget. The clock's phase sets the gain, because lo is delayed inside the clock block to line up with the CA output's fundamental when clk rises at the carrier's zero crossing, and a late clock moves lo past it. The sensitivity follows the carrier amplitude in proportion, as the charge dC·V does.

## Model

model/karcv_model.sv is a real-number SystemVerilog model of the whole IP for system simulation in Icarus. It has the IP's logic pins, a real input for dC in fF and a real output for outp − outn in volts, and it runs the sequencer's RTL (karcv_seq) inside, so its reset, blanking, range change and valid are the real logic's. The analog part is modelled at baseband with a fixed 50 ns step.

| Stage | Model |
|---|---|
| Charge amplifier | v_ca = G_ca · cos(φ_ca + φ_lo) · (dC + k_off · ΔCfb + noise), zero while amp_rst is high, G_ca and φ_ca by range, φ_lo lo's lag behind clk |
| Demodulator | v_dm = G_dm · (v_ca − a3 · v_ca³) + downstream noise |
| Filter | H(s) = K ω0² / (s² + s ω0/Q + ω0²), exact zero-order-hold update, both states held while blank is high |
| Noise | seeded Gaussian samples, the charge amplifier's density times π/2 at the input and the downstream density at the filter input |

Every parameter comes from transistor block runs at the same corner (plain decks in benches/model/, driven by block_runs.py): an AC run of the charge amplifier with the common-mode amplifier, bias and sensor in each range, a transient of the demodulator into the filter at three input amplitudes, an AC fit of the filter, a transient of the clock block for lo's lag behind clk, the noise bench's own deck and the downstream .noise run. Its values from the model bench in CI (CI run of 3947890, extracted blocks, the filter a schematic). The CA's gain comes from two AC runs with the imbalance flipped (±10 fF), so that a fixed carrier feedthrough of the drawn CA, 0.11 + 0.25j fF of output in units of its own gain at tt, does not count as signal (design notes).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| CA gain, high range (mV/fF), phase (deg) | 0.4944, −7.50 | 0.4365, −6.70 | 0.5643, −8.29 |
| CA gain, low range (mV/fF), phase (deg) | 1.9634, −12.52 | 1.7384, −10.56 | 2.2316, −14.60 |
| lo's lag behind clk (deg) | 11.16 | 13.66 | 8.90 |
| Demodulator gain, cubic term (1/V²) | 0.6898, 0.0043 | 0.7015, 0.0030 | 0.6767, 0.0064 |
| Filter gain, f0 (kHz), Q | 4.704, 46.6, 0.764 | 4.705, 38.3, 0.756 | 4.702, 58.4, 0.773 |
| Offset per fF of Cfb imbalance (fF/fF) | −0.945 | −0.841 | −1.075 |
| CA noise (aF/rtHz), downstream noise at the filter input (nV/rtHz) | 0.0914, 40.8 | 0.0769, 37.5 | 0.1027, 42.5 |

The model bench compares the model with a whole-circuit transistor transient of its own, dC stepped from −2 pF to +2 pF in the high range, each read once settled:

| Corner | Model (mV/fF) | Transistors (mV/fF) | Error (%) |
|---|---|---|---|
| tt | 1.5945 | 1.5915 | 0.185 |
| ss_cold | 1.4270 | 1.4280 | 0.068 |
| ff_hot | 1.7810 | 1.7698 | 0.629 |

The model's only offset is the Cfb mismatch, which the kit's mismatch switch turns on only in a seeded sample. At the corners it is zero. The model_offset bench runs 30 seeded samples at tt, reads each sample's Cfb values from a short run of karcv_cmo and gives the model's offset: its offset runs from −1.44 to 1.36 fF as mean ± 3σ (model_offset in CI), inside the design's 2 fF budget for Cfb mismatch (README, Design budgets). Each sample runs only its Cfb run and one AC run of the charge amplifier, and the model then runs on a placeholder gain chain whose terms cancel in the input-referred offset. The transistor offset row's spread, −10.2 to 10.6 fF in the same run, is much wider, because the demodulator's and filter's mismatch, which the model leaves out, dominates it (Offset).

To run the model: `python3 model/run_model.py PARAMS.json` prints its two-point sensitivity in both ranges for a parameter file such as the model_params.json that `signoff sim signoff/karcv.toml model_blocks --corner tt` writes.

## Plots

The long records are make targets, outside CI, and were run again for this release on commit c9f6c4b on 2026-12-24. `make model-records` ran the tt block runs (`signoff sim signoff/karcv.toml model_blocks --corner tt --out build/records/blocks_tt`, transistor runs on the extracted blocks with the filter as a schematic), then the model's linearity sweep and AM record on those parameters, and wrote doc/records/model_records.md with the first two plots. `make source-impedance` ran the transistor sweep at tt and ss_cold and wrote doc/records/source_impedance.md with the third.

![Model linearity, both ranges](plots/model_linearity.png)

Linearity from the model at tt, 41 points in each range with the tt block-run parameters (make model-records on commit 9af658e, doc/records/model_records.md). The best-fit sensitivity is 1.597 mV/fF in the high range and 6.352 mV/fF in the low range, with 0.157% of full scale nonlinearity in each, mostly the demodulator's cubic term. Each point is read over the last 80 µs of its 150 µs; an earlier version of the record read its first point before the output had settled and gave about 0.05 points more.

![Model AM spectrum](plots/model_am_spectrum.png)

The 2.75 kHz rate channel from the model at tt: dC = 1 pF · (1 + 0.2 sin(2π·10 Hz·t)) · sin(2π·2.75 kHz·t) over 1000 frames (0.51 s, 1.95 Hz resolution), noise on (the same make model-records run). The rate sidebands at ±10 Hz stand at −20.01 dBc against the −20.00 dBc put in, and the gain at 2.75 kHz is 1.599 mV/fF. Blanking mixes the signal with the 1953 Hz frame rate, which puts lines at 797 Hz and 4703 Hz at −42.6 dBc, all outside the ±20 Hz rate band. The noise floor 5 to 15 kHz away from those lines is 313 nV/rtHz at the output, against 300 nV/rtHz from the two noise densities of the parameters.

![Sensitivity against the carrier source resistance](plots/sensitivity_vs_source.png)

Sensitivity against the carrier source's resistance, from two-point transistor transients (dC at −2 pF, then +2 pF, high range) on the extracted blocks, with the filter, the clock block and the sequencer's output buffers as schematics, at tt and ss_cold (source_impedance bench on commit 9af658e's circuits, 2026-12-24, doc/records/source_impedance.md). At the nominal 1 kΩ it is 1.592 mV/fF at tt and 1.428 mV/fF at ss_cold, and it moves by under 0.5% up to 2 kΩ, because the source pole's lag adds to a phase that lo's lag has centred. The sensitivity stays inside the ±15% window up to 8.5 kΩ at tt and 5.5 kΩ at ss_cold, so the carrier driver's output resistance should stay under about 3 kΩ.

## Scale-factor drift

The whole circuit ran the high-range transfer bench at tt and 5 V at three temperatures, outside CI: `signoff sim signoff/karcv.toml transfer_high --corner tt --at temp=-40,27,85 --out build/drift -j 3` on commit 9af658e's circuits, 2026-12-24, transistor runs on the extracted blocks with the filter and the clock block as schematics.

| Temperature | Sensitivity, high range (mV/fF) | Against 27 °C | Nonlinearity, five points stepped in one frame after one reset at −2 pF (% FS) |
|---|---|---|---|
| −40 °C | 1.6124 | +1.22% | 0.146 |
| 27 °C | 1.5930 | | 0.194 |
| 85 °C | 1.5747 | −1.15% | 0.192 |

The end-point temperature coefficient is (1.5747 − 1.6124) / 1.5930 / 125 °C = −189 ppm/°C, against the project's aim of 100 ppm/°C, which is not met (signoff/pending). The model's block runs at the same temperatures split it by block (`signoff sim signoff/karcv.toml model_blocks --corner tt --at temp=-40,27,85 --out build/drift/blocks -j 3`, same circuits and day). At −40 °C the run gave no parameter set, because its noise runs met the kit's negative thermal noise of fully-on nfet_g5v0d10v5 switches, but its gain runs completed, and the table reads them from their run folders with the block runs' own measurement functions.

| Term | −40 °C | 27 °C | 85 °C | End point (ppm/°C) |
|---|---|---|---|---|
| CA gain in phase with lo, G·cos(φ + lo's lag) (mV/fF) | 0.49343 | 0.49343 | 0.49338 | −1 |
| CA phase and lo's lag (deg) | −6.73 and 10.73 | −7.50 and 11.16 | −8.20 and 11.62 | |
| Demodulator conversion gain | 0.6980 | 0.6898 | 0.6836 | −167 |
| Filter gain | 4.7048 | 4.7042 | 4.7026 | −4 |
| Product (mV/fF) | 1.6205 | 1.6011 | 1.5861 | −172 |
| transfer_high, transistors (mV/fF) | 1.6124 | 1.5930 | 1.5747 | −189 |

The demodulator sets nearly all of it. Its tail is a fixed current mirrored from the 10 µA at ibias, so the pair's 1/gm, 6 to 8% of the 6.07 kΩ degeneration, grows with temperature while the resistor ratios stay put. With lo lined up with the CA output, the CA's phase no longer adds to the drift, and the magnitude of the CA's gain and the filter's resistor ratio move by a few ppm/°C. A tail from a constant-gm loop on res_high_po brought the drift to +49 ppm/°C on commit 6637f60, with the demodulator's compression at −40 °C setting what remained, but at 85 °C and 4.5 V its larger current took the pair out of saturation and three rows missed at the crossings, so it was taken out (design notes).

## Layout

Four blocks are drawn, each from its own klayout.db script: the charge amplifier core, the bias, the input common-mode amplifier and the demodulator. The filter and the clock block are still schematics. Every bench runs the drawn blocks as extracted (capacitance only, fingers merged back into nf instances).

| Block | Size | Area | Matching |
|---|---|---|---|
| karcv_ca | 232.8 µm × 692.1 µm | 161,090 µm² | pair ABBA over BAAB with end dummies, gates contacted at both finger ends; Ci row D A B B A B A A B D; switches and CMFB mirrored; signal straps in one repeated pattern |
| karcv_bias | 204.8 µm × 81.8 µm | 16,751 µm² | mirror units interleaved about the reference; divider bodies alike with end dummies |
| karcv_cmo | 147.7 µm × 185.6 µm | 27,413 µm² | input stage common-centroid; two Cfb arrays of sixteen 250 fF units interleaved with dummies; output PMOS in two 60 µm fingers |
| karcv_demod | 217.0 µm × 109.2 µm | 23,682 µm² | pair A BB A in isolated p-wells; quad interleaved; resistors mirrored, each load four bodies (1072 µm²); outputs shielded from the quad gate lines |

The areas are signoff's figures (CELL.area_um2 of `signoff run signoff/karcv_ca.toml` in the CI run of 68db74e), and the sizes are the drawn layouts' bounding boxes. On the core every coupling of more than 5 fF from inp, inn, outp or outn matches its twin's within 9.4%, and the other blocks' within 3.3% (layout/twin_couplings.py on the extractions of commit 28ae34b; the redrawn demodulator of c9f6c4b within 2.1%, with the demodulator's quad gate lines gp and gn taken as their own twins); the README lists them against the earlier core.

![karcv_ca layout](karcv_ca_layout.png)

![karcv_bias layout](karcv_bias_layout.png)

![karcv_cmo layout](karcv_cmo_layout.png)

![karcv_demod layout](karcv_demod_layout.png)

### Supply rejection

An avdd ripple near the carrier reaches the differential output through any coupling that one side has and the other has not, and the demodulator turns it into a baseband error like a signal. The supply bench (benches/supply.sp, `signoff sim signoff/karcv.toml supply --corner CORNER`, outside CI) puts 1 V of AC on avdd at the carrier plus 2.75 kHz, with the reset open and the high range, and refers the differential CA output to the input through the carrier's own transfer at dC = 10 fF. The figure is the magnitude, so it bounds the error whatever its phase.

| Core | tt | ss_cold | ff_hot |
|---|---|---|---|
| Before, commit 8f9ed06 (extracted core, other blocks schematics) | 157.2 aF/mV | 157.2 aF/mV | 157.4 aF/mV |
| After, commit 2a5a14b (every drawn block extracted) | 2.99 aF/mV | 2.90 aF/mV | 3.05 aF/mV |

Before, 0.56 nV/rtHz of avdd noise near the carrier equalled the whole 0.09 aF/rtHz of the CA's resolution. Now that takes about 30 nV/rtHz. What is left comes from the twin nets inside the core that still see different shares of the supplies (fa and fb to avss 111 and 164 fF, da and db to avdd 52 and 63 fF).

## Integration notes

- Hold rst_n low for at least 32 clk cycles after both supplies are up, with clk running, so that the CMFB capacitors charge before the first frame.
- The output is valid only while valid is high. Between frames it holds the last value for 17 cycles and then settles for 31 more.
- The carrier source's impedance moves the gain, because it forms a pole with the 8 pF of sensor and pad at each electrode. The plot above gives the largest impedance that keeps the ±15% window.
- The input offset is set by the Cfb mismatch and the downstream stages (±20 fF at 3σ). The specification leaves trimming to later work.
- clk must be square: each per cent of duty-cycle error adds about 15 fF of input offset (Input tolerances).
