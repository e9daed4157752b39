# Crossings

The three sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI with `signoff sim`. The corners are defined in doc/crossings/karcv_crossings.toml, which includes the sign-off configuration and adds only corners, so every locked row is judged at each of them.

| Corner | Process | avdd | Temperature | Passives | dvdd | Why |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 4.5 V | 85 C | low | 1.62 V | highest gain at the least headroom |
| ss_cold_high | ss | 5.5 V | -40 C | high | 1.62 V | level-shifter contention |
| ss_hot | ss | 4.5 V | 85 C | high | 1.62 V | slow and hot |
| ss_cold_lowrc | ss | 4.5 V | -40 C | low | 1.62 V | passives against transistors |
| ff_hot_highrc | ff | 5.5 V | 85 C | high | 1.98 V | passives against transistors |
| ff_hot_low_highrc | ff | 4.5 V | 85 C | high | 1.62 V | fast and hot at low supply, passives against transistors: the least gain |
| ff_cold_lowrc | ff | 5.5 V | -40 C | low | 1.98 V | passives with fast, cold transistors: the most gain |

## Whole circuit with every drawn block extracted

The benches ran at the crossings on 2026-12-24 between 16:04 and 17:13 UTC, on a work tree whose circuits, layouts and decks are those of commit 9af658e, with the merged extractions of karcv_ca, karcv_bias, karcv_cmo and karcv_demod and with the filter, the clock block and the output buffers as schematics. The sequencer is its RTL through d_cosim. Every figure below is from those runs, one ngspice thread a run and the default seeds.

| Job | Command |
|---|---|
| transfer_high, transfer_low and modes | `signoff sim doc/crossings/karcv_crossings.toml transfer_high transfer_low modes --corner CROSSINGS -j 8 --out build/cross/a3`, with the three sign-off corners as well |
| frame | `signoff sim doc/crossings/karcv_crossings.toml frame --corner ff_hot_low --out build/cross/a3_frame` |
| offset, 30 samples | `signoff sim doc/crossings/karcv_crossings.toml offset --corner ff_hot_low,ss_cold_lowrc --samples 30 -j 4 --out build/cross/a3_offset` |
| block benches | `signoff sim doc/crossings/karcv_crossings.toml noise cm_input cm_output recovery stability startup demod_lpf --corner CROSSINGS -j 3 --out build/cross/a3_blocks_x` |

CROSSINGS stands for the seven corners above, in their order.

| Bench, figure | Limit | ff_hot_low | ss_cold_high | ss_hot | ss_cold_lowrc | ff_hot_highrc | ff_hot_low_highrc | ff_cold_lowrc |
|---|---|---|---|---|---|---|---|---|
| transfer_high, sens_mv_per_ff | 1.36 to 1.84 | 1.7542 | 1.4306 | 1.3854 | 1.8159 | 1.4049 | 1.3794 | 1.8222 |
| transfer_high, nonlin_pct (five points stepped in one frame after one reset at −2 pF) | at most 2, stretch 0.5 | 0.713, stretch missed | 0.056 | 0.552, stretch missed | 0.440 | 0.095 | 0.694, stretch missed | 0.331 |
| transfer_high, idd_ma | at most 2, a row at tt only | 1.682 | 1.777 | 1.695 | 1.715 | 1.723 | 1.660 | 1.747 |
| transfer_high, ca_excursion_v | none | 0.774 | 0.572 | 0.632 | 0.752 | 0.583 | 0.603 | 0.720 |
| transfer_low, sens_mv_per_ff | 5.44 to 7.36 | 6.8819 | 5.7190 | 5.5183 | 7.2022 | 5.5704 | 5.4937 | 7.2156 |
| modes, valid_error_pct | at most 1 | 0.012 | 0.175 | 0.122 | 0.035 | 0.126 | 0.187 | 0.013 |
| offset, mean ± 3σ of 30 samples (fF) | ±20 | −8.37 to 8.57 | | | −7.93 to 8.19 | | | |
| offset, smallest and largest sample (fF) | none | −5.86 and 6.25 | | | −5.71 and 6.16 | | | |
| frame, reset_period_cycles and blank_cycles | 512 and 16 | 512, 16 | | | | | | |
| frame, am_sens_mv_per_ff | 1.36 to 1.84 | 1.7297 | | | | | | |
| noise, resolution_af and resolution_fs_af | at most 0.3 (stretch 0.15) | 0.104, 0.122 | no figure | 0.111, 0.129 | 0.072, 0.087 | 0.109, 0.127 | 0.111, 0.129 | no figure |
| noise, ktc_af (aF/rtHz, reported) | none | 23.1 | no figure | 25.0 | 18.7 | 23.8 | 24.4 | no figure |
| cm_input, gain_1meg_db and pm_deg | at least 20 dB and 55 deg | 23.5, 68.5 | 25.2, 84.5 | 22.6, 83.9 | 25.5, 78.1 | 23.1, 82.2 | 22.7, 82.4 | 26.1, 76.0 |
| cm_output, gain_dc_db and pm_deg | at least 60 dB and 55 deg | 63.2, 76.9 | 67.4, 77.2 | 63.7, 76.9 | 63.7, 78.0 | 68.1, 76.4 | 64.8, 76.9 | 66.6, 77.2 |
| recovery, error_pct and cmo_release_error_v | at most 1% and 0.2 V | 1.1e-5, 0.128 | 2.2e-6, 0.092 | 6.8e-6, 0.085 | 7.2e-6, 0.096 | 1.2e-5, 0.119 | 1.3e-5, 0.124 | 9.9e-6, 0.129 |
| stability, ca_pm_deg | at least 55 | 75.0 | 74.7 | 73.7 | 75.0 | 73.8 | 74.0 | 76.0 |
| stability, ca_fc_high_mhz and ca_fc_low_mhz | none (budget 10 MHz in the low range) | 12.6, 5.11 | 20.0, 8.63 | 13.8, 5.94 | 18.5, 7.65 | 14.1, 6.05 | 13.6, 5.81 | 18.6, 7.53 |
| stability, lpf_pm_deg and lpf_cm_pm_deg | at least 55 | 80.3, 73.7 | 99.2, 79.4 | 88.3, 77.1 | 87.4, 75.3 | 89.5, 77.8 | 88.2, 77.3 | 89.4, 76.1 |
| startup, valid_us | at most 100 | 66.7 | 75.1 | 77.1 | 65.2 | 77.1 | 77.2 | 65.2 |
| demod_lpf, demod_gain and settle_us | none | 0.674, 17.4 | 0.702, 26.5 | 0.687, 28.5 | 0.692, 16.0 | 0.688, 28.5 | 0.686, 28.6 | 0.691, 16.0 |

