necora_string block bench, tap ratios, steps and bus capacitance

.param common={vdd/2 - 0.1}
.param drive=0.1
.param gate_load=3p
.options reltol=1e-6 vntol=1e-10

vdd vdd 0 dc {vdd}
vvcm vcm 0 dc {common}

* microphone buffer, one half of the 200 ohm differential source
vsource source 0 dc {common + drive} ac 0
rsource source in 100

* op-amp output and its sampling load
voutput out 0 dc {common - drive} ac 1
cload out 0 2p

* op-amp input gates
cgate bus 0 {gate_load}

* bus probe
* out follows the probe in ac, so that Cf_ln and Cf_w carry no current and the
* figure holds the switch row and its wires. rhold gives the bus a dc level
* while every select is low and is lifted before the tap ratios.
vprobe probe 0 dc {common} ac 1
cprobe probe bus 1
rhold probe bus 1g

* every select low at start, for the bus capacitance
vrange range_drive 0 dc 0
rrange range_drive wide_range 1k
vsel0 drive0 0 dc 0
rsel0 drive0 sel0 1k
vsel1 drive1 0 dc 0
rsel1 drive1 sel1 1k
vsel2 drive2 0 dc 0
rsel2 drive2 sel2 1k
vsel3 drive3 0 dc 0
rsel3 drive3 sel3 1k
vsel4 drive4 0 dc 0
rsel4 drive4 sel4 1k
vsel5 drive5 0 dc 0
rsel5 drive5 sel5 1k
vsel6 drive6 0 dc 0
rsel6 drive6 sel6 1k
vsel7 drive7 0 dc 0
rsel7 drive7 sel7 1k
vsel8 drive8 0 dc 0
rsel8 drive8 sel8 1k
vsel9 drive9 0 dc 0
rsel9 drive9 sel9 1k
vsel10 drive10 0 dc 0
rsel10 drive10 sel10 1k
vsel11 drive11 0 dc 0
rsel11 drive11 sel11 1k
vsel12 drive12 0 dc 0
rsel12 drive12 sel12 1k
vsel13 drive13 0 dc 0
rsel13 drive13 sel13 1k
vsel14 drive14 0 dc 0
rsel14 drive14 sel14 1k
vsel15 drive15 0 dc 0
rsel15 drive15 sel15 1k
vsel16 drive16 0 dc 0
rsel16 drive16 sel16 1k
vsel17 drive17 0 dc 0
rsel17 drive17 sel17 1k
vsel18 drive18 0 dc 0
rsel18 drive18 sel18 1k
vsel19 drive19 0 dc 0
rsel19 drive19 sel19 1k
vsel20 drive20 0 dc 0
rsel20 drive20 sel20 1k
vsel21 drive21 0 dc 0
rsel21 drive21 sel21 1k
vsel22 drive22 0 dc 0
rsel22 drive22 sel22 1k
vsel23 drive23 0 dc 0
rsel23 drive23 sel23 1k
vsel24 drive24 0 dc 0
rsel24 drive24 sel24 1k
vsel25 drive25 0 dc 0
rsel25 drive25 sel25 1k
vsel26 drive26 0 dc 0
rsel26 drive26 sel26 1k
vsel27 drive27 0 dc 0
rsel27 drive27 sel27 1k
vsel28 drive28 0 dc 0
rsel28 drive28 sel28 1k
vsel29 drive29 0 dc 0
rsel29 drive29 sel29 1k
vsel30 drive30 0 dc 0
rsel30 drive30 sel30 1k
vsel31 drive31 0 dc 0
rsel31 drive31 sel31 1k
vsel32 drive32 0 dc 0
rsel32 drive32 sel32 1k
vsel33 drive33 0 dc 0
rsel33 drive33 sel33 1k
vsel34 drive34 0 dc 0
rsel34 drive34 sel34 1k
vsel35 drive35 0 dc 0
rsel35 drive35 sel35 1k
vsel36 drive36 0 dc 0
rsel36 drive36 sel36 1k
vsel37 drive37 0 dc 0
rsel37 drive37 sel37 1k
vsel38 drive38 0 dc 0
rsel38 drive38 sel38 1k
vsel39 drive39 0 dc 0
rsel39 drive39 sel39 1k
vsel40 drive40 0 dc 0
rsel40 drive40 sel40 1k
vsel41 drive41 0 dc 0
rsel41 drive41 sel41 1k
vsel42 drive42 0 dc 0
rsel42 drive42 sel42 1k
vsel43 drive43 0 dc 0
rsel43 drive43 sel43 1k
vsel44 drive44 0 dc 0
rsel44 drive44 sel44 1k
vsel45 drive45 0 dc 0
rsel45 drive45 sel45 1k
vsel46 drive46 0 dc 0
rsel46 drive46 sel46 1k
vsel47 drive47 0 dc 0
rsel47 drive47 sel47 1k
vsel48 drive48 0 dc 0
rsel48 drive48 sel48 1k
vsel49 drive49 0 dc 0
rsel49 drive49 sel49 1k
vsel50 drive50 0 dc 0
rsel50 drive50 sel50 1k
vsel51 drive51 0 dc 0
rsel51 drive51 sel51 1k
vsel52 drive52 0 dc 0
rsel52 drive52 sel52 1k
vsel53 drive53 0 dc 0
rsel53 drive53 sel53 1k
vsel54 drive54 0 dc 0
rsel54 drive54 sel54 1k
vsel55 drive55 0 dc 0
rsel55 drive55 sel55 1k
vsel56 drive56 0 dc 0
rsel56 drive56 sel56 1k
vsel57 drive57 0 dc 0
rsel57 drive57 sel57 1k
vsel58 drive58 0 dc 0
rsel58 drive58 sel58 1k
vsel59 drive59 0 dc 0
rsel59 drive59 sel59 1k
vsel60 drive60 0 dc 0
rsel60 drive60 sel60 1k
vsel61 drive61 0 dc 0
rsel61 drive61 sel61 1k
vsel62 drive62 0 dc 0
rsel62 drive62 sel62 1k
vsel63 drive63 0 dc 0
rsel63 drive63 sel63 1k
vsel64 drive64 0 dc 0
rsel64 drive64 sel64 1k
vsel65 drive65 0 dc 0
rsel65 drive65 sel65 1k
vsel66 drive66 0 dc 0
rsel66 drive66 sel66 1k
vsel67 drive67 0 dc 0
rsel67 drive67 sel67 1k
vsel68 drive68 0 dc 0
rsel68 drive68 sel68 1k
vsel69 drive69 0 dc 0
rsel69 drive69 sel69 1k
vsel70 drive70 0 dc 0
rsel70 drive70 sel70 1k
vsel71 drive71 0 dc 0
rsel71 drive71 sel71 1k
vsel72 drive72 0 dc 0
rsel72 drive72 sel72 1k
vsel73 drive73 0 dc 0
rsel73 drive73 sel73 1k
vsel74 drive74 0 dc 0
rsel74 drive74 sel74 1k
vsel75 drive75 0 dc 0
rsel75 drive75 sel75 1k
vsel76 drive76 0 dc 0
rsel76 drive76 sel76 1k
vsel77 drive77 0 dc 0
rsel77 drive77 sel77 1k
vsel78 drive78 0 dc 0
rsel78 drive78 sel78 1k
vsel79 drive79 0 dc 0
rsel79 drive79 sel79 1k
vsel80 drive80 0 dc 0
rsel80 drive80 sel80 1k
vsel81 drive81 0 dc 0
rsel81 drive81 sel81 1k
vsel82 drive82 0 dc 0
rsel82 drive82 sel82 1k

