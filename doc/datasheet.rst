Necora audio programmable-gain amplifier
========================================

Necora is a fully differential, low-noise programmable-gain amplifier for the
microphone and telecoil input of a hearing-aid chip in IHP SG13G2. It runs
from the chip's 1.2 V rail with sg13_lv devices only and sets 83 gains from
-1 dB to 40 dB in 0.5 dB steps. Its input-referred noise is at most 4 µVrms
from 100 Hz to 10 kHz at 40 dB.

The amplifier is inverting (outp - outn = -G (inp - inn)). Each side has one
tapped rppd string of R_T = 1.01 MΩ from its input pin to its output pin, and
code k selects the tap at R_in(k) = R_T / (1 + 10^(G_k/20)), which gives the
gain G_k = -1 + 0.5 k dB. One nMOS switch per tap joins the tap to the op-amp
input bus. The switches sit on the virtual-ground side and carry only the
op-amp's input current, so their on-resistance enters neither the gain nor the
distortion. Codes 0 to 41 form the wide range (-1 dB to 19.5 dB) and codes 42
to 82 the low-noise range (20 dB to 40 dB, where R_in is 10 kΩ and R_out is
1 MΩ at code 82).

The op-amp has three fully differential stages with nested Miller
compensation. Its first stage is a current-reuse complementary pair: a pMOS
and an nMOS differential pair are stacked on one bias current and both take
the input, so the stage gets gm_p + gm_n for that current, and each pair
device has about 1,030 µm² of gate against flicker noise. A small loop holds
the stage-1 output common mode at the centre of its window, and the output
common mode is sensed by rppd resistors against vcm. The output stage is
class AB at about 5 µA a side: its nMOS sinks take the stage-2 signal through
a 1 pF MIM capacitor and their bias through a high-resistance poly resistor,
so both output devices add to gm3 where the loop's gain margin is decided. A fixed capacitor Cf_ln
from each output to its bus, and Cf_w, which wide_range adds, hold the loop
stable at the low gains. A self-biased reference with a start-up circuit
feeds every stage, and the vcm reference is filtered by a low-pass below
300 Hz to keep supply ripple off it.

::

              +---------------- R_out(k) ----------------+
    inp --o---+-- R_in(k) --+ tap k                      |
           necora_string    |                            |
                       switch sel[k]   Cf_ln, Cf_w       |
                            |          (to outp)         |
                            vgp ---+-------------+       |
                                   | necora_ota  |-+-- outp --+-- 2 pF
                            vgn ---+ 3 stages    |-+-- outn --+-- 2 pF
                                   +------+------+
    inn --o-- necora_string (mirror)      | vcm, vwin, bias
                                   +------+------+
                         vcm <-----| necora_vcm  | necora_bias
                                   +-------------+

The op-amp core (necora_ota, necora_bias and necora_vcm in the cell
necora_core) is drawn, and every figure of this datasheet that comes from the
transistors was simulated on the core extracted from its layout with the two
strings as schematic. The input carries no coupling capacitor. The stage that
drives inp and inn must hold its output common mode at vcm and its
differential dc within ±2 mV.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V rail and ground
   * - inp, inn
     - analog in
     - differential input, common mode held at vcm by the driving stage
       within vcm - 100 mV and vcm + 100 mV, differential dc at most ±2 mV
   * - outp, outn
     - analog out
     - common mode vcm, 0.8 Vpp differential full scale, 2 pF sampling load
       per side
   * - vcm
     - analog out
     - common-mode reference, low-pass filtered, drives MOS gates only
   * - sel0 to sel82
     - digital in
     - one select per tap, active high, exactly one high, shared by both
       sides
   * - wide_range
     - digital in
     - high for codes 0 to 41, low for codes 42 to 82

The selects and wide_range are driven by standard cells on the same rail
(the testbenches drive them through 1 kΩ from the supply node). The analog IP
has no logic of its own. The decoding of the gain code into sel and
wide_range is done in the chip's digital block, by the gain control's logic
necora_agc or by other logic. The pins of the gain control's level detector
(vref, clk, clear, over, under, zc and ready) are listed under Gain control.

