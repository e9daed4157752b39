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

**The shortened modes bench first lost its third comparison.** Holding rst_n low clears the range synchroniser while range_lo is still high, so a second range change follows the reset release by three cycles and valid rose at 417 us instead of 414. The 516 us run ended before the third comparison and the post failed ("valid rose 2 times"). The run now ends at 520 us, and the deck says why.

**The whole-frame gain depended on where the blank fell on the modulation.** The frame post fitted the 2.75 kHz sine over every sample of whole frames, so the 17-cycle holds pulled the fit by an amount set by the modulation's phase: on one record a fit over each whole frame gave 1.5227 or 1.5571 mV/fF. A fit over the valid window alone gave 1.55465 and 1.55505 mV/fF on the two frames of the same record, and the shortened bench first used it, but the locked row asks for the gain with blanking included, so the post fits the whole first frame again. On the waveform of the CI run of 801bd51 the two fits give 1.566 (whole frame) and 1.599 mV/fF (valid window); the row reads the first. One frame leaves the figure a few per cent dependent on the modulation's phase at the blank, which stays far inside the 1.36 to 1.84 window.

**Every whole-circuit bench began with 32 cycles of reset after the operating point.** That cost 32 us of circuit in each run, and each bench then waited 45 to 60 us more than its figure needed. A deck with rst_n released after 4 cycles gave the same output waveform at tt, later by the 28 cycles it had saved, to 0.01 mV at +/-2 pF over 200 us (scratch decks at tt, extracted blocks of commit 10f2143). The benches now ramp the supplies in 1 us from a zero operating point and release rst_n at 5.2 us, and each window sits where its figure has settled. The table gives each bench before (the decks of commit 10f2143) and after, both run on the extracted blocks of commit 10f2143 in one scratch tree with `signoff sim` at the corner named.

| Bench, figure | Circuit time, before and after (us) | tt, before and after | ss_cold, before and after |
|---|---|---|---|
| transfer_high, sensitivity (mV/fF) and nonlinearity (% FS) | 350, 282 | 1.60251 and 0.1630, 1.60251 and 0.1628 | 1.44549 and 0.0846, 1.44546 and 0.0844 |
| transfer_low, sensitivity (mV/fF) | 230, 182 | 6.26508, 6.26523 | 5.70074, 5.70084 |
| offset, samples 1 to 3 (fF) | 135, 81 | -3.4837, 0.7160, 5.5128 against -3.4886, 0.7115, 5.5265 | 0.1212, 0.1208 (no mismatch) |
| modes, valid error (%) | 520, 493 | 0.219332, 0.219324 | 0.0806111, not rerun with this start |
| frame, whole-frame gain (mV/fF) | 560, 531 | 1.56651, 1.56651 | not run (tt row) |
| startup (us) | 150, 120 | 71.041, 71.039 | 75.258, 75.250 |
| recovery, CMO release (V) | 120, 120 | 0.113669, 0.113669 | 0.0921505, 0.0921505 |
| model two-point run, sensitivity (mV/fF) | 170, 137 | 1.601255, 1.601203 | 1.444941, 1.445087 |

The tolerances kept are 0.02% on a sensitivity, 0.01% of full scale on nonlinearity, 0.02 fF on an offset sample and 0.01 us on start-up. The frame deck puts a 26.73 degree phase on the modulation so that it stands where it did against the frame, because one frame's gain moves with the modulation's phase at the blank. recovery's carrier error reads 1.0e-5% against 1.5e-6% before, both far under its 1% row, since the figure is the difference of two equal amplitudes.

**The sequencer's XSPICE parts tightened every whole-circuit run sevenfold.** ngspice lowers trtol from its analog default of 7 to 1 in any deck with 'A' devices ("Reducing trtol to 1 for xspice 'A' devices"), and the d_cosim sequencer and its bridges are such devices, so the truncation-error control took about 75 time points at each clock edge. `set xtrtol=7` in the control section restores the default. On the same scratch tree as the table above, with the shortened decks, it gave: transfer_high 1.60275 mV/fF and 0.1652% (tt) and 1.44509 and 0.0849% (ss_cold); transfer_low 6.2667 and 5.69809 mV/fF; offset samples 1 to 3 -3.4960, 0.7040 and 5.5270 fF; startup 71.038 and 75.249 us; the model's two-point run 1.601431 and 1.444691 mV/fF; frame at tt 1.56654 mV/fF with 512 and 16 cycles; modes 0.2267% (tt) and 0.1073% (ss_cold). Against the long decks that is within 0.05% on a sensitivity, 0.005% of full scale on nonlinearity, 0.015 fF on an offset sample and 0.01 us on start-up. The valid error moves most, from 0.2193 to 0.2267% at tt and from 0.0806 to 0.1073% at ss_cold, both at the power-up edge, because it is the small difference of two outputs 100 cycles apart; the tolerance kept for it is 0.03 points against its 1% row. An offset sample then ran in 60 s where it had taken about 180 s beside the same load, and the 40 ns decks gained about twice as much as the 20 ns ones, whose print step now sets most of their time points. Every whole-circuit deck sets it; recovery has no XSPICE part and keeps its own.

**The frame bench read a 6-cycle period after the supply ramp.** With xtrtol at 7, v(xafe.rst) rose with avdd during the 1 us ramp and fell through 2.5 V at 0.5 us, before the sequencer held the reset, and frame counted that as the first release. Its measures now count crossings from 2 us (TD=2u) and its post ignores releases before 2 us (`--after-us 2`), which a known-answer test covers.

**A 100 ns print step read the sensitivity 1.1% low.** The first shortened decks also raised the print step, which is ngspice's largest time step, from 20 or 40 ns to 100 ns. transfer_high at tt then read 1.584 mV/fF against 1.603, and the model's two-point run 1.0% low at ff_hot, while a deck with the old start and the same 100 ns step gave the shortened deck's waveform to 0.01 mV. At 10 points a carrier cycle the trapezoidal steps shift the CA output's phase against lo. The offset's gain moved by 0.9% and its output at dC = 0 by 0.3%, so the offset read about 1% of itself high. Every deck keeps its old step: 20 ns for transfer_high, transfer_low, startup and the model's two-point run, 40 ns for modes, frame and offset.

**KLU stopped the model's two-point run at ff_hot.** With the supplies on at t = 0 the operating point fails its gmin and source stepping at ff_hot and falls back to a transient operating point, and with `.option klu` the transient then stopped at 31 ns with "timestep too small". The same deck ran with ngspice's default solver. A 1 us supply ramp from a zero operating point gives KLU a plain start, and the same figures as the early release from the operating point (1.5844 against 1.5841 mV/fF at tt, 1.7568 at ff_hot, with the 100 ns step). The transient decks take `.option klu`; the noise and AC decks do not, since KLU breaks .noise.

## Charge amplifier (karcv_ca)

**The low-range crossover was 8.1 MHz.** The input pair's 0.84 pF of Cgd was multiplied by the folding-node gain of about 10. PMOS input cascodes (gate on avss) isolate it, giving 11.2 MHz at tt.

**The folding sinks added 108% of the pair's noise power.** W/L 112/4 ran at 0.36 V overdrive. L = 8 at about 0.75 V overdrive brings it to 45%.

