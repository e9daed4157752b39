# Crossings

The three sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI with `signoff sim`. The corners are defined in doc/crossings/karcv_crossings.toml, which includes the sign-off configuration and adds only corners.

| Corner | Process | avdd | Temperature | Passives | dvdd | Why |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 4.5 V | 85 C | low | 1.62 V | highest gain at the least headroom |
| ss_cold_high | ss | 5.5 V | -40 C | high | 1.62 V | level-shifter contention |
| ss_hot | ss | 4.5 V | 85 C | high | 1.62 V | slow and hot |
| ss_cold_lowrc | ss | 4.5 V | -40 C | low | 1.62 V | passives against transistors |
| ff_hot_highrc | ff | 5.5 V | 85 C | high | 1.98 V | passives against transistors |

Every figure below is from a schematic simulation, `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER`. The block benches ran on the commit that added this file; the startup figures are from a later run, after the bench began to hold rst_n for 32 cycles after the supplies are up. The whole-circuit benches transfer_high, transfer_low and modes ran once at each crossing on commit 98fd2f4 (karcv_ca as a schematic with its estimated wiring), each with its own `--out build/cross/BENCH_CORNER`; transfer_high and transfer_low ran again after the demodulator retrim described below. The whole-circuit offset bench was not run at the crossings, and frame was run later at two of them on the extracted core (section "Extracted core" below). The clock block and its level shifters are covered by startup, which runs the whole circuit with the sequencer from a supply ramp.

| Bench, figure | Limit | ff_hot_low | ss_cold_high | ss_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| noise, resolution_af (aF/rtHz) | at most 0.3 | 0.0990 | 0.0714 | 0.1051 | 0.0675 | 0.1037 |
| cm_input, gain_1meg_db | at least 20 | 25.6 | 27.4 | 24.7 | 27.7 | 25.2 |
| cm_input, pm_deg | at least 55 | 73.4 | 92.3 | 83.6 | 80.3 | 83.7 |
| cm_output, gain_dc_db | at least 60 | 63.9 | 68.0 | 63.7 | 64.9 | 67.9 |
| cm_output, pm_deg | at least 55 | 83.2 | 82.0 | 84.6 | 82.6 | 83.7 |
| recovery, error_pct | at most 1 | 7.7e-5 | 1.1e-6 | 7.5e-6 | 1.5e-6 | 2.1e-6 |
| stability, ca_pm_deg | at least 55 | 58.7 | 64.6 | 60.3 | 66.3 | 60.0 |
| stability, lpf_pm_deg | at least 55 | 80.8 | 99.1 | 88.8 | 87.7 | 90.0 |
| stability, lpf_cm_pm_deg | at least 55 | 73.5 | 79.5 | 77.0 | 75.4 | 77.9 |
| startup, valid_us | at most 100 | 66.7 | 75.1 | 77.1 | 65.1 | 77.1 |
| transfer_high, sens_mv_per_ff (98fd2f4) | 1.36 to 1.84 | 1.7527 | 1.4220 | 1.4050 | 1.8449, missed | 1.3918 |
| transfer_high, nonlin_pct (98fd2f4) | at most 2; stretch 0.5 | 0.667, stretch missed | 0.047 | 0.127 | 0.430 | 0.072 |
| transfer_high, idd_ma (98fd2f4) | at most 2, a row at tt only | 1.579 | 1.669 | 1.597 | 1.609 | 1.618 |
| transfer_low, sens_mv_per_ff (98fd2f4) | 5.44 to 7.36 | 6.905 | 5.663 | 5.573 | 7.342 | 5.517 |
| modes, valid_error_pct (98fd2f4) | at most 1 | 0.0086 | 0.106 | 0.176 | 0.0154 | 0.194 |
| transfer_high, sens_mv_per_ff, after the retrim | 1.36 to 1.84 | 1.7402 | 1.4106 | 1.3941 | 1.8310 | 1.3808 |
| transfer_high, nonlin_pct, after the retrim | at most 2; stretch 0.5 | 0.640, stretch missed | 0.046 | 0.122 | 0.447 | 0.070 |
| transfer_low, sens_mv_per_ff, after the retrim | 5.44 to 7.36 | 6.856 | 5.617 | 5.531 | 7.289 | 5.473 |
| stability, ca_fc_low_mhz (budget: at least 10) | none | 9.09 | 17.5 | 11.8 | 15.3 | 11.6 |
| demod_lpf, chain_gain (design 3.2) | none | 3.148 | 3.250 | 3.227 | 3.232 | 3.193 |
| demod_lpf, settle_us | none | 17.3 | 26.5 | 28.5 | 16.0 | 28.5 |