Absolute maximum ratings
------------------------

The amplifier adds no ratings of its own to those of the PDK's sg13_lv
devices. No stress condition beyond the recommended operating conditions was
simulated.

Recommended operating conditions
--------------------------------

The amplifier was simulated over the conditions below at the four sign-off
corners and, for the input common mode, in the common-mode sweep of the
records.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - supply vdd
     - 1.14
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - °C
   * - input common mode, from vcm
     - -100
     - 0
     - +100
     - mV
   * - input differential dc
     - -2
     - 0
     - +2
     - mV
   * - output swing, differential
     -
     -
     - 0.8
     - Vpp
   * - load per output
     -
     - 2
     -
     - pF
   * - source impedance, differential
     -
     - 200
     -
     - Ω

The input common-mode range is the one where the gain error stays within
0.1 dB and THD within -74 dB at tt and fast_hot (the input common-mode sweep
of the records, on the extracted core of 38fcc5a).

The corners are tt (tt, 1.2 V, 27 °C), slow_cold (ss, 1.14 V, 0 °C, wcs
resistors and capacitors), slow_hot (ss, 1.14 V, 70 °C, wcs) and fast_hot
(ff, 1.32 V, 70 °C, bcs).

Electrical characteristics
--------------------------

The table is written by ``make datasheet-table`` (``tools/results_table.py``)
from a sign-off run of ``signoff/necora.toml``. Min and max are taken over the
four corners and every mismatch seed that the row simulates. Typical is the
value at tt, or the median over the tt seeds for a row under mismatch, and
reads n/a for a row that does not run at tt. The limits are the
specification's and the project's own rows. The noise row uses a noiseless
source, so the 200 Ω source adds its own 1.8 nV/√Hz.

.. characteristics: generated by tools/results_table.py, do not edit

