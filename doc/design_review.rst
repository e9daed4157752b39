Design review
=============

The plan was read against the specification before any block was designed, again after the first
sequencer RTL existed, and a third time against the landed netlists and decks before the core was drawn
(lines 14 to 18). Lines 19 to 22 are repairs that a reading of the whole-circuit benches asked for, lines 23 to 31 come from a reading of the built design for noise, gain spread, faults and tests, lines 32 to 34 from a reading of the drawn core's extraction, and lines 38, 40 and 41 from a reading of the drawn blocks, the model bench and the CI run for CI time, the model's agreement and the offset's margin (lines 35 to 37 and 39 belong to the trim mode, not built yet), and line 42 from a crossing run. Each
line below is a case that broke the plan as first written. The plan was fixed
before design, so the fix column describes what the circuits, logic and benches now do. A run named in
the last column is the one that exercises the case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the CA inputs reset to vicm, the CMO sees zero input and runs open loop on its own offset
       during reset, and can leave each reset far from vocm, where its antiphase drive clips. Runs of a
       copy without the CMO's reset gates show only the release level move: at tt the CMO output sits
       0.52 V from vocm at release, while transfer_high reads 1.5958 against 1.5955 mV/fF and startup
       70.97 us (extracted core, ``signoff sim signoff/karcv.toml BENCH --corner tt`` on scratch copies
       with and without the patch, taken during the final gain trim), because a nominal run has no
       offset to rail on.
     - blocks the sensitivity rows
     - The CMO is reset with the CA: output tied to vocm, first stage held at its balanced point, released
       on the same edge.
     - recovery (three frames a range, own row cmo_release: the CMO output at most 0.2 V from vocm at
       each release, every corner); startup; the planted fault cmo_no_reset, which that row catches
       (0.52, 0.23 and 0.78 V at tt, ss_cold and ff_hot on a patched copy, extracted core, run outside CI with ``signoff sim signoff/karcv.toml recovery --corner CORNER``).
   * - 2
     - The carrier had no DC level and vicm had no pin. A carrier on 0 V leaves 1.5 V across Cs, so
       every step of dC leaves a baseband charge on Ci and the CA clips by the second transfer point.
     - blocks sensitivity, nonlinearity and frame rows
     - vicm is an output pin that the carrier driver follows. Benches drive vicm + 0.5 V sine and step
       dC only at carrier zero crossings or in reset.
     - transfer_low and frame print the largest CA output excursion from vocm (ca_excursion_v);
       carrier_dc is the recorded run with the carrier on 0 V (result in doc/design_notes.md).
   * - 3
     - The MIM spread counted only the area term. With the edge term a 250 fF unit reads 283.5 or
       218.7 fF, and the old design centre failed sensitivity at ss_cold. The crossover formula also
       left out Ci's own load.
     - blocks the sensitivity rows at ss_cold
     - Design centre 1.576 and 6.30 mV/fF, square Ci units, corrected crossover formula, gm of at least
       4 mS and at most 0.6 pF of extra load per CA output.
     - transfer_high and transfer_low at every corner; stability prints the crossover in both ranges.
   * - 4
     - AC and noise benches had no DC operating point: the SC CMFB node, the CMO output and the CA
       inputs touch only capacitors.
     - blocks loop and stability rows
     - Bench-only resistors of 1 Tohm or more close those loops; each AC and noise deck prints its
       operating point and prints no figure when it is off.
     - noise, cm_input, cm_output and stability at every corner.
   * - 5
     - In the high range the range switches and the frozen SC CMFB switches conduct during .noise, and
       the kit's fully-on nfet_g5v0d10v5 has negative thermal noise.
     - risks a false resolution pass
     - Those switches are PMOS alone. The noise deck prints every device term and no resolution if one
       is negative or not a number.
     - noise at every corner.
   * - 6
     - The hand-run crossings left out fast and hot at low supply, and slow and cold at high supply with
       low dvdd (level-shifter contention).
     - specification requirement
     - Both are in the list of crossings, with slow and hot and the passive cross corners.
     - each block's shortest bench and startup, run once at each crossing (doc/crossings.md), and
       the whole-circuit transfer_high, transfer_low and modes on commit 98fd2f4; the whole-circuit
       offset and frame benches at the crossings are still open.
   * - 7
     - A multiple-feedback filter loses its state when blanked, so the output is wrong when valid rises
       and a startup figure timed on valid would pass.
     - risks startup silently
     - Two-integrator biquad whose blanking gates open its resistors at the virtual grounds, so it
       holds. startup is timed on outp - outn.
     - startup at every corner; frame prints the output error where valid rises.
   * - 8
     - The noise budget after the demodulator did not add up (multiple-feedback capacitors of hundreds
       of pF, unchopped filter flicker), and square-wave demodulation folds odd-harmonic noise.
     - no row
     - Biquad with about 20 kohm input resistors and 40 pF capacitors, large PMOS filter input pairs,
       stated allowances of 27 and 32 nV/rtHz. The system figure will come from the model.
     - the model bench's downstream .noise of demodulator and filter at 2.75 kHz, every corner, added
       by the model. It reads 118 nV/rtHz at tt against the 42 nV/rtHz allowed, so the system
       resolution is 0.33 aF/rtHz at tt (doc/datasheet.md), listed in signoff/pending.
   * - 9
     - The range gates could move on the same clk edge that starts the reset, and the SC CMFB needs
       about 20 cycles to charge at power-up.
     - other
     - range_q moves on the falling clk edge inside count 0; rst_n is held low for at least 32 cycles.
     - startup holds rst_n for 32 cycles; seq_bench checks that range_q moves only on a falling edge
       inside count 0, at RTL and, through seq_flow, on the routed gate netlist.
   * - 10
     - At this input device's inversion level the noise optimum is nearer 2 pF of gate than 4 pF.
     - other
     - Not taken, because the specification asks for an input pair near a third of the rest of the
       node. The crossover is met with gm and a light output load instead.
     - noise; the crossover printed by stability.
   * - 11
     - Resolution and the output CMFB phase margin must hold on the extracted core, but only the
       schematic configuration judged them. Layout capacitance on the input node or the CMFB node
       could break both with every configuration green.
     - misses binding rows at release
     - The drawn core's configuration judges resolution and both common-mode loops, gain and phase
       margin, at all three corners, and the drawn karcv_ca takes its layout key in the schematic
       configuration too.
     - noise, cm_input and cm_output on the extracted karcv_ca in both configurations (CI).
   * - 12
     - valid rose at count 17 while the filter still held the old output. After a range change at
       0.5 pF the held 0.79 V is up to 75% short of the new 3.15 V, and after rst_n or with a moving
       2.75 kHz input the held value is also stale.
     - wrong output marked valid
     - valid is asserted from count 48 to 511, so the filter has 31 cycles after the blank to settle.
     - modes (range change at 0.5 pF and two reset releases, own row valid_settled at most 1%, every
       corner); frame prints the error where valid rises with a moving 2.75 kHz input.
   * - 13
     - amp_rst, blank and valid were decoded from the count with gates. A carry can pass through count
       0 for a moment and fire the reset gates in mid-frame.
     - random loss of a frame in silicon
     - Every output is a flip-flop loaded from the decode of the next count.
     - frame checks the period and blanking at the switches; seq_bench compares the outputs cycle
       by cycle at RTL, and seq_flow runs the same bench on the routed netlist (6_final.v) with the
       kit's cell models, with rows of its own for failures and unknown outputs.
   * - 14
     - Magic extracts every finger as its own transistor, so the drawn karcv_ca has 364 instances where
       the schematic has 66, and every whole-circuit bench slows down. The frame bench, 13 minutes on
       the schematic, would pass its 15-minute bound.
     - frame rows time out, CI past its aim
     - layout/merge_fingers.py merges the extracted parallel fingers back into nf instances and keeps
       every extracted capacitor (364 fingers to 59 instances, 717 capacitors). Both configurations
       sign off with ``extracted`` pointing at the merged netlist, which must still match the
       schematic and hold Magic's capacitance.
     - frame at tt on an early revision of the drawn core (410 fingers), outside CI with ``signoff sim``
       beside seven other simulations: 15.6 minutes on the merged netlist, and not finished after
       30 minutes on Magic's own. The CI run's time for the frame bench is in the README.
   * - 15
     - A circuit slip planted in spice/karcv_ca.spice alone changes nothing that is simulated once the
       core is drawn, because the benches run the extracted layout. It only fails LVS.
     - a planted fault that catches nothing it claims
     - Circuit faults go in blocks that stay schematic. The second circuit fault returns the CMO's
       Miller capacitors to a wrong node.
     - cm_input on a patched copy (tests/faults/cmo_miller_wrong_node.patch, Miller capacitors on vocm),
       run outside CI with ``signoff sim``: pm_deg 24.3, 25.1 and 22.9 at tt, ss_cold and ff_hot; the fault
       entry in signoff/karcv.toml.
   * - 16
     - With no mismatch the CMO sets only the input common mode, so a CMO without its reset may pass
       every row, and model agreement cannot catch it.
     - the faults check fails
     - The fault that moves the model's figure is a slip outside the model's block runs that
       changes the whole circuit's gain, lo and lob swapped at the clock block's outputs. The
       CMO-reset slip is kept because the recovery bench's CMO level at release, now a row of its
       own, catches it.
     - the model bench on the lo/lob patched copy, run outside CI with ``signoff sim`` at tt, ss_cold and ff_hot (model against
       the extracted core): sens_error_pct 200.7, 200.0 and 201.2 (the transistor sensitivity changes sign); the fault entries
       lo_lob_swapped and cmo_no_reset in signoff/karcv.toml.
   * - 17
     - Swapping the straps of two input-pair segments leaves four identical segments a side, so LVS
       matches and no simulation sees it. Under a layout fault only nets labelled in the top cell
       keep their names, and the stability bench also reaches cifa, cifb, cira and cirb.
     - the layout fault catches nothing
     - The planted layout slip straps one side-A island's gates to inn while its drains stay on da.
       Every port and every inner net that a bench names is labelled on metal in the top cell (ctlg
       on its met1 contact pad, the rest on met3).
     - lvs on the patched layout, run outside CI on a patched copy (LVS reports one more PMOS than the
       schematic and inn on an extra gate); the fault entry in signoff/karcv_ca.toml.
   * - 18
     - The model's offset was to come from Cfb mismatch in block runs, but the model bench runs once a
       corner with no seed, where every Cfb unit is exactly equal.
     - a model parameter that no run gives
     - A second command bench, model_offset, runs 30 seeded samples at tt, each reading its Cfb
       values from a short CMO run. At the corners the model's offset is zero and says so.
     - model_offset, 30 samples at tt, own row model_offset beside the transistor offset row.
   * - 19
     - cm_output and stability stood an ideal source and two ideal 4 pF capacitors where karcv_cmo
       belongs, with ideal vicm, vocm and bias currents, so the CMO's output impedance, its Miller
       network and the bias block never loaded the loops that those benches judge.
     - risks a false pass of the loop rows
     - Both decks instantiate karcv_bias and karcv_cmo as noise and cm_input do (stability gives each
       of its two charge amplifiers its own), the proof mass follows the bias block's vicm, and the
       demodulator loads return to an ideal avdd/2 in place of the filter's virtual grounds.
     - cm_output and stability at every corner. Schematic runs ``signoff sim signoff/karcv.toml
       BENCH --corner CORNER`` on commit 98fd2f4 with this change and the demodulator retrim in the
       work tree, at tt, ss_cold and ff_hot: gain_dc_db 69.3, 68.1, 69.5 (66.8, 65.6, 67.2 in the sign-off
       run of commit ed9b77f), pm_deg 83.7, 84.6, 84.0 (82.3, 83.3, 83.1), ca_pm_deg 64.3, 65.3, 60.6
       (64.3, 64.5, 62.1), lpf_pm_deg 88.1, 97.2, 81.7 and lpf_cm_pm_deg 76.7, 79.3, 74.0 (as before);
       every operating-point check passed.
   * - 20
     - The DC closures were written out four times and had drifted apart: cm_input servoed the CMO
       output to vocm through the inputs and left gmin at its default, and cm_output and stability
       had no CMO output to close.
     - risks unlike operating points between the loop, stability and noise benches
     - One include holds the closures (Cfb, each Ci, the CMFB control node, gmin 1e-16) as a
       subcircuit, one instance for each charge amplifier; a second include, read inside each
       deck's control section after each op, prints inp/inn, the CMO output, the CA outputs and the
       CMFB control node, and withholds every figure if the inputs are off vicm by more than 20 mV,
       the outputs off vocm by more than 50 mV, or the CMO output is within 0.5 V of a rail. Benches
       reach inside karcv_ca only through its nets (ctl, vref, ctlg, cifa ...).
     - noise, cm_input, cm_output and stability at every corner. Schematic runs of the same form at
       tt, ss_cold and ff_hot (neither noise nor cm_input holds the demodulator): resolution_af
       0.0861, 0.0724, 0.0969 and ktc_af 20.9, 19.2, 22.4, as in the sign-off run of commit ed9b77f;
       gain_1meg_db 26.3, 26.9, 26.0 and pm_deg 81.2, 91.8, 73.4, within 0.1 of that run. cm_output
       and stability as in 14.
   * - 21
     - The results table called the reference paper by a nickname.
     - other
     - It is cited by its title, Noise and mismatch optimization for capacitive MEMS readout, with
       its equation (6) for reset kT/C.
     - no run; text only.
   * - 22
     - The pending list said the recorded carrier-on-0 V run was not built, although its bench and
       result exist, and still held five items that the plan now states.
     - wrong record of what is open
     - Those lines are removed; ca_crossover_low stays.
     - carrier_dc at tt on commit 3e37f40 (result in the design notes).
   * - 23
     - The whole chain resolved 0.331, 0.380 and 0.291 aF/rtHz at tt, ss_cold and ff_hot against the
       product's 0.3, while the resolution row counts the charge amplifier alone (0.090) and passed.
       The demodulator's split tails put their noise straight into each side, 69% of the 117.7
       nV/rtHz downstream at tt, with the bleed sources another 18% and the filter 8%.
     - misses the product's headline
     - One 280 uA tail feeds both sources through equal 6.07 kohm resistors, so its noise is common
       mode; no bleed sources; 10.8 kohm loads for headroom. The filter's second-integrator resistor
       is halved with its capacitor doubled. Downstream density 40.8, 37.5 and 42.5 nV/rtHz at tt, ss_cold and
       ff_hot.
     - own rows system_resolution (at most 0.3) and system_resolution_stretch (0.2) on the model
       bench at every corner: 0.185, 0.170 and 0.194 aF/rtHz in the CI run of 801bd51.
   * - 24
     - The noise bench ran at dC = 10 fF only. At +2 pF the CA's output noise rose 28%, mostly from
       the flicker of the CMO's w=20 l=1 load mirror.
     - resolution reads low at real inputs
     - The load mirror is w=48 l=2. The noise bench runs a second operating point and .noise at
       dC = +2 pF.
     - own row resolution_fs, at most 0.3 at every corner: 0.104, 0.089 and 0.117 aF/rtHz in the CI run of 801bd51.
   * - 25
     - The kit's res_high_po cards set isnoisy=0, which ngspice ignores today, so every resistor's
       noise rests on a parser accident.
     - a silent false pass with another simulator build
     - The noise post and the downstream block run give no figure when the summed res_high_po terms
       (rbody and rhead) are zero or absent.
     - tests/test_noise_post.py and tests/test_block_runs.py with terms files whose resistor terms are
       zero or absent; every noise run in CI passes the check.
   * - 26
     - The noise post voided a run on any negative term, so the Ci range switches were PMOS alone,
       and they stopped conducting at the output troughs at -40 C (1.846 mV/fF over the 1.84 top at
       ss, -40 C, 4.5 V, low passives).
     - a crossing miss caused by a bench rule
     - The noise post counts a negative term under 1e-9 of the positive sum as zero and names it.
       Each Ci switch has an NMOS half driven from the complementary gate.
     - transfer_high at that crossing on the extracted core: 1.828 mV/fF and 0.445% nonlinearity
       (commit 438a73c); the new switches' noise terms are positive, 0.04 to 0.11% of the output noise
       power at the three corners.
   * - 27
     - The MIM capacitor's absolute spread uses 26 of the window's 30 points and the demodulator's
       2/gm term about 2 more, and the design centre sat under nominal, so the low range missed at ff,
       85 C, 5.5 V, high passives (5.387 against 5.44).
     - crossing misses
     - The demodulator's gain spread is ±1.8% (was ±2.3%). The filter gain leaves equal margins at
       the two binding crossings, because the low range's gain is 1.5% short of four times the high
       range's.
     - transfer_high and transfer_low at the five crossings on the extracted core: high 1.400 to 1.828,
       low 5.474 to 7.210 mV/fF (commit 438a73c); modes and the offset bench at the crossings (doc/crossings.md).
   * - 28
     - No circuit fault moved a figure of the model, and cmo_no_reset failed only its own row, while
       its patched copy left reset recovery unchanged at tt.
     - the faults check misses what the specification asks
     - The planted fault cfb_unit_missing removes one of the sixteen Cfb units on inn and fails
       model_offset. cmo_no_reset stays, with what its runs show (finding 1).
     - both fault items in CI; the cmo_no_reset copy's transfer_high and startup runs in finding 1.
   * - 29
     - The five karcv_ca rows in signoff/pending claimed a fault of signoff, although a row whose
       bench holds an undrawn block fails until its layout exists, and they quoted figures from before
       the strap-order change.
     - an untrue open item
     - Reworded as blocks not drawn yet (karcv_bias, karcv_cmo, karcv_demod), with current figures.
     - signoff/karcv_ca.toml in CI.
   * - 30
     - Three Icarus model tests skipped when iverilog was missing, and the modes test computed its
       own worst edge instead of reading the printed figure.
     - a check that passes when it cannot run
     - They fail instead; the modes test asserts the printed valid_error_pct and valid_worst_edge
       with the bad edge first and last.
     - pytest.
   * - 31
     - The frame rows came late in the lock's order, so the 16-minute frame bench started 16 minutes
       into CI, and the frame bench ran two whole frames.
     - CI time
     - The lock lists the longest runs first. The frame bench ends at 560 us, after the second
       release, and takes its period, blank and AM gain from the first frame; the modes and offset
       benches are shorter, and the model offset bench runs only the Cfb and CA runs a sample.
     - the CI log's time: 31.3 minutes and 157 CPU-minutes in the CI run of 801bd51, the frame bench starting at once and taking 9.9 minutes (the aim of 30 minutes and 120 CPU-minutes is not met; signoff/pending).
   * - 32
     - In the met3 strap column each twin had different neighbours: inn beside avdd where inp had
       almost none, inp beside avss, outp beside vocm and avdd. avdd ripple near the carrier then
       reached one input only, 157 aF per mV at the input.
     - supply and reference noise enter as signal
     - The four signals repeat one strap pattern, avss, signal, vicm or vocm, avss, so each twin has
       the same nets on the same sides; avss closes the column at the core; every channel carries the
       same neighbours beside each signal as shield tracks.
     - layout/twin_couplings.py on the extraction of commit 2a5a14b (every coupling over 5 fF from
       the four nets within 9.4% of its twin's, README); the supply bench at tt, ss_cold and ff_hot,
       157 aF per mV on commit 8f9ed06 and 3.0 on 2a5a14b (datasheet, Supply rejection), outside CI.
   * - 33
     - The CMFB's switched nets ran the core's height beside unrelated nets (cson beside ctl, cirb
       beside vref, csin beside rst), because the NMOS switch halves sat at the far end of the core
       from their PMOS halves and capacitors.
     - output common-mode error at each reset release
     - Both switch rows sit under the capacitors, each mirrored about the CMFB's middle switch; the
       CMFB straps are mirrored about ctl and the range straps about vref; rst and rstb run as a pair
       between quiet nets.
     - the extracted couplings of commit 2a5a14b (csip and csin 40.0 fF each to ctl, cson 0.2,
       cirb 0.1 to vref, csin 0.0 to rst; README); recovery and cm_output on the extracted blocks in CI.
   * - 34
     - The input pair's gates were contacted at one end of each gate bar, four contacts a side for 40
       fingers, about 110 ohm a side, whose noise a capacitance-only extraction does not simulate.
     - resolution optimistic by about 20%, estimated from the poly sheet resistance and the pair's gm
     - Every finger is contacted at both ends, under a met1 bar at the bottom and by its own strap at
       the top: about 11 ohm a side from the kit's poly sheet and contact resistances, about 2% on
       the resolution figure.
     - the gate resistance from the drawn geometry and the kit's sheet resistances, and its noise
       share with the pair's gm from an operating point at tt, in the design notes; the noise bench in CI.
   * - 38
     - The plan counted 1.5 s of CPU for each microsecond of whole-circuit transient. A 135 us offset
       sample took 111 s, 0.82 s a microsecond, and the CI run took 155 CPU-minutes on a quiet
       machine and 77 minutes held to two cores, with every bench starting from 32 cycles of reset
       and waiting well past its figure's settling.
     - CI time on a two-core machine
     - Every whole-circuit bench ramps the supplies in 1 us and releases rst_n after four cycles, and
       ends once its figure has settled; the transient decks take KLU and keep their print steps,
       since a 100 ns step read the sensitivity 1.1% low. Each shortened bench gives the long one's
       figure within its stated tolerance at tt and ss_cold (design notes). Budget: 100 CPU-minutes,
       125 with the trim mode, no run over 9 minutes.
     - each bench's CPU-minutes and the whole run's CPU-minutes and wall minutes from the CI run, in the
       README: 61.2 CPU-minutes and 13.0 minutes on 8 cores, 31.8 minutes held to two cores (fd12f29).
   * - 40
     - The model's agreement grew to 1.68, 1.18 and 2.29% because the CA's block run took its gain at
       +10 fF, and the extracted CA gives 0.118 + 0.249j fF of output at dC = 0 in units of its own
       gain, a fixed carrier feedthrough that the whole-circuit run's -2 to +2 pF step cancels.
     - misleads, and erodes a locked row's margin
     - The CA's gain comes from two AC runs with the imbalance flipped, and each range's full scale is
       run both ways as a check. The feedthrough comes from inn's 19.8 fF of extra wiring to avss, its
       pair drain and vicm, against inp's (design notes).
     - the model bench at every corner in CI (sens_error_pct, README); the low range against a
       whole-circuit run at +/-0.5 pF, outside CI (design notes).
   * - 41
     - The offset read -15.6 to 18.1 fF against +/-20 at 3 sigma of 30 samples, where a 3 sigma from 30
       samples is itself uncertain by about 13%, because the demodulator's loads were 268 um2 each
       against the offset budget's 750.
     - risks the locked offset row
     - Each demodulator load is four bodies of the same size, two in parallel in series with two in
       parallel, 1072 um2 at the same value, which takes the loads' term from 19.9 to 7.9 fF at 3 sigma.
       The offset's terms are in the datasheet.
     - the offset bench in CI (README); seeded operating points of the bias, demodulator and filter for
       the terms, outside CI (design notes).
   * - 42
     - Low range 5.35 mV/fF at ff, 85 C, 4.5 V, high passives: cascodes in triode when hot, lo
       misaligned with the CA output.
     - misses a locked row
     - Longer cascodes, an RC lag on lo, filter gain 4.70.
     - doc/crossings.md
