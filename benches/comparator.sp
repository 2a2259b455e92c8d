comparator: back-to-back decisions at up to +/-0.5 mV after opposite 0.5 V trials, inputs floating
* ==========================================================================================
* Bench : comparator (comparator_core + trim_dac, spice/comparator.spice), hand-written deck
* DUT   : comparator with the bias block and the transistor clkgen, trim at code 63, hs = 1
* Drives: as the converter does. inn = vtop on a 2.4 pF cap_cmim "array" whose bottom plate
*         is stepped through 200 Ohm (a DAC switch); inp = vdum on an equal cap_cmim to ground.
*         Both are sampled at vcm (0.58 V through 1 kOhm) by kit TGs like the sampler's top
*         switches, opened at the start of cycle 2, and then float for 24 cycles.
* Prints: errors, margin_mv, valid_ns, on_ns, gain_per_mv, memory_mv, drift_mv, offset_mv,
*         mem_cmp_mv, mem_in_mv, trial_min_mv, trial_max_mv, trials_bad, ion_ua (definitions in
*         the control section)
* ==========================================================================================
* Trials (vtop - vcm, set 12 ns into the cycle by the bottom-plate step, 0.2 ns edges;
* inp - inn is minus that):
*   cycles 2, 4: quiet (0); cycles 3, 5: a small positive and negative inp - inn after a quiet
*   cycle (the memory-free gain and offset); cycles 6..25: a large trial (inp - inn = -0.5 V,
*   then +0.5 V, ...) and a small one of the opposite sign (positive, then negative, ...): ten
*   small decisions, each after an opposite 0.5 V one. dcmp = 1 is expected for a positive one.
*   Every small trial is the same bottom-plate step ds, sized so that each counted one reaches
*   the comparator at no more than 0.5 mV (the parameters below).
* CLK 16 MHz (0.2 ns edges) through 50 Ohm, cycle k starting at 62.5k ns; cmp_en and trk high
* (every cycle clocked); the sampler's and DAC's switch gates stand as loads on clkgen.

