Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
against the plan's own numbers, and the plan was fixed. A second set of cases,
found later by reading the plan and the specification, follows the first. No
limit was eased for any of them.

The covering test is the bench (``bench/NAME.sp``) and the row of
``signoff/necora.toml`` or of the locked limits that holds its figure. A test
marked *pending* exists but its row is still on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Stage-1 tails in triode, and a stage-1 window of only 0.12 V at ff,
       70 °C, where a V1 sized at typical leaves the nMOS pair in triode.
     - high
     - Both tails are saturated current sources. A separate stage-1
       common-mode loop with triode sense devices holds the V1 common mode at
       the window centre vwin from the replica.
     - headroom bench, rows ``stack_headroom``, ``v1_window`` (V1 within
       15 mV of vwin) at every corner and both under mismatch at slow_cold and
       fast_hot; the crossings in the records.
   * - DR2
     - A vcm replica with two current sources in series puts vcm where the
       difference of two currents sends it, outside the input window.
     - high
     - Each replica branch has one current source and one diode; an rppd
       divider between the diode nodes gives vcm.
     - headroom bench (``vcm_v``, tail margins), rows ``stack_headroom``
       and ``stack_headroom_mismatch`` (10 seeds at slow_cold); function
       rows.
   * - DR3
     - Half the supply ripple on vcm is turned differential by string
       mismatch, and a psrr bench with the source common mode tied to vcm
       would hide it.
     - high
     - vcm low-pass at 300 Hz or lower; base segments 2 µm wide or more; the
       psrr bench holds the source common mode at the dc value of vcm.
     - psrr bench, locked row ``psrr`` with 16 seeds at every corner.
   * - DR4
     - On-chip AC coupling cannot feed the 10 kΩ input at code 82.
     - high
     - vcm is brought out and the driving stage holds its output common mode
       there. The input common-mode requirement is stated with the pins.
     - function bench (source common mode from vcm, from a supply ramp);
       the input common-mode sweep in the records (``make cm-sweep``).
   * - DR5
     - Triode sensing of the output common mode leaves triode at full swing
       and makes a 2 kHz common-mode tone.
     - medium
     - The output common mode is sensed by rppd resistors against vcm.
     - thd bench, locked row ``thd``; THD at slow_cold over 16 seeds in the
       records (``make thd-mismatch``).
   * - DR6
     - Cm1 loads the common-mode loops with about 15 pF per side.
     - medium
     - Each common-mode loop is budgeted with that load and measured with
       the other loops closed.
     - loop bench, locked row ``cm_phase_margin`` (output and stage-1 loops at
       codes 0 and 82); the common-mode step at codes 0 and 82 in the records
       (``make cm-step``).
   * - DR7
     - Stale charge on Cf_w kicks the output at each range return.
     - medium
     - The Cf_w switch sits on the bus side and a pMOS parks the inner plate
       at vcm while the range is low.
     - function bench (range change at a tone peak), row ``range_kick``.
   * - DR8
     - A wide-range tap with wide_range low loses phase margin.
     - medium
     - Cf_ln about 1 pF, Cf_w about 0.6 pF.
     - loop bench, rows ``pm_wrong_range_low`` and ``pm_wrong_range_high``.
   * - DR9
     - The THD budget used the loop gain at 1 kHz instead of at the
       harmonics.
     - high
     - The op-amp's open-loop HD3 at 3 kHz is budgeted at -58 dB.
     - thd bench, locked row ``thd`` and row ``open_loop_hd3``.
   * - DR10
     - No phase margin left for extraction at code 0.
     - high
     - The divider is under-compensated on purpose (Cf_ln + Cf_w about
       1.6 pF), and the schematic is budgeted at 65°.
     - loop bench on the extracted core, locked row ``phase_margin``, and
       row ``gain_margin`` (6 dB or more over codes 0, 20, 41 and 82); the
       core alone in ``signoff/necora_core.toml``, row
       ``core_phase_margin``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - With no coupling capacitor, a differential dc offset of the driving
       stage is amplified by 100 at code 82 and can clip the outputs (about
       3.4 mV of offset uses up the swing at slow_cold).
     - medium
     - The pin table states a differential dc limit of ±2 mV at inp and inn,
       which keeps full swing at 40 dB. The benches apply it.
     - thd bench and function bench, each with +2 mV and with -2 mV at
       code 82.
   * - R2.2
     - At low gain the outputs could latch high after a supply dip, and the
       start-up bench named no code.
     - medium
     - The output common-mode loop must overpower stage 2 with V1 at either
       extreme (bleed devices let it pull the stage-2 outputs down with the
       pair off). Every ramp, both dips and the zero-current start are run at
       codes 0 and 82 with the source common mode from vcm.
     - startup bench, locked row ``startup``.

