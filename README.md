# karcv

karcv is a continuous-time, carrier-modulated capacitance-to-voltage readout IP for a MEMS gyroscope, on SKY130 with g5v0d10v5 devices, cap_mim_m3_1 and res_high_po, from one 5 V supply. The sensor's proof mass carries a 1 MHz, 1 Vpp carrier, so a difference between its two 4 pF sense capacitors arrives at the inputs as a 1 MHz charge. A charge amplifier with input common-mode feedback turns that charge into a 1 MHz voltage, a Gilbert-cell demodulator brings it to baseband, and a two-integrator low-pass filter removes the carrier products. A SystemVerilog sequencer resets the amplifier every 512 carrier cycles and blanks the output for the next 16, and a pin selects a full scale of ±2 pF or ±0.5 pF.

```
carrier -> Cs+/Cs- -> inp/inn -> CA (Ci 1.0/0.25 pF, SC CMFB) -> Gilbert demod -> biquad LPF -> outp/outn
                         ^  CMO drives Cfb onto both inputs          ^ lo/lob           ^ blk
bias: ibias 10 uA -> block currents, vicm, vocm     sequencer (1.8 V) -> clkgen level shifters
```

The input common-mode amplifier (CMO) senses the mean of the two inputs and drives two 4 pF feedback capacitors onto them in antiphase to the carrier, so the charge amplifier sees only the differential charge. Nothing else gives the inputs a DC path, so the sequencer resets them once a frame and the amplifier's offset becomes a DC step that the demodulator moves to the carrier frequency.

## Results

The figures are from `.ci/run` (that is, `make test`, which builds the layouts and then runs `signoff run` on signoff/karcv.toml and signoff/karcv_ca.toml) in a fresh clone of commit 68db74e with an empty HOME, on 2026-12-24; it exited 0. signoff/karcv.toml met all 33 rows and caught four of its five planted faults; the fifth, lo and lob swapped, leaves the model bench with no value instead of a failing one, so the faults check stayed open and the verdict was SIGNOFF OPEN, with the fault listed in signoff/pending. signoff/karcv_ca.toml passed DRC, LVS, extraction and its planted fault and met 9 of its 10 rows, the demodulator's gain shortfall being listed in signoff/pending, so it too ended SIGNOFF OPEN. Neither configuration is signed off. 251 pytest tests passed. A run leaves its own tables in build/signoff/NAME/spec/table.md. The [datasheet](doc/datasheet.md) gives every figure with its limit, source and run, the model, the system resolution, the offset's terms, the scale-factor drift and the plots.