Every row holds at every crossing where its bench gives a figure. The noise bench gives none at the two crossings at -40 C and 5.5 V, where the kit gives the fully-on NMOS halves of the Ci switches -1.5e-19 and -3.0e-19 V^2/Hz of thermal noise, too large to count as zero, so the bench withholds its figure as it must. The nonlinearity stretch goal (0.5%) is missed at the three crossings at 85 C and 4.5 V, where the demodulator's degenerated pair compresses at full scale on the CA's offset, and the 2% row is met (signoff/pending). transfer_high resets once at −2 pF and steps the other four inputs inside the same frame; a static input, reset at its own value in every frame, reads a larger nonlinearity, which this release has not measured.

The sensitivity windows are nearly spent by the MIM capacitor's absolute value, so the two ends of each window sit at opposite crossings. The high range spans 1.3794 mV/fF at ff_hot_low_highrc to 1.8222 mV/fF at ff_cold_lowrc, 1.4% over its floor and 1.0% under its top, and the low range 5.4937 to 7.2156 mV/fF at the same two crossings, 1.0% over its floor and 2.0% under its top. Each range's spread is now a ratio of 1.321 and 1.313 against the window's 1.353. At ff_hot_low_highrc on the release before (commit 2be8359) the low range read 5.3505 mV/fF, under its floor, because the CA's input cascodes left saturation at 85 C and lo was not lined up with the CA output (design notes).

## Constant-gm demodulator tail

Commit 6637f60 fed the demodulator's tail from a constant-gm loop, which held the scale factor over temperature (+49 ppm/C at tt). The same benches at the crossings (`--out build/cross/whole` and neighbours in the work tree and in an export of that commit, 2026-12-24, 01:33 to 02:40 UTC) missed three rows: the high range's nonlinearity read 2.037% at ff_hot_low against the 2% row, the low range 5.382 mV/fF at ss_hot against 5.44, and the high range 1.8416 mV/fF at ss_cold_lowrc against 1.84. The loop's current rises at 85 C and low resistors, and at 4.5 V the larger load drop left the demodulator's outputs only 0.51 V (ff_hot_low) and 0.27 V (ss_hot) above the pair's input common mode, so at the full-scale peak on the CA's worst offset the pair's gate rose 0.89 and 1.04 V above its drain (demod_range: 4.05 and 7.31% compression on that offset). The same runs with every block as a schematic read 1.852% and 5.545 mV/fF, so the compression is the circuit's and the drawn blocks' loss completed the misses. The offset at ss_cold_lowrc also read −356.0 to 324.5 fF at 3 sigma, through three samples whose output at dC = 0 stood far from zero (−2.81 V in sample 25) while their output at 1 pF was normal, most likely a start-up of the loop that had not settled by the first window in those mismatch draws; it was not traced, and the mirrored tail of commit c9f6c4b has no loop to start. The tail was mirrored from ib again (design notes).

## Earlier runs

The crossings were first run on schematics (karcv_ca with estimated wiring, commit 98fd2f4, then a demodulator retrim), then with only the charge amplifier extracted (commits 75d19e8 to 42849e1, 983a060 after the strap-order change, and 438a73c and 623b627 with the shared-tail demodulator and the NMOS halves on the Ci switches). Those designs had a fixed demodulator tail mirrored from the bias, smaller demodulator loads and their own decks. The runs of commit c9f6c4b, before the cascode and lo changes, are superseded as well, and every figure of theirs is replaced by the first table above. The design notes keep the findings that came from them.