From the CI run of commit c6fd834 on a clean clone, verdict SIGNOFF OPEN for the gain control's rows, which are not built yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - Min
     - Typical
     - Max
     - Limit
     - Unit
     - Netlist
     - Status
   * - input noise, 100 Hz to 10 kHz at 40 dB gain, extracted core, from .noise
     - ``noise``
     - 2.413
     - 2.43
     - 2.738
     - at most 4
     - uVrms
     - extracted core, schematic strings
     - met
   * - input noise at 40 dB gain, stretch goal
     - ``noise_stretch``
     - 2.413
     - 2.43
     - 2.738
     - at most 3
     - uVrms
     - extracted core, schematic strings
     - met (stretch)
   * - THD at 1 kHz and 40 dB gain, 0.8 Vpp differential output, transistors
     - ``thd``
     - -87.83
     - -87.42
     - -84.82
     - at most -74
     - dB
     - extracted core, schematic strings
     - met
   * - smallest gain step, both ranges and across the boundary, under mismatch, transistors
     - ``gain_step_min``
     - 0.4861
     - 0.4934
     - 0.4955
     - at least 0.25
     - dB
     - extracted core, schematic strings
     - met
   * - largest gain step, both ranges and across the boundary, under mismatch, transistors
     - ``gain_step_max``
     - 0.5039
     - 0.5066
     - 0.5105
     - at most 0.75
     - dB
     - extracted core, schematic strings
     - met
   * - output-referred differential supply rejection at 10 kHz and 40 dB gain, under mismatch, transistors
     - ``psrr``
     - 64.89
     - 77.73
     - 83.32
     - at least 40
     - dB
     - extracted core, schematic strings
     - met
   * - output-referred differential supply rejection at 2.56 MHz and 40 dB gain, under mismatch, stretch goal
     - ``psrr_stretch``
     - 37.67
     - 52.71
     - 65.76
     - at least 35
     - dB
     - extracted core, schematic strings
     - met (stretch)
   * - phase margin at -1 dB gain with its load, extracted core
     - ``phase_margin``
     - 70.12
     - 70.46
     - 70.53
     - at least 55
     - deg
     - extracted core, schematic strings
     - met
   * - phase margin of the common-mode loops, worst of them
     - ``cm_phase_margin``
     - 52.5
     - 52.5
     - 53.73
     - at least 45
     - deg
     - extracted core, schematic strings
     - met
   * - supply ramps after which the bias or the output common mode did not settle
     - ``startup``
     - 0
     - 0
     - 0
     - at most 0
     - ramps
     - extracted core, schematic strings
     - met
   * - supply power at typical, 1.2 V and 27 C
     - ``power``
     - 46.53
     - 46.53
     - 46.53
     - at most 80
     - uW
     - extracted core, schematic strings
     - met
   * - whole amplifier from a supply ramp, gain error at the codes exercised, typical
     - ``function_typical``
     - 0.0267
     - 0.0267
     - 0.0267
     - at most 0.5
     - dB
     - extracted core, schematic strings
     - met
   * - whole amplifier from a supply ramp, gain error at the codes exercised, every corner
     - ``function``
     - 0.0262
     - 0.0267
     - 0.0432
     - at most 0.5
     - dB
     - extracted core, schematic strings
     - met
   * - model gain against transistors at every code
     - ``model_gain``
     - 0.00092
     - 0.00094
     - 0.00099
     - at most 0.1
     - dB
     - model against the extracted core, schematic strings
     - met
   * - output kick beyond the settled tone when the range changes at a tone peak (DR7)
     - ``range_kick``
     - 1.899
     - 4.868
     - 7.24
     - at most 20
     - mV
     - extracted core, schematic strings
     - met
   * - phase margin at code 0 with the range pin low (DR8)
     - ``pm_wrong_range_low``
     - 58.46
     - 60.73
     - 62.48
     - at least 45
     - deg
     - extracted core, schematic strings
     - met
   * - phase margin at code 82 with the range pin high (DR8)
     - ``pm_wrong_range_high``
     - 124.2
     - 124.9
     - 125.9
     - at least 45
     - deg
     - extracted core, schematic strings
     - met
   * - least differential gain margin over codes 0, 20, 41 and 82 in both ranges, with extraction's capacitance on the core
     - ``gain_margin``
     - 7.34
     - 8.36
     - 9.55
     - at least 6
     - dB
     - extracted core, schematic strings
     - met
   * - supply power at typical, 1.2 V and 27 C, the budget of the current-reuse design
     - ``power_target``
     - 46.53
     - 46.53
     - 46.53
     - at most 50
     - uW
     - extracted core, schematic strings
     - met
   * - closed-loop gain at 10 kHz below that at 1 kHz, code 82, from the 200 ohm source with the 2 pF loads
     - ``droop_10k``
     - 0.1056
     - 0.1612
     - 0.2362
     - at most 0.3
     - dB
     - extracted core, schematic strings
     - met
   * - output-referred differential supply rejection at 10 kHz and 40 dB gain without mismatch, which only an asymmetry of the drawn core can lower
     - ``psrr_nominal``
     - 104.3
     - 104.3
     - 104.3
     - at least 90
     - dB
     - extracted core, schematic strings
     - met
   * - third harmonic that the op-amp adds at 3 kHz, referred to its output without the loop (DR9)
     - ``open_loop_hd3``
     - -72.69
     - -70.44
     - -67.75
     - at most -58
     - dB
     - extracted core, schematic strings
     - met
   * - least vds - vdsat of the stage-1 stack (both tails, both pairs, so V1 inside its window) (DR1)
     - ``stack_headroom``
     - 0.08587
     - 0.1562
     - 0.1562
     - at least 0
     - V
     - extracted core, schematic strings
     - met
   * - stage-1 output common mode against the centre of its window (DR1)
     - ``v1_window``
     - -1.321
     - 0.8042
     - 2.546
     - at least -15, at most 15
     - mV
     - extracted core, schematic strings
     - met
   * - stage-1 output common mode against the centre of its window under mismatch at slow_cold and fast_hot (DR1)
     - ``v1_window_mismatch``
     - -11.25
     - n/a
     - 7.316
     - at least -15, at most 15
     - mV
     - extracted core, schematic strings
     - met
   * - least vds - vdsat of the stage-1 stack under mismatch at slow_cold and fast_hot (DR2)
     - ``stack_headroom_mismatch``
     - 0.07533
     - n/a
     - 0.1021
     - at least 0
     - V
     - extracted core, schematic strings
     - met
   * - model gain at 20 kHz against the transistors at codes 0 and 82, from the 200 ohm source, with the bound that model_gain holds at dc
     - ``model_bandwidth``
     - 0.0384
     - 0.0501
     - 0.0702
     - at most 0.1
     - dB
     - model against the extracted core, schematic strings
     - met
   * - model input noise, 100 Hz to 10 kHz, against the transistors' .noise at codes 0 and 82 (P4)
     - ``model_noise``
     - 0.077
     - 0.077
     - 0.132
     - at most 0.5
     - dB
     - model against the extracted core, schematic strings
     - met
   * - the model's fall below the string's ratio at code 82 and dc, from the pins, against the transistors': the op-amp's finite-gain term, which model_gain bounds only to 0.1 dB
     - ``model_loop_gain``
     - 1.96
     - 2.98
     - 3.62
     - at least -25, at most 25
     - %
     - model against the extracted core, schematic strings
     - met
   * - model gain at every code against -1 + 0.5 k dB, with the string and the core at the corner
     - ``model_law``
     - 0.02387
     - 0.0251
     - 0.04054
     - at most 0.5
     - dB
     - model with the schematic string and the extracted core's parameters
     - met