"Extracted blocks" means the bench ran the drawn charge amplifier, bias, input common-mode amplifier and demodulator as extracted from their layouts, with the filter and the clock block as schematics, which is what the specification asks for ("extracted where drawn"). signoff marks such a row "met on the schematic" in its own table when a schematic block is in the bench. The noise and loop benches hold only drawn blocks, so signoff/karcv_ca.toml judges its rows on layouts alone.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| Resolution, high range, .noise estimate | at most 0.3 aF/rtHz | 0.0914 | 0.0769 | 0.1027 | noise | extracted blocks | met |
| Resolution, stretch | at most 0.15 aF/rtHz | 0.0914 | 0.0769 | 0.1027 | noise | extracted blocks | met |
| Resolution at dC = +2 pF, .noise estimate (own row) | at most 0.3 aF/rtHz | 0.1073 | 0.0909 | 0.1200 | noise | extracted blocks | met |
| Rate-channel resolution, whole chain, .noise estimates (own row) | at most 0.3 aF/rtHz | 0.187 | 0.173 | 0.196 | model | block runs, extracted blocks | met |
| Rate-channel resolution, stretch (own row) | at most 0.2 aF/rtHz | 0.187 | 0.173 | 0.196 | model | block runs, extracted blocks | met |
| Reset kT/C, the density of equation (6) of Noise and mismatch optimization for capacitive MEMS readout (section 5) over the frame rate, referred to the input, reported | none, in aF/rtHz | 21.5 | 19.8 | 22.7 | noise | extracted blocks | reported |
| Sensitivity, high range | 1.36 to 1.84 mV/fF | 1.593 | 1.428 | 1.774 | transfer_high | extracted blocks | met |
| Sensitivity, low range | 5.44 to 7.36 mV/fF | 6.311 | 5.709 | 6.935 | transfer_low | extracted blocks | met |
| Nonlinearity, high range, five points stepped in one frame after one reset at −2 pF | at most 2% FS | 0.194 | 0.089 | 0.445 | transfer_high | extracted blocks | met |
| Nonlinearity, stretch, same five points | at most 0.5% FS | 0.194 | 0.089 | 0.445 | transfer_high | extracted blocks | met |
| Offset, high range, mean ± 3 sigma of 30 samples | ±20 fF | −10.2 to 10.6 | | | offset | extracted blocks | met |
| Input common-mode loop gain at 1 MHz | at least 20 dB | 24.2 | 24.7 | 23.9 | cm_input | extracted blocks | met |
| Input common-mode loop phase margin | at least 55 deg | 79.1 | 87.4 | 68.2 | cm_input | extracted blocks | met |
| Output CMFB loop gain at DC | at least 60 dB | 66.3 | 65.2 | 66.5 | cm_output | extracted blocks | met |
| Output CMFB loop phase margin | at least 55 deg | 76.7 | 78.0 | 76.5 | cm_output | extracted blocks | met |
| Reset recovery, CA carrier error 16 cycles after release | at most 1% | 9.4e-6 | 1.2e-5 | 6.3e-6 | recovery | extracted blocks | met |
| Supply current, 5 V | at most 2 mA | 1.698 | | | transfer_high | extracted blocks | met |
| CA differential loop phase margin | at least 55 deg | 74.8 | 74.7 | 75.0 | stability | extracted blocks | met |
| Filter phase margin, differential | at least 55 deg | 87.7 | 97.0 | 81.6 | stability | schematic | met |
| Filter phase margin, common mode | at least 55 deg | 76.9 | 79.2 | 74.2 | stability | schematic | met |
| Startup, supplies at 90% to output within 1% | at most 100 us | 70.8 | 75.2 | 66.2 | startup | extracted blocks | met |
| Reset period at the switches | 512 cycles | 512 | | | frame | extracted blocks | met |
| Blanking after reset release | 16 cycles | 16 | | | frame | extracted blocks | met |
| Whole-frame gain, 2.75 kHz AM at full scale, over the first frame, blank included | 1.36 to 1.84 mV/fF | 1.559 | | | frame | extracted blocks | met |
| Output error where valid rises (own row) | at most 1% | 0.197 | 0.240 | 0.020 | modes | extracted blocks | met |
| CMO output at reset release, distance from vocm (own row) | at most 0.2 V | 0.113 | 0.091 | 0.123 | recovery | extracted blocks | met |
| Model against transistors, high-range sensitivity | at most 3% | 0.185 | 0.068 | 0.629 | model | model, extracted blocks | met |
| Model offset from Cfb mismatch, mean ± 3 sigma of 30 samples (own row) | ±20 fF | −1.44 to 1.36 | | | model_offset | model, extracted blocks | met |
| Sequencer bench, failures and unknown outputs, RTL | 0 and 0 | 0, 0 | | | seq_bench | RTL | met |
| Sequencer bench on the routed netlist (own rows) | 0 and 0 | 0, 0 | | | seq_flow | gate netlist | met |
| Sequencer setup and hold slack, slow, 5% derate | at least 0 ns | 297.55, 0.748 | | | seq_flow | routed | met |
| Sequencer setup and hold slack, fast, 5% derate | at least 0 ns | 299.07, 0.116 | | | seq_flow | routed | met |
| Sequencer route violations | 0 | 0 | | | seq_flow | routed | met |

The nonlinearity rows come from transfer_high, which resets once at −2 pF and then steps dC through −1, 0, +1 and +2 pF inside the same frame, so every point carries the reset step of −2 pF. A static input, reset at its own value in every frame so that its reset step follows dC, reads a larger nonlinearity, which this release has not measured.

The planted faults are the CMO's Miller capacitors on vocm (input loop phase margin), blanking one cycle short (sequencer bench), the CMO without its reset (its release row), one of the sixteen Cfb units of one side removed (model offset, about −247 fF) and lo and lob swapped (model against transistors; not caught, since it leaves the model bench with no value, signoff/pending), with the input-pair gate slip in the layout (LVS) in signoff/karcv_ca.toml. The three CMO faults patch the CMO's schematic and its layout script alike and rebuild its extraction, since the benches simulate the drawn block.