**CMFB loop gain was 34 to 41 dB.** The output common mode reached the inputs through Ci and moved the tail, whose output resistance turned that into current. The tail is cascoded, giving 66.8 dB.

**The output common mode was more than 100 mV off vocm.** A PMOS diode reference did not track the tail and sink ratios. The CMFB reference comes from a one-seventh replica of a half circuit.

**The loads slid into triode (Vds 0.39 V).** The cascode bias vcp was too high. A longer diode sets it about 2.4 V below avdd.

**ngspice could not find a model for the input devices.** The kit's bins stop at 1010 um of width per instance, so the large devices are repeated instances of at most 1000 um.

**The Ci range switches stopped conducting at -40 C.** PMOS alone, they were above 20 kohm below 1.7 V at ss, -40 C, 4.5 V, so the +2 pF point expanded and the high range read 1.846 mV/fF with 1.57% nonlinearity at that crossing (extracted core). They had no NMOS halves because the noise post voided any negative term, and the kit gives a fully-on nfet_g5v0d10v5 a tiny negative thermal noise. The post now counts a negative term under 1e-9 of the positive sum as zero and names it, and each switch has an NMOS half on the complementary gate, w=2 a unit, which keeps a unit between 0.86 and 1.14 kohm over the output swing (DC sweeps at tt, ff_hot and ss, -40 C, 4.5 V). The same crossing then read 1.789 mV/fF and 0.35% (transfer_high on a scratch copy with the layout rebuilt, before the demodulator change). The new terms are positive, 0.04 to 0.11% of the noise bench's output power.