Review of the layout and model plans
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Once the core is drawn every bench simulates the core extracted from
       the GDS, so a start-up fault planted in the bias schematic alone no
       longer reaches the simulation, and the bench's probes of bias nets
       are lost under a layout fault.
     - high
     - The start-up fault is one slip in both the bias schematic and its
       layout script, rebuilt by ``make extracted``. The start-up nets carry
       labels in the core's top cell under their extracted names.
     - fault ``startup_pullup_open`` of ``signoff/necora.toml`` (row
       ``startup``) in the sign-off run.
   * - P2
     - A core-alone phase margin without the feedback capacitors reads about
       7° at code 0 and cannot pass.
     - medium
     - The core-alone bench carries kit-rppd feedback at code 0 and cap_cmim
       copies of Cf_ln, Cf_w and the bus capacitor, and was compared once
       with the loop bench.
     - row ``core_phase_margin`` of ``signoff/necora_core.toml``; the
       comparison is in the records.
   * - P3
     - The model's differential supply coupling would come from a run
       without mismatch. On the schematic the psrr bench at tt without
       samples reads 180.1 dB, about 120 dB above the seeds, so such a model
       is far too quiet. On the extracted core the same run reads 62.3 dB,
       against 57.7 dB to 64.9 dB over the 16 tt seeds (``signoff sim`` of
       63aac7b and the CI run of cb77d5e), so a nominal fit is still up to
       5 dB optimistic.
     - medium
     - The common-mode path (vdd to vcm and to the output common mode) is
       taken from the nominal core run of the model bench. The differential
       path is the model parameter ``psrr_db``, whose default is the psrr
       row's worst sample (57.3 dB, slow_hot sample 14, CI runs of 00dd83a
       and cb77d5e), stated in the datasheet, and which a top-level run can
       set.
     - the model's testbench (supply coupling against ``psrr_db``) and the
       datasheet's supply-rejection plot.
   * - P4
     - A core-only noise density misses the strings and the noise gain. At
       code 82 the two 10 kΩ inputs give about 1.8 µVrms of the 3.2 µVrms,
       so such a density reads 1.6 dB low, and at code 0 the string gives
       about 19 µVrms and the op-amp noise is multiplied by 2.1, so it reads
       about 17 dB low.
     - medium
     - The model's noise at code k is the op-amp density times
       1 + R_in/R_out plus both strings' thermal noise, and the model bench
       prints it beside the transistors' .noise at codes 0 and 82.
     - row ``model_noise`` (model bench, 0.5 dB at codes 0 and 82); the
       model's testbench (rms against density over a seeded record); the
       noise record in the records.
   * - P5
     - A gain-law figure inside the model bench, which runs the whole
       amplifier at all 83 codes, would make the second base-segment fault
       rerun that bench at four corners, about 28 CPU-minutes more.
     - medium
     - The law figure comes from its own command bench ``model_law`` (the
       string and the core's parameters at the corner and Icarus, 4 s a
       corner when it was built and about 10 s since it derives A_0 and vcm
       at its own corner) with the row
       ``model_law`` (0.5 dB), and the fault ``base_segment_length_model``
       aims at it. The model bench as built takes 54 s a corner (CI run of
       cb77d5e), well under the case's estimate, so aiming the fault there
       would have cost about 3.6 minutes rather than 28.
     - the faults check of the sign-off run and the run times in the README.

Review of the changes since the first landing
---------------------------------------------