The rate-channel figure is the charge amplifier's .noise estimate times π/2 for square-wave folding, root-sum-square with the demodulator's and filter's density at the filter input referred to the input. The demodulator has one tail shared by both sides, so its noise is common mode, and the downstream density is 40.8, 37.5 and 42.5 nV/rtHz at tt, ss_cold and ff_hot against a budget of 45. The model's agreement with the transistors is 0.19, 0.07 and 0.63%. It had grown to 1.68, 1.18 and 2.29% once every drawn block ran extracted, because the CA's block run took its gain at +10 fF of imbalance and counted a fixed carrier feedthrough of the drawn CA (0.11 + 0.25j fF at tt) as signal; the gain now comes from two runs with the imbalance flipped (design notes).

### CI time

The CI run of 68db74e took 36.8 minutes on 8 cores and 195 CPU-minutes (user 11549 s and system 135 s from `/usr/bin/time -v`), against the budget of 20 minutes and 100 CPU-minutes, which this release does not meet; the two-core time was not measured. The same benches took 13.0 minutes and 61.2 CPU-minutes in the CI run of fd12f29 (31.8 minutes held to two cores). On the day of the CI run of 3947890 the stability bench of commit 2be8359, whose circuits simulate as fd12f29's, took 1.7 minutes at tt alone on an idle machine against at most 0.5 minutes in fd12f29's CI run, so the machine was then about three times slower; its speed on the day of this run was not measured, so how much of the rise is the machine's and how much the circuits' is not known. The clock block's RC adds about 10% of time points in a run of the block alone. Frame and modes each had a run of 10.0 minutes, over the 9-minute bound for a single run. Minutes of each run of the CI run of 68db74e from its folder's file times, summed over corners and samples (one ngspice thread a run, so about its CPU minutes when the pool is full; the model bench runs its block runs beside its whole-circuit run):

| Bench | Runs | Longest run (min) | Sum (min) |
|---|---|---|---|
| offset | 30 samples | 2.4 | 46.5 |
| modes | 3 | 10.0 | 29.5 |
| transfer_high | 3 | 6.1 | 17.5 |
| recovery | 3 | 5.0 | 14.4 |
| transfer_low | 3 | 3.8 | 10.3 |
| model | 3 corners | 3.6 | 10.2 |
| frame | 1 | 10.0 | 10.0 |
| startup | 3 | 2.6 | 7.6 |
| model_offset | 30 samples | 0.3 | 7.5 |
| stability | 3 | 1.6 | 4.2 |
| seq_flow | 1 | 3.5 | 3.5 |
| noise, cm_input, cm_output, seq_bench | 3 each, seq_bench 1 | 0.1 | under 0.5 each |
| fault cmo_no_reset (recovery) | 3 | 6.8 | 16.3 |
| fault cfb_unit_missing (model_offset) | 30 | 0.5 | 11.6 |
| fault lo_lob_swapped (model) | 3 | 4.6 | 11.5 |
| faults cmo_miller_wrong_node and blank_one_short | 3 and 1 | 0.2 | 0.6 |

The CI run of 10f2143 took 155 CPU-minutes on a quiet machine and 77 minutes held to two cores. Three changes made the difference, each checked against the long benches at tt and ss_cold (design notes, Benches and simulation). Every whole-circuit bench ramps the supplies in 1 us, releases rst_n after four cycles and ends once its figure has settled, which took the circuit time of the CI run from about 9,400 to 7,000 us. The transient decks use KLU. And the sequencer's XSPICE parts made ngspice lower its truncation-error tolerance trtol from 7 to 1 in every whole-circuit run; `set xtrtol=7` restores the default, which halves the time points. The print steps stay as they were, since a 100 ns step read the sensitivity 1.1% low.

### Crossings