xdut in out bus vcm wide_range vdd 0
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23
+ sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35
+ sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59
+ sel60 sel61 sel62 sel63 sel64 sel65 sel66 sel67 sel68 sel69 sel70 sel71
+ sel72 sel73 sel74 sel75 sel76 sel77 sel78 sel79 sel80 sel81 sel82
+ necora_string

.control
let codes = 83
let low_range_first = 42
let probe_hz = 100e3
* a code whose op point fails keeps 1000 dB and shows up in every figure
let gain_db = 1000 + 0*vector(83)
let k = 0
let high = 0
let gate_cap = 0
let common = 0
let drive = 0
let bus_up = 0
let in_up = 0
let out_up = 0
let bus_cap_ff = 1e6
let bus_cap_wide_ff = 1e6

* bus capacitance in each range
op
let const.high = v(vdd)
let const.gate_cap = @cgate[capacitance]
let const.common = v(vcm)
let const.drive = @vsource[dc] - v(vcm)
ac lin 1 $&probe_hz $&probe_hz
let const.bus_cap_ff = (imag(-i(vprobe))/(2*pi*probe_hz) - gate_cap)*1e15
destroy all
alter vrange dc = high
op
ac lin 1 $&probe_hz $&probe_hz
let const.bus_cap_wide_ff = (imag(-i(vprobe))/(2*pi*probe_hz) - gate_cap)*1e15
destroy all

* tap ratio at every code
alter rhold = 1e15
while k < codes
  if k > 0
    let previous = k - 1
    alter vsel$&previous dc = 0
  end
  alter vsel$&k dc = high
  if k = low_range_first
    alter vrange dc = 0
  end

  * the drive is reversed and the two points subtracted, because leakage
  * into the floating bus offsets it by microvolts
  alter vsource dc = common + drive
  alter voutput dc = common - drive
  op
  let const.bus_up = v(bus)
  let const.in_up = v(in)
  let const.out_up = v(out)
  destroy all
  alter vsource dc = common - drive
  alter voutput dc = common + drive
  op
  let bus_swing = bus_up - v(bus)
  let const.gain_db[k] = 20*log10((bus_swing - (out_up - v(out)))/((in_up - v(in)) - bus_swing))
  destroy all
  let k = k + 1
end

let ideal_db = -1 + 0.5*vector(83)
let tap_error_max_db = vecmax(abs(gain_db - ideal_db))
let steps_db = gain_db[1,82] - gain_db[0,81]
let step_min_db = vecmin(steps_db)
let step_max_db = vecmax(steps_db)
print tap_error_max_db
print step_min_db
print step_max_db
print bus_cap_ff
print bus_cap_wide_ff
.endc

.end
