clkgen: phases, sampling-edge order and supply current
* ==========================================================================================
* Bench : clkgen (spice/clkgen.spice), hand-written deck
* DUT   : clkgen alone
* Drives: CLK 16 MHz (0.2 ns edges) and trk (0.15 ns edges), each through 200 Ohm. trk is high
*         while tracking (375 ns) and falls 1 ns after a CLK rising edge (the controller's
*         register), once per 1 us conversion; cmp_en as the controller drives it.
* Loads : the next stages' gates: top_on/top_onb 60 fF (three TGs), in_on/in_onb 100 fF (input
*         TG), dac_en/dac_enb 100 fF (11 bottom-plate drivers), phi_* 20 fF (comparator;
*         phi_eq 10 fF);
*         clkgen adds its own wire loads.
* Prints: the sampling edge's step margins (top_in_ns, in_dac_ns, margin_min_ns), the phases'
*         non-overlap (phi_skew_ns), clkgen's current (i_clkgen_ua), eq_ns (the equalisation
*         pulse's width; eq_lag_ns its delay from phi_amp's rise; the DAC settles in 12 ns), and
*         idle_phase_v: the highest phi_amp or phi_lat in the cycles cmp_en leaves idle (0 to
*         124 ns and 752 to 1124 ns), with amp_pulses and lat_pulses, the phases counted in
*         the run.
* ==========================================================================================

* ---------------------------------------------------------------- include and options
* models, options, .temp, .param vdd, and the leaf cells come from the sign-off
* ---------------------------------------------------------------- sources
Vdd vsup 0 {vdd}
Rdd vsup vdda 1
Vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
Rclk clks clk 200
Vtrk trks 0 pulse({vdd} 0 126n 0.15n 0.15n 624.85n 1u)
Rtrk trks trk 200
* cmp_en as the controller drives it, one cycle ahead and 1 ns after a rising CLK edge: high
* through cycles 1..10, so cycles 2..11 (the sampling edge at 125 ns and the nine after it)
* are clocked and the rest idle, as in a conversion; again from 1063.5 ns
Vcen cens 0 pwl(0 0 63.5n 0 63.65n {vdd} 688.5n {vdd} 688.65n 0 1063.5n 0 1063.65n {vdd})
Rcen cens cmp_en 200

* ---------------------------------------------------------------- device under test
Xcg vdda 0 clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb top_on top_onb in_on in_onb dac_en dac_enb clkgen
* loads: the next stages' gates
Cl1 phi_amp 0 20f
Cl2 phi_ampb 0 20f
Cl3 phi_lat 0 20f
Cl4 phi_latb 0 20f
Cl11 phi_eq 0 10f
Cl12 phi_eqb 0 20f
Cl5 top_on 0 60f
Cl6 top_onb 0 60f
Cl7 in_on 0 100f
Cl8 in_onb 0 100f
Cl9 dac_en 0 100f
Cl10 dac_enb 0 100f

* ---------------------------------------------------------------- probes and control
.control
save v(phi_eq) v(phi_eqb) v(vdda) v(clk) v(trk) v(phi_amp) v(phi_ampb) v(phi_lat) v(phi_latb) v(top_on) v(top_onb) v(in_on) v(in_onb) v(dac_en) v(dac_enb) i(vdd)
tran 50p 1.2u
meas tran vd find v(vdda) at=100n
let h = vd / 2
* sampling edge (trk falls at 126 ns)
meas tran t_top_f when v(top_on)=$&h fall=1
meas tran t_topb_r when v(top_onb)=$&h rise=1
meas tran t_in_f when v(in_on)=$&h fall=1
meas tran t_inb_r when v(in_onb)=$&h rise=1
meas tran t_dac_r when v(dac_en)=$&h rise=1
meas tran t_dacb_f when v(dac_enb)=$&h fall=1
* tracking edge (trk rises at 751 ns)
meas tran t_dac_f when v(dac_en)=$&h fall=1
meas tran t_dacb_r when v(dac_enb)=$&h rise=1
meas tran t_top_r when v(top_on)=$&h rise=1
meas tran t_in_r when v(in_on)=$&h rise=1
* phase non-overlap, around the sampling edge and in the conversion (cycles 2 and 3)
meas tran t_a_f1 when v(phi_amp)=$&h fall=3
meas tran t_l_r1 when v(phi_lat)=$&h rise=3
meas tran t_l_f1 when v(phi_lat)=$&h fall=3
meas tran t_a_r1 when v(phi_amp)=$&h rise=4
* complements at the same edges (strict: last net of a pair to first net of the next)
meas tran t_ab_r1 when v(phi_ampb)=$&h rise=3
meas tran t_lb_f1 when v(phi_latb)=$&h fall=3
meas tran t_lb_r1 when v(phi_latb)=$&h rise=3
meas tran t_ab_f1 when v(phi_ampb)=$&h fall=4
meas tran i_avg avg i(vdd) from=126n to=1126n
* equalisation pulse: width of phi_eq in the fourth clocked cycle, and its delay after phi_amp
meas tran t_eq_r when v(phi_eq)=$&h rise=4
meas tran t_eq_f when v(phi_eq)=$&h fall=4
meas tran t_a_r4 when v(phi_amp)=$&h rise=4
let eq_ns = 1e9 * (t_eq_f - t_eq_r)
let eq_lag_ns = 1e9 * (t_eq_r - t_a_r4)
* gating: no phase in the idle cycles; ten of each in the clocked ones
meas tran ia1 max v(phi_amp) from=1n to=124n
meas tran il1 max v(phi_lat) from=1n to=124n
meas tran ia2 max v(phi_amp) from=752n to=1124n
meas tran il2 max v(phi_lat) from=752n to=1124n
let idle = ia1
if ia2 > idle
  let idle = ia2