The crossings of the specification's ranges (fast and hot at low supply with either passive corner, fast and cold at high supply with low passives, slow and cold at high supply, slow and hot, and the slow passive cross corner) ran outside CI with every drawn block extracted, on commit 9af658e's circuits: transfer_high, transfer_low, modes and the block benches at all seven, the 30-sample offset at the two 4.5 V low-passive crossings and frame at ff, 85 C, 4.5 V with low passives (`signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER`, doc/crossings.md). Every row holds at every crossing where its bench gives a figure: the high range spans 1.379 to 1.822 mV/fF and the low range 5.494 to 7.216 mV/fF, both from ff, 85 C, 4.5 V with high passives to ff, -40 C, 5.5 V with low passives, the offset reads −8.4 to 8.6 fF and −7.9 to 8.2 fF, the output error where valid rises is at most 0.187%, frame gives 512 and 16 cycles and 1.730 mV/fF, and the loops, recovery, stability and startup rows hold. The noise bench gives no figure at the two crossings at -40 C and 5.5 V (the kit's negative thermal noise of fully-on NMOS switches). The nonlinearity stretch goal (0.5%) is missed at the three crossings at 85 C and 4.5 V (0.71, 0.69 and 0.55%), with the 2% row met (signoff/pending); like every nonlinearity figure here, these are five inputs stepped inside one frame after a single reset at −2 pF.

Rows that are not met, and every part not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Drawn blocks

The charge amplifier (karcv_ca), the bias (karcv_bias), the input common-mode amplifier (karcv_cmo) and the demodulator (karcv_demod) are drawn. Each has its own script in layout/, written with plain klayout.db shapes and the few primitives they share in layout/primitives.py (a finger row with its taps and strap tracks, a MIM unit, a res_high_po body). `make layout` writes build/layout/CELL.gds, extracts it with Magic through `signoff extract` (capacitance only) and merges the extracted fingers back into nf instances with layout/merge_fingers.py, keeping every extracted capacitor and giving each merged device its schematic name. Both sign-off configurations simulate those merged netlists. The filter and the clock block are still schematics, and the wiring between blocks in karcv_afe is estimated by layout/afe_wiring.py from the drawn blocks' port positions and a floor plan (CA at the bottom, CMO and demodulator above its port edge, bias above the CMO).

| Block | Size | Area (signoff figure, CI run of 68db74e) | Fingers merged to instances | Extracted capacitors |
|---|---|---|---|---|
| karcv_ca | 232.8 um x 692.1 um | 161,090 um2 | 342 to 65 | 576 |
| karcv_bias | 204.8 um x 81.8 um | 16,751 um2 | 35 to 28 | 264 |
| karcv_cmo | 147.7 um x 185.6 um | 27,413 um2 | 35 to 16 | 76 |
| karcv_demod | 217.0 um x 109.2 um | 23,682 um2 | 208 to 12 | 88 |

![karcv_ca layout](doc/karcv_ca_layout.png)

In the core the transistors stand in rows of finger islands with the schematic's finger width and count, a body tap beside every island, gate bars below and met1 straps up to met2 tracks. Each track runs left to a column of met3 straps, where the ports and the nets that benches probe are labelled. The Ci row and the CMFB capacitors sit above the rows, with both switch rows just under them, and the CMFB gate-line resistor sits under the load transistors so that ctlg stays a short local net.

| Part | Arrangement |
|---|---|
| Strap column | the four signals in one repeated pattern (avss, signal, vicm or vocm, avss), so each twin has the same nets on the same sides; avss at the core's edge; the range nets mirrored about vref, the folding nodes about tailc, the CMFB group about ctl; rst and rstb together between quiet nets |
| Input pair, four 10-finger segments a side | two rows, ABBA over BAAB, a dummy finger at each row end, every finger's gate contacted at both ends |
| Input cascodes, folding sinks | interleaved ABBA in one row and ABBA over four short rows |
| Ci, four 250 fF units a side | one row D A B B A B A A B D, both centroids at the middle, the fixed units at places 4 and 5, the row the same turned through 180 degrees |
| Switches | NMOS row under the PMOS row, under the capacitors, each mirrored about the CMFB's middle switch |

| Part | Arrangement |
|---|---|
| karcv_bias, PMOS mirror | sixteen w=8 units in one row, the reference in the middle and each leg pair mirrored about it; the ten divider resistors side by side with a dummy at each end |
| karcv_cmo, input stage | four fingers a device, R R R R P N N P, N P P N R R R R, inp and inn mirrored about the centre |
| karcv_cmo, Cfb | eight rows of D + four units + D, rows alternating ABBA and BAAB, inp rails below and inn rails above equal in length |
| karcv_demod, pair | A, BB, A segments of ten fingers, each side in its own isolated p-well with its body on its source |
| karcv_demod, quad and resistors | q1 q2 q2 q1 and q3 q4 q4 q3; degeneration and loads identical bodies mirrored about the centre, each load four bodies in two rows of series pairs |

The pictures of the other three blocks are in the [datasheet](doc/datasheet.md).

### Drawn blocks alone

signoff/karcv_ca.toml also judges each drawn block on its own, with a short bench that holds the block with its real source and load and rows of the project's own taken from the plan's budgets (CI run of 68db74e, extracted blocks):

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| vicm against 0.3 avdd (mV) | bias_levels | ±100 | 1.02 | 1.50 | 1.32 | met |
| vocm against 0.5 avdd (mV) | bias_levels | ±100 | 0.87 | 1.37 | 1.12 | met |
| CMO gain at 1 MHz times 1 MHz, into its Cfb load (MHz) | cmo_gain | at least 34 | 53.2 | 52.8 | 55.9 | met |
| Demodulator conversion gain at full scale, shortfall from 2/π of its resistor ratio (%) | demod_gain | at most 4.76 (gm·Rdeg at least 20) | 7.44 | 5.65 | 9.56 | missed, in signoff/pending |

The bias limit is the 0.1 V carrier DC error that the CA's swing budget holds, and the CMO's is the gain-bandwidth that 20 dB of input loop gain needs with a feedback factor of 4/13.6. The demodulator's pair runs in moderate inversion at 140 uA a side, so gm·Rdeg is 13.4, 17.9 and 10.3 against the 20 of the sensitivity-spread budget; more tail current or degeneration costs supply current or headroom at 4.5 V.

### Twin couplings

Every coupling of more than 5 fF from inp, inn, outp or outn to another net, beside its twin's, from layout/twin_couplings.py on build/extracted/karcv_ca.spice. "Before" is the core of commit 8f9ed06, "after" the core of commit 2a5a14b. The couplings that the earlier order left unequal are listed with them.

| Coupling | Before (fF) | After (fF) | Twin | Before (fF) | After (fF) |
|---|---|---|---|---|---|
| inp to tail | 206.0 | 220.6 | inn to tail | 206.0 | 225.8 |
| inp to da | 198.2 | 205.5 | inn to db | 197.3 | 210.5 |
| inp to avss | 106.0 | 169.0 | inn to avss | 29.8 | 174.4 |
| inp to vicm | 80.2 | 126.7 | inn to vicm | 80.4 | 130.4 |
| inp to avdd | 2.0 | 2.1 | inn to avdd | 81.8 | 2.2 |
| inp to cira | 7.3 | 7.6 | inn to cirb | 7.5 | 7.6 |
| outp to avss | 21.3 | 134.2 | outn to avss | 124.0 | 138.1 |
| outp to vocm | 88.8 | 107.3 | outn to vocm | 1.2 | 110.0 |
| outp to avdd | 91.4 | 6.4 | outn to avdd | 8.5 | 6.7 |
| outp to cirb | 4.1 | 4.9 | outn to cira | 3.0 | 5.4 |
| outp to vicm | 0.6 | 2.3 | outn to vicm | 5.8 | 2.8 |
| csop to ctl | 0.2 | 0.6 | cson to ctl | 59.3 | 0.2 |
| csip to ctl | 73.1 | 40.0 | csin to ctl | 2.9 | 40.0 |
| cira to vref | 0.3 | 0.5 | cirb to vref | 58.7 | 0.1 |
| csip to rst | 0.0 | 0.0 | csin to rst | 42.2 | 0.0 |

After the change every coupling of more than 5 fF from the four nets is within 9.4% of its twin's (outn to cira against outp to cirb), and the other three blocks have none over 10% (twin_couplings.py on their extractions of commit 28ae34b, the demodulator's quad gate lines gp and gn taken as their own twins with --alone, since each switches both outputs). The wiring on each input is 748.0 fF and 767.8 fF (609.9 and 613.3 before), and on the outputs 279.6 fF and 288.1 fF (227.9 and 165.2), the difference being the shields. An avdd ripple near the carrier now reads 3.0 aF per mV at the input, against 157 aF per mV before (supply bench, datasheet).

