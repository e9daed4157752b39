# Sensitivity against the carrier source resistance

The carrier reaches the proof mass through its driver's output resistance, which forms a low-pass with the sense capacitors and the input nodes behind them. We swept that resistance in the two-point whole-circuit run (dC of -2 pF, then +2 pF, high range) on the extracted core with the other blocks as schematics, as a transistor transient. The figures come from the source_impedance bench, and the window is the high-range sensitivity limit.

| Source resistance (ohm) | tt (mV/fF) | ss_cold (mV/fF) |
|---|---|---|
| 50 | 1.568 | 1.425 |
| 200 | 1.566 | 1.424 |
| 1000 | 1.556 | 1.418 |
| 2000 | 1.537 | 1.404 |
| 5000 | 1.438 | 1.325 |
| 10000 | 1.193 | 1.107 |

| Corner | Largest source resistance inside 1.36 to 1.84 mV/fF | Run folder | Run date (UTC) |
|---|---|---|---|
| tt | 6.23 kOhm | build/blocks_work/si_tt/spec/source_impedance/tt | 2026-12-23 |
| ss_cold | 3.35 kOhm | build/blocks_work/si_ss_cold/spec/source_impedance/ss_cold | 2026-12-23 |

The edge is interpolated linearly in log(resistance) between the last point inside the window and the first outside. Each sweep is one `signoff sim signoff/karcv.toml source_impedance --corner CORNER` run (six transients, three at a time), and benches/model/plot_source_impedance.py drew doc/plots/sensitivity_vs_source.png and wrote this record from the sweeps' CSV files.