**The input cascodes left saturation at 85 C, most at 4.5 V.** With their gates on avss they hold the pair's drains one Vsg above avss, while the folding nodes sit at vcn less the NMOS cascodes' Vgs. At 2000 um a side and L = 0.5 they ran in weak inversion with 0.066 V of Vsd at ff, 85 C, 4.5 V with high passives, 0.105 V at ff_hot and 0.122 V at ss, 85 C, 4.5 V (operating points of the stability deck's low-range copy, extracted blocks of commit 2be8359), and less at 4.5 V because their body on avdd gives less body effect. The pair's Cgd then reached the folding nodes. At that first crossing the low range's crossover fell to 5.13 MHz against 5.80 at 5.5 V, and transfer_low read 5.3505 mV/fF against the 5.44 floor (`signoff sim doc/crossings/karcv_crossings.toml transfer_low --corner ff_hot_low_highrc`). Cascodes of 400 um a side at L = 1 move to moderate inversion and take the drains up by 0.25 to 0.37 V, which leaves them 0.36 to 1.0 V of Vsd and the pair 0.54 to 0.79 V at tt, ss_cold, ff_hot, ss, 85 C, 4.5 V and both new crossings (the same operating points). The same crossing then gave 5.82 MHz, a CA phase margin of 74.0 degrees against 62.6, and 5.3956 mV/fF, still under the floor, so the chain's phase was mended as well (clock block).

## Charge amplifier layout (karcv_ca)

Before the core was assembled, one NMOS and one PMOS finger row and each passive (one Ci unit, the Ci row, the CMFB capacitors and the gate-line resistor) were drawn as small cells of their own, extracted with `signoff extract` and run through `signoff run --only drc,lvs` in scratch configurations under build/, which are not kept. Figures in this section are from `signoff sim` runs outside CI of the named bench on the extracted core at tt, unless a CI run or a corner is named.

**The first finger rows failed LVS with their gate contacts open.** Magic reads a licon on poly as a poly contact only under npc (95/20). Each gate bar's contact now has npc 0.1 um around it. The same run found the lowest mcon of each strip flush with its met1 strap, which now starts at the diffusion edge.

**The first whole core had 371 latch-up errors in Magic's rules (LU.2, LU.3).** The rows had body taps only at their ends, so diffusion lay up to 130 um from a tap against 15 um. Every island now has a tap column on each side, and the large devices are split into islands at most 22 um wide (input pair segments in two 10-finger halves, the tail stack in five, folding sinks in eight).

**Via stacks broke the met3 minimum area.** A 0.4 um x 0.4 um met3 landing pad is 0.16 um2 against 0.24 um2. The via2 and via3 landing pads are now 0.5 um square.

**The first extracted core read 45 dB of output CMFB loop gain and drew 45 uA more.** The rows were first drawn with wider fingers than the schematic (7 um folding-sink fingers against 2 um, for example), and the kit's models are binned by finger width, so the mirrors no longer copied their 2 um and 10 um references. The folding sinks drew more, the CMFB control node settled at 3.12 V instead of 3.39 V, and cm_output at tt gave 45.2 dB. Every device is now drawn with the schematic's finger width and count, and the operating point of the extracted core matches the schematic's to the microamp.

**With the fingers right, cm_output still read 48.3 dB on the extracted core against 69.3 dB on the schematic.** The load gate line ctlg ran up the strap spine beside the output nets and picked up about 0.9 fF from outp, outn and the Ci bottom plates on the output side. The gate line drives the outputs with a gain of about 6600, so that coupling is a Miller capacitance of about 6 pF at ctlg, a second sense path around the 120 fF CMFB capacitors that the probe across the gate resistor does not see. The output impedance method (open-loop over closed-loop output common-mode impedance, a hand run of the same deck) gave 69 dB for the whole loop, so the loop itself was sound, but the figure of the bench is the one the row judges. The resistor now sits under the load transistors and ctlg is a short local net that couples only to bias nets and the loads' own drains. cm_output on the extracted core at tt then gave 66.8 dB and 75.1 degrees.

**The first whole sign-off on the extracted core missed the low-range sensitivity and the offset.** In the run of commit 2471ab1 the low range read 5.198 mV/fF at ss_cold (5.44 to 7.36) and the offset -26.5 to 6.2 fF (3 sigma of 30 samples) against ±20 fF, both met on the schematic. The straps ran in a column of met3 lines in port order, so inn lay beside outp for 600 um and picked up 42 fF, feedback on the B side only: 17% of the low range's 250 fF Ci and a mismatch between the two sides that the carrier's common mode turned into offset. In the channels the tracks came in order of first use, so inp also ran beside cirb. Every strap and every channel now follows one order in which each input and output sits between two quiet nets, with its twin beside the same kind, and a channel that carries an input or output also gets those quiet neighbours as shield tracks. The mirrored couplings then agree within 0.3 fF (inp to outn 0.43 fF, inn to outp 0.52 fF), and a run outside CI at ss_cold (`signoff sim signoff/karcv.toml transfer_low --corner ss_cold`) gives the low range 5.624 mV/fF and the high range 1.4175 mV/fF.

**At the ss, -40 C, 4.5 V, low-passive crossing the extracted core expanded the +2 pF point by 8%.** transfer_high there read 1.854 mV/fF and 3.44% of full scale on the extracted core against 1.831 mV/fF and 0.45% on the schematic (doc/crossings.md). The strap order put outp between the bias nets ib and vbp, with 87.8 fF and 80.4 fF to them, so outp's carrier reached the bias lines (10 to 47 mV at 1 MHz on ib, vbt, vcn, vcp, vref and ctl, against under 1.4 mV on the schematic), and the SC CMFB, clocked in step with the carrier, turned that into an output common mode that moved about -78 mV/pF with dC. At +2 pF outp then fell to 1.11 V at its troughs, where the PMOS-only Ci switches stop conducting at -40 C, and Ci was cut from outp for 7% of each cycle. Replacing the two couplings with capacitors to avss in the extracted netlist (a diagnostic run outside CI with `signoff sim`) took the points from -3.567/+3.901 V to -3.678/+3.746 V. The order now puts outp between avdd and vocm and keeps both outputs away from the bias nets (ib to outp 0.08 fF, outp to vbp 0.27 fF). On a copy at that crossing, transfer_high then gave 1.846 mV/fF and 1.57% and transfer_low 7.337 mV/fF, and at ff, 85 C, 4.5 V with low passives the nonlinearity fell from 1.82 to 0.61%. What is left at the slow, cold, low-passive crossing is the Ci switches, which clip there on the schematic too: a diagnostic netlist with an NMOS beside each PMOS switch made the ±2 pF points symmetric (-3.577 and +3.570 V). That change is not taken: the switches that conduct during the noise bench must stay PMOS alone, because the kit's fully-on nfet_g5v0d10v5 has negative thermal noise (design review, finding 5), so a wider PMOS or a lower output common mode is the way to that margin.

**The unmerged extraction ran the frame bench past 30 minutes.** An early revision of the core, 410 fingers as Magic extracts them, had not finished frame at tt after 30 minutes, while the same layout with its fingers merged by layout/merge_fingers.py finished in 15.6 minutes beside seven other simulations. Both configurations sign off with the merged netlist. On the finished core the merged netlist still costs time: frame took 16.0 minutes in the CI run of ae03c36 against about 13 on the schematic, and a run outside CI at tt (`signoff sim signoff/karcv.toml frame --corner tt`) with nothing else on the machine had not finished after 16.5 minutes when it was stopped. The bench keeps its 40 ns step, and the overrun stands in signoff/pending.

**The gate-line resistor's nets merged with avss.** Its substrate tap first sat under the resistor, so the met1 straps from the ctl and ctlg contacts down to their tracks crossed the tap's met1. The tap now lies above the resistor and starts 6 um to its left, where the avss strap leaves it.

**Magic gave each Ci unit 10.8 fF from top plate to bottom plate on top of the MIM device.** Magic keeps the capm on a plane of its own that does not shield, so met4 over the bottom plate counts at 84 aF/um2 as if the top plate were not between them. With met4 covering the whole capm that is 4.3% of a 250 fF unit, which the extracted core would have simulated as extra Ci. Each unit now has met4 only on a 2 um x 2 um pad at its tab, with its via3 array there, and the extra capacitance is 0.72 fF a unit. The CMFB capacitors use the same pad.

**The Ci row coupled inp to the B-side bottom plates three times more than inn to the A side.** The inp and inn rails first ran only between the outermost tabs of their own side, and because the row ends in A units the inp rail passed every B plate while the inn rail missed two A plates (cirb to inp 1.22 fF, cira to inn 0.42 fF). Both rails and both range buses now span units 1 to 8 alike, which gives 1.22 fF and 1.13 fF.

**The gate-line resistor extracts as sky130_fd_pr__res_high_po_0p69, not as the generic model.** Magic's extraction section maps every 0.68 to 0.70 um wide high-po body to the kit's fixed-width device, and LVS accepts it against the schematic's res_high_po w=0.69. The two models differ, so at tt and l = 19.5 um the extracted resistor reads 9.98 kohm where the schematic reads 9.49 kohm (ngspice operating points of the two calls). The drawn body is 0.69 um x 19.5 um between the inner contact edges, and Magic reports l = 19.5.

**Each twin had different neighbours in the strap column.** The earlier order gave each input and output two quiet neighbours, but not the same ones as its twin: on the extraction of commit 8f9ed06, inp ran beside avss (106.0 fF, inn 29.8), inn beside avdd (81.8 fF, inp 2.0), outp beside vocm and avdd (88.8 and 91.4 fF, outn 1.2 and 8.5). avdd ripple then reaches one input only, and the supply bench (benches/supply.sp, avdd ripple at the carrier plus 2.75 kHz referred to the input) read 157 aF per mV at tt, ss_cold and ff_hot on that core. The four signals now repeat one pattern, avss on the core side, then the signal, then vicm or vocm, then avss again, so each twin has the same nets on the same sides out to the second strap. The column starts with avss at the core. avss, vicm and vocm appear more than once; each extra strap joins its net by a via2 wherever that net's tracks pass under it. In every channel a signal brings its two neighbours either side from the column order as shield tracks, and twin tracks run to the channel's end so both see the same length. Every coupling over 5 fF from inp, inn, outp or outn now matches its twin's within 9.4% (layout/twin_couplings.py on the extraction of commit 2a5a14b), and the supply figure is 3.0 aF per mV (datasheet). The shields add about 140 fF to each input and 60 to 120 fF to each output.

**The CMFB's switched nets coupled to one side of ctl and vref.** On 8f9ed06, cson ran beside ctl (59.3 fF, csop 0.2), cirb beside vref (58.7 fF, cira 0.3) and csin beside rst for most of the core (42.2 fF). The NMOS switch halves sat at the bottom of the core, 500 um from their PMOS halves and capacitors, so these straps ran the core's height. Both switch rows now sit together under the capacitors, each mirrored about its middle island, which is the CMFB's csip, ctl, csin switch; the ctl reset gate is split into one finger each side. In the strap column the CMFB group stands mirrored about ctl between two avdd straps, the range nets mirrored about vref, and rst and rstb run as a pair between quiet nets. On 2a5a14b csip and csin each have 40.0 fF to ctl, csop and cson under 1 fF, cira and cirb 0.5 and 0.1 fF to vref and nothing measurable to rst.

**The fixed Ci units had unlike neighbours.** In the row D A B A B B A B A D, cifa sat at place 3 and cifb at place 4, and cifa read 147.9 fF of wiring against cifb's 156.4, cira to cifb 16.6 fF against cirb to cifa 0.7. The row is now D A B B A B A A B D, with both sides' centroids at the middle and the fixed units at places 4 and 5. The B units take their tabs from the other third of the unit, so the whole row with its rails and buses is the same turned through 180 degrees with A and B exchanged. cifa and cifb read 110.2 and 112.1 fF, cira to cifb 0.8 fF and cirb to cifa 1.1 fF.

**The input pair's gates were fed from one end.** Each 100 um finger was reached through one poly contact a run, four a side for 40 fingers. The pair rows now have a poly bar at both ends of every finger, each finger contacted in both bars (two licons at the bottom under a met1 bar along the run, two at the top with a met1 strap of its own up to a gate track in the channel above). Estimated from the kit's sheet and contact resistances in its Magic technology file (poly 48.2 ohm/sq, 152 ohm a poly contact), one finger of W/L = 100 fed from both ends is 4820/12 = 402 ohm plus 38 ohm of contacts, so 40 fingers give about 11 ohm a side, against about 110 ohm before. With the pair's gm of 4.42 mS a side (an operating point at tt on the schematic) and gamma about 0.7, 4kTR is about 7% of the pair's channel noise power. The pair's channel noise is 62% of the CA's output noise power in the noise bench at tt, so the gate resistance adds about 4% of noise power, 2% to the resolution figure (0.0898 aF/rtHz at tt would read about 0.092), where the one-ended contacts added about 42% of power, 19%. The capacitance-only extraction does not simulate the gate resistance, so this share is an estimate from those sheet figures and the pair's operating point, not a simulation. The first top contacts held two mcons under a 0.32 um strap and failed 168 met1 enclosure checks in the KLayout deck; each top contact now has one mcon.

**The redrawn core lowered the output CMFB loop's phase margin.** cm_output at tt read 89.35 degrees on the core of 8f9ed06 and 77.2 degrees on the redrawn one, with the other blocks as schematics in both runs, and the crossover moved from 4.7 to 8.1 MHz. The loop gain at DC is unchanged (66.2 and 66.3 dB). The outputs' new coupling to vocm is not the cause: with the two outp/outn to vocm capacitors taken out of a copy of the extracted netlist the margin read 76.9 degrees. The cause was not isolated further. The margin is 76 to 78 degrees at the three corners with every block extracted, above the 55 of the row.

## Clock block (karcv_clkgen)

**ph1 and ph2 overlapped by only 0.2 ns at ss, -40 C, 5.5 V.** The non-overlap generator waited for the other phase through two fast inverters. Four inverters of L = 2 um in each feedback path give 1.3 to 2.2 ns of gap at that corner and at ff, 85 C, 4.5 V (standalone ngspice runs of the block).

**lo lagged the CA output by 7 to 15 degrees.** The plan's phase budget (at most 5 degrees between lo and the CA output's fundamental) was never built, and lo followed clk through two inverters, 0.6 degrees late. The CA's output lags the carrier by 7.5 degrees in the high range and 12.5 in the low at tt, and by up to 8.3 and 14.6 at 85 C (model_blocks runs at the crossings), so the in-phase factor cos(phi) moved by 2.2% over the corners in the low range and added to its spread. Each of lo's and lob's chains now has an RC of res_high_po and a 250 fF MIM unit, driven by a buffer and followed by a long inverter, and lo lags clk by 11.2 degrees at tt, 13.5 at ss_cold, 14.6 at ff, 85 C, 4.5 V with high passives and 8.3 at ff, -40 C, 5.5 V with low passives (the clkgen_lo block run and standalone runs of the block). The first cut hung 1 pF RCs straight on the level shifters' outputs ahead of the old inverters, and the supply current at tt rose from 1.693 to 1.757 mA (transfer_high), from the capacitors' charge and the crowbar current of inverters with slow inputs. The buffered chain with the small capacitor draws 12 uA in the block, against 5.4 uA before. The model takes the lag from the block run and adds it to the CA's phase.

