tulsar sampler bench: sampler + cdac + vcm loaded by the comparator; conversions, leakage, vcm step
* ==========================================================================================
* Bench : sampler (spice/sampler.spice, spice/cdac.spice, spice/vcm.spice), hand-written deck
* DUT   : sampler + cdac + vcm as in the macro, vtop and vdum loaded by the comparator (core and
*         trim DAC, trim code 63 with hs = 1) with its bias block; the transistor clkgen, from
*         trk and cmp_en as the controller drives them, clocks the comparator and drives the
*         sampler's and the DAC's control inputs (top_on/top_onb, in_on/in_onb, dac_en/dac_enb)
* Drives: 1. DC sweep of VIN 0..1 V (21 points) on a copy of the tracking path (a second
*            sampler and one dac_sw, tracking), 10 uA pushed into its plate: Ron of the input
*            TG plus the bus leg = (v(bpr) - v(vinr)) / 10 uA.
*         2. One transient, 3.38 us: three conversions of 10 cycles (625 ns) after 375 ns of
*            tracking, CLK 16 MHz; trk falls tdtrk before ts1, ts2, ts3 (parameters), so that
*            clkgen's top_on falls at about ts (0.5 ns after a rising CLK edge), and rises
*            tdtrk before te1, te2, te3, the end of each conversion; each conversion starts
*            with the MSB trial (d9 = 1, the other bits 0):
*              1: VIN 0 -> 1.0 V; the MSB trial in cycle 0, then code 1023
*              2: VIN 1.0 -> 0 V; the MSB trial in cycles 0 to 5, then code 0
*              3: VIN 0 -> 1.0 V, 0.6 pC drawn from vcm 10 ns before ts3 (the DR3 case); the
*                 MSB trial throughout
*         Every bench source drives through a resistor; edges 0.15 ns. VIN through the
*         specified 1 kOhm.
* Prints: ron_max_kohm ron_min_kohm ron_spread_kohm dtau_ns settle_err_lsb settle_move_lsb
*         vtop_min_v vtop_max_v q_lost_fc vdiff_drift_lsb alpha_top code_offset_lsb
*         dac_settle_ns i_vcm_ua dvcm_err_mv, in this order; then, for the macro's user (no
*         row), i_track_hi_ua i_track_lo_ua cin_up_pf cin_dn_pf q_edge_hi_fc q_edge_lo_fc;
*         then the sampling edge itself (no row), msb_dip_hi_v msb_dip_lo_v vtop_edge_min_v
*         vtop_edge_max_v (definitions beside each in the control section)
* What it runs, in full: doc/design-notes.md, Block notes, sampler bench.
* ==========================================================================================

* ---------------------------------------------------------------- include and options
* models, options, .temp, .param vdd and vref, and the leaf cells come from the sign-off; the
* parent netlists are included with the device under test, and the deck's own .options line
* (rshunt) stands after it
* ---------------------------------------------------------------- parameters
.param tr=0.15n
.param t0=5n
.param ts1=380n te1=1005n
.param ts2=1380n te2=2005n
.param ts3=2380n te3=3005n
* trk starts to fall tdtrk before ts: clkgen's delay from trk to top_on at tt (0.25 ns between
* their vdd/2 crossings, scratch run), so top_on crosses vdd/2 at about ts + 0.08 ns at tt, as
* the bench's own 0.15 ns source did (ts + 0.22 ns at ss_cold, ts + 0.01 ns at ff_hot)
.param tdtrk=0.25n

* ---------------------------------------------------------------- sources
* ---- supplies and reference
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vref vref_s 0 {vref}
Rref vref_s vref 10
* the vcm divider's own feed from the same reference, so its current is read alone
Vrefc vrefc_s 0 {vref}
Rrefc vrefc_s vrefc 10

* ---- input: full-scale step up, down, up again, through the specified 1 kOhm
Vin vsrc 0 dc 0 PWL(0 0 {t0} 0 {t0+tr} 1.0 {te1+0.5n} 1.0 {te1+0.5n+tr} 0
+ {te2+0.5n} 0 {te2+0.5n+tr} 1.0)
Rin vsrc vin 1k

