Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from
schematic simulation with the named deck.

Op-amp
------

Mirror ratio set by finger width
   Stage 3 drew 56 % more current than planned when 10 µm fingers were
   mirrored from a 4 µm diode, because the threshold depends on finger
   width. Every mirror now uses its diode's finger width.

Stage-1 output common mode 90 mV low at typical
   The stage-1 common-mode sense device saw 0.5 V more drain voltage than
   its reference diode and gave 15 % more current. A cascode gated by vwin,
   L of 8 µm or more in that loop and a drop device on the reference brought
   the error to -13 mV.

Negative phase margin at code 0
   With Cm1 at 12 pF, gm2 of 27 µS and Cm2 at 1 pF, the feedforward through
   Cm1 made a zero pair near 3 MHz. Stage 2 was doubled to 2 µA per side and
   Cm2 raised to 2 pF.

Nulling resistor of 1/gm3
   A 7.8 kΩ nulling resistor put its zero at 1.7 MHz and flattened the gain
   into the inner poles (-14° of margin). It was cut to 2.6 kΩ.

Stage-1 common-mode loop at 37°
   The 1 µm by 60 µm triode sense devices put a right-half-plane zero near
   300 kHz, because their gate capacitance pushes V1 into the sense node
   against the sign of their small gm. The zero scales with 1/L², so sense
   and reference are 0.3 µm by 18 µm, which moves it near 3 MHz (65° at tt
   from the loop bench).

Differential gain margin of 2 dB
   The nested Miller zeros lift the loop gain to about β·gm1/gm3 at the
   stage-2 and stage-3 pole pair. gm3 was raised from 244 µS to 400 µS and
   the nulling resistor set to 1.3 kΩ, which gives 6.1 dB to 7.2 dB at code 0
   over the corners. Raising gm2 instead made it worse, since the damping of
   that pole pair scales with gm3 - gm2.

pMOS tail below 3 MΩ
   Channel-length modulation at 12 µA left the tail near 2 MΩ. The tail and
   its mirror are 24 µm long, which gives 3.1 MΩ at tt, but only 2.0 MΩ to
   2.7 MΩ at the slow corners, where 0.26 V is left across it.

Open-loop bias in a scratch bench
   A 1 TΩ dc feedback resistor times about 0.1 nA of gate leakage moved the
   inputs by more than 0.2 V. The bench uses 1 MΩ with 1 F.

Gain margin of 5.8 dB at slow_cold
   With the loop bench printing gain margins, codes 0, 20 and 41 read
   5.82 dB, 5.85 dB and 5.95 dB at slow_cold on the schematic, short of
   6 dB before any extraction. Halving the nulling resistor left them at
   5.80 dB and took 4° of phase margin, so it was dropped. The string got a
   1 pF capacitor from the bus to ground, which holds the high-frequency
   feedback factor at code 0 near 0.5 and gives 7.69 dB (73.1° of phase
   margin, crossing at 1.15 MHz) at slow_cold.

V1 43 mV low at fast_hot
   The tail diode sat at its own VGS (0.25 V at fast_hot) while the tail
   sat at sn (0.43 V), and the kit's nMOS copied 5 % more current at the
   higher drain voltage. The stage-1 loop turned that into V1 43 mV below
   vwin. A pair finger gated by vcm now holds the diode's drain at sn, and
   a follower from its drain drives the tail gate. With the rest of the loop
   unchanged the headroom bench gave -14 mV at fast_hot.

Sense cascode gated by vwin
   The cascode of the sense device held its drain at 0.48 V against 0.29 V
   on the reference diode at fast_hot, which left V1 12 mV low. Its gate is
   now one nMOS VGS above s1g. Stacking that nMOS diode on the pMOS drop
   device pushed the reference source into triode at 1.14 V (V1 63 mV high
   at slow_cold, 62 mV at slow_hot), so the nMOS diode replaces the drop
   device.

