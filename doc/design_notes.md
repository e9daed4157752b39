# Design notes

Each note is a failure met while the first transistor-level version of karcv was built, with its cause and the fix that went in. Figures are schematic simulations, from `signoff sim signoff/karcv.toml BENCH` runs of the named bench during that work, at tt unless a corner is named; the final figures are in the README.

## Benches and simulation

**Whole-circuit runs took 1.4 s per microsecond.** The clock block's 5 V edges are sub-nanosecond, and at the default charge tolerance ngspice resolved each clock edge with about 150 time points, so a 1 MHz run used about 360 points per microsecond. The global options are now `reltol=1e-3 chgtol=1e-13` and the transient decks limit the step to 20 ns. A 90 us run of transfer_high at tt gave the same filter output (-3.124 V at -2 pF) with the default and the looser charge tolerance, at 0.55 s per microsecond.

**The startup bench held rst_n for only 23 cycles of good supply.** It released rst_n 32 cycles after t = 0, but the supplies reach 90% only at 9 us. rst_n now rises at 41.2 us, 32 cycles after the supplies are up, as the pin table asks.

**The frame bench ran 12.6 minutes with a 40 ns step limit.** At 20 ns it took up to 18 minutes beside other runs, over the 15-minute bound. At 40 ns the whole-frame gain reads 1.5576 mV/fF against 1.5634 mV/fF at 20 ns at tt, 0.4% lower, which is far inside the row's window. The other transient decks keep 20 ns.

**The output error where valid rises first read 3.2% in the frame bench.** The reference was the sine fitted through whole frames, which the 17-cycle hold in every blank pulls down and delays. The reference is now the sine through the samples where valid is high, and the error at valid's first rise is 0.17% at tt; the largest deviation anywhere while valid is high is 0.31%.

**The first modes run read 75% at the first rise of valid.** Its value 100 cycles later fell after the range change, so it compared two ranges. The range change now comes after that comparison.

**The sensitivity read 0.07 mV/fF and the CA outputs drifted to a rail.** The sense-capacitor element was a B source with `ddt()` of the charge. ngspice differentiates that charge with its own difference formula while the circuit integrates by the trapezoidal rule, so every time step left a small charge error on the CA input, and the open-loop DC of the charge amplifier integrated it to about 1 pF x 1 V within 30 us. The dC part is now a real 1 pF capacitor driven by a B voltage source scaled by dC, with the same current drawn from the proof mass through a current-controlled source. A run with plain 3 pF and 5 pF capacitors and one with the new element gave the same output to 1 mV.

**The CA output carries a 0.23 V differential step after each reset at full scale.** The reset gates open about 36 ns after the carrier's zero crossing (clk edge, sequencer buffer, level shifter and driver, plus the 1 kohm source lag), so 2 pF sees about 0.11 V of carrier at release. The step is DC at the CA output, which the demodulator moves to 2 MHz, and it stays inside the swing. It is left as it is and counted in the swing budget.

**1 Tohm DC closures did not hold the AC operating points.** Junction gmin (1e-12 S a junction) and the leakage of off switches at 85 C outweigh 1 Tohm, so outputs went to a rail in the noise, stability and loop benches. Those benches set `gmin=1e-16` and close each open DC loop with a 1 Tohm path driven from a high-gain error source that is filtered through 1 Tohm and 1 F, so it acts at DC only.

**The noise bench gave no resolution at ss_cold.** With a real demodulator as the CA's load and lo held static, the pull-down of one of its quad drivers is a fully-on nfet_g5v0d10v5 at Vds = 0, and at -40 C its model noise is negative (-7.5e-39 V^2/Hz). The post step found the negative term and withheld the figure, as it must. The noise bench loads the CA with 0.3 pF a side instead, more than the demodulator pair's bootstrapped input capacitance; the stability and cm_output benches keep the real demodulator.

**Middlebrook loop gain read 8 to 33 dB at 10 Hz with a Tian probe across a gate resistor.** The probe current included the resistor's own current and the subtraction lost precision below 1 kHz. The CMFB and filter loops now use Middlebrook's double injection with node voltages only.

**The input common-mode loop cannot be broken at the CMO output.** Cfb sits inside karcv_cmo on the amplifier's own output node. cm_input injects at the CMO's vicm pin and takes T = H/(1 - H), where H is the input common mode over the injected signal, and a 5 mV step through the same path showed no overshoot. The method assumes equal gain on the reference and input sides of the CMO's pair.