* ---- clock: rising edges 0.5 ns before each sampling edge (ts = 380 ns + k x 62.5 ns)
Vclk clk_s 0 PULSE(0 {vdd} 4.5n 0.2n 0.2n 31.05n 62.5n)
Rclk clk_s clk 50
* cmp_en as the controller drives it, one cycle ahead and 1 ns after a rising CLK edge: high
* from the cycle before each sampling edge for ten cycles, so the sampling edge's cycle and the
* nine after it are clocked and the tracking cycles idle (no decision on shorted inputs)
Vcen cmp_en_s 0 PWL(0 0 {ts1-62n} 0 {ts1-62n+tr} {vdd} {ts1+563n} {vdd} {ts1+563n+tr} 0
+ {ts2-62n} 0 {ts2-62n+tr} {vdd} {ts2+563n} {vdd} {ts2+563n+tr} 0
+ {ts3-62n} 0 {ts3-62n+tr} {vdd} {ts3+563n} {vdd} {ts3+563n+tr} 0)
Rcen cmp_en_s cmp_en 200

* ---- trk as the controller drives it, 0.25 ns after a rising CLK edge: high while tracking,
*      falling tdtrk before each sampling edge ts and rising tdtrk before each conversion's end
*      te (ts + 625 ns). clkgen makes the sampling edge from it, each step once the previous
*      pair has fully switched (top_on falls, then in_on, then dac_en rises) and the tracking
*      edge (dac_en falls, then top_on rises, then in_on); at tt top_on crosses vdd/2 at
*      ts + 0.08 ns, in_on at ts + 0.74 ns, dac_enb at ts + 1.48 ns, and at the end dac_en at
*      te + 0.07 ns, top_on at te + 0.51 ns, in_on at te + 1.05 ns (scratch run)
Vtrk trk_s 0 PWL(0 {vdd} {ts1-tdtrk} {vdd} {ts1-tdtrk+tr} 0 {te1-tdtrk} 0 {te1-tdtrk+tr} {vdd}
+ {ts2-tdtrk} {vdd} {ts2-tdtrk+tr} 0 {te2-tdtrk} 0 {te2-tdtrk+tr} {vdd}
+ {ts3-tdtrk} {vdd} {ts3-tdtrk+tr} 0 {te3-tdtrk} 0 {te3-tdtrk+tr} {vdd})
Rtrk trk_s trk 200
* ---- code: the MSB trial, then the code nearest the input; bits change 1 ns after the rising
*      CLK edge, each through its own resistor
* d9: 1 through conversion 1 (trial, then 1023), in cycles 0 to 5 of conversion 2, and through
* conversion 3
Vd9 d9_s 0 PWL(0 {vdd} {ts2+375.5n} {vdd} {ts2+375.5n+tr} 0 {te2+10n} 0 {te2+10n+tr} {vdd})
* d8..d0: 0 in every MSB trial, 1 from cycle 1 of conversion 1 (code 1023) to its end
Vdl dl_s 0 PWL(0 0 {ts1+63n} 0 {ts1+63n+tr} {vdd} {te1+10n} {vdd} {te1+10n+tr} 0)
Rd9 d9_s d9 1k
Rd8 dl_s d8 1k
Rd7 dl_s d7 1k
Rd6 dl_s d6 1k
Rd5 dl_s d5 1k
Rd4 dl_s d4 1k
Rd3 dl_s d3 1k
Rd2 dl_s d2 1k
Rd1 dl_s d1 1k
Rd0 dl_s d0 1k

* ---- vcm disturbance for the DR3 case: 0.25 V x 2.4 pF drawn through 1 kOhm (the array's
*      draw for a quarter-scale step)
Vkick kick_s 0 PWL(0 0.25 {ts3-10n} 0.25 {ts3-10n+tr} 0)
Ckick kick_s kick_c 2.4p
Rkick kick_c vcm 1k

* ---- trim: code 63, hs = 1 (t6 = 0, t5..t0 = 1), each bit through 10 kOhm
Rt6 t6 0 10k
Rt5 t5 vdda 10k
Rt4 t4 vdda 10k
Rt3 t3 vdda 10k
Rt2 t2 vdda 10k
Rt1 t1 vdda 10k
Rt0 t0 vdda 10k
Rhs hs vdda 10k