Width mismatch of the sense devices
   With 0.3 µm sense devices V1 sat within 5 mV of vwin at fast_hot,
   slow_cold and slow_hot, but ten seeds spread it from -19.8 mV to 7.4 mV
   at fast_hot. The kit's 4 nm width mismatch alone gives a 0.3 µm device
   1.3 % of current error. The sense and reference devices are 0.6 µm wide
   at twice the current, which gives -8.3 mV to 2.4 mV.

Bias and vcm
------------

nMOS mirror error with drain voltage
   The kit's nMOS copied 23 % more current at 0.7 V drain than at 0.2 V,
   even at L = 8 µm. The nMOS core and outputs are cascoded.

Supply sensitivity of the reference
   Drain-voltage mismatch of the pMOS core gave 5 %/V. Wide-swing pMOS
   cascodes brought it to 1 to 2.4 %/V.

Ripple through the start-up gate
   A start-up pull-up gated from the core coupled supply ripple into the
   reference (10 %/V at 10 kHz). Its gate is tied to vss and it is two long
   devices in series.

vcm low by the body effect of the nMOS pair
   Grounded replica diodes left vcm 12 mV to 23 mV below the equal-headroom
   point, because the real nMOS pair sits near 0.3 V and carries body effect.
   The divider tap sits at 11/21 from the nMOS node instead of the middle.

A dip to 0.5 V does not test the start-up
   The reference keeps running at 0.5 V, so that dip never needs the start-up
   circuit. The block bench also dips to 0 V.

Gain string
-----------

Leakage read as ratio error
   One dc point per code read the offset of the floating bus as a ratio
   error of up to 0.0076 dB. The block bench drives the string both ways and
   takes the difference.

Bus capacitance through the on switch
   With one switch on, the measurement took in the whole string's
   capacitance (1.07 pF at code 82). It is taken with every select low.

Switch width
   A constant on-resistance share of 2.7 % for every switch needed 755 µm of
   width. The share grows with the tap resistance, capped at 10 %, which
   gives 427.5 µm.

Benches
-------

Selects driven by behavioural sources
   The function bench stopped with a time step too small at the 42 to 41
   range change, because behavioural sources with a pwl of time give the
   simulator no breakpoints at the 1 ns edges. Selects and the range pin are
   driven by PWL voltage sources.

Extrapolated tone amplitude
   A behavioural pwl extrapolates its last segment, so the tone amplitude of
   the function bench ran away after its last step. The pwl ends on a far
   point with the same value.

Gain step counted as a kick
   The first range-kick figure (22.6 mV at tt) was the 0.5 dB gain step at
   the tone peak itself, read from the sample before the select edge. The
   kick is read from 2 µs after the edge.

Measure names printed as figures
   ngspice prints every ``meas`` result as ``name = value``, so a measure and
   a derived figure of the same name gave two values for one figure. Measures
   carry names of their own.

Start-up fault not seen
   The first start-up bench passed with the start-up circuit disabled,
   because the reference also leaves its zero-current state through leakage,
   within 1 ms to 3 ms at slow_cold. The bench now also starts with the
   supply up and the reference held in that state, and asks for the bias
   within 200 µs of every ramp, start and dip, and for the start-up node to
   have let go.

Slow operating points in the steps bench
   Every code's operating point starts from zero and needs dynamic gmin
   stepping, about 2 s each, so the steps bench takes 2.5 to 5.5 minutes a
   sample and most of the sign-off run. Two attempts to shorten or sharpen
   it failed at slow_cold and were dropped. Operating-point guesses
   (.nodeset) from one tt operating point cut a sample to about 14 s, but
   sent some codes of 8 of the 10 slow_cold samples past gmin and source
   stepping into ngspice's transient fallback, which settled in a wrong
   state (gains near -60 dB). A tighter tolerance (reltol 1e-5, vntol 1e-8)
   left 8 of the 10 slow_cold samples with no operating point at all. At tt
   that tolerance moved the largest gain error from 0.0226 dB to 0.0194 dB,
   so the default tolerance costs about 0.003 dB of accuracy in the gains,
   and less in the steps between them. With the extracted core a sample took
   about 7 minutes at fast_hot. The bench now sweeps the code as a dc source
   with the input at -1 mV and +1 mV, so that each code's operating point
   starts from its neighbour's, and takes the gain from the slope. A sample
   takes 26 s. On the extracted core the slope differs from the 1 kHz gain by
   at most 0.0026 dB at fast_hot (codes 76 to 82) and 0.0058 dB at slow_cold
   (code 82, from the loop gain), and the steps by at most 0.0005 dB (codes
   0, 1, 2, 20, 40 to 42, 60, 81 and 82 at slow_cold and fast_hot).

