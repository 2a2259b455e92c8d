comparator: back-to-back decisions at +/-0.5 mV after opposite +/-0.5 V trials
* Hand-written bench. The comparator (comparator_core + trim_dac, spice/comparator.spice) with
* the bias block and the transistor clkgen. CLK 16 MHz from a PULSE source (0.2 ns edges)
* through 50 Ohm; CLK starts high (cycle 0 starts at t = 0, cycle k at 62.5k ns). trk is tied
* to vdda through 10 kOhm; clkgen's sampling outputs are loaded by small capacitors.
* Trim at the code nearest zero: 63 with hs = 1 (t6 = 0, t5..t0 = 1), each bit tied through
* 10 kOhm. inp is held at 0.58 V (vcm) and inn is stepped, both through 200 Ohm into 2.4 pF of
* cap_cmim (the top-plate node vtop and the dummy node vdum of the DAC).
* Trials (each applied 12 ns into its cycle, 0.2 ns edges): 20 cycles alternate a large
* trial (inp - inn = -0.5 V, then +0.5 V, ...) and a small one of the opposite sign
* (+0.5 mV, then -0.5 mV, ...): 10 small decisions, each after an opposite 0.5 V one.
* Figures:
*   errors       small decisions whose sign is wrong, dcmp read at the rising CLK edge that
*                ends the cycle (the controller samples there); margin_mv beside it: the
*                smallest stage-2 output difference, signed to the right answer, at the
*                falling CLK edge of the small-trial cycles (where the latch starts)
*   valid_ns     cycle start (rising CLK edge) to dcmp or dcmpb, whichever rises, at 90% of
*                vdda; worst over the small-trial cycles
*   on_ns        longest unbroken time that the current returned through vss2 (stage 2's
*                NMOS rail switch, sensed across 10 Ohm with 100 pF beside it: a 1 ns time
*                constant, so that sub-ns displacement spikes at the clock edges do not break a
*                run) exceeds 10% of the stage's on-current (its mean over the CLK-high half of
*                cycle 10, 15..30 ns in)
*   i_stage1_ua  stage-1 tail current, mean over the run (transient)
*   loop_gain    gm(cross-coupled PMOS XM5) / gm(diode PMOS XM3) of stage 1's load at the
*                operating point (inputs equal)

* ---- supply, returns and bias
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Rss2 vss2 0 10
Css2 vss2 0 100p
Xbias vdda 0 vbn vbp bias
Vref vref_s 0 {vref}
Rref vref_s vref 10

* ---- clock and phases
Vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
Rclk clks clk 50
Rtrk trk vdda 10k
* every cycle is clocked (cmp_en high)
Rcen cmp_en vdda 10k
Xclk vdda 0 clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb top_on top_onb in_on in_onb dac_en dac_enb clkgen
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

* ---- inputs: inp = vdum held at vcm, inn = vtop stepped; 200 Ohm into 2.4 pF each
Vinp vinps 0 0.58
Rinp vinps inp 200
XCinp inp 0 cap_cmim w=40u l=40u
Vinn vinns 0 pwl(
+ 0n 0.58 12n 0.58 12.2n 1.08
+ 74.5n 1.08 74.7n 0.5795
+ 137n 0.5795 137.2n 0.08
+ 199.5n 0.08 199.7n 0.5805
+ 262n 0.5805 262.2n 1.08
+ 324.5n 1.08 324.7n 0.5795
+ 387n 0.5795 387.2n 0.08
+ 449.5n 0.08 449.7n 0.5805
+ 512n 0.5805 512.2n 1.08
+ 574.5n 1.08 574.7n 0.5795
+ 637n 0.5795 637.2n 0.08
+ 699.5n 0.08 699.7n 0.5805
+ 762n 0.5805 762.2n 1.08
+ 824.5n 1.08 824.7n 0.5795
+ 887n 0.5795 887.2n 0.08
+ 949.5n 0.08 949.7n 0.5805
+ 1012n 0.5805 1012.2n 1.08
+ 1074.5n 1.08 1074.7n 0.5795
+ 1137n 0.5795 1137.2n 0.08
+ 1199.5n 0.08 1199.7n 0.5805
+ 1260n 0.5805 )
Rinn vinns inn 200
XCinn inn 0 cap_cmim w=40u l=40u

