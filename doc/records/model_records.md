# Model records

Written by make model-records on 2026-12-23 at commit 3b9fec4.
Parameters: block runs at tt (signoff sim signoff/karcv.toml model_blocks --corner tt, extracted core).

```
{
  "corner": "tt",
  "carrier_peak_v": 0.5,
  "ca_gain_high_v_per_ff": 0.0004964268266648167,
  "ca_phase_high_deg": -6.201825320800194,
  "ca_gain_low_v_per_ff": 0.001980467756353029,
  "ca_phase_low_deg": -9.11758133686932,
  "demod_gain": 0.7953985678733987,
  "demod_cubic_per_v2": 0.0033635799999376373,
  "lpf_gain": 4.002431476536271,
  "lpf_f0_hz": 46394.75655281736,
  "lpf_q": 0.7621742577654786,
  "offset_ff_per_ff_cfb": -0.972986,
  "cfb_imbalance_ff": 0.0,
  "ca_noise_af_rthz": 0.0896461,
  "downstream_noise_v_rthz": 1.1769840306204825e-07
}
```

## Linearity

```
Model linearity sweep, corner tt, parameters build/records/blocks_tt/spec/model_blocks/tt/model_params.json, seed 1, noise on, 41 points a range, each the mean of its valid samples over the last 80 us of 150 us
high range (+/-2 pF): sensitivity 1.5678 mV/fF (small-signal product 1.5711), intercept 0.04322 mV, nonlinearity 0.1706 % FS, Icarus 1.2 s
low range (+/-0.5 pF): sensitivity 6.2124 mV/fF (small-signal product 6.2252), intercept 0.04094 mV, nonlinearity 0.1776 % FS, Icarus 1.2 s
```

## AM spectrum

```
Model AM record, corner tt, parameters build/records/blocks_tt/spec/model_blocks/tt/model_params.json, seed 1, noise on, model step 50 ns, high range, dC = 1000 fF (1 + 0.2 sin(2 pi 10 Hz t)) sin(2 pi 2750 Hz t)
record: 1000 frames from 1057 us, 256000 samples at 500000 Hz, Hann window, resolution 1.953 Hz, Icarus 98.6 s
2.75 kHz line: 1569.6 mV peak, 1.5696 mV/fF (settled small-signal product 1.5711 mV/fF)
rate sidebands: -20.01 dBc at -10 Hz, -20.01 dBc at +10 Hz (the input's -20.00 dBc)
frame rate (1953.12 Hz): -123.3 dBc
2.75 kHz - frame rate (796.875 Hz): -42.6 dBc
2.75 kHz + frame rate (4703.12 Hz): -42.6 dBc
2 x frame rate (3906.25 Hz): -115.1 dBc
noise floor, 5 to 15 kHz away from the frame's lines: 543.7 nV/rtHz at the output (flat-band product of the parameters 520.4 nV/rtHz)
```