Rows of parts not built yet, open in ``signoff/pending``: ``agc_bench``, ``agc_reset``, ``agc_route``, ``agc_slack_slow``, ``agc_slack_fast``.

.. end of characteristics

Untrimmed offset
----------------

The offset is not trimmed. Referred to the input, it was measured over 10
mismatch seeds at tt on the extracted core (offset record of commit 38fcc5a).

.. list-table::
   :header-rows: 1

   * - Code
     - Mean (µV)
     - Sigma (µV)
     - Output dc, least and greatest over the seeds (mV)
   * - 82
     - -44.0
     - 87.4
     - -10.7 to 14.4
   * - 0
     - -91.5
     - 186.0
     - -0.205 to 0.277

The offset comes from the op-amp and reaches the output through the noise
gain 1 + G_k. Referred to the op-amp inputs it has a sigma of about 87 µV
at every code, which appears at the amplifier input as about 87 µV at
code 82 and 186 µV at code 0.

Output dc step at a code change
-------------------------------

Because the input is dc-coupled, the input dc V_dc (at most ±2 mV) is
amplified with the signal, and the output dc moves by V_dc (G_k+1 - G_k) when
the code steps from k to k+1. The op-amp's offset adds a step of the same
form, because an op-amp offset V_os gives the output dc V_os (1 + G_k), which
also steps by V_os (G_k+1 - G_k). The steps below
use the nominal gains, with 2 mV of input dc, and with 2 mV plus the mean and
three sigma of the offset (0.30 mV at the op-amp inputs).

.. list-table::
   :header-rows: 1

   * - Code change
     - Range
     - G_k+1 - G_k
     - Step at 2 mV (mV)
     - Step at 2.30 mV (mV)
   * - 0 to 1
     - wide
     - 0.053
     - 0.11
     - 0.12
   * - 40 to 41
     - wide (largest step there)
     - 0.528
     - 1.06
     - 1.21
   * - 41 to 42
     - wide to low-noise
     - 0.559
     - 1.12
     - 1.29
   * - 61 to 62
     - low-noise
     - 1.77
     - 3.54
     - 4.07
   * - 81 to 82
     - low-noise (largest step)
     - 5.59
     - 11.2
     - 12.9

The step is a dc jump at the output with the closed loop's settling. An
automatic gain control that changes the code while audio is present must
block or hide these steps, for example with a high-pass after the amplifier or
by changing the code only while the output is not used.

Power-up
--------