* ---------------------------------------------------------------- device under test
.include spice/cdac.spice
Xsmp vdda 0 vin bus vtop vdum vcm top_on top_onb in_on in_onb sampler
Xdac vdda 0 vref bus vtop vdum d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_en dac_enb cdac
Xvcm vrefc 0 vcm vcm
* ---- the transistor clkgen: the sampler's and the DAC's control inputs from trk, the
*      comparator's phases from CLK and cmp_en
Xclk vdda 0 clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb top_on top_onb
+ in_on in_onb dac_en dac_enb clkgen
* ---- Ron test path: the same sampler and one dac_sw, held in tracking (DC sweep only)
Rinr vsrc vinr 1k
Xsmpr vdda 0 vinr busr vtopr vdumr vcmr hir lor hir lor sampler
Xswr vdda 0 vref busr bpr lor lor hir dac_sw
Vhir hir_s 0 {vdd}
Rhir hir_s hir 200
Vlor lor_s 0 0
Rlor lor_s lor 200
Vcmr vcmr_s 0 0.58
Rcmr vcmr_s vcmr 1k
* 10 uA pushed into the plate; set to 0 before the transient
Itest 0 bpr dc 10u
Crt bpr 0 1p
* ---- next stage: the comparator as in the macro (inp = vdum, inn = vtop), with its bias and
*      phases from the transistor clkgen (above); its outputs drive the controller's input
*      (~5 fF)
.include spice/comparator.spice
Xbias vdda 0 vbn vbp bias
Xcmp vdda 0 0 vref vdum vtop vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb
+ t6 t5 t4 t3 t2 t1 t0 hs dcmp dcmpb comparator
Cdc1 dcmp 0 5f
Cdc2 dcmpb 0 5f
* the SR latch starts at dcmp = 0 (a known state), by .nodeset as in the comparator bench; the
* bias, stage 1 and the top plates start near their running state (without these the operating
* point failed at ss_cold: gmin and source stepping both gave up); ldp and ldn are the
* comparator parent's nets (the core's ports), named so in the extracted netlist too
.nodeset v(xcmp.xcore.q)=0 v(xcmp.xcore.qb)={vdd} v(vbn)=0.45 v(vbp)=0.62
+ v(xcmp.xcore.tail)=0.1 v(xcmp.ldp)=0.55 v(xcmp.ldn)=0.55
+ v(vcm)=0.58 v(vtop)=0.58 v(vdum)=0.58
* clkgen's sampling outputs start in tracking (trk high), where the bench's own sources held
* them before clkgen drove them (with the PMOS wells on vin and on the plates, the DC sweep's
* operating point failed at ss_cold without these and the next line's: gmin and source stepping
* both gave up)
.nodeset v(top_on)={vdd} v(top_onb)=0 v(in_on)={vdd} v(in_onb)=0 v(dac_en)=0 v(dac_enb)={vdd}

