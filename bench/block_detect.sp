necora_detect block testbench
.include ip/necora_detect.spice

* Four threshold tests follow the release of pd, each opened by a clear at an extreme of a
* 5 kHz tone and read over the half period to the next extreme, where the level since the
* clear grows smoothly to about 0.9 dB above the threshold under test. The tests are under with
* +0.2 V and -0.2 V of dc on x, then over with -0.2 V and +0.2 V. A 50 kHz tone growing from 20 mV
* to 30 mV then toggles zc and the trough decisions for the kick by decision, and the clock stops for
* the idle current. tools/detect_post.py holds the same schedule.
.param period = 976.5625n
.param under_peak = {0.16 * 10 ** (1.0 / 20)} over_peak = {0.32 * 10 ** (1.0 / 20)}

vsup vdd 0 {vdd}

* vcm of the amplifier at this supply (0.472 V at 1.14 V, 0.575 V at 1.32 V) and its 16 pF
vcmsource cmsource 0 {0.472 + 0.103 * (vdd - 1.14) / 0.18}
rvcm cmsource vcm 100k
xcvcm vcm 0 cap_cmim w=103u l=103u

* bandgap reference through its output resistance
vrefsource refsource 0 0.5
rvref refsource vref 20k

* differential source: troughs and peaks of the 5 kHz tone at 60, 160, 260, 360 and 460 us
vdc dc 0 pwl(0 0.2 160u 0.2 161u -0.2 360u -0.2 361u 0.2)
vamp amp 0 pwl(0 {under_peak} 260u {under_peak} 261u {over_peak} 460u {over_peak} 462u 0)
vripple ripple 0 pwl(0 0 464u 0 465u 0.02 560u 0.03)
bx x 0 v = v(dc) + v(amp) * sin(3.14159265e4 * (time - 10u)) + v(ripple) * sin(3.14159265e5 * (time - 465u))
bsourcep sourcep0 0 v = v(cmsource) + 0.5 * v(x)
bsourcen sourcen 0 v = v(cmsource) - 0.5 * v(x)
vacp sourcep sourcep0 dc 0 ac 1

* stage-3 output resistance and sampling loads
* A copy of the network without the detector gives the undisturbed outputs.
routp sourcep vop 3k
routn sourcen von 3k
xloadp vop 0 cap_cmim w=36.5u l=36.5u
xloadn von 0 cap_cmim w=36.5u l=36.5u
routp_ref sourcep vop_ref 3k
routn_ref sourcen von_ref 3k
xloadp_ref vop_ref 0 cap_cmim w=36.5u l=36.5u
xloadn_ref von_ref 0 cap_cmim w=36.5u l=36.5u

* clock, clear and power-down through 1 kohm with 1 ns edges
* clear rises 5 ns after rising edges 61, 170, 272, 375 and 477, as a flip-flop of the logic
* would, and the clock stops low after 560 us.
vclkpulse clkpulse 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
vclkon clkon 0 pwl(0 1 560.8u 1 560.801u 0)
bclk clksource 0 v = v(clkpulse) * v(clkon)
rclk clksource clk 1k
vclearsource clearsource 0 pwl(0 0
+ {period / 2 + 61 * period + 5n} 0 {period / 2 + 61 * period + 6n} {vdd}
+ {period / 2 + 62 * period + 5n} {vdd} {period / 2 + 62 * period + 6n} 0
+ {period / 2 + 170 * period + 5n} 0 {period / 2 + 170 * period + 6n} {vdd}
+ {period / 2 + 171 * period + 5n} {vdd} {period / 2 + 171 * period + 6n} 0
+ {period / 2 + 272 * period + 5n} 0 {period / 2 + 272 * period + 6n} {vdd}
+ {period / 2 + 273 * period + 5n} {vdd} {period / 2 + 273 * period + 6n} 0
+ {period / 2 + 375 * period + 5n} 0 {period / 2 + 375 * period + 6n} {vdd}
+ {period / 2 + 376 * period + 5n} {vdd} {period / 2 + 376 * period + 6n} 0
+ {period / 2 + 477 * period + 5n} 0 {period / 2 + 477 * period + 6n} {vdd}
+ {period / 2 + 478 * period + 5n} {vdd} {period / 2 + 478 * period + 6n} 0)
rclear clearsource clear 1k
vpdsource pdsource 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rpd pdsource pd 1k

xdut vdd 0 vop von vcm vref clk clear pd over under zc ready necora_detect

* next stage: a flip-flop input each
xcover over 0 cparasitic c=3f
xcunder under 0 cparasitic c=3f
xczc zc 0 cparasitic c=3f
xcready ready 0 cparasitic c=3f

.option method=gear reltol=1e-4 itl4=100
.save v(x) v(vop) v(von) v(vop_ref) v(von_ref) v(over) v(under) v(zc) v(ready) v(clk) v(clear) v(pd) i(vsup) v(vdd)
.save v(xdut.lowerp) v(xdut.lowern)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 20n 580u 0 50n
let kickp = v(vop) - v(vop_ref)
let kickn = v(von) - v(von_ref)
wrdata detect_tran.txt v(x) kickp kickn v(over) v(under) v(zc) v(ready) v(clk) v(clear) v(pd) i(vsup) v(vdd) v(xdut.lowerp) v(xdut.lowern)

* input capacitance of vop at 1 MHz, pd low and clock low
alter vpdsource dc = 0
op
ac lin 1 1meg 1meg
let cin_vop_ff = 1e15 * imag(1 / v(vop) - 1 / v(vop_ref)) / (2 * pi * 1e6 * 3e3)
print cin_vop_ff
.endc
.end