* ---------------------------------------------------------------- include and options
* models, options, .temp, .param vdd and vref, and the leaf cells come from the sign-off; the
* comparator parent is included with the device under test
* ---------------------------------------------------------------- parameters
.param tcy=62.5n tset=12n ted=0.2n
* bottom plate at rest; the large step dl; the small step ds = tsm / kc, where kc is the
* coupling ratio of the bottom plate to inp - inn at the latch's start, measured by this bench
* (vq3 - vq5 over 2 ds: 0.83 at ff_hot, 0.85 at tt, 0.87 at ss_cold) and tsm the nominal small
* trial at the comparator. What reaches the comparator is +/-kc ds plus the floating inputs'
* own part (the sampling edge's pedestal and the leakage drift since), which one transient
* cannot know before it runs: up to +0.15 mV early and -0.06 mV late at ff_hot, under 0.04 mV
* at tt and ss_cold. tsm = 0.27 mV keeps the largest counted trial (ff_hot, cycle 7) some
* 0.05 mV under 0.5 mV and the smallest (ff_hot, cycle 9) near 0.15 mV; each one is measured
* and printed (trial_min_mv, trial_max_mv), and one over 0.5 mV or of the wrong sign fails the
* bench (trials_bad)
.param bp0=0.5 dl=0.5 kc=0.85 tsm=0.27m ds={tsm/kc}

* ---------------------------------------------------------------- sources
* ---- supplies and bias
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Vref vref_s 0 {vref}
Rref vref_s vref 10
* stage 2's NMOS return, sensed across 10 Ohm with 100 pF beside it (1 ns)
Rss2 vss2 0 10
Css2 vss2 0 100p
Xbias vdda 0 vbn vbp bias

* ---- clock and phases
Vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
Rclk clks clk 50
Rtrk trk vdda 10k
Rcen cmp_en vdda 10k
Xclk vdda 0 clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb top_on top_onb in_on in_onb dac_en dac_enb clkgen
C1 top_on 0 60f
C2 top_onb 0 60f
C3 in_on 0 100f
C4 in_onb 0 100f
C5 dac_en 0 100f
C6 dac_enb 0 100f

* ---- trim: code 63, hs = 1
Rt6 t6 0 10k
Rt5 t5 vdda 10k
Rt4 t4 vdda 10k
Rt3 t3 vdda 10k
Rt2 t2 vdda 10k
Rt1 t1 vdda 10k
Rt0 t0 vdda 10k
Rhs hs vdda 10k

* ---- inputs: sampled, then floating
Vcm vcms 0 0.58
Rcm vcms vcm 1k
* sampling switch gates: on until 125 ns (the sampling edge), 0.15 ns edges, through 200 Ohm
Vsn gsn_s 0 pwl(0 {vdd} 125n {vdd} 125.15n 0)
Vsp gsp_s 0 pwl(0 0 125n 0 125.15n {vdd})
Rsn gsn_s gsn 200
Rsp gsp_s gsp 200
XMtan inn gsn vcm 0 sg13_lv_nmos w=16u l=0.3u ng=8
XMtap inn gsp vcm vdda sg13_lv_pmos w=32u l=0.3u ng=16
XMtbn inp gsn vcm 0 sg13_lv_nmos w=16u l=0.3u ng=8
XMtbp inp gsp vcm vdda sg13_lv_pmos w=32u l=0.3u ng=16
* the array on vtop (top plate PLUS on inn) and the dummy on vdum
XCa inn bp cap_cmim w=40u l=40u
XCd inp 0 cap_cmim w=40u l=40u
Vbp bps 0 pwl(
+ 0n {bp0} 199.5n {bp0} 199.7n {bp0-ds} 262n {bp0-ds} 262.2n {bp0} 324.5n {bp0} 324.7n {bp0+ds}
+ 387n {bp0+ds} 387.2n {bp0+dl} 449.5n {bp0+dl} 449.7n {bp0-ds} 512n {bp0-ds}
+ 512.2n {bp0-dl} 574.5n {bp0-dl} 574.7n {bp0+ds} 637n {bp0+ds}
+ 637.2n {bp0+dl} 699.5n {bp0+dl} 699.7n {bp0-ds} 762n {bp0-ds}
+ 762.2n {bp0-dl} 824.5n {bp0-dl} 824.7n {bp0+ds} 887n {bp0+ds}
+ 887.2n {bp0+dl} 949.5n {bp0+dl} 949.7n {bp0-ds} 1012n {bp0-ds}
+ 1012.2n {bp0-dl} 1074.5n {bp0-dl} 1074.7n {bp0+ds} 1137n {bp0+ds}
+ 1137.2n {bp0+dl} 1199.5n {bp0+dl} 1199.7n {bp0-ds} 1262n {bp0-ds}
+ 1262.2n {bp0-dl} 1324.5n {bp0-dl} 1324.7n {bp0+ds} 1387n {bp0+ds}
+ 1387.2n {bp0+dl} 1449.5n {bp0+dl} 1449.7n {bp0-ds} 1512n {bp0-ds}
+ 1512.2n {bp0-dl} 1574.5n {bp0-dl} 1574.7n {bp0+ds} 1637n {bp0+ds} )
Rbp bps bp 200

* ---------------------------------------------------------------- device under test
* outputs drive the controller's input (~5 fF each)
Xdut vdda 0 vss2 vref inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb t6 t5 t4 t3 t2 t1 t0 hs
+ dcmp dcmpb comparator
C7 dcmp 0 5f
C8 dcmpb 0 5f
.include spice/comparator.spice
* the SR latch starts at dcmp = 0 (a known state); a .nodeset, since an .ic there stops the
* operating point from converging at ss_cold (design notes)
.nodeset v(xdut.xcore.q)=0 v(xdut.xcore.qb)={vdd}
* and stage 1 and the bias near their running state: at ss_cold the operating point of this
* bench was not found without them (design notes)
.nodeset v(vbn)=0.45 v(vbp)=0.62 v(xdut.ldp)=0.55 v(xdut.ldn)=0.55 v(xdut.xcore.tail)=0.1

* ---------------------------------------------------------------- probes and control
.control
* (the extracted core's devices are renumbered, so nothing inside it is probed by device
* name: stage 1's loop gain, 0.501 at every corner, is a finger ratio read on the schematic)
save v(vdda) v(dcmp) v(dcmpb) v(vss2) v(inp) v(inn) v(xdut.xcore.s2p) v(xdut.xcore.s2n)
tran 50p 1637.5n
* the decisions for the datasheet (doc/plot_curves.py reads them from the run folder); before
* linearize below, which makes a plot of its own the current one
wrdata comparator_wave.txt v(dcmp) v(xdut.xcore.s2p) v(xdut.xcore.s2n) v(inp) v(inn)
meas tran vdd_run avg v(vdda) from=10n to=1630n
meas tran i_on avg v(vss2) from=765n to=780n
let ion_ua = i_on / 10 * 1e6
* at the latch's start (falling CLK edge, 31.25 ns into cycle c): stage 2's output difference
* d(c) and the input inp - inn 1 ns before it (vin(c))
let s2d = v(xdut.xcore.s2p) - v(xdut.xcore.s2n)
let vid = v(inp) - v(inn)
meas tran dq3 find s2d at=218.75n
meas tran dq5 find s2d at=343.75n
meas tran vq3 find vid at=217.75n
meas tran vq5 find vid at=342.75n
* the ten counted small trials at the comparator, 1 ns before each latch's start; each starts
* at 1 V, which a measure that did not run leaves and trials_bad then counts
let v7 = 1
let v9 = 1
let v11 = 1
let v13 = 1
let v15 = 1
let v17 = 1
let v19 = 1
let v21 = 1
let v23 = 1
let v25 = 1
meas tran v7 find vid at=467.75n
meas tran v9 find vid at=592.75n
meas tran v11 find vid at=717.75n
meas tran v13 find vid at=842.75n
meas tran v15 find vid at=967.75n
meas tran v17 find vid at=1092.75n
meas tran v19 find vid at=1217.75n
meas tran v21 find vid at=1342.75n
meas tran v23 find vid at=1467.75n
meas tran v25 find vid at=1592.75n
meas tran d7 find s2d at=468.75n
meas tran d9 find s2d at=593.75n
meas tran d11 find s2d at=718.75n
meas tran d13 find s2d at=843.75n
meas tran d15 find s2d at=968.75n
meas tran d17 find s2d at=1093.75n
meas tran d19 find s2d at=1218.75n
meas tran d21 find s2d at=1343.75n
meas tran d23 find s2d at=1468.75n
meas tran d25 find s2d at=1593.75n
* gain_per_mv: stage 2's output difference at the latch's start per mV of input, from the two
* small trials after a quiet cycle; offset_mv: the input offset they show
let gain = (dq3 - dq5) / (vq3 - vq5)
let gain_per_mv = gain / 1000
let offset_mv = 1000 * ((dq3 + dq5) / (2 * gain) - (vq3 + vq5) / 2)
* the ten counted trials as they reached the comparator, signed to the intended sign (positive
* at cycles 7, 11, ..., 23, negative at 9, 13, ..., 25)
let trials = vector(10)
let trials[0] = v7
let trials[1] = -v9
let trials[2] = v11
let trials[3] = -v13
let trials[4] = v15
let trials[5] = -v17
let trials[6] = v19
let trials[7] = -v21
let trials[8] = v23
let trials[9] = -v25
* trial_min_mv, trial_max_mv: the smallest and largest of them (a negative trial_min_mv is a
* trial of the wrong sign); trials_bad: how many are of the wrong sign or over 0.5 mV (they
* prove nothing about a decision at +/-0.5 mV), added to errors below
let trial_min_mv = 1000 * vecmin(trials)
let trial_max_mv = 1000 * vecmax(trials)
let trials_bad = length(trials) * mean((trials le 0) + (trials gt 0.5m))
* memory_mv: the input-referred shift left by the previous opposite 0.5 V trial at the latch's
* start, with d = gain (vin + offset + shift). Each pair of neighbouring small trials (positive at
* cycle c after -0.5 V, negative at c + 2 after +0.5 V: shifts of opposite sign) gives it as half
* the difference of d / gain less that of the two quiet-preceded trials, which had the same
* steps: this cancels the offset and the inputs' slow drift, and keeps what the large trial
* left both in the comparator and on its floating inputs; the largest magnitude over the five
* pairs. The two parts, from the pairs' inputs as measured (v7, v9, ...), are printed beside it:
* mem_cmp_mv, the comparator's own (d / gain less the pair's own inputs), and mem_in_mv, the
* inputs' (the pair's inputs less the quiet-preceded pair's), each the largest magnitude over
* the five pairs, signed: negative is a shift towards the previous large trial's decision.
let mems = vector(5)
let mems[0] = ((d7 - d9) / gain - (vq3 - vq5)) / 2
let mems[1] = ((d11 - d13) / gain - (vq3 - vq5)) / 2
let mems[2] = ((d15 - d17) / gain - (vq3 - vq5)) / 2
let mems[3] = ((d19 - d21) / gain - (vq3 - vq5)) / 2
let mems[4] = ((d23 - d25) / gain - (vq3 - vq5)) / 2
let memory_mv = 1000 * vecmax(abs(mems))
let memc = vector(5)
let memc[0] = ((d7 - d9) / gain - (v7 - v9)) / 2
let memc[1] = ((d11 - d13) / gain - (v11 - v13)) / 2
let memc[2] = ((d15 - d17) / gain - (v15 - v17)) / 2
let memc[3] = ((d19 - d21) / gain - (v19 - v21)) / 2
let memc[4] = ((d23 - d25) / gain - (v23 - v25)) / 2
let memi = mems - memc
let mem_cmp_mv = 1000 * memc[0]
let mem_in_mv = 1000 * memi[0]
let k = 1
while k < 5
  if abs(memc[k]) > abs(mem_cmp_mv / 1000)
    let mem_cmp_mv = 1000 * memc[k]
  end
  if abs(memi[k]) > abs(mem_in_mv / 1000)
    let mem_in_mv = 1000 * memi[k]
  end
  let k = k + 1
end
* drift_mv: the change of the floating inputs' own part of inp - inn (their leakage) between
* cycles 7 and 9 and cycles 23 and 25 (1 us): the mean of each pair as measured, whose equal
* and opposite steps cancel
let drift_mv = 1000 * ((v23 + v25) - (v7 + v9)) / 2
* margin_mv: the smallest stage-2 output difference at the latch's start of the ten small
* trials after a large one, signed to the right answer
let margins = vector(10)
let margins[0] = d7
let margins[1] = -d9
let margins[2] = d11
let margins[3] = -d13
let margins[4] = d15
let margins[5] = -d17
let margins[6] = d19
let margins[7] = -d21
let margins[8] = d23
let margins[9] = -d25
let margin_mv = 1000 * vecmin(margins)
let thr_i = 0.1 * i_on
let thr_v = 0.9 * vdd_run
let half_v = 0.5 * vdd_run
* carry the scalars over to the linearized plot
set thr_i_s = "$&thr_i"
set thr_v_s = "$&thr_v"
set half_v_s = "$&half_v"
set margin_s = "$&margin_mv"
set ion_s = "$&ion_ua"
set gain_s = "$&gain_per_mv"
set mem_s = "$&memory_mv"
set memc_s = "$&mem_cmp_mv"
set memi_s = "$&mem_in_mv"
set drift_s = "$&drift_mv"
set off_s = "$&offset_mv"
set tmin_s = "$&trial_min_mv"
set tmax_s = "$&trial_max_mv"
set tbad_s = "$&trials_bad"
* the rest on a uniform 50 ps grid
linearize v(dcmp) v(dcmpb) v(vss2)
let dt = 50e-12
let n = length(time)
let thr_i = $thr_i_s
let thr_v = $thr_v_s
let half_v = $half_v_s
let margin_mv = $margin_s
let ion_ua = $ion_s
let gain_per_mv = $gain_s
let memory_mv = $mem_s
let mem_cmp_mv = $memc_s
let mem_in_mv = $memi_s
let drift_mv = $drift_s
let offset_mv = $off_s
let trial_min_mv = $tmin_s
let trial_max_mv = $tmax_s
let trials_bad = $tbad_s
* on_ns: longest run of samples with I(vss2) above 10% of the on-current
let run = 0
let best = 0
let k = 0
while k < n
  if v(vss2)[k] > thr_i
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
* errors: wrong-sign decisions of the ten small trials after a large one (cycles 7, 9, ..., 25;
* dcmp read at the rising edge that ends the cycle, where the controller samples it; expected
* 1, 0, 1, ...), plus trials_bad; valid_ns: cycle start to dcmp or dcmpb, whichever rises, at
* 90% of vdda, worst over the same cycles (no rise inside a cycle reads as 1 s and fails the row)
let errors = 0
let valid_worst = 0
let c = 7
let want = 1
while c < 26
  let k0 = c * 1250
  let k1 = (c + 1) * 1250
  let got = 0
  if v(dcmp)[k1] > half_v
    let got = 1
  end
  if got ne want
    let errors = errors + 1
  end
  let tv = 1
  let k = k0 + 1
  while k <= k1
    if v(dcmp)[k] >= thr_v
      if v(dcmp)[k - 1] < thr_v
        let tv = (k - k0) * dt
        break
      end
    end
    if v(dcmpb)[k] >= thr_v
      if v(dcmpb)[k - 1] < thr_v
        let tv = (k - k0) * dt
        break
      end
    end
    let k = k + 1
  end
  if tv > valid_worst
    let valid_worst = tv
  end
  let c = c + 2
  let want = 1 - want
end
let valid_ns = valid_worst * 1e9
let errors = errors + trials_bad
print errors
print margin_mv
print valid_ns
print on_ns
print gain_per_mv
print memory_mv
print mem_cmp_mv
print mem_in_mv
print drift_mv
print offset_mv
print trial_min_mv
print trial_max_mv
print trials_bad
print ion_ua
* CPU time of this run (ngspice analysis time; CI prints it a bench)
rusage time
.endc
.end