* ---------------------------------------------------------------- options
* vlsb (the LSB array's top-plate node) has no DC path by design; at ss_cold the operating
* point fails without one. 1e12 Ohm from each node to ground: 1 pA at 1 V, under 1e-4 fC in a
* 62.5 ns cycle, far below the q_lost_fc it must not mask. (1e13 Ohm left the operating point
* failing at ss_cold once the comparator and its bias were on vtop and vdum.)
.options rshunt=1e12
* the bus, the Ron path's bus and its plate start at 0 V, where the DC sweep starts
.nodeset v(bus)=0 v(busr)=0 v(bpr)=0

* ---------------------------------------------------------------- probes and control
.csparam vddc={vdd}
.csparam vref_cs={vref}
.save v(vsrc) v(vin) v(bus) v(vtop) v(vdum) v(vcm) v(dac_en) v(clk) v(d9) v(d8) v(trk) v(top_on)
+ v(bpr) v(vinr) v(xdac.xarr.vlsb) v(xdac.bp9) v(xdac.bp8) v(xdac.bp7) v(xdac.bp6) v(xdac.bp5) v(xdac.bp4) v(xdac.bp3) v(xdac.bp2) v(xdac.bp1) v(xdac.bp0) v(xdac.bpt) i(vrefc)

.control
set noaskquit
* ---- 1. Ron(VIN) of input TG + bus leg
dc vin 0 1.0 0.05
let ron = (v(bpr) - v(vinr)) / 10u
let ronmax = vecmax(ron)
let ronmin = vecmin(ron)
let ron_max_kohm = ronmax / 1k
let ron_min_kohm = ronmin / 1k
let ron_spread_kohm = (ronmax - ronmin) / 1k
* tau(v) = (1 kOhm + Ron(v)) x 2.4 pF; its max - min in ns
let dtau_ns = (ronmax - ronmin) * 2.4p / 1n
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"
echo "ron_spread_kohm = $&ron_spread_kohm"
echo "dtau_ns = $&dtau_ns"
alter itest dc=0

* ---- 2. transient
tran 0.1n 3380n 0 1n
let lsb = 1.0/1024
let vhalf = 0.5*vddc
let vdiff = v(vtop) - v(vdum)

* the sampling edges: top_on's fall through vdd/2 at edge 1 (VIN 1.0 V) and edge 2 (VIN 0); its
* delay from trk follows the corner (ts + 0.08 ns at tt, + 0.22 ns at ss_cold, + 0.01 ns at
* ff_hot). An edge's start, as top_on starts to fall, is read 80 ps before that crossing, as
* the bench's own 0.15 ns control source started it before clkgen drove the sampler: at ff_hot
* the plates and vtop - vdum move by some 0.5 LSB in the 80 ps after it, as top_on and the
* top switches' buffers start to switch.
meas tran m_to1 when v(top_on)=$&vhalf fall=1
meas tran m_to2 when v(top_on)=$&vhalf fall=2

* settle_err_lsb: at each sampling edge's start (VIN after a full-scale step, 375 ns of
* tracking), the largest |plate - VIN source| over the 11 plates plus |vtop - vdum|, in LSB;
* worst of the up and down steps (conversions 1 and 2). An upper bound on the sampled level's
* error; it includes the static offset of the switches' gate tunnelling current through the
* 1 kOhm.
* settle_move_lsb tells the two apart: the largest change of any plate's error over the last
* 50 ns before the edge (a static offset does not move; a settling error still does, by at
* least e^(-50/tau) - 1 of itself), worst of the two edges. It also holds vcm's own recovery,
* whose slope draws current through the array and the 1 kOhm.
let serr = 0
let smove = 0
foreach k 1 2
  let tsr = m_to$k - 80p
  let tpx = tsr - 50n
  meas tran m_vs_x find v(vsrc) at=$&tsr
  let emax = 0
  foreach nd xdac.bp9 xdac.bp8 xdac.bp7 xdac.bp6 xdac.bp5 xdac.bp4 xdac.bp3 xdac.bp2 xdac.bp1 xdac.bp0 xdac.bpt
    meas tran m_vp_x find v($nd) at=$&tsr
    meas tran m_vq_x find v($nd) at=$&tpx
    let ex = abs(m_vp_x - m_vs_x)
    let emax = (ex gt emax)*ex + (ex le emax)*emax
    let mx = abs(m_vp_x - m_vq_x) / lsb
    let smove = (mx gt smove)*mx + (mx le smove)*smove
  end
  meas tran m_vt_x find v(vtop) at=$&tsr
  meas tran m_vd_x find v(vdum) at=$&tsr
  let e = (emax + abs(m_vt_x - m_vd_x)) / lsb
  let serr = (e gt serr)*e + (e le serr)*serr
end
echo "settle_err_lsb = $&serr"
echo "settle_move_lsb = $&smove"

* vtop_min_v, vtop_max_v: vtop's extremes through the MSB trial, VIN = 1.0 V (conversion 1,
* cycle 0) and 0 V (conversion 2, cycles 0 to 5), from the top switches' opening to the trial's
* end, switching transients included.
meas tran m_vmin1 min v(vtop) from=380.2n to=442.4n
meas tran m_vmax1 max v(vtop) from=380.2n to=442.4n
meas tran m_vmin2 min v(vtop) from=1380.2n to=1755n
meas tran m_vmax2 max v(vtop) from=1380.2n to=1755n
let vtop_min_v = (m_vmin1 lt m_vmin2)*m_vmin1 + (m_vmin1 ge m_vmin2)*m_vmin2
let vtop_max_v = (m_vmax1 gt m_vmax2)*m_vmax1 + (m_vmax1 le m_vmax2)*m_vmax2
echo "vtop_min_v = $&vtop_min_v"
echo "vtop_max_v = $&vtop_max_v"