## Input common-mode amplifier and bias (karcv_cmo, karcv_bias)

**The CMO's output stage pulled vocm down during reset.** At L = 0.5 um, DIBL let the output NMOS sink 274 uA against 155 uA from its PMOS source, and the 118 uA difference flowed into vocm through the reset gate. The output NMOS and first-stage loads moved to L = 1 um, which leaves 3.6 uA.

**The bias mirrors were 3% off.** L = 2 um NMOS legs with drains at 3.6 V and 1.1 V differ through channel-length modulation. L = 8 um brings the error to 1.1%.

**A longer CMO load mirror left the CMO output 1 V off vocm at release at ff_hot.** The noise bench run outside CI at dC = +2 pF on commit 44a6b18 gave 57.0 nV/rtHz at the CA output against 44.5 at 10 fF, most of the rise from the CMO's load mirror Xmn_lda/ldb (w=20 l=1), because the input common mode reaches the output through the sense capacitors' imbalance and 64% of the mirror's noise at 1 MHz was flicker. At w=40 l=2 the load needed more Vgs than the output NMOS (l=1) at the same current density, which then sank about 190 uA at reset against 150 uA and read 0.975 V at release at ff_hot (recovery, `signoff sim signoff/karcv.toml recovery --corner ff_hot`). At w=48 l=2 (W/L 24) release reads 0.114, 0.086 and 0.130 V at tt, ss_cold and ff_hot and the full-scale resolution 0.105, 0.089 and 0.117 aF/rtHz (noise bench, extracted core, before the demodulator change). The input loop's phase margin fell by about 5 degrees to 72.6, 83.3 and 64.6.

## Bias, CMO and demodulator layouts (karcv_bias, karcv_cmo, karcv_demod)

Each block is drawn by its own script in layout/ with the primitives of layout/primitives.py, and `make layout` extracts and merges it like the core. Figures are from scratch DRC and LVS runs of one cell and from `signoff sim` runs outside CI at the named corner on commit 2a5a14b's blocks.

**make deleted the GDS and the extracted netlist after each build.** With pattern rules from layout script to GDS to extraction to merged netlist, make treated the two middle files as intermediates and removed them, so the DRC and LVS runs that read the GDS found none. The Makefile marks both as secondary.

**The drawn CMO's input loop had 53 degrees at ff_hot.** With the CMO extracted, cm_input read 62.4, 74.6 and 53.0 degrees at tt, ss_cold and ff_hot against 70.5 at tt with its schematic. The extracted block adds 119 fF on the load mirror's gate (diode), 36 fF from the first-stage output to diode and 101 fF on the first-stage output, none of which the schematic's estimate held. Modelling the input devices as 20 um fingers instead of 10 um (another model bin, an edit of a copy of the merged netlist) changed nothing (52.8 degrees). On copies, Rz at 4.5 kohm gave 58.0 degrees, Cc at 1.25 pF 63.1, and both 68.0 degrees with the gain at 1 MHz 23.9 dB. Both are taken: Rz is 18 um long and each Cc unit 12.33 um square. cm_input then reads 78.5, 85.8 and 68.0 degrees and 24.2, 24.7 and 23.9 dB.

**The CMO's input row failed Magic's latch-up rule LU.3.** Its 16 fingers stood in one 29 um island with taps only at the ends. It is now two islands with a body tap between them and a dummy finger at each end of both halves. A dummy's gate must go to tail, as in the core: on avdd, netgen no longer drops it as a shorted device and LVS fails.

**The CMO's Cfb dummies put 61 fF of avss on each input.** Continuous avss columns under the dummy units and 2 um rails gave inp and inn 61 fF to avss each, and the twin check flagged them against each other. The dummy plates are now joined by a 1 um strip on their outer side and the rails and bars are 1 um wide, which gives about 37 fF a side and brings inp from 215 to 163 fF.

**The demodulator's pair needs an isolated p-well.** Each side's body is tied to its own source, so each sits in a deep n-well ring. The first ring put the n-tap on the outer edge of the nwell and failed the nwell overlap of the tap. The tap now sits in a ring from 1.1 um inside to 0.6 um outside the deep n-well edge. The ring's met1 on its top side then touched a track's via pad and shorted avdd to a drain, so the ring is contacted on met1 only on its left and right sides. Magic reports the p-well to deep n-well junction, about 195 fF on each source, as wiring capacitance to avdd.

**lob coupled 2.7 fF onto srcn only.** In the demodulator's first layout the quad gate channel's lob track ran beside the n-side source. avss shield tracks at both ends of the pair's channel bring it under 0.1 fF.