Zero-current start without an operating point
   At slow_cold the operating point of the zero-current start failed gmin
   and source stepping, so its state came from ngspice's transient
   fallback, and with the 1 pF bus capacitor the run failed outright. That
   start now runs with ``uic``: the reference nets held by ``.ic`` start in
   their dead state and every other node at 0 V with the supply up. The
   start-up fault still fails it (3 ms after the start, 0.36 µA of supply
   current at slow_cold, with the fault in both schematic and layout).

Probes made into new nodes
   The headroom bench copies node voltages into bench-level replicas with
   controlled sources. A node name that the extracted netlist lacks
   (``xota.sp`` where it says ``xota_sp``) was created anew at 0 V and gave
   a stack margin of -0.38 V without any error. The bench now checks the
   order of the stack's nodes and reports an error when they are missing.

Comparisons in control scripts
   ``<`` and ``>`` inside ``let`` are read as redirections. The start-up
   bench uses ``lt`` and ``gt``.

Layout and extraction
---------------------

Floating resistor bodies
   Magic's extraction carries the body of every rppd and rhigh unit as a
   net of its own (167 in the core), tied to ground only through the
   1e15 Ω that the sign-off tool adds. Newton failed on them and one
   operating point at fast_hot took 153 s in gmin stepping. ``rshunt=1e12``
   on every node takes 6 s, as does dropping those nets, at the cost of
   about 1 pA a node.

One device a finger
   The extracted core holds 353 MOS instances for 71 in the schematic, and
   six codes of the steps bench took 70 s at fast_hot against 45 s on the
   schematic. Joining the fingers of each device (``tools/merge_fingers.py``,
   widths, areas and perimeters added up) gave 36 s and moved the code-0
   phase margin at slow_cold by 0.15° (72.51° against 72.66°).
   A review found that the merge also joined xs1r1 and xs1r2, two schematic
   devices in parallel, so a mismatch run drew one width error for both. The
   merge now reads the schematic and deals the fingers of such a group out
   to as many devices as the schematic has.


vcm loaded in the model's core bench
   The first core bench of the model fed the strings' input ends from vcm
   through the 100 Ω source resistors. A few nanoamperes through the strings
   into the 64 MΩ of the vcm filter moved vcm from 0.476 V to 0.690 V at
   slow_cold, stage 1 left its operating point and the open-loop gain read
   75 dB against 96 dB inside the closed loop. The source common mode now
   comes from vcm through a bench buffer, as in the amplifier benches.

Unity crossing as the gain-bandwidth product
   The op-amp's gain flattens above about 2 MHz, so its unity crossing read
   9.2 MHz at slow_cold against 3.3 MHz from the one-pole region. The model
   bench reads the product at 100 kHz, which sets the model's loop pole
   at code k to the feedback factor times that figure.

Off-switch leakage in the string's parameters
   The first string bench of the model left the bus floating, so the 82 off
   switches leaked between taps instead of into a virtual ground. At
   fast_hot the model's gain read 0.037 dB below the transistors at code 82
   and 0.006 dB at code 0. A bench amplifier of gain 1e6 now drives the
   string's output end and holds the bus at vcm, as the op-amp does, and
   the error at fast_hot is 0.001 dB.