The changes to the op-amp's stage-1 loop, the bus capacitor, the steps bench,
the finger merge of the extracted core and the headroom and start-up benches
were reviewed by a reviewer who had no part in them, with runs on the
extracted core. No case fails a row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The finger merge joins xs1r1 and xs1r2, two schematic devices in
       parallel, into one device, so a mismatch run draws one width error
       for both. The spread of V1 over the seeds reads about 1 mV narrower
       than the schematic's (worst -7.9 mV against ±15 mV).
     - low
     - The merge reads the schematic and keeps the fingers of separate
       schematic devices on the same nets apart, with the schematic's finger
       counts.
     - row ``v1_window_mismatch``; tests/test_merge_fingers.py (two separate
       parallel devices stay two).
   * - R3.2
     - The steps bench claimed that the dc slope is within 0.003 dB of the
       1 kHz gain, checked at fast_hot only. At slow_cold code 82 differs by
       0.0058 dB; the steps differ by at most 0.0005 dB.
     - low
     - The stated bounds are corrected.
     - the comparison in the design failures (steps bench).


Review of the model and the datasheet
-------------------------------------

The model, its testbenches and records, the model bench and the datasheet
were reviewed by a reviewer who had no part in them, with runs of the model
in Icarus and of single testbenches on the extracted core. No case fails a
row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The model bench compared only the dc gain with the transistors. A
       parameter file with half the gain-bandwidth and twice C_f, e_n and
       τ_vcm gave the same gain_error_db to the last printed digit, and the
       printed noise errors had no bound.
     - high
     - The bench also runs the model and the transistors at 20 kHz at codes
       0 and 82 (row ``model_bandwidth``, 0.1 dB) and bounds the larger of
       the two noise errors (row ``model_noise``, 0.5 dB).
     - rows ``model_bandwidth`` and ``model_noise``; tests of
       tools/model_bench.py.
   * - R4.2
     - The datasheet and case P3 gave the nominal psrr run as about 176 dB.
       That holds on the schematic (180.1 dB), but the extracted core reads
       62.3 dB without mismatch.
     - medium
     - Both texts give both netlists with their runs.
     - the datasheet's model section; case P3.
   * - R4.3
     - A rail held below 1.14 V from power-up never armed the model's
       supply check, so it gave no message and its supply average stayed at
       0 V, which put 1.5 mV on the output at 1.1 V.
     - medium
     - The check and the average also start after a 2 ms grace time.
     - the model's testbench (a rail held at 1.1 V gives one message and no
       output step).
   * - R4.4
     - The noise record's comparison divided by the model's former two-pole
       response, not its present one, and its test ran only at 1 Hz.
     - medium
     - It uses the model's response with the source in β, and its test
       checks a one-pole case at its pole and the loop written out at 20 kHz.
     - tests of model/noise_compare.py; the noise record (3.236 µVrms).
   * - R4.5
     - The one-pole path from vdd to vcm is 5.4 dB too loud at 10 kHz and
       12 dB too quiet at 100 kHz.
     - medium-low
     - The datasheet states the range where it holds (to 1 kHz).
     - the datasheet's model section.
   * - R4.6
     - The datasheet's characteristics table left out the status, so a
       missed stretch row read like a met one, and a row without values
       printed "not measured".
     - low
     - The table carries signoff's status, and a row without a value fails
       the writer.
     - tests of tools/results_table.py.
   * - R4.7
     - The model's testbench drove neither an unknown range pin nor a supply
       that is not a number; removing the range-pin message left it passing.
     - low
     - Both cases are driven and their messages counted.
     - the model's testbench.
   * - R4.8
     - The README's "Typical" was the worst value at tt and the datasheet's
       the median over the tt seeds.
     - low
     - The README's column is named "Worst at tt".
     - tools/results_table.py.


Review of the drawn core, the model and the plan for noise per microwatt
------------------------------------------------------------------------