**The model bench gave no figure at ss_cold once the demodulator was drawn.** In the CI run of d7daa62 the downstream noise run's carrier run read -8.6e-24 V^2/Hz from the quad-gate pull-down xnb2, 1.9e-8 of the 4.5e-16 total, where a negative term is counted as zero only under 1e-9 of it; the kit gives that fully-on NMOS negative thermal noise at -40 C. On the schematic the term was negligible, because gp and gn reach the two outputs alike through the quad's overlap capacitance, which is common mode. The drawn block ran gp beside outp and gn beside outn, 17 fF each in strap column and channel, and since gp and gn are complementary that is a differential path from the gate lines, for the carrier edges as much as for the driver's noise. The twin check had paired gp with gn by name and passed it. The outputs now stand mirrored about avdd between two avss shield straps with gp and gn beyond them, and the quad's channel carries gp and gn at its row edge under an avss track. Each gate line then has 0.6 fF to each output, the same on both, and the model bench at ss_cold gives its figures (0.170 aF/rtHz, `signoff sim signoff/karcv.toml model --corner ss_cold`). layout/twin_couplings.py takes the gate lines with --alone, so they count as their own twins.

**Extracted devices lost their schematic names.** The downstream noise split names the devices ahead of the switching quad by their schematic names (xnt, xm1, xm2, xrdp, xrdn, xnb), and the extracted netlist numbers its devices, so the split would have found none of them. layout/merge_fingers.py now takes the schematic and gives each merged device the name of the one schematic device with the same terminals, model, length and total width; parallel schematic devices on the same nets keep the extracted name.

**The CMO's output PMOS was one 120 um finger.** The kit's pfet_g5v0d10v5 models are binned by finger width and stop at 100 um, so Xmp_out had no bin of its own. It is now two 60 um fingers on a shared drain (nf=2, ad=36 as=72 pd=121.2 ps=242.4), in the same bin as the 48 um tail, and Magic extracts it with those areas. cm_input on the extracted blocks (`signoff sim signoff/karcv.toml cm_input --corner CORNER`) reads 24.16, 24.75 and 23.91 dB and 78.7, 85.8 and 68.2 degrees at tt, ss_cold and ff_hot, against 24.16, 24.75 and 23.91 dB and 78.5, 85.8 and 68.0 degrees before, and recovery at tt gives a CMO release of 0.113 V.

**The merged netlists counted the tail junctions twice.** On a net that holds dummy fingers, Magic gives one dummy terminal the whole net's diffusion area and perimeter on top of the share every other finger already carries. The CMO's tail summed to 207.6 um2 against 112.8 drawn, and the CA's to 6336 um2 against 3258. layout/merge_fingers.py now gives that terminal only what the other shares leave out. The CA pair's body is its tail, so that junction has no bias and the CA's figures do not move; the CMO's input loop margin moved by about 0.1 degree.

**The output CMFB margin fell from 89 to 76 degrees with the symmetric core, and the old figure was the stray one.** cm_output at tt reads 89.0 degrees (crossover 2.8 MHz) with the core of commit 8f9ed06 and 76.4 degrees (7.7 MHz) with today's, both with today's other blocks extracted. Without wiring capacitance both cores give 79.5 degrees, and the schematic core 82.7. The difference is seven couplings of about 43 fF each in the old core, 299 fF in all, from the Ci bottom plates to the bias lines vbp, vcp, vcn and vbt. Adding them to today's netlist gives 88.7 degrees and removing them from the old one 74.7; cifa to vbp alone gives 94.3. cifa sits on outn through its fixed switch, so outn's common mode moved the tail source's gate, a second common-mode feedback path beside the SC CMFB. The strap order removed those couplings together with the carrier they put on the bias lines, so the 76 degrees is the loop itself, 21 degrees over the row. Runs were `signoff sim ... cm_output --corner tt` on scratch copies of the merged netlist; the core is unchanged.

**The demodulator's degeneration is below its budget.** The demod_gain bench runs karcv_demod alone into the filter's 20 kohm inputs and reads gm Rdeg as the source swing over the gate swing with lo held static. On the demodulator of commit 10f2143 it gives 13.4, 17.9 and 10.3 at tt, ss_cold and ff_hot (`signoff sim signoff/karcv_ca.toml demod_gain --corner CORNER`, extracted), against the 20 of the sensitivity-spread budget, so the conversion gain at full scale stands 7.4, 5.6 and 9.6% below 2/pi of its resistor ratio where 20 allows 4.76%. The pair runs at 140 uA a side in moderate inversion. The row demod_gain_loss is listed in signoff/pending.

## Demodulator and filter (karcv_demod, karcv_lpf)

**Demodulator gain was 18% low.** Body effect scaled the pair's transconductance by gm/(gm + gmb). The pair's body is tied to its source in a deep n-well.

**The pair's drains collapsed at each lo edge.** With lo and lob at 0 and avdd, both quad devices were off for a few ns around the crossing. The quad is driven through inverters with a strong pull-up and a weak pull-down, so it makes before it breaks.

**A 12 pF ripple capacitor across the demodulator outputs cost 4% of gain.** The make-before-break overlap shorted it at every edge. It was removed.

**The demodulator's resistive loads could not set its output common mode.** The filter's 20 kohm inputs dilute the loads. PMOS bleed sources of 65 uA carry most of the DC, and the output sits about 0.9 V above the filter's virtual grounds.

**The filter latched with both outputs at avdd.** The virtual grounds were pulled up through the feedback resistors and cut off the PMOS pairs. PMOS clamps from the tail node into the first-stage outputs, gated by the tail bias, prevent it.

**The high-range sensitivity read 1.845 mV/fF at ss, -40 C, 4.5 V with low passives, over its 1.84 limit.** Schematic run `signoff sim doc/crossings/karcv_crossings.toml transfer_high --corner ss_cold_lowrc` on commit 98fd2f4; the low range at the same crossing read 7.342 against 7.36. Low passives make Ci small, and at -40 C the demodulator's conversion gain rises with gm through its 2/(gm Rdeg) term, so the chain stood 16.5% above tt there, while the ff, 85 C, 5.5 V high-passive crossing stood 12.1% below. The design centre had been set on the three sign-off corners only. The demodulator's degeneration resistor is now 0.9% longer (l = 182.9 um, about 21.0 kohm), which lowers the chain gain by about 0.8% and centres both ranges between those two crossings: the same runs on the work tree after the change give 1.831 and 7.289 at ss_cold_lowrc, 1.381 and 5.473 at ff_hot_highrc, and 1.572 and 6.247 at tt, where frame's whole-frame gain reads 1.545 mV/fF. The margins left are 0.5% at the top of the high range and 0.6% at the bottom of the low range; narrowing the spread itself needs a larger gm Rdeg in the demodulator.

