# Model records

Written by make model-records on 2026-12-24 at commit 9af658e.
Parameters: block runs at tt (signoff sim signoff/karcv.toml model_blocks --corner tt, extracted blocks with the filter as a schematic).

```
{
  "corner": "tt",
  "carrier_peak_v": 0.5,
  "ca_gain_high_v_per_ff": 0.000494445088768523,
  "ca_phase_high_deg": -7.501369273296083,
  "ca_gain_low_v_per_ff": 0.0019633944328340683,
  "ca_phase_low_deg": -12.519083323601608,
  "lo_lag_deg": 11.1649,
  "demod_gain": 0.68977257709398,
  "demod_cubic_per_v2": 0.0043310765710624635,
  "lpf_gain": 4.704192265299375,
  "lpf_f0_hz": 46608.98977783213,
  "lpf_q": 0.7643994984335153,
  "offset_ff_per_ff_cfb": -0.945039,
  "cfb_imbalance_ff": 0.0,
  "ca_noise_af_rthz": 0.091418,
  "downstream_noise_v_rthz": 4.080105551035245e-08
}
```

## Linearity

```
Model linearity sweep, corner tt, parameters build/records/blocks_tt/spec/model_blocks/tt/model_params.json, seed 1, noise on, 41 points a range, each the mean of its valid samples over the last 80 us of 150 us
high range (+/-2 pF): sensitivity 1.5969 mV/fF (small-signal product 1.6011), intercept -0.001725 mV, nonlinearity 0.1569 % FS, Icarus 7.2 s
low range (+/-0.5 pF): sensitivity 6.3524 mV/fF (small-signal product 6.3691), intercept -0.01326 mV, nonlinearity 0.1574 % FS, Icarus 6.8 s
```

## AM spectrum

```
Model AM record, corner tt, parameters build/records/blocks_tt/spec/model_blocks/tt/model_params.json, seed 1, noise on, model step 50 ns, high range, dC = 1000 fF (1 + 0.2 sin(2 pi 10 Hz t)) sin(2 pi 2750 Hz t)
record: 1000 frames from 1057 us, 256000 samples at 500000 Hz, Hann window, resolution 1.953 Hz, Icarus 554.5 s
2.75 kHz line: 1599.3 mV peak, 1.5993 mV/fF (settled small-signal product 1.6011 mV/fF)
rate sidebands: -20.01 dBc at -10 Hz, -20.01 dBc at +10 Hz (the input's -20.00 dBc)
frame rate (1953.12 Hz): -123.1 dBc
2.75 kHz - frame rate (796.875 Hz): -42.6 dBc
2.75 kHz + frame rate (4703.12 Hz): -42.6 dBc
2 x frame rate (3906.25 Hz): -118.0 dBc
noise floor, 5 to 15 kHz away from the frame's lines: 313.1 nV/rtHz at the output (flat-band product of the parameters 299.5 nV/rtHz)
```