* ---- device under test; its outputs drive the controller's input (~5 fF each)
Xdut vdda 0 vss2 vref inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb t6 t5 t4 t3 t2 t1 t0 hs
+ dcmp dcmpb comparator
C7 dcmp 0 5f
C8 dcmpb 0 5f
.include spice/comparator.spice
* the SR latch starts at dcmp = 0 (a known state); a .nodeset, since an .ic there stops the
* operating point from converging at ss_cold (design notes)
.nodeset v(xdut.xcore.q)=0 v(xdut.xcore.qb)={vdd}

.control
* loop gain of stage 1's load at the operating point (inputs equal at t = 0)
op
let lg = @n.xdut.xcore.xm5.nsg13_lv_pmos[gm] / @n.xdut.xcore.xm3.nsg13_lv_pmos[gm]
set lg_s = "$&lg"
save v(vdda) v(dcmp) v(dcmpb) v(vss2) v(xdut.xcore.s2p) v(xdut.xcore.s2n) @n.xdut.xcore.xmt.nsg13_lv_nmos[ids]
tran 50p 1262.5n
meas tran vdd_run avg v(vdda) from=10n to=1250n
meas tran i_tail avg @n.xdut.xcore.xmt.nsg13_lv_nmos[ids] from=10n to=1250n
meas tran i_on avg v(vss2) from=640n to=655n
let i_stage1_ua = i_tail * 1e6
let ion_ua = i_on / 10 * 1e6
* stage-2 margins at the falling CLK edges of the small-trial cycles (signed to the answer)
let s2d = v(xdut.xcore.s2p) - v(xdut.xcore.s2n)
meas tran m1 find s2d at=93.75n
meas tran m3 find s2d at=218.75n
meas tran m5 find s2d at=343.75n
meas tran m7 find s2d at=468.75n
meas tran m9 find s2d at=593.75n
meas tran m11 find s2d at=718.75n
meas tran m13 find s2d at=843.75n
meas tran m15 find s2d at=968.75n
meas tran m17 find s2d at=1093.75n
meas tran m19 find s2d at=1218.75n
let margins = vector(10)
let margins[0] = m1
let margins[1] = -m3
let margins[2] = m5
let margins[3] = -m7
let margins[4] = m9
let margins[5] = -m11
let margins[6] = m13
let margins[7] = -m15
let margins[8] = m17
let margins[9] = -m19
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
set is1_s = "$&i_stage1_ua"
* the rest on a uniform 50 ps grid
linearize v(dcmp) v(dcmpb) v(vss2)
let dt = 50e-12
let n = length(time)
let thr_i = $thr_i_s
let thr_v = $thr_v_s
let half_v = $half_v_s
let margin_mv = $margin_s
let ion_ua = $ion_s
let i_stage1_ua = $is1_s
let loop_gain = $lg_s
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
* errors and valid_ns over the small-trial cycles c = 1, 3, ..., 19 (expected dcmp: 1, 0, 1, ...)
let errors = 0
let valid_worst = 0
let c = 1
let want = 1
while c < 20
  let k0 = c * 1250
  let k1 = (c + 1) * 1250
  * read at the rising edge that ends the cycle
  let got = 0
  if v(dcmp)[k1] > half_v
    let got = 1
  end
  if got ne want
    let errors = errors + 1
  end
  * first upward crossing of 90% by dcmp or dcmpb after the cycle start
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
* no rise inside a cycle reads as 1 s: it fails the row
let valid_ns = valid_worst * 1e9
print errors
print margin_mv
print valid_ns
print on_ns
print ion_ua
print i_stage1_ua
print loop_gain
.endc
.end
