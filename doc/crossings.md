# Crossings

The three sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI with `signoff sim`. The corners are defined in doc/crossings/karcv_crossings.toml, which includes the sign-off configuration and adds only corners.

| Corner | Process | avdd | Temperature | Passives | dvdd | Why |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 4.5 V | 85 C | low | 1.62 V | highest gain at the least headroom |
| ss_cold_high | ss | 5.5 V | -40 C | high | 1.62 V | level-shifter contention |
| ss_hot | ss | 4.5 V | 85 C | high | 1.62 V | slow and hot |
| ss_cold_lowrc | ss | 4.5 V | -40 C | low | 1.62 V | passives against transistors |
| ff_hot_highrc | ff | 5.5 V | 85 C | high | 1.98 V | passives against transistors |

## Whole circuit with every drawn block extracted

The whole-circuit benches ran at the crossings on commit c9f6c4b, on 2026-12-24 between 02:15 and 02:34 UTC, in a clean clone of that commit, with the merged extractions of karcv_ca, karcv_bias, karcv_cmo and karcv_demod and with the filter, the clock block and the output buffers as schematics. The sequencer is its RTL through d_cosim. Every figure below is from those runs, one ngspice thread a run and the default seeds.

| Job | Command |
|---|---|
| transfer_high, transfer_low and modes, five crossings | `signoff sim doc/crossings/karcv_crossings.toml transfer_high transfer_low modes --corner ff_hot_low,ss_cold_high,ss_hot,ss_cold_lowrc,ff_hot_highrc -j 4 --out build/cross/whole` |
| frame | `signoff sim doc/crossings/karcv_crossings.toml frame --corner ff_hot_low --out build/cross/frame` |
| offset, 30 samples | `signoff sim doc/crossings/karcv_crossings.toml offset --corner ff_hot_low,ss_cold_lowrc --samples 30 -j 2 --out build/cross/offset` |

| Bench, figure | Limit | ff_hot_low | ss_cold_high | ss_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| transfer_high, sens_mv_per_ff | 1.36 to 1.84 | 1.7536 | 1.4491 | 1.3980 | 1.8285 | 1.4131 |
| transfer_high, nonlin_pct | at most 2, stretch 0.5 | 0.796, stretch missed | 0.064 | 0.532, stretch missed | 0.427 | 0.105 |
| transfer_high, idd_ma | at most 2, a row at tt only | 1.678 | 1.769 | 1.686 | 1.710 | 1.717 |
| transfer_high, ca_excursion_v | none | 0.777 | 0.567 | 0.629 | 0.747 | 0.585 |
| transfer_low, sens_mv_per_ff | 5.44 to 7.36 | 6.679 | 5.718 | 5.444 | 7.190 | 5.483 |
| modes, valid_error_pct | at most 1 | 0.008 | 0.108 | 0.221 | 0.013 | 0.242 |
| offset, mean ± 3σ of 30 samples (fF) | ±20 | −10.84 to 8.10 | | | −10.37 to 7.62 | |
| offset, smallest and largest sample (fF) | none | −5.99 and 7.19 | | | −5.70 and 6.69 | |
| frame, reset_period_cycles and blank_cycles | 512 and 16 | 512, 16 | | | | |
| frame, am_sens_mv_per_ff | 1.36 to 1.84 | 1.7307 | | | | |
| frame, valid_edge_error_pct | none | 0.154 | | | | |

Every row holds at every crossing. The high range spans 1.3980 to 1.8285 mV/fF, a ratio of 1.308, and the low range 5.444 to 7.190 mV/fF, a ratio of 1.321, both inside the window's 1.353. The thin end is the low range at ss_hot, 0.08% over its 5.44 floor; the high range's top at ss_cold_lowrc keeps 0.6%. The margins cannot both be larger because the low range's gain stays short of four times the high range's, as in the earlier releases. The nonlinearity stretch goal (0.5%) is missed at ff_hot_low and ss_hot, where the demodulator's degenerated pair compresses at full scale on the CA's offset at 85 C and 4.5 V, and the 2% row is met (signoff/pending). The offset's sigma is about 3 fF at both 4.5 V low-passive crossings; at tt it was 5.6 fF before the demodulator's loads grew.

The block benches (noise, cm_input, cm_output, recovery, stability, demod_lpf) and startup were not run again at the crossings with the drawn bias, CMO and demodulator, and frame ran only at ff_hot_low.

## Constant-gm demodulator tail

Commit 6637f60 fed the demodulator's tail from a constant-gm loop, which held the scale factor over temperature (+49 ppm/C at tt). The same benches at the crossings (`--out build/cross/whole` and neighbours in the work tree and in an export of that commit, 2026-12-24, 01:33 to 02:40 UTC) missed three rows: the high range's nonlinearity read 2.037% at ff_hot_low against the 2% row, the low range 5.382 mV/fF at ss_hot against 5.44, and the high range 1.8416 mV/fF at ss_cold_lowrc against 1.84. The loop's current rises at 85 C and low resistors, and at 4.5 V the larger load drop left the demodulator's outputs only 0.51 V (ff_hot_low) and 0.27 V (ss_hot) above the pair's input common mode, so at the full-scale peak on the CA's worst offset the pair's gate rose 0.89 and 1.04 V above its drain (demod_range: 4.05 and 7.31% compression on that offset). The same runs with every block as a schematic read 1.852% and 5.545 mV/fF, so the compression is the circuit's and the drawn blocks' loss completed the misses. The offset at ss_cold_lowrc also read −356.0 to 324.5 fF at 3 sigma, through three samples whose output at dC = 0 stood far from zero (−2.81 V in sample 25) while their output at 1 pF was normal, most likely a start-up of the loop that had not settled by the first window in those mismatch draws; it was not traced, and the mirrored tail of commit c9f6c4b has no loop to start. The tail was mirrored from ib again (design notes).

## Earlier runs

The crossings were first run on schematics (karcv_ca with estimated wiring, commit 98fd2f4, then a demodulator retrim), then with only the charge amplifier extracted (commits 75d19e8 to 42849e1, 983a060 after the strap-order change, and 438a73c and 623b627 with the shared-tail demodulator and the NMOS halves on the Ci switches). Those designs had a fixed demodulator tail mirrored from the bias, smaller demodulator loads and their own decks, and their figures are superseded by the first table above. The design notes keep the findings that came from them.