## Design budgets

The specification sets the rows. The design also works to budgets of its own, which no row gates but the datasheet and the design notes measure against.

| Budget | Target | Why |
|---|---|---|
| CA differential crossover, low range | at least 10 MHz | fc = gm·β / (2π(CL + (1 − β)·Ci)) with β = Ci/Ct = 0.014 needs gm ≥ 4 mS and at most 0.6 pF of load on each output, and keeps the CA's phase lag at the carrier small and steady |
| Phase between lo and the CA output's fundamental | at most 5° | lo's lag in the clock block (11.2° at tt) sits between the CA output's lags of 7.5° (high range) and 12.5° (low range), so the in-phase factor cos φ stays near 1 and steady over the corners; as built the residual is +3.7° and −1.4° at tt, +7.0° and +3.1° at ss_cold and +0.6° and −5.7° at ff_hot (high and low range, the model bench's block runs), over the budget in the high range at ss_cold and the low range at ff_hot, at 0.7 and 0.5% of gain |
| Rate-channel resolution, whole chain | under 0.2 aF/rtHz at every corner | the CA's .noise figure times π/2 is 0.16 aF/rtHz at ff_hot, which leaves about 0.12 aF/rtHz for what follows |
| Demodulator and filter noise at the filter input | at most 45 nV/rtHz | about 0.12 aF/rtHz referred to the input through the CA's and demodulator's gain |
| Offset from Cfb mismatch, 3σ | 2 fF of the 20 fF row | the other shares are the input common mode on the capacitor mismatch (2), the demodulator's loads and quad (10), the filter's offset (10), its resistors against the demodulator's common mode (4) and charge injection (5), about 16 fF in root sum of squares |
| Supply current | 0.3 mA under the 2 mA row at tt | room for the blocks still to be drawn |
| Sensitivity centre at tt | about 1.57 and 6.29 mV/fF | the MIM capacitor's absolute spread alone uses 26 of the window's 30 points |

