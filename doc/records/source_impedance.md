# Sensitivity against the carrier source resistance

The carrier reaches the proof mass through its driver's output resistance, which forms a low-pass with the sense capacitors and the input nodes behind them. We swept that resistance in the two-point whole-circuit run (dC of -2 pF, then +2 pF, high range) on the extracted blocks (charge amplifier, bias, input common-mode amplifier, demodulator) with the filter, clock block and kit buffers as schematics, as a transistor transient. The figures come from the source_impedance bench, and the window is the high-range sensitivity limit.

| Source resistance (ohm) | tt (mV/fF) | ss_cold (mV/fF) |
|---|---|---|
| 50 | 1.613 | 1.453 |
| 200 | 1.612 | 1.452 |
| 1000 | 1.601 | 1.444 |
| 2000 | 1.581 | 1.428 |
| 5000 | 1.479 | 1.341 |
| 10000 | 1.227 | 1.119 |

| Corner | Largest source resistance inside 1.36 to 1.84 mV/fF | Run folder | Run date (UTC) |
|---|---|---|---|
| tt | 6.94 kOhm | build/records/source_tt/spec/source_impedance/tt | 2026-12-24 |
| ss_cold | 4.10 kOhm | build/records/source_ss_cold/spec/source_impedance/ss_cold | 2026-12-24 |

The edge is interpolated linearly in log(resistance) between the last point inside the window and the first outside. Each sweep is one `signoff sim signoff/karcv.toml source_impedance --corner CORNER` run (six transients, three at a time), and benches/model/plot_source_impedance.py drew doc/plots/sensitivity_vs_source.png and wrote this record from the sweeps' CSV files.