Every row of the specification that the block benches, startup and modes measure is met at every crossing. On commit 98fd2f4 the high-range sensitivity missed its top limit at ss_cold_lowrc (1.845 against 1.84), and the low range there stood 0.25% under its own (7.342 against 7.36): low passives make Ci small, and at -40 C the demodulator's conversion gain rises with gm, so the chain stood 16.5% above tt there and 12.1% below it at ff_hot_highrc. The demodulator's degeneration resistor was made 0.9% longer, which lowers the chain gain by about 0.8%. The rows marked "after the retrim" are the same benches run again with that change (committed as 2471ab1, still with the schematic karcv_ca), and every sensitivity and nonlinearity row is then met at all five crossings; modes was not run again. With the change the sign-off corners give, in the same schematic runs, 1.572, 1.425 and 1.745 mV/fF (high range) and 6.247, 5.676 and 6.906 mV/fF (low range) at tt, ss_cold and ff_hot, nonlinearity 0.131, 0.045 and 0.313%, demod_lpf at tt gives chain_gain 3.180, and frame at tt gives am_sens_mv_per_ff 1.545 (1.558 in the sign-off run of commit ed9b77f). The margins left are thin: 0.5% under the high range's top at ss_cold_lowrc and 0.6% over the low range's bottom at ff_hot_highrc.

Nonlinearity at ff_hot_low stays over the 0.5% stretch goal, 0.667% before the retrim and 0.640% after, with the 2% row met. There the CA's differential output sits 0.33 V below zero with no input, so at full scale its negative peak takes the demodulator's input past its 1.4 V linear range. It stands in signoff/pending, and the design notes explain it.

The CMO output at each reset release stays between 2.10 and 2.65 V, inside vocm ± 0.5 V, in all five recovery runs.

Two results fall short of the design budgets in the README, which are not rows. The charge amplifier's low-range crossover is 9.1 MHz at ff_hot_low against the 10 MHz of the design budgets (README), so the CA's in-phase gain term moves more there than its budget allows. The first noise runs at ss_cold_high and ss_cold_lowrc gave no resolution, because the demodulator then loading the CA held a fully-on NMOS with negative model noise at -40 C; the noise bench now loads the CA with a capacitor, and the figures above are from that deck.

## Extracted core

Since the charge amplifier was drawn, `signoff sim` on doc/crossings/karcv_crossings.toml runs the merged extraction of karcv_ca (build/merged/karcv_ca.spice) in place of its schematic, with the other blocks still schematics. The whole-circuit benches were run again that way at the crossings, on 2026-12-23, each with its own `--out build/cross_ext/BENCH_CORNER`:

| Job | Command |
|---|---|
| Frame, at ff_hot_low and ss_cold_lowrc only | `signoff sim doc/crossings/karcv_crossings.toml frame --corner CORNER --out build/cross_ext/frame_CORNER` |
| Transfer and modes, all five crossings | `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER --out build/cross_ext/BENCH_CORNER` |
| Schematic check at ss_cold_lowrc | `signoff sim doc/crossings/karcv_crossings.toml transfer_high --corner ss_cold_lowrc --schematic --out build/cross_ext/transfer_high_ss_cold_lowrc_sch` |