A reading of the drawn core's layout scripts and its extracted netlist
(coupling capacitance summed per net pair against the mirrored pair), of the
model's data path, and of the plan to rework the op-amp for less power and
less noise. The figures below come from the extracted core of commit 816a0dd
unless a run is named. The cases B1 to B3 and B5 of the same review concern
the gain control and are in the last table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - In the ibn row the tracks ran vss, vop, tc, ibn, t2, von, so vop
       coupled 14.9 fF to tc and von 19.2 fF to t2 with nothing mirrored,
       and ibn, cmd and cmr coupled to one side of v2. The extracted core's
       nominal supply rejection was 62.3 dB against 180 dB on the schematic.
     - high
     - The op-amp is redrawn as two mirror images about a central channel.
       Every row is its own image with the p and n nets swapped, and every
       track runs the whole row.
     - row ``psrr_nominal`` (90 dB or more at tt without mismatch; 104.3 dB
       with ``signoff sim`` of the psrr bench); the coupling table in the
       records (largest mirrored difference 0.99 fF, on vop and von to vss).
   * - L2
     - The output sinks and stage 3 sat beside the input pairs with a
       one-sided tap strip, von ran 170 µm beside sn, and vip coupled
       13.5 fF to sn against 5.7 fF for vin.
     - high
     - Each input pair has a guard ring. The outputs, v2 and the sink gates
       stay above the pairs, sn and sp, with the capacitor arrays between.
     - rows ``psrr_nominal``, ``gain_margin`` and ``phase_margin``; the
       coupling table.
   * - L3
     - The output trunks were 433 µm (vop) and 346 µm (von) long, and all
       p-side Miller units sat in one row, so v1n coupled 5.2 fF to v2n
       against 0.2 fF for v1p to v2p.
     - medium
     - The Miller, coupling and feedforward capacitors are mirrored arrays
       about a common centre (the two Cm1 centroids differ by a seventh of
       a column), and the outputs are mirror images.
     - the coupling table; row ``psrr_nominal``.
   * - L4
     - Stage 2, stage 3, the output sinks and the stage-1 common-mode triode
       devices were not interdigitated, so gradients would turn into offset
       and V1 error.
     - medium
     - Interdigitated rows with end dummies, mirrored about the channel;
       the triode row is reference, sense, sense, reference.
     - row ``v1_window_mismatch`` (-11.3 mV to +7.3 mV over ten seeds at
       slow_cold and fast_hot); the offset record.
   * - L5.1
     - Both sides of ``model_gain`` use the same string netlist, so only the
       op-amp's finite-gain term is compared (0.015 dB at code 82). A copy of
       the model without A_0 read 0.0145 dB on ``model_gain`` and 0.024 dB on
       ``model_bandwidth`` at tt, because A_0 moves the 20 kHz gain by the
       same 0.015 dB.
     - low to medium
     - Row ``model_loop_gain``: the model's fall below the string's ratio at
       code 82 and dc, from the pins, within 25 % of the transistors' fall.
       The planted fault ``model_no_a0`` (the A_0 term removed) aims at it.
       The datasheet's model section says what ``model_gain`` can and cannot
       see. No limit was changed.
     - row ``model_loop_gain`` (3.8 % to 6.5 % over the four corners before
       the op-amp's rework, -100 % with the fault at slow_cold, commit
       1ef1862); the faults check of the sign-off run.
   * - L5.2
     - ``model_law`` read A_0 and vcm from the tt parameter file at every
       corner.
     - low
     - The gain-law bench derives its parameter file from the string and the
       core at its corner, as the model bench does.
     - row ``model_law``; the fault ``base_segment_length_model``.
   * - B4
     - A droop of 0.1 dB at 20 kHz and code 82 would need a gain-bandwidth
       of 51 MHz, thirteen times that of the first design, with gm1 fixed by
       the noise.
     - medium
     - The target is at most 0.3 dB at 10 kHz. The first design read
       0.373 dB at tt and 0.538 dB at slow_hot (extracted core of 9017420),
       so Cm1 went from 12 pF to 7 pF and Cm2 from 2 pF to 1 pF.
     - row ``droop_10k`` (0.106 dB to 0.236 dB over the four corners).
   * - B, gm3
     - With a class-AB stage 3 near 5 µA a side gm3 is 260 µS to 390 µS, not
       the 400 µS of the class-A stage, which alone would cost about 2 dB of
       gain margin. The larger pairs lower the feedback factor at high
       frequency and buy part of it back.
     - checked
     - The sinks take v2 through a 1 pF MIM (quasi-floating gate), so both
       output devices give gm3 above about 50 kHz. The gain margin was
       measured with the real gm3 at every corner.
     - row ``gain_margin`` (7.34 dB at slow_cold, 9.55 dB at fast_hot).