After the supply ramps up the bias starts within 200 µs (row ``startup``),
but vcm settles through its low-pass, whose time constant is about 1.8 ms at
slow_cold. The time from the start of a 100 ns supply ramp until vcm stays
within 1 mV of its final value, at code 82, is printed by the start-up
testbench (``startup.vcm_settle_ms``) on the extracted core. The outputs
follow vcm.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcm settled to 1 mV (ms)
     - Final vcm (V)
   * - tt
     - 7.51
     - 0.510
   * - slow_cold
     - 11.00
     - 0.476
   * - slow_hot
     - 9.19
     - 0.472
   * - fast_hot
     - 4.60
     - 0.575

Figures from the start-up testbench in the CI run of commit 3b73808. No row
judges them. A system that powers the amplifier up must allow
this time before it trusts the output common mode.

Gain control
------------

An automatic gain control sets the code from the output level. The level
detector necora_detect is a block of its own on the amplifier's outputs, and the logic
necora_agc is synthesisable SystemVerilog for the chip's digital block, which
drives the selects and wide_range from its outputs. The logic runs on the
detector's 1.024 MHz clock. On transistors the loop does not yet hold a
level, because the detector's holds droop after each clear (see the note under
the detector's table below). Its rows stand in signoff/pending.

The detector follows the highest and the lowest output since its last clear
on each side, about vcm, so that the differential output dc cancels from the
level (the output dc at code 82 reaches 0.2 V with 2 mV of input dc). over is
asserted once half the peak-to-peak of the differential output has exceeded
0.32 V (2 dB below full scale), under while it stays inside 0.16 V, and zc carries
the sign of the output about the midpoint of the held peaks, so each edge of
zc is a zero crossing of the ac part. The thresholds are ratios of vref. The
flags change only on the clock.

The logic synchronises the flags through two flip-flops each. It steps the
code down by one (0.5 dB) on over, at most once per attack period, and up by
one after a release period in which under was held. Every change waits for
the next zero crossing, or for a time-out of 26,000 clocks (25.4 ms) counted
from the last crossing, so that tones down to 20 Hz still change at a
crossing. The new select rises one clock before the old one falls, so the
op-amp is never left without feedback, and wide_range follows the code at the
same crossing. The detector's holds are cleared 16 clocks after each change,
at the start of each release window and when hold falls, and the logic waits
for two zc edges after a clear before it trusts the flags again.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vref
     - analog in
     - 0.5 V from the chip's bandgap; sets the detector's thresholds and
       bias (simulated through 20 kΩ)
   * - clk
     - digital in
     - 1.024 MHz for the detector and the logic
   * - clear
     - digital in
     - from necora_agc, one clock high: the detector's holds restart
   * - over, under, zc
     - digital out
     - the detector's flags, to necora_agc
   * - ready
     - digital out
     - high once the detector's bias is up; low while it is powered down