* q_lost_fc: vtop's drift with the top switches off in the MSB trial over one whole cycle, from
* the decision of cycle 4 to that of cycle 5 (each 0.75 ns before its falling CLK edge, so the
* comparator's nodes, which couple to vtop through the input pair's gate, are in the same
* state at both and have settled), x 2.4 pF; worst of VIN 1.0 (conversion 3; its vcm step
* is long over by then) and 0 V (conversion 2).
meas tran m_qa1 find v(vtop) at=2660n
meas tran m_qb1 find v(vtop) at=2722.5n
meas tran m_qa2 find v(vtop) at=1660n
meas tran m_qb2 find v(vtop) at=1722.5n
let q1 = abs(m_qb1 - m_qa1) * 2.4p / 1f
let q2 = abs(m_qb2 - m_qa2) * 2.4p / 1f
let q_lost_fc = (q1 gt q2)*q1 + (q1 le q2)*q2
echo "q_lost_fc = $&q_lost_fc"

* vdiff_drift_lsb: the drift of vtop - vdum (what the comparator compares) with the code held
* at the one nearest the input, from the first decision on that code to the last (cycle 9),
* each 0.75 ns before its falling CLK edge: cycles 1 to 9 in conversion 1, 6 to 9 in
* conversion 2, scaled to the nine cycles between a conversion's first and last decisions;
* signed, the larger magnitude of the two
meas tran m_da1 find vdiff at=472.5n
meas tran m_db1 find vdiff at=972.5n
meas tran m_da2 find vdiff at=1785n
meas tran m_db2 find vdiff at=1972.5n
let dd1 = (m_db1 - m_da1) * 9/8 / lsb
let dd2 = (m_db2 - m_da2) * 9/3 / lsb
let vdiff_drift_lsb = (abs(dd1) ge abs(dd2))*dd1 + (abs(dd1) lt abs(dd2))*dd2
echo "vdiff_drift_lsb = $&vdiff_drift_lsb"

* code_offset_lsb: the shift of the converter's reading that the sampled and held charge
* predicts, at the last decision of conversions 1 and 2 (cycle 9, 0.75 ns before its falling
* CLK edge). The comparator decides on vtop - vdum, which ideally is alpha (code - 1024 VIN) LSB:
* code 1023 at VIN = 1.0 V gives -alpha LSB, code 0 at VIN = 0 gives 0. alpha is the top plate's
* attenuation by its own parasitics (wires, the bridge's bottom plate, the comparator's input
* gate), read from conversion 2: the MSB trial's vtop - vdum (cycle 5) less that at code 0
* (cycle 9), over its ideal 0.5 vref. A vtop - vdum above the ideal reads as a lower input:
* code_offset_lsb = -(vtop - vdum - ideal) / (alpha LSB), negative for codes low; signed, the
* larger magnitude of the two. alpha_top is printed beside it.
meas tran m_ms2 find vdiff at=1722.5n
let alpha_top = (m_ms2 - m_db2) / (0.5 * vref_cs)
echo "alpha_top = $&alpha_top"
let co1 = -(m_db1 / (alpha_top * lsb) + 1)
let co2 = -(m_db2 / (alpha_top * lsb))
let code_offset_lsb = (abs(co1) ge abs(co2))*co1 + (abs(co1) lt abs(co2))*co2
echo "code_offset_lsb = $&code_offset_lsb"