**Nonlinearity read 0.67% of full scale at ff, 85 C, 4.5 V with low passives, over the 0.5% stretch goal (the 2% row is met).** Schematic run `signoff sim doc/crossings/karcv_crossings.toml transfer_high --corner ff_hot_low` on commit 98fd2f4: both ±2 pF points fall 1.4 to 1.7% short of the line through the ±1 pF points. At that crossing the CA's differential output sits 0.33 V below zero with dC = 0, so at ±2 pF its negative peak reaches -1.45 V at the demodulator's input, past the 1.4 V the degenerated pair is sized for. A diagnostic deck of the demodulator and filter alone (run outside CI with `signoff sim` at ff_hot_low and ff_hot, not kept in the project) lost 2.0% at a 1.14 V peak with that 0.33 V offset and 0.9% without it, and 1.0% and 0.7% at 5.5 V, so the loss grows with the offset and at the lower supply. Not mended: the CA's offset belongs to karcv_ca, and widening the demodulator's range moves every corner. It stays in signoff/pending.

**The extracted core missed the sensitivity window at three crossings.** `signoff sim doc/crossings/karcv_crossings.toml BENCH --corner CORNER` with the extracted karcv_ca (doc/crossings.md, runs on 2026-12-23 over commits 75d19e8 to 42849e1, between which the decks, netlists and layout did not change) gave a low-range sensitivity of 7.466 mV/fF at ss, -40 C, 4.5 V with low passives, 5.382 at ff, 85 C, 5.5 V with high passives and 5.437 at ss, 85 C, 4.5 V, against 5.44 to 7.36, and at the first of these the high range read 1.854 mV/fF with 3.44% of full scale nonlinearity. The schematic core gave 7.289, 5.473, 5.531, 1.831 mV/fF and 0.45% there. The expansion at ss, -40 C came from outp's strap beside the bias nets (see the charge amplifier layout notes), and the strap-order change of commit 983a060 mended it: the same crossings then give 7.337, 5.387 and 5.448 mV/fF in the low range and 1.846 mV/fF with 1.57% in the high range. Two misses are left, the low range at ff, 85 C, 5.5 V with high passives (1.0% under) and the high range at ss, -40 C, 4.5 V with low passives (0.3% over). The low range then spans 5.387 to 7.337 mV/fF over the crossings, a ratio of 1.362 against the window's 1.353, so no trim of the chain's gain mends both ends; the spread has to shrink (the demodulator's gm Rdeg, and the Ci switches' margin at -40 C). The NMOS halves on the Ci switches, the new demodulator and the filter's gain later closed both misses (doc/crossings.md).

**The rate channel resolved only 0.33 aF/rtHz at tt.** The charge amplifier alone gives 0.090, but the demodulator and filter added 118 nV/rtHz at the filter input (model bench block runs in the CI run of 983a060). The demodulator had one tail source a side with its degeneration resistor between the two sources, so each tail's noise current went straight into its own side, flicker included (its corner sat at 0.6 MHz at tt). Those tails were 69% of the downstream power and the PMOS bleed sources on the outputs another 18%. The demodulator now has one 280 uA tail feeding both sources through equal 6.07 kohm resistors, so the tail's noise is common mode, and the bleed sources are gone. The downstream figure is 40.8, 37.5 and 42.5 nV/rtHz at tt, ss_cold and ff_hot in the model bench of the CI run of 801bd51, and the rate channel resolves 0.185, 0.170 and 0.194 aF/rtHz.

**The first shared-tail sketch left the pair 0.41 V of headroom at ss, -40 C, 4.5 V.** With 13.8 kohm loads and 230 uA, the outputs sat at 2.66 V against the 2.25 V input common mode, and each output dips by its carrier swing at the full-scale peak, so the pair's gate rose 1.07 V above its drain and the gain at full scale with the CA's worst offset fell 3.2% below its small-signal value (a development copy of the demod_range deck, `signoff sim` at ss_cold on a scratch copy). Loads of 10.8 kohm raise the output common mode to 2.78 V there. demod_range at ss_cold now reads 0.92 V from gate to drain at the worst instant, and the gain at full scale on the CA's worst offset is 0.8% under its small-signal value.

**A 230 uA tail made the high range 0.85% nonlinear at ff_hot.** transfer_high at ff_hot on a scratch copy read 0.852% of full scale against the 0.5% stretch goal (0.313% before), with the ±2 pF points 2% short of twice the ±1 pF points. The linear range of a degenerated pair grows with the drop across each degeneration resistor, and at ff_hot the resistors are low and gm is lowest. Doubling the pair's width changed the demodulator's cubic term by 6%, while 280 uA in place of 230 uA cut it by 42%. The tail is 280 uA. demod_range now reads 0.69% compression at full scale at ff_hot and 1.2% with the CA's worst offset (0.33 V), and 1.7% at ff, 85 C, 4.5 V with low passives.

**The pair's width did not narrow the demodulator's gain spread.** The conversion gain moved from 0.693 at ff_hot to 0.726 at ss_cold with w=400 pairs, and by about the same with w=200 or w=600 l=0.5. With lo held static the transconductance gain is 1.102, 1.084 and 1.063 at ss_cold, tt and ff_hot, and the switched gain is 2/pi of it to four places at every corner (demod_range, switching_ratio 0.6364 to 0.6366), so the switching adds nothing to the spread. The resistor ratios are the same at every corner to 0.02%, which leaves 1/gm against the degeneration. The spread is now 0.677 to 0.702, ±1.8%, against ±2.3% before.

**With the quiet demodulator the filter became the largest noise term.** A sketch with the old filter gave 43.6 nV/rtHz at tt, of which the filter's resistors and first-stage pair made about 70%, the second integrator's 79 kohm input resistor the largest single pair of terms. Referred to the filter input, that resistor's noise scales with its value over the damping resistor, so it is now 33.5 kohm with an 80 pF integrating capacitor in place of 40 pF, which keeps the pole frequency and Q (fitted 46.3 kHz and 0.760 at tt in the CI run of 801bd51, against 46.4 kHz and 0.762 before). The feedback resistor sets the DC gain, 4.73, which centres the sensitivity with the demodulator's lower gain of 0.69. The filter's phase margins are unchanged (stability in the CI run of 801bd51, 87.7, 97.0 and 81.6 degrees at tt, ss_cold and ff_hot, against 88.1, 97.2 and 81.7 before).

**The downstream run gives no figure at ss, -40 C, 5.5 V.** At that crossing the filter's blanking gates Xng3p and Xng3n, fully on at Vds = 0, give -5e-18 to -8e-18 V^2/Hz (`signoff sim doc/crossings/karcv_crossings.toml model_blocks --corner ss_cold_high` on scratch copies, with the old filter too), too large to count as negligible, so the block runs withhold the figure as they must. The sign-off corners are not affected. Not mended: the model bench does not run at the crossings.

**The transistor offset spread widened from -14.5 to 17.0 fF to -18.5 to 18.0 fF.** Offset bench, 30 samples at tt, CI runs of 983a060 and 801bd51. The new demodulator's loads are 10.8 kohm of res_high_po 2.85 um wide, 268 um2 each against 1120 um2 before, and its degeneration resistors 148 um2, so their mismatch is larger, and the offset budget asked for at least 750 um2 a load. The row was met with 1.5 fF to spare; the loads' area is mended below.

