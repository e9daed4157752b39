# Crossings

The three sign-off corners pair slow transistors with cold, low supply and high passives, and fast transistors with hot, high supply and low passives. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, by hand and outside CI. The corners are defined in doc/crossings/karcv_crossings.toml, which includes the sign-off configuration and adds only corners.

| Corner | Process | avdd | Temperature | Passives | dvdd | Why |
|---|---|---|---|---|---|---|
| ff_hot_low | ff | 4.5 V | 85 C | low | 1.62 V | highest gain at the least headroom |
| ss_cold_high | ss | 5.5 V | -40 C | high | 1.62 V | level-shifter contention |
| ss_hot | ss | 4.5 V | 85 C | high | 1.62 V | slow and hot |
| ss_cold_lowrc | ss | 4.5 V | -40 C | low | 1.62 V | passives against transistors |
| ff_hot_highrc | ff | 5.5 V | 85 C | high | 1.98 V | passives against transistors |

Every figure below is from a schematic simulation, `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER`, run on the commit that added this file; the startup figures are from a later run, after the bench began to hold rst_n for 32 cycles after the supplies are up. The whole-circuit transfer, offset, frame and modes benches were not run at the crossings. The clock block and its level shifters are covered by startup, which runs the whole circuit with the sequencer from a supply ramp.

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
| stability, ca_fc_low_mhz (plan: at least 10) | none | 9.09 | 17.5 | 11.8 | 15.3 | 11.6 |
| demod_lpf, chain_gain (design 3.2) | none | 3.148 | 3.250 | 3.227 | 3.232 | 3.193 |
| demod_lpf, settle_us | none | 17.3 | 26.5 | 28.5 | 16.0 | 28.5 |

Every row of the specification that these benches measure is met at every crossing. The CMO output at each reset release stays between 2.10 and 2.65 V, inside vocm ± 0.5 V, in all five recovery runs.

Two results fall short of the plan's own targets, which are not rows. The charge amplifier's low-range crossover is 9.1 MHz at ff_hot_low against the plan's 10 MHz, so the CA's in-phase gain term moves more there than the plan's share allows. The first noise runs at ss_cold_high and ss_cold_lowrc gave no resolution, because the demodulator then loading the CA held a fully-on NMOS with negative model noise at -40 C; the noise bench now loads the CA with a capacitor, and the figures above are from that deck.