* dac_settle_ns: the DAC's settling on a trial that ends near balance, where a quarter LSB
* decides: from the code's change (the bits' 50% crossing) to the last time vtop - vdum is
* farther than 0.25 LSB from its value at that cycle's decision (0.75 ns before the falling CLK
* edge); worst of conversion 1's cycle 1 (MSB trial -> 1023 at VIN = 1.0 V, vtop from 0.16 V
* up to vdum) and conversion 2's cycle 6 (MSB trial -> 0 at VIN = 0, vtop from 1.0 V down).
* In the MSB trial itself (0.43 V from balance) vtop keeps moving by a few mV for some 20 ns
* after the plates have settled, as the comparator's own unbalanced nodes pull it through the
* input pair's gate: no quarter LSB is decided there, so dac_settle_ns does not time it (22 to
* 27 ns on the schematic core; on the extracted core at ss_cold that crossing was not found
* in its window, which voided the run, so the figure is no longer printed).
meas tran m_ten1 when v(d8)=$&vhalf rise=1
meas tran m_ten2 when v(d9)=$&vhalf fall=1
meas tran m_vf1 find vdiff at=472.5n
meas tran m_vf2 find vdiff at=1785n
let dv1 = abs(vdiff - m_vf1)
let dv2 = abs(vdiff - m_vf2)
meas tran m_tl1 when dv1=0.25*lsb fall=last from=443n to=472.5n
meas tran m_tl2 when dv2=0.25*lsb fall=last from=1755.5n to=1785n
let ds1 = (m_tl1 - m_ten1) / 1n
let ds2 = (m_tl2 - m_ten2) / 1n
let dac_settle_ns = (ds1 gt ds2)*ds1 + (ds1 le ds2)*ds2
echo "dac_settle_ns = $&dac_settle_ns"

* i_vcm_ua: mean current from vref into the vcm divider over the whole transient
meas tran m_ivcm avg i(vrefc) from=0 to=3380n
let i_vcm_ua = -m_ivcm / 1u
echo "i_vcm_ua = $&i_vcm_ua"

* dvcm_err_mv: vtop - vdum late in the MSB trial of conversion 3 (vcm disturbed 10 ns before
* the edge) minus the same in conversion 1 (same VIN = 1.0 V after the same step 375 ns
* before the edge, same trial, vcm quiet)
meas tran m_dq3 find vdiff at=2440n
meas tran m_dq2 find vdiff at=440n
let dvcm_err_mv = (m_dq3 - m_dq2) / 1m
echo "dvcm_err_mv = $&dvcm_err_mv"

* ---- what VIN's source sees, from the current through its 1 kOhm, (v(vsrc) - v(vin)) / 1 kOhm,
*      positive into the macro. Each measure below has a name of its own and is used by its
*      figure's line, so one that fails leaves no value behind and voids the run.
let iin = (v(vsrc) - v(vin)) / 1k
* i_track_hi_ua, i_track_lo_ua: the mean input current over the 20 ns before the sampling edge at
* VIN 1.0 V (edge 1) and 0 (edge 2), 375 ns after the step: what is left once tracking has
* settled (mostly the switches' gate tunnelling into the bus, which leaves through the source)
meas tran m_ith avg iin from=359n to=379n
meas tran m_itl avg iin from=1359n to=1379n
let i_track_hi_ua = m_ith / 1u
let i_track_lo_ua = m_itl / 1u
echo "i_track_hi_ua = $&i_track_hi_ua"
echo "i_track_lo_ua = $&i_track_lo_ua"
* cin_up_pf, cin_dn_pf: the effective input capacitance, the charge the source delivers over a
* tracking phase for its 1.0 V step, less the settled current's share (the mean of
* i_track_hi and i_track_lo over the phase), over the step. Both phases follow a conversion that
* ended at the code of VIN's old value, as in use: down, tracking 2 (from te1, where the plates
* rejoin the bus; step to 0 at te1 + 0.5 ns; to 1 ns before edge 2); up, tracking 3 (from te2;
* step to 1.0 V at te2 + 0.5 ns; to 11 ns before edge 3, ahead of the vcm disturbance, over
* 70 tracking time constants after the step). They include the plates, the switches' channels
* and junctions, and
* the bus's own offset from VIN's old value that the sampling edge and the plates' return left.
meas tran m_qdn integ iin from=1005n to=1379n
meas tran m_qup integ iin from=2005n to=2369n
let cin_dn_pf = (m_qdn - (m_ith + m_itl) / 2 * 374n) / (-1.0) / 1p
let cin_up_pf = (m_qup - (m_ith + m_itl) / 2 * 364n) / 1.0 / 1p
echo "cin_up_pf = $&cin_up_pf"
echo "cin_dn_pf = $&cin_dn_pf"
* q_edge_hi_fc, q_edge_lo_fc: the charge through the source from 1 ns before the sampling edge
* to 10 ns after it (from clkgen at tt: top_on falls at ts + 0.08 ns, in_on at ts + 0.74 ns, the
* plates leave the bus from dac_enb's fall at ts + 1.48 ns; at ss_cold the last at
* ts + 2.19 ns), at VIN 1.0 V (edge 1) and 0 (edge 2); positive: the source delivers it
* into the macro, negative: the macro pushes it back into the source. The settled current's
* share over the 11 ns (i_track x 11 ns) is included, as the source carries it too.
meas tran m_qeh integ iin from=379n to=390n
meas tran m_qel integ iin from=1379n to=1390n
let q_edge_hi_fc = m_qeh / 1f
let q_edge_lo_fc = m_qel / 1f
echo "q_edge_hi_fc = $&q_edge_hi_fc"
echo "q_edge_lo_fc = $&q_edge_lo_fc"

