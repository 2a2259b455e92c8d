core: comparator_core alone, eight decisions at +/-1 mV, phases through 200 Ohm
* ==========================================================================================
* Bench : core (comparator_core, spice/comparator_core.spice or its extracted layout),
*         hand-written deck
* DUT   : the core alone: no trim DAC at ldp/ldn, no clkgen
* Drives: inp/inn at vcm +/- 0.5 mV (inp - inn = +1 mV, -1 mV, ... cycle by cycle) through
*         1 kOhm; the six phases through 200 Ohm with 0.2 ns edges and 0.3 ns of non-overlap
*         (stage 2 on while phi_amp is high, latch regenerating while phi_lat is high, both
*         stages equalised while phi_eq is high: the first 13 ns of phi_amp), 16 MHz;
*         vbn and vbp from kit diodes (the 1u/2u and 4u/2u units) fed by 1 uA from a
*         10 MOhm source each
* Loads : dcmp and dcmpb 5 fF each (the controller's input), ldp/ldn as the core leaves them
* Prints: errors (wrong-sign decisions of eight), valid_ns (worst time from the latch phase's
*         start to dcmp or dcmpb at 90% of its swing, on the cycles where it rises),
*         i_stage1_ua (the core's average vdda current late in a latch phase, 420..435 ns,
*         with stage 2 off and the latch settled: stage 1's static current), gain_per_mv and
*         offset_mv (stage 2's output difference as the latch starts, per mV of input, and
*         the input offset that it shows), on_ns (longest unbroken time stage 2's rail current
*         through vss2 stays above 10% of its on-current)
* ==========================================================================================

* ---------------------------------------------------------------- include and options
* models, options, .temp, .param vdd, and the core's netlist (schematic or extracted) come from
* the sign-off
* ---------------------------------------------------------------- parameters
.param dvin=1m
.param tcy=62.5n ted=0.2n tno=0.3n teq=13n vcm=0.58 dv={dvin/2}

* ---------------------------------------------------------------- sources
* ---- supplies and bias
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
* the core's own supply current, through a 0 V ammeter
Vcore vdda vddc 0
* stage 2's NMOS return, sensed across 10 Ohm with 100 pF beside it (1 ns), as the comparator
* bench senses it
Vss2 vss2s 0 0
Rss2 vss2s vss2 10
Css2 vss2 0 100p
Ibn vdda vbn 1u
Rbn vdda vbn 10meg
XMbn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
Ibp vbp 0 1u
Rbp vbp 0 10meg
XMbp vbp vbp vdda vdda sg13_lv_pmos w=4u l=2u

* ---- phases (cycle k from k*tcy)
* phi_amp: high for the first half; phi_lat: high for the second half, 0.3 ns after phi_amp falls
Vamp amps 0 pulse(0 {vdd} 0 {ted} {ted} {tcy/2-ted-tno} {tcy})
Vampb ampbs 0 pulse({vdd} 0 0 {ted} {ted} {tcy/2-ted-tno} {tcy})
Vlat lats 0 pulse(0 {vdd} {tcy/2} {ted} {ted} {tcy/2-ted-tno} {tcy})
Vlatb latbs 0 pulse({vdd} 0 {tcy/2} {ted} {ted} {tcy/2-ted-tno} {tcy})
Veq eqs 0 pulse(0 {vdd} 0 {ted} {ted} {teq-ted} {tcy})
Veqb eqbs 0 pulse({vdd} 0 0 {ted} {ted} {teq-ted} {tcy})
Ramp amps phi_amp 200
Rampb ampbs phi_ampb 200
Rlat lats phi_lat 200
Rlatb latbs phi_latb 200
Req eqs phi_eq 200
Reqb eqbs phi_eqb 200

* ---- inputs: +1 mV, -1 mV, ...
Vip ips 0 pwl(0 {vcm+dv}
+ 62.5n {vcm+dv} 62.7n {vcm-dv} 125n {vcm-dv} 125.2n {vcm+dv} 187.5n {vcm+dv} 187.7n {vcm-dv}
+ 250n {vcm-dv} 250.2n {vcm+dv} 312.5n {vcm+dv} 312.7n {vcm-dv} 375n {vcm-dv} 375.2n {vcm+dv}
+ 437.5n {vcm+dv} 437.7n {vcm-dv})
Vin ins 0 pwl(0 {vcm-dv}
+ 62.5n {vcm-dv} 62.7n {vcm+dv} 125n {vcm+dv} 125.2n {vcm-dv} 187.5n {vcm-dv} 187.7n {vcm+dv}
+ 250n {vcm+dv} 250.2n {vcm-dv} 312.5n {vcm-dv} 312.7n {vcm+dv} 375n {vcm+dv} 375.2n {vcm-dv}
+ 437.5n {vcm-dv} 437.7n {vcm+dv})
Rip ips inp 1k
Rin ins inn 1k

* ---------------------------------------------------------------- device under test
Xdut vddc 0 vss2 inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb ldp ldn
+ dcmp dcmpb
+ comparator_core
C1 dcmp 0 5f
C2 dcmpb 0 5f
* the SR latch starts at dcmp = 0, the first decision's opposite
.nodeset v(dcmp)=0 v(dcmpb)={vdd}

* ---------------------------------------------------------------- probes and control
.control
save v(dcmp) v(dcmpb) v(phi_lat) v(vdda) i(Vcore) v(xdut.s2p) v(xdut.s2n) v(inp) v(inn) v(vss2)
tran 50p 500n
meas tran vdd_run avg v(vdda) from=1n to=499n
* decision k is read 1 ns before the end of cycle k (k = 0..7); +1 mV on even k wants dcmp = 1
let errors = 0
let valid_ns = 0
let k = 0
let half = 0.5 * vdd_run
let hi = 0.9 * vdd_run
repeat 8
  let tr = (k + 1) * 62.5e-9 - 1e-9
  meas tran dk find v(dcmp) at=$&tr
  let want = 1 - (k - 2 * floor(k / 2))
  let got = dk gt half
  let errors = errors + abs(got - want)
  let k = k + 1
end
* valid_ns: from phi_lat at half swing to the rising output at 90%, cycles 1 (dcmpb) and 2 (dcmp)
meas tran tlat1 when v(phi_lat)=half rise=2
meas tran tq1 when v(dcmpb)=hi rise=1 from=93.75n
meas tran tlat2 when v(phi_lat)=half rise=3
meas tran tq2 when v(dcmp)=hi rise=1 from=156.25n
let valid_ns = 1e9 * (tq1 - tlat1)
if tq2 - tlat2 > tq1 - tlat1
  let valid_ns = 1e9 * (tq2 - tlat2)
end
* offset_mv: the core's input offset, from stage 2's output difference as the latch starts
* (phi_lat at half swing) in cycle 4 (+dvin) and cycle 5 (-dvin); gain_per_mv from the same
let s2d = v(xdut.s2p) - v(xdut.s2n)
meas tran tl4 when v(phi_lat)=half rise=5
meas tran tl5 when v(phi_lat)=half rise=6
meas tran d4 find s2d at=tl4
meas tran d5 find s2d at=tl5
let vid = v(inp) - v(inn)
meas tran v4 find vid at=tl4
meas tran v5 find vid at=tl5
let gain_per_mv = (d4 - d5) / (1000 * (v4 - v5))
let offset_mv = 1000 * ((d4 + d5) / (2000 * gain_per_mv) - (v4 + v5) / 2)
meas tran icore avg i(Vcore) from=420n to=435n
let i_stage1_ua = 1e6 * icore
print errors valid_ns i_stage1_ua gain_per_mv offset_mv
* on_ns: the longest unbroken time that stage 2's rail current (through vss2's 10 Ohm) stays
* above 10 % of its on-current, which is averaged late in cycle 5's amplify phase (after the
* equalisation); on a uniform 50 ps grid
meas tran i_on avg v(vss2) from=327.5n to=340.5n
let thr = 0.1 * i_on
set thr_s = "$&thr"
linearize v(vss2)
let thr = $thr_s
let dt = 50e-12
let n = length(time)
let run = 0
let best = 0
let k = 0
while k < n
  if v(vss2)[k] > thr
    let run = run + dt
    if run > best
      let best = run
    end
  else
    let run = 0
  end
  let k = k + 1
end
let on_ns = best * 1e9
print on_ns
* CPU time of this run (ngspice analysis time; CI prints it a bench)
rusage time
.endc
.end