Review of the plan for the gain control
---------------------------------------

The plan for the level detector and the gain control's logic was reviewed by
reading it against the amplifier as built and working each case by hand. The
cases B1 to B3 and B5 come from the review of the plan beyond the
specification, C1 to C5 from the review after the op-amp's rework for noise
per microwatt. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At code 82, +2 mV of input dc puts 0.2 V of dc on the output. A
       detector referred to zero fires over 8.5 dB early, under never holds
       above code 78, and a tone smaller than the dc never crosses zero.
     - high
     - The detector works on the ac part only: level and midpoint come from
       the highest and lowest output since the last clear, per side about
       vcm, so the output dc cancels.
     - ``agc_bench`` (+2 mV, 0 and -2 mV of input dc, each with a 3σ output
       offset, in the models); the ``agc`` bench (+2 mV on transistors at
       every corner) and the -2 mV record.
   * - B2
     - A detector clocked on every bench multiplies the time points of
       every transient about fifteen-fold.
     - high
     - The detector is placed and clocked only in its block bench, the
       power bench, ``thd_clocked`` and the ``agc`` bench. Idle on every other
       bench it slowed the steps bench up to 17 minutes a run and stopped the
       function bench at slow_hot, so it is not there yet (pending).
     - the run times of the CI run in the README.
   * - B3
     - No port of the amplifier gives a ±0.5 dB threshold: vdd spans
       1.27 dB, vcm 1.71 dB, a bias current times a resistor about 2 dB.
     - medium
     - A pin vref from the chip's bandgap (0.5 V, simulated through 20 kΩ).
       Every threshold is a resistor ratio times vref.
     - the detector's threshold rows at every corner and over 10 seeds.
   * - B5
     - A 2 ms time-out from the over event makes a change 14° past the peak
       of a 20 Hz tone, a 17 mV step.
     - low
     - The time-out runs from the last crossing and is 26,000 clocks
       (25.4 ms).
     - ``agc_bench`` (20 Hz and 50 Hz tones, changes only at a crossing or
       the time-out).
   * - C1
     - The power rows read a bench that never clocks the detector.
     - high
     - The power bench clocks the detector for the last 256 periods of its
       3 ms and averages the supply current over the last 128 whole
       periods.
     - rows ``power`` and ``power_target``.
   * - C2
     - .ci/run stops at once on a distribution's python, which refuses pip.
     - medium
     - .ci/run installs numpy and pytest from the distribution's packages
       where pip refuses.
     - a clean-clone run of .ci/run with the distribution's python first on
       the path (README run-time section).
   * - C3
     - A slow average of the output cannot follow the gain control's own
       steps: from a tone 3 dB over with +2 mV of dc the loop takes 13 codes
       instead of 6 and settles 3.5 dB low.
     - high
     - Peak holds cleared at each change, their midpoint the reference and
       half their difference the level, so the reference settles within one
       period of the tone. A slow average and a dc servo were not built.
     - ``agc_bench`` (the three input dc cases settle to the same code
       within one step); the ``agc`` bench.
   * - C4
     - A zero-crossing comparator that decides every clock kicks the outputs
       with a square wave in phase with the tone, which a sampler at a fixed
       phase sees in full (-56 dB of THD for 1 mV).
     - high
     - Source followers isolate the outputs, and the comparators run in
       continuous time behind them, so a decision changes only where the
       signal crosses a threshold; four flip-flops sample the decisions.
     - row ``thd_clocked`` (THD sampled at 16 phases of the detector's
       clock, worst phase); the detector's kick by decision in its block
       bench.
   * - C5
     - After power-up or a release of pd the detector's reference starts
       blind, and with the reference off the comparators decide on noise,
       so 2 s of pd could walk the code across its range.
     - medium
     - necora_agc has a hold input (from pd and from the detector's ready)
       that freezes the code and every counter; the detector holds its flags
       low under pd; a release of hold clears the holds.
     - ``agc_bench`` (hold during a change and for 2 s with noise on the
       flags); the ``agc`` bench starts at a release of hold.