**The offset spread came from the demodulator's loads.** Seeded operating points of the bias, demodulator and filter with the kit's mismatch (100 samples at tt, schematic, lo held high and then low so that everything ahead of the quad cancels in the mean of the two) put the loads' term at 19.9 fF at 3 sigma referred to the input. The kit's res_high_po coefficient (2.06% over the root of the area in um2) gives 17.9 fF for 268 um2 bodies. The filter and the rest of the demodulator add about 5.5 fF, and the pair and degeneration nothing at DC, since the quad chops them. Each load is now four of the same bodies, two in parallel in series with two in parallel, so it keeps its 10.8 kohm at 1072 um2, and the loads' term falls to 7.9 fF. The offset bench read -9.86 to 8.95 fF (`signoff sim signoff/karcv.toml offset --corner tt --samples 30`, extracted blocks, the 135 us deck, with the constant-gm tail of commit ba9effc), against -15.6 to 18.1 fF before. With the tail mirrored from ib again (commit c9f6c4b, 140 uA a side) the same runs give 8.7 fF for the loads and 11.0 fF for the demodulator and filter together, and the offset bench reads -13.0 to 9.7 fF in the CI run of fd12f29.

**The high-range sensitivity fell 2.7% from -40 to 85 C.** transfer_high at tt read 1.6268 mV/fF at -40 C and 1.5822 mV/fF at 85 C (`signoff sim signoff/karcv.toml transfer_high --corner tt --at temp=T`, extracted blocks), -219 ppm/C end to end. The block runs (`model_blocks --corner tt --at temp=T`) gave the demodulator's conversion gain as 0.6981, 0.6898 and 0.6836 at -40, 27 and 85 C, while the CA's gain rose 0.5% and the filter's moved 0.05%. The tail was a fixed 280 uA mirrored from the 10 uA at ibias, so the pair's 1/gm, 6 to 8% of the degeneration, grew with temperature while the resistor ratios stayed put. The tail now comes from a constant-gm loop on a res_high_po body of the degeneration's width, and the current at ib only starts the loop. A static-lo operating point of the demodulator schematic into the filter gives its DC gain as -2.1% from -40 to 85 C with the old tail and -0.03% with the loop. What is left is compression at -40 C, where the loop gives 190 uA and the +/-2 pF points fall 1.2% short (0.49% of full scale at tt and -40 C, against 0.19% at 27 C).

**A 280 uA tail from the constant-gm loop took the pair out of saturation at ff_hot.** The loop's current goes as 1/(mu R^2), so with low resistors at 85 C it reached 440 uA. The demodulator's output common mode fell from 3.90 to 3.29 V, demod_range at ff_hot read 3.4% compression at full scale with the CA's worst offset (gate 0.89 V above drain), transfer_high at ff_hot read 1.10% nonlinearity, and the model bench read 3.75% against its 3% row. Schematic demod_range runs with the loop resistor at 96 and 104 um bracketed the choice: the longer resistor relieves ff_hot (1.60 down to 0.75% compression with the offset) and costs linear range at ss_cold (1.27 up to 1.91%). It is 100 um, which gives 245 uA at tt, 202 uA at ss_cold and 383 uA at ff_hot, and demod_range reads 0.94% at ff_hot and 1.55% at ss_cold with the CA's worst offset, against 1.20% and 0.79% with the old tail.

**The constant-gm tail broke three rows at the crossings.** With the tail from the constant-gm loop (commit ba9effc), `signoff sim doc/crossings/karcv_crossings.toml transfer_high transfer_low modes --corner CROSSINGS` on commit 6637f60 gave a high-range nonlinearity of 2.04% at ff, 85 C, 4.5 V with low passives against the 2% row (1.82% and 0.81% with the mirrored tail on earlier releases), a high-range sensitivity of 1.8416 mV/fF at ss, -40 C, 4.5 V with low passives against the 1.84 top, and a low-range sensitivity of 5.382 mV/fF at ss, 85 C, 4.5 V against the 5.44 floor. The loop's current goes as 1/(mu R^2), so at low resistors and 85 C it rises to about 400 uA, the loads drop more, and at 4.5 V the pair leaves saturation at the full-scale peak; the spread of the gain over the crossings also grew, from a ratio of 1.305 to 1.332 in the high range against the window's 1.353. The tail is mirrored from ib again, and the four-body loads stay. The scale-factor drift is back at about -220 ppm/C and stands in signoff/pending. A tail that is only partly constant-gm, which would trade some drift for linear range at the hot, low-supply corners, was not tried.

**The demodulator range record gave no figures on its first runs.** Its deck saved only the transient's nodes, so the operating point's vectors were missing, and after the transient the DC gain, made in the operating point's plot, was out of reach. The deck now saves v(xzero.vocm) as well and reads op1.dc_gain from the transient's plot.

**With lo lined up, the high range read 1.8439 mV/fF at ff, -40 C, 5.5 V with low passives, over its 1.84 top.** Lining lo up raised the low range by about 3% and the high range by about 1% (transfer_high and transfer_low at the sign-off corners and crossings, `--out build/cross/a2_tr`, on the work tree before commit 9af658e), and the crossings then spanned 1.3998 to 1.8439 mV/fF in the high range and 5.5607 to 7.3032 in the low. The filter's feedback resistors are 1.2% shorter, which takes its DC gain from 4.76 to 4.70 and leaves 1.4 and 1.0% at the high range's floor and top and 1.0 and 2.0% at the low range's (doc/crossings.md). A calculation that scaled lo's lag in those runs' figures by the cosines of the CA phases from the block runs gave the widest common margin for lags between about 9.5 and 12.7 degrees at tt, so the RC was left as it is.

## Model and its block runs

**The block runs gave no model parameters at ss_cold.** The downstream .noise run holds lo static, so one pull-down of the demodulator's quad-gate drivers is a fully-on nfet_g5v0d10v5 at Vds = 0, and at -40 C the kit gives it -1.9e-50 V^2/Hz (`signoff sim signoff/karcv.toml model --corner ss_cold`, 2026-12-23). Holding lo the other way moves the term to the other driver. That gate node has no path to the output, so a negative term smaller than 1e-9 of the summed positive terms is now counted as zero and named in a note, and any larger negative term or NaN still voids the run. The noise bench keeps its strict rule, since it has no such device.

**A static-lo .noise put 0.8 uV/rtHz of downstream noise at the filter input.** Almost all of it was flicker noise of the demodulator's tail sources at 2.75 kHz, which the switching quad moves up to the carrier in operation. The devices ahead of the quad (tails, pair, degeneration and tail reference) are now taken from a second .noise at the carrier plus 2.75 kHz at the demodulator output, and the rest from the 2.75 kHz run divided by the filter gain. The figure is still 118 nV/rtHz at tt, mostly the tails' white noise, against the 42 nV/rtHz that the design's noise budget then allowed (45 in the README's design budgets now). It makes the system resolution 0.33 aF/rtHz at tt against 0.090 for the charge amplifier alone (the resolution row counts the charge amplifier only, and is met). The shared-tail demodulator described under the demodulator notes later mended it.

**The model offset bench lost two samples of three.** In a mismatch sample the CA's AC block run put the CMO output within 0.5 V of a rail, and the operating-point check withheld the figures (`signoff sim signoff/karcv.toml model_offset --samples 30`, 20 of 30 samples). The DC servos hold the inputs at vicm through Ci with a gain of 1000, and the CMO's own offset of a few mV, times that gain, then drives its output to the rail. In operation the reset leaves the CMO balanced and the input common mode takes up its offset. The model offset bench now runs the gain chain's block runs with the kit's mismatch off and only the Cfb run with the sample's own, since the model's input-referred offset is the Cfb term alone. All 30 samples then give a figure.