end
if il1 > idle
  let idle = il1
end
if il2 > idle
  let idle = il2
end
let top_in = 1e9 * (t_in_f - t_top_f)
let in_dac = 1e9 * (t_dac_r - t_in_f)
let mmin = top_in
if in_dac < mmin
  let mmin = in_dac
end
let ov1 = 1e9 * (t_l_r1 - t_a_f1)
let ov2 = 1e9 * (t_a_r1 - t_l_f1)
let skew = ov1
if ov2 < skew
  let skew = ov2
end
let a_off = t_a_f1
if t_ab_r1 > a_off
  let a_off = t_ab_r1
end
let l_on = t_l_r1
if t_lb_f1 < l_on
  let l_on = t_lb_f1
end
let l_off = t_l_f1
if t_lb_r1 > l_off
  let l_off = t_lb_r1
end
let a_on = t_a_r1
if t_ab_f1 < a_on
  let a_on = t_ab_f1
end
let ov3 = 1e9 * (l_on - a_off)
let ov4 = 1e9 * (a_on - l_off)
let t1_off = t_top_f
if t_topb_r > t1_off
  let t1_off = t_topb_r
end
let t2_on = t_in_f
if t_inb_r < t2_on
  let t2_on = t_inb_r
end
let t2_off = t_in_f
if t_inb_r > t2_off
  let t2_off = t_inb_r
end
let t3_on = t_dac_r
if t_dacb_f < t3_on
  let t3_on = t_dacb_f
end
let st1 = 1e9 * (t2_on - t1_off)
let st2 = 1e9 * (t3_on - t2_off)
let topb_inb = 1e9 * (t_inb_r - t_topb_r)
let inb_dacb = 1e9 * (t_dacb_f - t_inb_r)
let dac_top = 1e9 * (t_top_r - t_dacb_r)
let top_in_r = 1e9 * (t_in_r - t_top_r)
let icg = -1e6 * i_avg
echo "note: complements: top_onb rise to in_onb rise $&topb_inb ns; in_onb rise to dac_enb fall $&inb_dacb ns"
echo "note: pair to pair (last net of one pair to first of the next): top to in $&st1 ns; in to dac $&st2 ns"
echo "note: phase pairs, both nets: amp off to lat on $&ov3 ns; lat off to amp on $&ov4 ns"
echo "note: tracking edge: dac_enb rise to top_on rise $&dac_top ns; top_on rise to in_on rise $&top_in_r ns"
echo "note: non-overlap: amp fall to lat rise $&ov1 ns; lat fall to amp rise $&ov2 ns"
echo "top_in_ns = $&top_in"
echo "in_dac_ns = $&in_dac"
echo "margin_min_ns = $&mmin"
echo "phi_skew_ns = $&skew"
echo "i_clkgen_ua = $&icg"
echo "idle_phase_v = $&idle"
echo "eq_ns = $&eq_ns"
echo "eq_lag_ns = $&eq_lag_ns"
* phases counted on a uniform grid (12 and 11: cycles 2..11, 18, and the high half of 19)
set h_s = "$&h"
linearize v(phi_amp) v(phi_lat)
let h = $h_s
let k = 1
let na = 0
let nl = 0
while k < length(time)
  if v(phi_amp)[k] >= h
    if v(phi_amp)[k - 1] < h
      let na = na + 1
    end
  end
  if v(phi_lat)[k] >= h
    if v(phi_lat)[k - 1] < h
      let nl = nl + 1
    end
  end
  let k = k + 1
end
echo "amp_pulses = $&na"
echo "lat_pulses = $&nl"
* CPU time of this run (ngspice analysis time; CI prints it a bench)
rusage time
.endc
.end
