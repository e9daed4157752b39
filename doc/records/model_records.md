# Model records

Written by make model-records on 2026-12-24 at commit c9f6c4b.
Parameters: block runs at tt (signoff sim signoff/karcv.toml model_blocks --corner tt, extracted blocks with the filter as a schematic).

```
{
  "corner": "tt",
  "carrier_peak_v": 0.5,
  "ca_gain_high_v_per_ff": 0.0004947010678786862,
  "ca_phase_high_deg": -7.41552549588946,
  "ca_gain_low_v_per_ff": 0.0019663018685332247,
  "ca_phase_low_deg": -12.326512980054336,
  "demod_gain": 0.6897746120517688,
  "demod_cubic_per_v2": 0.004330601691771018,
  "lpf_gain": 4.760444062490956,
  "lpf_f0_hz": 46335.78753880647,
  "lpf_q": 0.7596771040856629,
  "offset_ff_per_ff_cfb": -0.9450864999999999,
  "cfb_imbalance_ff": 0.0,
  "ca_noise_af_rthz": 0.0899373,
  "downstream_noise_v_rthz": 4.076075244732985e-08
}
```

## Linearity

```
Model linearity sweep, corner tt, parameters build/records/blocks_tt/spec/model_blocks/tt/model_params.json, seed 1, noise on, 41 points a range, each the mean of its valid samples over the last 80 us of 150 us
high range (+/-2 pF): sensitivity 1.6066 mV/fF (small-signal product 1.6108), intercept -0.001694 mV, nonlinearity 0.155 % FS, Icarus 2.0 s
low range (+/-0.5 pF): sensitivity 6.2919 mV/fF (small-signal product 6.3078), intercept -0.01289 mV, nonlinearity 0.1508 % FS, Icarus 1.6 s
```

## AM spectrum

```
Model AM record, corner tt, parameters build/records/blocks_tt/spec/model_blocks/tt/model_params.json, seed 1, noise on, model step 50 ns, high range, dC = 1000 fF (1 + 0.2 sin(2 pi 10 Hz t)) sin(2 pi 2750 Hz t)
record: 1000 frames from 1057 us, 256000 samples at 500000 Hz, Hann window, resolution 1.953 Hz, Icarus 162.0 s
2.75 kHz line: 1609 mV peak, 1.609 mV/fF (settled small-signal product 1.6108 mV/fF)
rate sidebands: -20.01 dBc at -10 Hz, -20.01 dBc at +10 Hz (the input's -20.00 dBc)
frame rate (1953.12 Hz): -123.3 dBc
2.75 kHz - frame rate (796.875 Hz): -42.5 dBc
2.75 kHz + frame rate (4703.12 Hz): -42.6 dBc
2 x frame rate (3906.25 Hz): -118.1 dBc
noise floor, 5 to 15 kHz away from the frame's lines: 312.1 nV/rtHz at the output (flat-band product of the parameters 299.1 nV/rtHz)
```