**The bias block's vicm buffer rang at 16 MHz in the input loop.** The first cm_input deck tied the proof-mass source straight to the vicm pin, which put the buffer inside the CMO loop. Benches drive the carrier from a bench follower of V(vicm), as the carrier driver does on the board.

## Charge amplifier (karcv_ca)

**The low-range crossover was 8.1 MHz.** The input pair's 0.84 pF of Cgd was multiplied by the folding-node gain of about 10. PMOS input cascodes (gate on avss) isolate it, giving 11.2 MHz at tt.

**The folding sinks added 108% of the pair's noise power.** W/L 112/4 ran at 0.36 V overdrive. L = 8 at about 0.75 V overdrive brings it to 45%.

**CMFB loop gain was 34 to 41 dB.** The output common mode reached the inputs through Ci and moved the tail, whose output resistance turned that into current. The tail is cascoded, giving 66.8 dB.

**The output common mode was more than 100 mV off vocm.** A PMOS diode reference did not track the tail and sink ratios. The CMFB reference comes from a one-seventh replica of a half circuit.

**The loads slid into triode (Vds 0.39 V).** The cascode bias vcp was too high. A longer diode sets it about 2.4 V below avdd.

**ngspice could not find a model for the input devices.** The kit's bins stop at 1010 um of width per instance, so the large devices are repeated instances of at most 1000 um.

## Clock block (karcv_clkgen)

**ph1 and ph2 overlapped by only 0.2 ns at ss, -40 C, 5.5 V.** The non-overlap generator waited for the other phase through two fast inverters. Four inverters of L = 2 um in each feedback path give 1.3 to 2.2 ns of gap at that corner and at ff, 85 C, 4.5 V (standalone ngspice runs of the block).

## Input common-mode amplifier and bias (karcv_cmo, karcv_bias)

**The CMO's output stage pulled vocm down during reset.** At L = 0.5 um, DIBL let the output NMOS sink 274 uA against 155 uA from its PMOS source, and the 118 uA difference flowed into vocm through the reset gate. The output NMOS and first-stage loads moved to L = 1 um, which leaves 3.6 uA.

**The bias mirrors were 3% off.** L = 2 um NMOS legs with drains at 3.6 V and 1.1 V differ through channel-length modulation. L = 8 um brings the error to 1.1%.

## Demodulator and filter (karcv_demod, karcv_lpf)

**Demodulator gain was 18% low.** Body effect scaled the pair's transconductance by gm/(gm + gmb). The pair's body is tied to its source in a deep n-well.

**The pair's drains collapsed at each lo edge.** With lo and lob at 0 and avdd, both quad devices were off for a few ns around the crossing. The quad is driven through inverters with a strong pull-up and a weak pull-down, so it makes before it breaks.

**A 12 pF ripple capacitor across the demodulator outputs cost 4% of gain.** The make-before-break overlap shorted it at every edge. It was removed.

**The demodulator's resistive loads could not set its output common mode.** The filter's 20 kohm inputs dilute the loads. PMOS bleed sources of 65 uA carry most of the DC, and the output sits about 0.9 V above the filter's virtual grounds.

**The filter latched with both outputs at avdd.** The virtual grounds were pulled up through the feedback resistors and cut off the PMOS pairs. PMOS clamps from the tail node into the first-stage outputs, gated by the tail bias, prevent it.

## Recorded failing case

**The carrier centred on 0 V (design review, finding 2).** `make carrier-dc` runs transfer_high with the proof mass's carrier on 0 V instead of vicm, so 1.5 V of DC sits across each sense capacitor and every step of dC leaves a baseband charge on Ci. At tt (schematic, `signoff sim signoff/karcv.toml carrier_dc --corner tt` on commit 3e37f40) the -2 pF point reads -3.17 V as it should, the -1 pF point already -0.86 V, and from 0 pF on the output stays near -0.04 V, because the CA outputs have clipped (largest excursion 2.79 V from vocm). Sensitivity reads 0.71 mV/fF and nonlinearity 65% of full scale. This is why vicm is a pin that the carrier driver follows, and why every bench steps dC at carrier zero crossings.