* ---- the sampling edge itself (no row), at VIN 1.0 V (edge 1) and 0 (edge 2). The top
*      switches' opening is top_on's fall through vdd/2 (m_to1, m_to2 above); each window runs
*      from there to 10 ns after it, through the input TG's opening and the drivers' taking the
*      plates.
let tz1 = m_to1 + 10n
let tz2 = m_to2 + 10n
let tb1 = m_to1 - 80p
let tb2 = m_to2 - 80p
* msb_dip_hi_v, msb_dip_lo_v: how far the MSB plate (bp9) goes outside the band between its
* tracked level just before the edge (at the edge's start, as settle_err_lsb reads it) and
* its driven level after (vref: d9 = 1 in both MSB trials), in the window above:
* max(0, lower of the two - min(bp9), max(bp9) - higher of the two), at edge 1 and edge 2
meas tran m_bpa1 find v(xdac.bp9) at=$&tb1
meas tran m_bpn1 min v(xdac.bp9) from=$&m_to1 to=$&tz1
meas tran m_bpx1 max v(xdac.bp9) from=$&m_to1 to=$&tz1
meas tran m_bpa2 find v(xdac.bp9) at=$&tb2
meas tran m_bpn2 min v(xdac.bp9) from=$&m_to2 to=$&tz2
meas tran m_bpx2 max v(xdac.bp9) from=$&m_to2 to=$&tz2
let bl1 = (m_bpa1 lt vref_cs)*m_bpa1 + (m_bpa1 ge vref_cs)*vref_cs
let bh1 = (m_bpa1 gt vref_cs)*m_bpa1 + (m_bpa1 le vref_cs)*vref_cs
let bl2 = (m_bpa2 lt vref_cs)*m_bpa2 + (m_bpa2 ge vref_cs)*vref_cs
let bh2 = (m_bpa2 gt vref_cs)*m_bpa2 + (m_bpa2 le vref_cs)*vref_cs
let bd1 = bl1 - m_bpn1
let bu1 = m_bpx1 - bh1
let bd2 = bl2 - m_bpn2
let bu2 = m_bpx2 - bh2
let be1 = (bd1 gt bu1)*bd1 + (bd1 le bu1)*bu1
let be2 = (bd2 gt bu2)*bd2 + (bd2 le bu2)*bu2
let msb_dip_hi_v = (be1 gt 0)*be1
let msb_dip_lo_v = (be2 gt 0)*be2
echo "msb_dip_hi_v = $&msb_dip_hi_v"
echo "msb_dip_lo_v = $&msb_dip_lo_v"
* vtop_edge_min_v, vtop_edge_max_v: vtop's extremes over the same windows, worst of the two
* edges
meas tran m_ven1 min v(vtop) from=$&m_to1 to=$&tz1
meas tran m_vex1 max v(vtop) from=$&m_to1 to=$&tz1
meas tran m_ven2 min v(vtop) from=$&m_to2 to=$&tz2
meas tran m_vex2 max v(vtop) from=$&m_to2 to=$&tz2
let vtop_edge_min_v = (m_ven1 lt m_ven2)*m_ven1 + (m_ven1 ge m_ven2)*m_ven2
let vtop_edge_max_v = (m_vex1 gt m_vex2)*m_vex1 + (m_vex1 le m_vex2)*m_vex2
echo "vtop_edge_min_v = $&vtop_edge_min_v"
echo "vtop_edge_max_v = $&vtop_edge_max_v"
* CPU time of this run (ngspice analysis time; CI prints it a bench)
rusage time
.endc
.end