Two poles of their own in the model
   The model first stepped the feedback-capacitor pole 1 / (2π R_out C_f)
   and the loop pole β GBW as two separate poles. At code 82 its gain fell
   1.03 dB at 20 kHz against 1.34 dB for the transistors (noise record at
   tt), because C_f also lifts the feedback factor above its corner, which
   gives the loop gain 6° of lead at 20 kHz (loop testbench). The model now
   steps the two real poles of 1 + s (1/(β ω_u) + R_out C_f) + s² R_out C_f / ω_u,
   which gives 1.40 dB in the gain record of the model.

Start-up fault voided by the vcm record
   The start-up testbench gained a 20 ms run after a 100 ns ramp for the
   time vcm takes to settle. With the planted start-up fault at slow_cold
   the start-up checks failed (12 of 24), but the long run then stopped
   with a time step too small at 1.18 ms, which voided the run, so the
   sign-off run of d3a284e reported the fault as not caught. The settling
   run now runs only when every start-up check has passed. The fault at
   slow_cold then gave 12 failed checks and no void.

Op-amp for noise per microwatt
------------------------------

Stage-1 common-mode loop after a smaller Cm1
   Cm1 was cut from 12 pF to 7 pF for the droop at 10 kHz. For the common
   mode v1 sees Cm1 as a plain capacitor, so the stage-1 common-mode loop
   lost most of its load and fell from 54° to 30° at slow_hot (loop bench,
   schematic). A 1 pF capacitor from each v1 to s1x (xcffp, xcffn) feeds
   the common mode past the poles of s1d and the tail-mirror loop with the
   sense path's sign, and the two currents cancel for the differential
   signal. The loop reads 67° to 88° on the extracted core.

Grounded or cross-coupled capacitors on v1
   A 5 pF capacitor from each v1 to vss also restored that loop (53° at
   slow_hot), and so did 2.5 pF from each output to the v1 of its own phase
   beside a 9.5 pF Cm1. Both took the differential phase margin at code 0
   to about 51°, because near the -180° crossing the Miller path no longer
   holds v1 against the added capacitance. Both were dropped.

Cm2 at 2 pF with the smaller Cm1
   With Cm1 at 7 pF, Cm2 at 2 pF gave 62.3° at code 0 and slow_hot, and
   2.5 pF gave 58.3°. Cm2 is 1 pF (71.8° on the schematic) for 0.3 dB less
   gain margin. A 2.6 kΩ nulling resistor added 3° and cost another 0.3 dB,
   so it stays at 1.3 kΩ.

Stage-1 common-mode sense at 0.5 µA
   Halving the sense current halved the triode sense voltage to about
   0.05 V, so a 1.3 mV difference of vgs between xs1a and xs1b became 2 % of
   the sense current. V1 read 16 mV below its window centre at fast_hot and
   28.8 mV below in 5 seeds. The reference and sense are back at 1 µA.

Tail mirror and follower at 1 µA
   With xs1n and the follower's sink at 1 µA the tail-mirror loop read
   45.1° at slow_hot (Tian break at the gate of xs1f on a scratch copy of
   the schematic), because the follower's pole at the large tail gate came
   down, and two of ten seeds put V1 16 mV and 17 mV below its window centre
   at fast_hot. Retuning xcs1x between 1.5 pF and 3.5 pF did not help. Both
   are back at 2 µA, which gives 53.5° at slow_hot.

Systematic V1 offset at fast_hot
   With every ratio of the stage-1 common-mode loop nominal, V1 still sat
   8 mV below its window centre at fast_hot, and the extracted core spread
   it to -17.0 mV over ten seeds. One percent of width between the triode
   references and senses moves V1 by about 4 mV, so the references are
   0.61 µm against the senses' 0.6 µm. V1 then reads -1.3 mV nominal and
   -11.3 mV to +6.0 mV over the seeds at fast_hot (headroom bench, extracted
   core, commit 816a0dd).

Class-AB sinks above their ratio
   The quasi-floating sinks drawn at ten times their 0.5 µA diode carried
   12 to 14.5 times its current (6.8 µA a side at tt), because their drains
   sit 0.2 V to 0.4 V above the diode's, which cost about 4 µW. They are
   eight times the diode, 5.4 µA a side at tt, for 1 dB less gain margin.