.. list-table:: necora_agc
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - clock; asynchronous reset, released through two flip-flops, sets code 82
   * - agc_en
     - in
     - low: the code follows code_in, one code every two clocks, make before
       break
   * - hold
     - in
     - freezes the code and every counter (driven by the chip from pd and
       from the detector's ready)
   * - code_in[6:0]
     - in
     - manual code
   * - attack[3:0]
     - in
     - attack period of 64 · 2^attack clocks (62.5 µs to 2 s)
   * - release_sel[3:0]
     - in
     - release period of 1024 · 2^release_sel clocks (1 ms to 32 s)
   * - over, under, zc
     - in
     - the detector's flags
   * - sel[82:0], range
     - out
     - the amplifier's selects and wide_range
   * - code[6:0]
     - out
     - the present code
   * - clear
     - out
     - to the detector

The product settings are attack 5 (2 ms) and release 8 (256 ms).

The detector follows each output with a pMOS source follower and holds the
follower's lowest level since the last clear on a 0.3 pF capacitor, which a
continuous-time loop pulls down only while the follower passes below it. A
vcm follower gives the reference. Three continuous-time comparators with two
summed input pairs each compare the sum of both sides' distances from vcm
with a ladder voltage (over and under), and each side's distance from its
hold with the other's (zc). The ladder carries a current of vref over an
rhigh resistor, so every threshold is a resistor ratio times vref. Four
flip-flops clocked straight from clk (over, under, zc, ready) are the only
parts that switch on the clock, which keeps the outputs quiet and the
simulation short.

.. list-table:: Detector, block testbench on the schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Limit
   * - over threshold (dB against 0.32 V)
     - +0.08
     - +0.26
     - +0.19
     - -0.16
     - ±0.5
   * - under threshold (dB against 0.16 V)
     - +0.09
     - +0.41
     - +0.26
     - -0.27
     - ±0.5
   * - kick at the outputs (mV)
     - 0.66
     - 0.43
     - 0.51
     - 1.15
     - 1
   * - power at 1.024 MHz (µW)
     - 1.53
     - 1.04
     - 1.25
     - 2.69
     - 3
   * - load on each output at 1 MHz (fF)
     - 22
     - 23.5
     - 24.0
     - 19.1
     - 200
   * - pd falling to ready (µs)
     - 8.5
     - 14.9
     - 10.2
     - 5.1
     -

Figures from ``signoff sim`` of the block testbench on the detector's
schematic at commit 027b762, each threshold the worse of +0.2 V and -0.2 V of
output dc. The kick at fast_hot misses its bound, and under mismatch the
thresholds spread from -1.02 dB to +0.82 dB (under) and -0.29 dB to +0.66 dB
(over) over ten tt seeds, so the detector's rows ``detect_kick``,
``detect_under_mismatch`` and ``detect_over_mismatch`` stand in
``signoff/pending``. No part of the kick follows the decisions
(``detect_kick_decision`` reads 0 µV at every corner), because the
comparators switch only where the signal crosses a threshold.

Each threshold is read within half a tone period of its clear, with the outputs'
common mode at vcm. After a clear the holds lose charge to the gate current of
the comparators' input devices, so the level read grows and over and under
are not valid across an attack or release period. An output common mode above
vcm lowers the level read by twice its offset.

.. figure:: datasheet_agc.png

   Code and output peak of a speech-like record through the models at the
   product settings (``make agc-record``).

Typical performance
-------------------

The plots are made by ``make datasheet-plots`` (``tools/datasheet_plots.py``)
from the data files that the testbenches leave in a sign-off run folder. The
plots below come from the CI run of commit 3b73808. Every plot of the
transistors is from the extracted core with the strings as schematic.

.. figure:: datasheet_gain.png

   Gain by code (tt sample 1) and the error of every step against 0.5 dB over
   the 10 tt mismatch samples, steps testbench.

.. figure:: datasheet_noise.png

   Input-referred noise density at code 82 (40 dB) at the four corners, noise
   testbench with a noiseless source.

.. figure:: datasheet_thd.png

   Harmonics of the differential output at 1 kHz, code 82, full scale, with
   +2 mV and -2 mV of input dc, thd testbench at tt.

.. figure:: datasheet_loop.png

   Differential loop gain at code 0 in the wide range, with the 2 pF loads,
   loop testbench at tt and slow_cold (Tian's injection at the outputs).

.. figure:: datasheet_psrr.png

   Output-referred differential supply rejection at code 82 over the 16 tt
   mismatch samples, ripple on vdd and on the select high level, psrr
   testbench.

.. figure:: datasheet_startup.png

   vdd, vcm and both outputs after a 100 ns supply ramp at code 82, startup
   testbench at tt (solid) and slow_cold (dashed).

.. figure:: datasheet_model_gain.png

   Gain of the model less that of the transistors at every code and corner,
   both from the 200 Ω source, model testbench.

.. figure:: datasheet_model_noise.png

   Input-referred noise density at code 82 of the model and of the
   transistors (.noise) at every corner, model testbench.

Layout
------

The core measures 322.8 µm by 757.4 µm (244,450 µm²), most of it MIM and
high-resistance poly. The op-amp is placed on top, the bias reference and the
vcm reference below it, and a routing channel on the left joins them. The
op-amp is drawn as two mirror images about a central channel, so that every
net couples to its neighbours as its partner does. The input pairs are drawn
as common-centroid rows (A B B A A B B A) with end dummies, each in a guard
ring, and the Miller capacitors as mirrored arrays about a common centre. The
strings are not drawn yet.

.. figure:: necora_core_layout.png
   :width: 40%

   The drawn core necora_core, from the GDS of ``make layout``.

Model
-----

The real-number SystemVerilog model ``model/necora.sv`` stands in for the
amplifier in top-level simulation (Icarus Verilog 13, ``iverilog -g2012``). It
has the IP's pins and steps on a fixed time step. The input ports carry the
source's open-circuit voltage, so a source resistance set by ``rsource_ohm``
divides against the input resistance of the selected code as it does on
silicon. With ``rsource_ohm`` at zero the ports are the pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vdd
     - input real
     - supply voltage
   * - inp, inn
     - input real
     - source voltages (pin voltages when ``rsource_ohm`` is zero)
   * - outp, outn
     - output real
     - outputs, clipped to 5 mV above ground and 96 mV below vdd
   * - vcm
     - output real
     - common-mode reference
   * - sel[82:0]
     - input logic
     - one select per tap
   * - wide_range
     - input logic
     - range pin

For code k with input resistance R_in(k) and feedback resistance R_out(k) of
one string, op-amp gain A_0 and gain-bandwidth product GBW, the model computes:

* the gain G_k = (R_out/R_in) / (1 + (1 + R_out/R_in) / A_0), inverting,
  from the pins, and G_k R_in / (R_in + R_s) from a source of R_s a side;
* the closed-loop response 1 / (1 + s (1/(β ω_u) + R_out C_f) + s² R_out C_f / ω_u)
  with ω_u = 2π GBW, β = (R_in + R_s) / (R_in + R_s + R_out) and C_f of the
  range pin, stepped as its two real poles;
* input noise of density e_n² (1 + f_c/f) (1 + R_in/R_out)² + 2 · 4kT (R_in +
  R_in²/R_out), where e_n and f_c are the op-amp's white density and 1/f
  corner, drawn from ``$dist_normal`` with a seed and a bank of first-order
  filters for the 1/f part;
* vcm = a_vcm · vdd + v_vcm through one pole of time constant τ_vcm, and the
  output common mode at vcm plus a fixed offset;
* the differential supply coupling (vdd less its 20 Hz average) times
  10^(-psrr_db/20);
* the untrimmed offset ``offset_v`` added at the input.

.. list-table::
   :header-rows: 1

   * - Module parameter
     - Default
     - Meaning
   * - ``params_file``
     - ``model/necora_tt.params``
     - parameter file, also set by ``+params=FILE``
   * - ``rsource_ohm``
     - 0
     - source resistance a side, also ``+rsource=OHMS``
   * - ``time_step_s``
     - 100 ns
     - time step
   * - ``seed``, ``noise_on``
     - 1, 1
     - noise seed and switch
   * - ``psrr_db``
     - 64.9 dB
     - differential supply rejection
   * - ``offset_v``
     - 0
     - input offset

The parameter file holds R_in and R_out of every code, C_f of both ranges,
A_0, GBW, e_n, f_c, a_vcm, v_vcm, τ_vcm, the output common-mode offset and the
temperature. The model testbench ``model`` of ``signoff/necora.toml`` writes it
at every corner from block simulations. The string alone, with a bench
amplifier holding its bus at vcm, gives R_in, R_out and C_f. The extracted
core, open at dc through 1 GH with both strings as its load, gives A_0, GBW
(read at 100 kHz, where the loop has one pole), the noise density fitted from
100 Hz to 10 kHz, and the supply's path to vcm and to the output common mode.
``model/necora_tt.params`` is the file of the tt run, copied by ``make
model-params``. The gain-law testbench (row ``model_law``) derives its own file
in the same way at each corner and reads nothing from the tt file.

The differential supply coupling is set by asymmetry. On the schematic it
comes only from mismatch, and the psrr testbench at tt without mismatch reads
180.1 dB (``signoff sim`` of commit 63aac7b). The core as first drawn added an
asymmetry of its own that gave 62.3 dB at tt without mismatch; the redrawn
core, whose two halves are mirror images, gives 104.3 dB (row
``psrr_nominal``, CI run of 816a0dd), and the 16 tt seeds give 65.7 dB to
82.9 dB. ``psrr_db`` is therefore not fitted from a nominal run. Its default
is the worst sample of the psrr row, 64.9 dB at slow_hot sample 7 in the CI
run of 816a0dd, and a top-level run can set it. The model's coupling is flat in frequency above its 20 Hz supply
average, below which it falls (7 dB less at 10 Hz). Over the 16 tt seeds the
transistors' rejection at 10 kHz and above lies between 34.0 dB (5 MHz) and
about 83 dB, and at 10 Hz between 52.2 dB and 78.0 dB (supply-rejection plot,
CI run of 816a0dd),
so a run that studies ripple far from 10 kHz should set ``psrr_db`` from that
plot.

The supply reaches vcm through one pole of time constant τ_vcm. Against the
core's own vdd-to-vcm response (model testbench, tt, CI run of cb77d5e) the
model is within 0.1 dB up to 1 kHz, 5.4 dB too loud at 10 kHz (-43.4 dB
against -48.8 dB) and 12 dB too quiet at 100 kHz, where the transistors' vcm
ripple levels out near -51 dB.
Supply ripple on vcm above 1 kHz is therefore not modelled. The offset is zero by
default. The records give its spread (sigma 87 µV at code 82 at the input,
see Untrimmed offset).

The model prints a warning and follows the transistors for a select word that
is not one-hot, a range pin that disagrees with the code and a supply below
1.14 V. With no select high the bus floats and the outputs hold. With two
selects high the string between their taps is shorted, so the input tap of
the higher code and the feedback tap of the lower code set the gain. A wrong
range pin leaves the dc gain alone and moves the feedback pole. Below 1.14 V
the gain holds and the swing shrinks with the rail.

The model testbench runs the model in Icarus and the whole amplifier on
transistors at every code and corner (row ``model_gain``), and compares the
model's noise and its gain at 20 kHz with the transistors' at codes 0 and 82
(rows ``model_noise`` and ``model_bandwidth``). In the CI run of 3b73808 the
model's gain lies within 0.00096 dB of the transistors at every code and
corner and within 0.053 dB at 20 kHz, and its input noise from 100 Hz to
10 kHz within -0.19 dB to +0.09 dB of .noise. The plots show the gain and the
noise. The model's noise in that comparison is its density law; the noise it
generates is held to that law by its own testbench. The records keep the model
against the transistors for the bad inputs, the gain from 20 Hz to 20 kHz and
a 1 s noise record at code 82.

Both sides of ``model_gain`` run the same string netlist, so the row sees only
the op-amp's finite-gain term, 0.015 dB at code 82, and a model without A_0
would pass it and ``model_bandwidth`` alike. The row ``model_loop_gain`` holds
that term at code 82 and dc, from the pins: the model's fall below the
string's own ratio must lie within 25 % of the transistors' fall. In
``signoff sim`` runs of the model testbench on the extracted core of commit
1ef1862 it read 3.8 % to 6.5 % over the four corners (5.4 % at tt), and -100 %
at slow_cold with the A_0 term removed from the model (planted fault
``model_no_a0``).


The detector's model ``model/necora_detect.sv`` has the detector's pins, with
vop, von, vcm and vref as reals. It holds the highest and lowest output of
each side since the last clear, takes its decisions on the rising clock edge
against 0.64 · vref and 0.32 · vref of level and shows them half a clock
period later, and holds its flags and ready low under pd and for 4 µs after
it. Its parameters ``over_error_db`` and ``under_error_db`` move the two
thresholds. The gain control's self-checking testbench ``model/agc_tb.sv``
(row ``agc_bench``) drives the amplifier's model with a tone and an input dc
at the source, the detector's model reads the model's outputs, and
necora_agc drives the model's selects and range pin from the detector's
flags, clocked at 1.024 MHz with the model's time step at one clock period.
It runs four detector models side by side (nominal, both thresholds 0.5 dB
up, 0.5 dB down, and the window 1 dB narrower) and the model's untrimmed
offset at 0.26 mV (3σ). Its holds keep their levels until the next clear and
its level cancels the outputs' common mode, so a top-level run with it does not
show the transistors' droop.
