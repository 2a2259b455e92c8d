tulsar sampler bench: sampler + cdac + vcm, tracking, MSB trial, leakage, vcm step
* Plain ngspice deck, run by the sign-off (it supplies models, .temp, .param vdd and vref, and
* the leaf cells). Hand-written.
*
* What it runs:
*  1. DC sweep of VIN 0..1 V (21 points) on a copy of the tracking path (a second sampler and
*     one dac_sw, tracking, the plate node reachable from the bench), 10 uA pushed into the
*     plate: Ron of the input TG plus the bus leg = (v(bpr) - v(vinr)) / 10 uA.
*  2. One transient, 1.32 us, three conversions' worth of switching, each with the MSB trial only
*     (d9 = 1, the other bits 0), gates driven in the causal order: top_on falls at ts, in_on at
*     ts + 0.5 ns, dac_en rises at ts + 1 ns; 62.5 ns later dac_en falls and 0.5 ns after that
*     top_on and in_on rise (tracking, 375 ns).
*       cycle 1: VIN 0 -> 1.0 V at 5 ns (full-scale step), sampled at ts1 = 380 ns
*       cycle 2: VIN 1.0 -> 0 V when tracking starts, sampled at ts2 = 818 ns
*       cycle 3: VIN stays 0; 10 ns before ts3 = 1256 ns, a 0.25 V step through 2.4 pF and
*                1 kOhm draws 0.6 pC from vcm (the array's draw for a quarter-scale step)
* Figures (in this order): ron_max_kohm ron_min_kohm ron_spread_kohm dtau_ns settle_err_lsb
* vtop_min_v vtop_max_v q_lost_fc dac_settle_ns i_vcm_ua dvcm_err_mv. Definitions beside each.
*
* Every bench source drives through a resistor; edges 0.15 ns. VIN through the specified
* 1 kOhm. vtop and vdum carry the comparator's input pair gates as their next-stage load.

.param tr=0.15n
.param t0=5n
.param ts1=380n te1=442.5n
.param ts2=818n te2=880.5n
.param ts3=1256n te3=1318.5n

* ---- supplies and reference ----
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vref vref_s 0 {vref}
Rref vref_s vref 10
* the vcm divider's own feed from the same reference, so its current is read alone
Vrefc vrefc_s 0 {vref}
Rrefc vrefc_s vrefc 10

* ---- input: full-scale step up, then down, through the specified 1 kOhm ----
Vin vsrc 0 dc 0 PWL(0 0 {t0} 0 {t0+tr} 1.0 {te1+0.5n} 1.0 {te1+0.5n+tr} 0)
Rin vsrc vin 1k

* ---- controls: causal order at each sampling edge ----
Vtop top_on_s 0 PWL(0 {vdd} {ts1} {vdd} {ts1+tr} 0 {te1+0.5n} 0 {te1+0.5n+tr} {vdd}
+ {ts2} {vdd} {ts2+tr} 0 {te2+0.5n} 0 {te2+0.5n+tr} {vdd}
+ {ts3} {vdd} {ts3+tr} 0)
Vtopb top_onb_s 0 PWL(0 0 {ts1} 0 {ts1+tr} {vdd} {te1+0.5n} {vdd} {te1+0.5n+tr} 0
+ {ts2} 0 {ts2+tr} {vdd} {te2+0.5n} {vdd} {te2+0.5n+tr} 0
+ {ts3} 0 {ts3+tr} {vdd})
Vinon in_on_s 0 PWL(0 {vdd} {ts1+0.5n} {vdd} {ts1+0.5n+tr} 0 {te1+0.5n} 0 {te1+0.5n+tr} {vdd}
+ {ts2+0.5n} {vdd} {ts2+0.5n+tr} 0 {te2+0.5n} 0 {te2+0.5n+tr} {vdd}
+ {ts3+0.5n} {vdd} {ts3+0.5n+tr} 0)
Vinonb in_onb_s 0 PWL(0 0 {ts1+0.5n} 0 {ts1+0.5n+tr} {vdd} {te1+0.5n} {vdd} {te1+0.5n+tr} 0
+ {ts2+0.5n} 0 {ts2+0.5n+tr} {vdd} {te2+0.5n} {vdd} {te2+0.5n+tr} 0
+ {ts3+0.5n} 0 {ts3+0.5n+tr} {vdd})
Vden dac_en_s 0 PWL(0 0 {ts1+1n} 0 {ts1+1n+tr} {vdd} {te1} {vdd} {te1+tr} 0
+ {ts2+1n} 0 {ts2+1n+tr} {vdd} {te2} {vdd} {te2+tr} 0
+ {ts3+1n} 0 {ts3+1n+tr} {vdd})
Vdenb dac_enb_s 0 PWL(0 {vdd} {ts1+1n} {vdd} {ts1+1n+tr} 0 {te1} 0 {te1+tr} {vdd}
+ {ts2+1n} {vdd} {ts2+1n+tr} 0 {te2} 0 {te2+tr} {vdd}
+ {ts3+1n} {vdd} {ts3+1n+tr} 0)
Rtop top_on_s top_on 200
Rtopb top_onb_s top_onb 200
Rinon in_on_s in_on 200
Rinonb in_onb_s in_onb 200
Rden dac_en_s dac_en 200
Rdenb dac_enb_s dac_enb 200
* MSB trial code: d9 = 1, d8..d0 = 0 (each through its own resistor)
Vdhi dhi 0 {vdd}
Vdlo dlo 0 0
Rd9 dhi d9 1k
Rd8 dlo d8 1k
Rd7 dlo d7 1k
Rd6 dlo d6 1k
Rd5 dlo d5 1k
Rd4 dlo d4 1k
Rd3 dlo d3 1k
Rd2 dlo d2 1k
Rd1 dlo d1 1k
Rd0 dlo d0 1k

* ---- vcm disturbance for the DR3 case: 0.25 V x 2.4 pF drawn through 1 kOhm ----
Vkick kick_s 0 PWL(0 0.25 {ts3-10n} 0.25 {ts3-10n+tr} 0)
Ckick kick_s kick_c 2.4p
Rkick kick_c vcm 1k

* ---- device under test ----
.include spice/cdac.spice
Xsmp vdda 0 vin bus vtop vdum vcm top_on top_onb in_on in_onb sampler
Xdac vdda 0 vref bus vtop vdum d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_en dac_enb cdac
Xvcm vrefc 0 vcm vcm
* ---- Ron test path: the same sampler and one dac_sw, held in tracking (DC sweep only) ----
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
* next stage: the comparator's stage-1 NMOS pair (W 10 um, L 1 um each) with a resistive tail
* (~20 uA at vcm) and resistive loads, so its gates load vtop and vdum as in the macro
XMld1 dl1 vtop tail 0 sg13_lv_nmos w=10u l=1u ng=2
XMld2 dl2 vdum tail 0 sg13_lv_nmos w=10u l=1u ng=2
Rld1 vdda dl1 20k
Rld2 vdda dl2 20k
Rtail tail 0 10k

* vlsb (the LSB array's top-plate node) has no DC path by design; at ss_cold the operating
* point fails without one. 1e13 Ohm from each node to ground: 0.1 pA at 1 V, under 1e-5 fC in
* a 62.5 ns cycle, far below the q_lost_fc it must not mask.
.options rshunt=1e13
.csparam vddc={vdd}
.save v(vsrc) v(vin) v(bus) v(vtop) v(vdum) v(vcm) v(dac_en)
+ v(bpr) v(vinr) v(xdac.xarr.vlsb) v(xdac.bp9) v(xdac.bp8) v(xdac.bp7) v(xdac.bp6) v(xdac.bp5) v(xdac.bp4) v(xdac.bp3) v(xdac.bp2) v(xdac.bp1) v(xdac.bp0) v(xdac.bpt) i(vrefc)

.control
set noaskquit
* ---------- 1. Ron(VIN) of input TG + bus leg ----------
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

* ---------- 2. transient ----------
tran 0.1n 1320n 0 1n
let lsb = 1.0/1024
let ts1 = 380n
let ts2 = 818n
let ts3 = 1256n
let vhalf = 0.5*vddc

* settle_err_lsb: at each sampling edge (VIN after a full-scale step, 375 ns of tracking),
* the largest |plate - VIN source| over the 11 plates plus |vtop - vdum|, in LSB; worst of
* the up and down steps (cycles 1 and 2). An upper bound on the sampled level's error; it
* includes the static offset of the switches' gate tunnelling current through the 1 kOhm.
let serr = 0
foreach tsx 380n 818n
  meas tran m_vs_x find v(vsrc) at=$tsx
  let emax = 0
  foreach nd xdac.bp9 xdac.bp8 xdac.bp7 xdac.bp6 xdac.bp5 xdac.bp4 xdac.bp3 xdac.bp2 xdac.bp1 xdac.bp0 xdac.bpt
    meas tran m_vp_x find v($nd) at=$tsx
    let ex = abs(m_vp_x - m_vs_x)
    let emax = (ex gt emax)*ex + (ex le emax)*emax
  end
  meas tran m_vt_x find v(vtop) at=$tsx
  meas tran m_vd_x find v(vdum) at=$tsx
  let e = (emax + abs(m_vt_x - m_vd_x)) / lsb
  let serr = (e gt serr)*e + (e le serr)*serr
end
echo "settle_err_lsb = $&serr"

* vtop_min_v, vtop_max_v: vtop's extremes through the MSB trial, VIN = 1.0 V (cycle 1) and
* 0 V (cycle 2), from the top switches' opening to the end of the trial, switching
* transients included.
meas tran m_vmin1 min v(vtop) from=380.2n to=442.4n
meas tran m_vmax1 max v(vtop) from=380.2n to=442.4n
meas tran m_vmin2 min v(vtop) from=818.2n to=880.4n
meas tran m_vmax2 max v(vtop) from=818.2n to=880.4n
let vtop_min_v = (m_vmin1 lt m_vmin2)*m_vmin1 + (m_vmin1 ge m_vmin2)*m_vmin2
let vtop_max_v = (m_vmax1 gt m_vmax2)*m_vmax1 + (m_vmax1 le m_vmax2)*m_vmax2
echo "vtop_min_v = $&vtop_min_v"
echo "vtop_max_v = $&vtop_max_v"

* q_lost_fc: vtop's drift with the top switches off, from 15 ns after the trial's dac_en edge
* (settled) to the cycle's end, scaled to the whole 62.5 ns cycle, x 2.4 pF; worst of VIN 1.0
* and 0 V.
meas tran m_qa1 find v(vtop) at=396n
meas tran m_qb1 find v(vtop) at=442n
meas tran m_qa2 find v(vtop) at=834n
meas tran m_qb2 find v(vtop) at=880n
let q1 = abs(m_qb1 - m_qa1) * 62.5/46 * 2.4p / 1f
let q2 = abs(m_qb2 - m_qa2) * 62.5/46 * 2.4p / 1f
let q_lost_fc = (q1 gt q2)*q1 + (q1 le q2)*q2
echo "q_lost_fc = $&q_lost_fc"

* dac_settle_ns: from dac_en's 50% crossing at the trial's start to the last time vtop is
* farther than 0.25 LSB from its value 45 ns later; worst of cycles 1 and 2.
meas tran m_ten1 when v(dac_en)=$&vhalf rise=1
meas tran m_ten2 when v(dac_en)=$&vhalf rise=2
meas tran m_vf1 find v(vtop) at=426n
meas tran m_vf2 find v(vtop) at=864n
let dv1 = abs(v(vtop) - m_vf1)
let dv2 = abs(v(vtop) - m_vf2)
meas tran m_tl1 when dv1=0.25*lsb fall=last from=381n to=426n
meas tran m_tl2 when dv2=0.25*lsb fall=last from=819n to=864n
let ds1 = (m_tl1 - m_ten1) / 1n
let ds2 = (m_tl2 - m_ten2) / 1n
let dac_settle_ns = (ds1 gt ds2)*ds1 + (ds1 le ds2)*ds2
echo "dac_settle_ns = $&dac_settle_ns"

* i_vcm_ua: mean current from vref into the vcm divider over the whole transient
meas tran m_ivcm avg i(vrefc) from=0 to=1320n
let i_vcm_ua = -m_ivcm / 1u
echo "i_vcm_ua = $&i_vcm_ua"

* dvcm_err_mv: vtop - vdum late in the MSB trial of cycle 3 (vcm disturbed 10 ns before the
* edge) minus the same in cycle 2 (same VIN = 0, same trial, vcm quiet)
meas tran m_dq3t find v(vtop) at=1316n
meas tran m_dq3d find v(vdum) at=1316n
meas tran m_dq2t find v(vtop) at=878n
meas tran m_dq2d find v(vdum) at=878n
let dvcm_err_mv = ((m_dq3t - m_dq3d) - (m_dq2t - m_dq2d)) / 1m
echo "dvcm_err_mv = $&dvcm_err_mv"
.endc
.end
