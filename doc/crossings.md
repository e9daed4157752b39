# Crossings

The three sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, by hand and outside CI. The corners are defined in doc/crossings/karcv_crossings.toml, which includes the sign-off configuration and adds only corners.

| Corner | Process | avdd | Temperature | Passives | dvdd | Why |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 4.5 V | 85 C | low | 1.62 V | highest gain at the least headroom |
| ss_cold_high | ss | 5.5 V | -40 C | high | 1.62 V | level-shifter contention |
| ss_hot | ss | 4.5 V | 85 C | high | 1.62 V | slow and hot |
| ss_cold_lowrc | ss | 4.5 V | -40 C | low | 1.62 V | passives against transistors |
| ff_hot_highrc | ff | 5.5 V | 85 C | high | 1.98 V | passives against transistors |

Every figure below is from a schematic simulation, `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER`. The block benches ran on the commit that added this file; the startup figures are from a later run, after the bench began to hold rst_n for 32 cycles after the supplies are up. The whole-circuit benches transfer_high, transfer_low and modes ran once at each crossing on commit 98fd2f4 (karcv_ca as a schematic with its estimated wiring), each with its own `--out build/cross/BENCH_CORNER`; transfer_high and transfer_low ran again after the demodulator retrim described below. The whole-circuit offset and frame benches were not run at the crossings. The clock block and its level shifters are covered by startup, which runs the whole circuit with the sequencer from a supply ramp.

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
| stability, ca_fc_low_mhz (plan: at least 10) | none | 9.09 | 17.5 | 11.8 | 15.3 | 11.6 |
| demod_lpf, chain_gain (design 3.2) | none | 3.148 | 3.250 | 3.227 | 3.232 | 3.193 |
| demod_lpf, settle_us | none | 17.3 | 26.5 | 28.5 | 16.0 | 28.5 |

Every row of the specification that the block benches, startup and modes measure is met at every crossing. On commit 98fd2f4 the high-range sensitivity missed its top limit at ss_cold_lowrc (1.845 against 1.84), and the low range there stood 0.25% under its own (7.342 against 7.36): low passives make Ci small, and at -40 C the demodulator's conversion gain rises with gm, so the chain stood 16.5% above tt there and 12.1% below it at ff_hot_highrc. The demodulator's degeneration resistor was made 0.9% longer, which lowers the chain gain by about 0.8%. The rows marked "after the retrim" are the same benches run again with that change (committed as 2471ab1, still with the schematic karcv_ca), and every sensitivity and nonlinearity row is then met at all five crossings; modes was not run again. With the change the sign-off corners give, in the same schematic runs, 1.572, 1.425 and 1.745 mV/fF (high range) and 6.247, 5.676 and 6.906 mV/fF (low range) at tt, ss_cold and ff_hot, nonlinearity 0.131, 0.045 and 0.313%, demod_lpf at tt gives chain_gain 3.180, and frame at tt gives am_sens_mv_per_ff 1.545 (1.558 in the sign-off run of commit ed9b77f). The margins left are thin: 0.5% under the high range's top at ss_cold_lowrc and 0.6% over the low range's bottom at ff_hot_highrc.

Nonlinearity at ff_hot_low stays over the 0.5% stretch goal, 0.667% before the retrim and 0.640% after, with the 2% row met. There the CA's differential output sits 0.33 V below zero with no input, so at full scale its negative peak takes the demodulator's input past its 1.4 V linear range. It stands in signoff/pending, and the design notes explain it.

The CMO output at each reset release stays between 2.10 and 2.65 V, inside vocm ± 0.5 V, in all five recovery runs.

Two results fall short of the plan's own targets, which are not rows. The charge amplifier's low-range crossover is 9.1 MHz at ff_hot_low against the plan's 10 MHz, so the CA's in-phase gain term moves more there than the plan's share allows. The first noise runs at ss_cold_high and ss_cold_lowrc gave no resolution, because the demodulator then loading the CA held a fully-on NMOS with negative model noise at -40 C; the noise bench now loads the CA with a capacitor, and the figures above are from that deck.