Model
-----

A model without A0 at 20 kHz
   The model's gain at 20 kHz was expected to show a model without the
   op-amp's finite gain, because the loop gain is low there. A0 only scales
   the closed-loop gain, so dropping it moved the dc and the 20 kHz gain at
   code 82 alike by about 0.015 dB, and model_bandwidth even improved
   (0.0394 dB to 0.024 dB at tt). The row model_loop_gain now compares the
   model's finite-gain term at dc with the transistors'.

Layout of the redrawn core
--------------------------

Cm2 leads shorted onto Cm1
   A Cm2 top-plate lead ran at the x of the bottom-plate lead of the Cm1
   unit below it, and its via stack's Metal5 pad landed on that lead, which
   joined vop to z1p (LVS). Cm2's leads now sit further out than Cm1's.

Open top plates on 25.8 µm MIM units
   The kit insets TopMetal1 by 0.3 µm on these units, while the 36.5 µm
   units overhang by 0.02 µm, so leads drawn from the MIM edge missed the
   plate. The leads now start inside the plate.

One-sided couplings in the first redraw
   With all gates of the triode row below it, vwin coupled 10.9 fF to v1n
   against 0.4 fF to v1p, and track levels not centred on the fingers gave
   vip and v1n 1.34 fF more than their mirror. The triode row is gated from
   both sides with its drain tracks above and below, and the track levels
   are centred.

Finger splits written into the layout script
   The script takes sizes from the schematic but splits some devices into
   a fixed number of fingers a side for symmetry. Resizing xs1ref, xs1m and
   xs1rep left the layout with the old widths, and extraction stopped on
   the LVS mismatch. The splits were changed with the devices.

Gain control
------------

A time-out that beat the crossing at 20 Hz
   After a clear the detector's midpoint restarts from the signal, so its
   first zc edges are not zero crossings, and two of them can lie 270°
   apart (37.5 ms at 20 Hz, against the 25.4 ms time-out). A settling ended
   by the time-out let the pending change go at once, off the crossing.
   When the time-out ends the settling, it now starts again, so the change
   still waits for a crossing (``agc_bench``, 20 Hz and 50 Hz cases).

Holds cleared on a settling output
   The first bench run made one change at the time-out with the 20 Hz tone.
   The clear came two clocks after the old select fell, while the output
   still moved with the dc of the 3σ offset scaled by the gain step, so zc
   toggled just after the blind clocks and counted as a settling edge. The
   clear now waits 16 clocks after the break.

Race on agc_en in the bench
   Inputs driven on the rising edge let the rise of agc_en be sampled
   without opening a window, and the logic acted on a stale settled state.
   The bench drives its inputs on falling edges, and the logic drops its
   settled state in manual mode.

Make-before-break check that passed a swap
   The bench's check passed a version of the logic that swapped the selects
   in one clock. At each change the old and the new select must now both be
   high for a clock.

A d_cosim vector wider than 32 bits
   The mixed-signal bench's logic first drove no select at all, without a
   message: ngspice's ivlng passes at most 32 bits a port and leaves a wider
   vector at zero. bench/agc_cosim.sv gives the logic's 92 outputs in three
   vectors of 28, 32 and 32 bits.

No select at the operating point
   d_cosim drives its outputs only once the transient runs, so the
   operating point of the gain-control bench had no select high. The
   op-amp then had no feedback, and with the detector on its outputs gmin
   and source stepping failed. The bench holds code 82's select high for
   the first 2 µs, as the logic does in reset.

Level detector
--------------

The first detector decided with clocked regenerative comparators on sampled
peak holds, with a local clock delay chain. Its failures below led to the
continuous-time design that is built.