The frame runs started on commit 75d19e8, and the others between 04:04 and 04:49 UTC while commits 102a16b to 42849e1 were made. No deck, netlist, layout or post-processing script that these benches use differs between 75d19e8 and 42849e1, and the uncommitted work in the tree during the runs (the model, the sequencer's bench and flow, the recovery bench) is not used by them. The frame bench runs the committed sequencer RTL through d_cosim. Two runs went at a time on a shared machine, and a frame run took 16 to 17 minutes, transfer_high 6 to 7, transfer_low 4 to 5 and modes about 8. Every figure in the table is from the extracted core.

| Bench, figure | Limit | ff_hot_low | ss_cold_high | ss_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| transfer_high, sens_mv_per_ff | 1.36 to 1.84 | 1.6995 | 1.3999 | 1.3793 | 1.8539, missed | 1.3683 |
| transfer_high, nonlin_pct | at most 2; stretch 0.5 | 1.821, stretch missed | 0.064 | 0.379 | 3.444, missed | 0.091 |
| transfer_high, idd_ma | at most 2, a row at tt only | 1.580 | 1.669 | 1.598 | 1.610 | 1.619 |
| transfer_high, ca_excursion_v | none | 0.943 | 0.665 | 0.708 | 1.143 | 0.667 |
| transfer_low, sens_mv_per_ff | 5.44 to 7.36 | 6.613 | 5.558 | 5.437, missed | 7.466, missed | 5.382, missed |
| modes, valid_error_pct | at most 1 | 0.028 | 0.105 | 0.176 | 0.049 | 0.194 |
| frame, reset_period_cycles | 512 | 512 | | | 512 | |
| frame, blank_cycles | 16 | 16 | | | 16 | |
| frame, am_sens_mv_per_ff | 1.36 to 1.84 | 1.7037 | | | 1.8264 | |
| frame, valid_edge_error_pct | none | 0.272 | | | 5.27 | |

The frame rows and the modes row hold at every crossing run. The sensitivity rows do not. At ss_cold_lowrc the high range reads 1.854 mV/fF against the 1.84 top and the low range 7.466 against 7.36, and the high range's nonlinearity is 3.44% of full scale against the 2% row. At ss_hot and ff_hot_highrc the low range falls under its 5.44 floor, by 0.05% (5.437) and 1.1% (5.382). The thinnest margins among the rows that hold are the high range at ff_hot_highrc (0.6% over 1.36), the whole-frame gain at ss_cold_lowrc (0.7% under 1.84) and the high range at ss_hot (1.4% over 1.36). Nonlinearity at ff_hot_low is 1.82%, inside the 2% row by 0.18 points.

Against the schematic runs after the retrim (the table above), the drawn core lowers the sensitivity at four crossings, by 0.8 to 2.3% in the high range and 1.1 to 3.5% in the low range, the most at ff_hot_low. Except at ff_hot_low, that is about the drop reported for the sign-off corners in the project's results (0.5 to 1.2% high, 0.9 to 2.2% low), but the schematic margins at ss_hot and ff_hot_highrc were only 1.6 and 0.6% in the low range, so the floor is crossed there. At ss_cold_lowrc the sensitivity rises instead (1.3% high, 2.4% low), and that is not a gain change. The slope through the ±1 pF points is 1.802 mV/fF, 1.0% under the schematic's 1.819 over the same points, but the +2 pF point lies 8% above that line (3.901 V against -3.567 V at -2 pF), and in the low range +0.5 pF gives 3.923 V against -3.543 V at -0.5 pF. The CA's positive excursion there reaches 1.14 V, against 0.84 V in the schematic run. Where this expansion comes from was not looked into. The same shape shows in frame at that corner: its gain row holds, but where valid first rises, on a positive peak of the modulation, the output stands 5.3% above the sine fitted through the valid samples, while at the next frame's edge, on a negative peak, it stands 0.2% off. At ff_hot_low the extracted core moves the other way: the negative end is 4.5% short of the ±1 pF line (1.4% in the schematic run after the retrim), which raises the nonlinearity from 0.64 to 1.82%.

To rule out a change elsewhere in the tree, transfer_high at ss_cold_lowrc was run once more with `--schematic` on the same tree. It gave 1.8312 mV/fF and 0.450%, the figures of the run after the retrim, so the misses at that crossing come with the drawn core. The modes figures match the schematic ones of 98fd2f4 within 0.002 points at three crossings, and rise at ff_hot_low and ss_cold_lowrc (0.028 and 0.049% against 0.0086 and 0.0154%), still far under 1%.

The offset bench was not run at the crossings (its row is judged at tt with 30 samples), and frame was not run at ss_cold_high, ss_hot or ff_hot_highrc.

## Extracted core after the strap-order change

The expansion at ss_cold_lowrc came from the layout: outp's strap ran between the bias nets ib and vbp, and the SC CMFB turned the carrier they picked up into an output common mode that moved with dC (doc/design_notes.md, charge amplifier layout). Commit 983a060 moves both outputs away from the bias nets. Every crossing run above was repeated on its extracted core, on 2026-12-23: transfer_high at tt, ss_cold, ff_hot, ff_hot_low and ss_cold_lowrc and transfer_low at ss_cold_lowrc in a copy of the tree whose merged netlist is identical to that commit's, and the rest in the tree at 983a060 with `--out build/cross_fix/BENCH_CORNER`, up to eight at a time beside the CI run at low priority.

| Bench, figure | Limit | ff_hot_low | ss_cold_high | ss_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| transfer_high, sens_mv_per_ff | 1.36 to 1.84 | 1.7205 | 1.4001 | 1.3827 | 1.8458, missed | 1.3688 |
| transfer_high, nonlin_pct | at most 2; stretch 0.5 | 0.605, stretch missed | 0.045 | 0.114 | 1.567, stretch missed | 0.070 |
| transfer_low, sens_mv_per_ff | 5.44 to 7.36 | 6.699 | 5.560 | 5.448 | 7.337 | 5.387, missed |
| modes, valid_error_pct | at most 1 | 0.009 | 0.106 | 0.176 | 0.023 | 0.194 |
| frame, reset_period_cycles and blank_cycles | 512 and 16 | 512, 16 | | | 512, 16 | |
| frame, am_sens_mv_per_ff | 1.36 to 1.84 | 1.706 | | | 1.768 | |
| frame, valid_edge_error_pct | none | 0.161 | | | 0.115 | |

Two rows still miss. At ss_cold_lowrc the high range reads 1.846 mV/fF, 0.3% over its top, and its +2 pF point still stands about 4% above the line through the ±1 pF points, because the PMOS-only Ci switches stop conducting at outp's troughs at -40 C (the schematic shows the same clipping, symmetric and smaller). At ff_hot_highrc the low range reads 5.387 mV/fF, 1.0% under its floor. The low range now spans 5.387 to 7.337 mV/fF over the crossings, a ratio of 1.362 against the window's 1.353, so a retrim of the chain's gain cannot bring both ends inside. ss_hot's low range now holds by 0.15%, and the frame edge error at ss_cold_lowrc fell from 5.27 to 0.12%.


## Quiet demodulator and NMOS halves on the Ci switches

The demodulator now has one shared tail with split degeneration, the filter's gain and second integrator were retuned, the Ci range switches gained NMOS halves and the CMO's load mirror is longer (doc/design_notes.md). The whole-circuit benches ran again at every crossing on the extracted core, each as `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER` on a copy of the tree. transfer_high and transfer_low ran on commit 438a73c, the circuits of this release. modes and the offset bench (30 samples, at the two 4.5 V low-passive crossings) ran on commit 623b627, which differs from 438a73c only in two filter resistors that raise the gain by 0.74%. Neither the output error where valid rises nor the input-referred offset depends on that gain.

| Bench, figure | Limit | ff_hot_low | ss_cold_high | ss_hot | ss_cold_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| transfer_high, sens_mv_per_ff | 1.36 to 1.84 | 1.7520 | 1.4490 | 1.4004 | 1.8279 | 1.4119 |
| transfer_high, nonlin_pct | at most 2; stretch 0.5 | 0.812, stretch missed | 0.062 | 0.537, stretch missed | 0.445 | 0.103 |
| transfer_high, idd_ma | at most 2, a row at tt only | 1.674 | 1.766 | 1.684 | 1.706 | 1.712 |
| transfer_high, ca_excursion_v | none | 0.911 | 0.668 | 0.727 | 0.883 | 0.693 |
| transfer_low, sens_mv_per_ff | 5.44 to 7.36 | 6.713 | 5.730 | 5.474 | 7.210 | 5.502 |
| modes, valid_error_pct | at most 1 | 0.029 | 0.103 | 0.210 | 0.016 | 0.233 |
| offset, mean ± 3σ of 30 samples (fF) | ±20 | −14.62 to 14.51 | | | −13.75 to 13.66 | |

Every row holds at every crossing. The high range spans 1.4004 to 1.8279 mV/fF, a ratio of 1.305, and the low range 5.474 to 7.210, a ratio of 1.317, both inside the window's 1.353. The filter's gain was set so that the two binding ends, the high range at ss_cold_lowrc and the low range at ss_hot, each keep 0.6% of margin. The margins cannot both be larger because the low range's gain is 1.5% short of four times the high range's at every corner: parasitic feedback capacitance adds a larger share to the 0.25 pF low-range Ci than to the 1 pF high range. Trimming the fixed Ci unit against that share in the layout would centre both.

The nonlinearity stretch goal is missed at ff_hot_low and ss_hot. At ff_hot_low the CA's output carries its largest differential offset (0.33 V), and demod_range there reads 1.7% of compression at full scale on that offset. The NMOS halves ended the clipping at ss_cold_lowrc (1.567% before, 0.445% now). The frame bench was not run at the crossings on this release.