## Commands

| Job | Command |
|---|---|
| The whole circuit at typical, printing its figures (transfer_high, transfer_low and frame side by side; the frame bench is the long one, 3.0 minutes in the CI run of fd12f29) | `make typical` |
| The model's linearity and AM records, and the sensitivity against the carrier source impedance (doc/records, doc/plots) | `make model-records`, `make source-impedance` |
| The model's two-point sensitivity for a parameter file | `python3 model/run_model.py PARAMS.json` |
| Tests and sign-off, as CI runs them after its installs | `make test` |
| One bench at one corner while designing | `signoff sim signoff/karcv.toml BENCH --corner tt` |
| The demodulator's gain at small signal and full scale, with the CA's worst offset, and its headroom (a record, no row) | `signoff sim signoff/karcv.toml demod_range --corner CORNER` |
| avdd ripple near the carrier referred to the input, in aF per mV (a record, no row) | `signoff sim signoff/karcv.toml supply --corner CORNER` |
| Every coupling over 5 fF from a block's differential nets beside its twin's | `python3 layout/twin_couplings.py build/extracted/CELL.spice` |
| The high-range sensitivity at -40, 27 and 85 C at tt, for the scale-factor drift (datasheet) | `signoff sim signoff/karcv.toml transfer_high --corner tt --at temp=-40,27,85 -j 3` |
| The whole circuit at the crossings of the specification's ranges (doc/crossings.md) | `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER` |
| Build the sequencer RTL and its d_cosim wrapper | `make rtl` |
| Draw, extract and merge the four drawn blocks | `make layout` |
| Redraw the layout pictures from the GDS files | `make layout-picture` |
| DRC and LVS of the drawn blocks, and the loops and noise on their extractions | `signoff run signoff/karcv_ca.toml` |

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`. The record targets draw their plots with matplotlib (`python3 -m pip install matplotlib`), which CI does not install, since it runs no record. `signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Pins

| Pin | Direction | Domain | Use |
|---|---|---|---|
| avdd, avss | supply | 4.5 to 5.5 V | every analog block |
| dvdd | supply | 1.62 to 1.98 V | sequencer and level-shifter inputs |
| inp, inn | in | analog | sense electrodes of Cs+ and Cs- |
| vicm | out | analog | input common-mode level, 0.3 avdd; the carrier driver holds the proof mass at it |
| ibias | in | analog | 10 uA into the pin |
| clk | in | dvdd | 1 MHz, rising at the carrier's rising zero crossing, 50% duty (each per cent off adds about 15 fF of offset; datasheet, Input tolerances) |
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
| benches/ | one ngspice deck a bench, the shared sensor and sequencer fixtures, the d_cosim wrapper and the Python measurements run after a deck; benches/model holds the model's block-run decks, their driver and the command benches, benches/seq the sequencer's self-checking testbench |
| layout/ | one layout script a drawn block and their shared primitives, the extraction configuration, the finger merge, the wiring and twin-coupling reports, the estimate of the wiring between blocks and the picture script |
| signoff/ | the locked limits, the two sign-off configurations (karcv.toml for every row, karcv_ca.toml for the core configuration of drawn blocks) and the pending list |
| tests/ | pytest tests of the RTL build, the measurements and the finger merge, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, design notes (failures met, with cause and fix), the design review, the crossing runs, the long records and the plots |

The sequencer runs inside the transistor benches as Icarus through ngspice's d_cosim, and its outputs reach karcv_afe through the kit's sky130_fd_sc_hd buffers. The sense capacitors are a bench element that keeps charge, so dC can step inside one transient at carrier zero crossings.