Simulation cost of a clocked detector
   In the whole amplifier with the gain control's logic, 0.1 ms took 324 s
   at tt: about 290 time points a clock period at 11 ms a point, against 35
   points a period with nothing switching inside the detector. Each separate
   transition in a clock period costs ngspice 10 to 20 points whatever its
   speed, so the gain-control bench (about 2.2 ms at every corner) would have
   taken over two hours a corner. The comparators now run in continuous time
   and only four flip-flops (over, under, zc, ready) switch on the clock:
   5,917 points in 0.1 ms of the same bench.

Clocked input pairs drew charge from the holds
   A double-tail comparator that turned its input pairs on at each edge took
   their gate charge from the 0.2 pF holds and moved them by 0.1 V to 0.3 V
   at every decision. The input pairs are biased all the time.

A balanced latch stopped ngspice
   A trough comparator sees exactly equal inputs while its hold tracks, so its
   latch stayed metastable and the run stopped on a time step too small 1 ns
   to 2 ns after an edge. One latch device 2 % wider cured it at tt and
   slow_cold but not at fast_hot.

Clearing a hold through its follower
   Joining a hold 0.37 V below its follower pulled the follower down 90 mV,
   and its 46 nA pull-up left the hold 50 mV low at the end of a one-period
   clear. The first design lifted the holds to vdd and let them track down.

Holds that drift
   A hold that was not tracking rose 19 mV in 90 µs at tt, so the level read
   small and neither threshold tripped within 0.9 dB above it at any corner.
   The gate leakage of a 16 µm² thin-oxide input on a 0.2 pF hold moved it by
   0.2 mV (tt) to 1.9 mV (fast_hot) every 100 µs, and the simulation option
   rshunt=1e12 drains about 3 mV/ms from a 0.2 pF hold at 0.6 V.
   In the detector as built, most of each hold's gate current flows in the
   over and under comparators' input devices on it (0.3/20 µm thin oxide, one
   of each), not in the hold pair's 1/2 µm device. Each hold therefore falls
   after a clear, and the level read grows with the time since it, so over
   and under go wrong within an attack or release period. The block testbench
   reads each threshold within half a tone period of its clear and did not
   show it. Not mended yet: the loop's rows stand in signoff/pending.

Clock buffering in the detector
   In a 30 µs cut of the gain-control bench one NAND and one inverter on the
   clock raised the count from 34 to 123 points a clock period, because each
   switching node forces small steps through the 1 ns edge. The flip-flops
   take the clk pin alone, with pMOS passes into the master and nMOS passes
   into the slave.

Slave that flipped its master
   Slave keepers of 0.15/4 µm put about 10 fF of gate on the slave nodes, and
   when the nMOS passes opened, charge sharing flipped the master back every
   cycle. The slave keepers are 0.15/1 µm and the master nodes carry 10 fF.

Leaking trough sink
   A 0.6/2 µm nMOS sink at zero gate-source voltage leaked 0.11 nA out of its
   hold at tt (0.6 mV/µs), which moved under by -5 dB. The sink's diode and
   the sink return to a node about 0.25 V above vss, so an idle sink sees a
   negative gate-source voltage.

Hold carried by its comparator pair
   The 8 µm² device of the hold pair carried the hold up by 4 % of the
   follower's rise through its gate-source capacitance, about 14 mV in the
   over tests. It is 1/2 µm now with a 0.3 pF hold, and the zc pairs are
   short for the same reason. The small pairs are the main part of the
   thresholds' spread under mismatch, which misses ±0.5 dB.

Overshoot after a clear
   Ending the follower's extra current together with the clear left each
   hold 58 mV above its follower, and the hold's loop overshot by 10 mV to
   15 mV bringing it down. The extra current lasts only while clear and clk
   are both high.

Mirror drain-voltage error at fast_hot
   With a bias unit as its reference, the sink's copy held the hold about
   10 mV below its follower at fast_hot (under at -0.96 dB). The reference is
   a copy of the follower side's current.

Clear through a fast gate
   A short transmission gate for the clear dropped the follower by half the
   step within nanoseconds and put 0.9 mV onto the output. It is two
   0.15/4 µm devices.