**The demodulator's block run held each model bench for 45 s.** It ran three copies of demodulator and filter for 80 us with a 5 ns step. At 10 ns it takes 27 s, and at tt the conversion gain moved by 0.02%, the cubic term by 0.1% and the filter gain by 0.002%.

**The CMO without its reset passed every row.** With the reset gates of karcv_cmo commented out on a copy, recovery at tt still read a carrier error of 1.4e-4%, because with no mismatch the CMO's level only sets the input common mode (design review, finding 16). Its output at release read 1.99 V against vocm's 2.50 V. The recovery bench now prints the largest distance of the CMO output from vocm at the six releases, judged by a row of its own (at most 0.2 V, the release window of design review finding 1). The first version took vocm at the release instant, where vocm dips as the gates open, and read 0.18 V on the intact circuit; the mean of vocm over the run gives 0.135, 0.115 and 0.135 V at tt, ss_cold and ff_hot, and 0.52, 0.23 and 0.78 V without the reset.

**Each model offset sample repeated the whole gain chain.** The gain chain's block runs are identical with the mismatch off, and one Cfb run went unused, which cost about 19 CPU-minutes for 30 samples. A sample now runs only the Cfb run with its own mismatch and the matched high-range CA run, and the model runs on a placeholder chain (no cubic term, a 200 kHz filter) whose gains cancel in the input-referred offset. At seed 1 the 30 samples gave -1.8914 to 1.9720 fF against -1.8929 to 1.9735 fF before, the largest change on one sample 0.001 fF, in 2.0 CPU-minutes against 19.2 (`signoff sim signoff/karcv.toml model_offset --corner tt --seed 1 -j 1`, before and after on commit 44a6b18's circuits). The old figure had depended by about 0.1% on the demodulator's cubic term and on how far the filter had settled in its window.

**The model read 1.7, 1.2 and 2.3% above the transistors.** The CA's block run took its gain from one AC run at dC = +10 fF, and the extracted CA also gives an output at dC = 0, 0.118 + 0.249j fF in units of its own gain at tt, which that run counted as signal. It read the gain 1.2% high and the phase -6.00 degrees instead of -7.42, so the in-phase gain was 1.5% high. The whole-circuit run steps between -2 and +2 pF, where the term cancels. ca_ac.sp now runs the sensor at +10 and -10 fF and takes the gain from their difference, and runs each range's full scale both ways as a check, whose in-phase gain is within 0.007% of the small pair's. On the same netlists the model bench gives 0.187, 0.042 and 0.59% at tt, ss_cold and ff_hot, against 1.629, 1.139 and 2.234% with the single run (`signoff sim signoff/karcv.toml model --corner CORNER`, extracted blocks, the transistor figure from the 170 us two-point deck). The low range's model sensitivity agrees with a +/-0.5 pF whole-circuit run within 0.29, 0.05 and 0.82%, against 1.96, 1.30 and 2.79% before. The model offset's CMO term now comes from the mean of the pair and moved by 2e-6 of itself.

**The drawn CA turns the inputs' carrier common mode into 0.12 fF in phase and 0.25 fF in quadrature.** At 1 MHz the input common-mode loop leaves about 2% of the carrier on inp and inn (1.18 + 1.56j % at tt, AC probe of the model's CA deck), and vicm carries about 1%, because the sensor's current returns through the bias's output. inn has 19.8 fF more wiring than inp (767.8 against 748.0 fF), spread over its large neighbours: 5.4 fF more to avss, 5.2 fF more to its pair drain db than inp has to da, 5.2 fF more to tail and 3.7 fF more to vicm. avss and the folding nodes stay still, so the extra capacitance to them takes a charge of that capacitance times the inputs' common mode, and the extra to vicm takes it times vicm's difference from the inputs, which is almost all quadrature. On scratch copies of the extracted netlist at tt, balancing the input couplings to avss took out 0.058 + 0.089j fF, to da and db 0.054 + 0.087j fF, and to vicm 0.001 + 0.067j fF, while tail, the Ci nets, the outputs, vocm and avdd each moved it by under 0.003 fF. With every twin coupling set to its pair's mean, 0.012 - 0.004j fF was left, the same as with no wiring at all. Each pair is within the twin check (at most 3.1% apart), and the term is fixed: in phase it is a static input of about 0.12 fF, far inside the offset row, and the demodulator rejects most of the quadrature part. The layout is unchanged, and where inn's extra wiring lies in the drawing was not traced.

**The model's linearity record read its first point before it settled.** model/records.py took the -2 pF (-0.5 pF) point over 20 to 100 us, the first 20 us of valid, while the stimulus holds that point until 250 us and the output settles to 0.05% of full scale by about 95 us. `make model-records` on commit 6637f60 gave 0.276 and 0.275% of full scale, and the same traces read over 170 to 250 us gave 0.228 and 0.221%. The first point now uses the same window as the others (the last 80 us of its hold), and the record of commit c9f6c4b reads 0.155 and 0.151%.

**The block runs gave no parameters at tt, -40 C.** `signoff sim signoff/karcv.toml model_blocks --corner tt --at temp=-40,27,85` (commit 6637f60, and again on c9f6c4b) voided its CA noise run and its downstream noise run at -40 C: the NMOS halves of the Ci switches (-6.7e-20 to -2.3e-19 V^2/Hz) and the filter's blanking gates (-3.0e-18 V^2/Hz) read negative thermal noise, 2e-5 to 9e-5 of the positive total against the 1e-9 that is counted as zero. ss_cold, also at -40 C, passes in CI. The gain runs completed, and the drift table in the datasheet reads them from their run folders. Not mended: the scale-factor drift is a figure outside CI, and the noise rule stays strict.

**The model read 87.8% off the transistors at ss_cold in its first CI run with lo's lag.** The clkgen_lo block run took the third rising and falling edge of each signal from time zero, and at ss_cold, with dvdd at 1.62 V, the level shifters started in the other state, so lob's counted edge came a cycle early and the lag read -76.3 degrees (CI run of commit 5657c4d, which also read 1.02 aF/rtHz for the rate channel there). Each edge is now searched from 50 ns before its clk edge in the fourth cycle, and the block run gives no parameters for a lag outside 0 to 45 degrees. The model bench then read 0.068% at ss_cold and 0.629% at ff_hot (`signoff sim signoff/karcv.toml model --corner ss_cold,ff_hot`).

## Recorded failing case

**The carrier centred on 0 V (design review, finding 2).** `make carrier-dc` runs transfer_high with the proof mass's carrier on 0 V instead of vicm, so 1.5 V of DC sits across each sense capacitor and every step of dC leaves a baseband charge on Ci. At tt (schematic, `signoff sim signoff/karcv.toml carrier_dc --corner tt` on commit 3e37f40) the -2 pF point reads -3.17 V as it should, the -1 pF point already -0.86 V, and from 0 pF on the output stays near -0.04 V, because the CA outputs have clipped (largest excursion 2.79 V from vocm). Sensitivity reads 0.71 mV/fF and nonlinearity 65% of full scale. This is why vicm is a pin that the carrier driver follows, and why every bench steps dC at carrier zero crossings.
