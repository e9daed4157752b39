Design review
=============

The plan was read against the specification before any block was designed, and again after the first
sequencer RTL existed. Each line below is a case that broke the plan as first written. The plan was fixed
before design, so the fix column describes what the circuits, logic and benches now do. A run named in
the last column is the one that exercises the case; where it says "planned", that run does not exist yet
and the part stands in signoff/pending.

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
       during reset, reaches a rail, and then clips half of each carrier cycle after release. Sensitivity
       falls by about 15%.
     - blocks the sensitivity rows
     - The CMO is reset with the CA: output tied to vocm, first stage held at its balanced point, released
       on the same edge.
     - recovery (three frames, CMO output printed at each release); startup; a planted fault that
       removes the CMO reset is planned.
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
     - each block's shortest bench and startup, run once at each crossing (doc/crossings.md); the
       whole-circuit benches at the crossings are still open.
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
     - planned: a non-gating .noise run of demodulator and filter at 2.75 kHz.
   * - 9
     - The range gates could move on the same clk edge that starts the reset, and the SC CMFB needs
       about 20 cycles to charge at power-up.
     - other
     - range_q moves on the falling clk edge inside count 0; rst_n is held low for at least 32 cycles.
     - startup holds rst_n for 32 cycles; the sequencer's self-checking bench is planned.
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
     - planned: noise, cm_input and cm_output on the extracted karcv_ca once it is drawn.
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
     - frame checks the period and blanking at the switches; the gate-level run of the sequencer
       bench is planned.
