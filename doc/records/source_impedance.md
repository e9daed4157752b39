# Sensitivity against the carrier source resistance

The carrier reaches the proof mass through its driver's output resistance, which forms a low-pass with the sense capacitors and the input nodes behind them. We swept that resistance in the two-point whole-circuit run (dC of -2 pF, then +2 pF, high range) on the extracted blocks (charge amplifier, bias, input common-mode amplifier, demodulator) with the filter, clock block and kit buffers as schematics, as a transistor transient. The figures come from the source_impedance bench, and the window is the high-range sensitivity limit.

| Source resistance (ohm) | tt (mV/fF) | ss_cold (mV/fF) |
|---|---|---|
| 50 | 1.591 | 1.423 |
| 200 | 1.591 | 1.425 |
| 1000 | 1.592 | 1.428 |
| 2000 | 1.584 | 1.426 |
| 5000 | 1.522 | 1.381 |
| 10000 | 1.312 | 1.213 |

| Corner | Largest source resistance inside 1.36 to 1.84 mV/fF | Run folder | Run date (UTC) |
|---|---|---|---|
| tt | 8.53 kOhm | build/records/source_tt/spec/source_impedance/tt | 2026-12-24 |
| ss_cold | 5.45 kOhm | build/records/source_ss_cold/spec/source_impedance/ss_cold | 2026-12-24 |

The edge is interpolated linearly in log(resistance) between the last point inside the window and the first outside. Each sweep is one `signoff sim signoff/karcv.toml source_impedance --corner CORNER` run (six transients, three at a time), and benches/model/plot_source_impedance.py drew doc/plots/sensitivity_vs_source.png and wrote this record from the sweeps' CSV files.
