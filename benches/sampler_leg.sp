tulsar sampler_leg bench: input TG + the MSB plate's leg and plate; Ron, C(v) at the bus, tracking lag
* ==========================================================================================
* Bench : sampler_leg (spice/sampler.spice, spice/dac_sw.spice), hand-written deck
* DUT   : one sampler (Xsmp) and one dac_sw with k = 16, kl = 16 (Xsw, the MSB plate's leg), both
*         held in tracking; the leg's plate bp carries the MSB plate's 16 unit capacitors
*         (cap_cmim 7 x 7 um, each its own instance, PLUS the top plate). The top plates, the
*         sampler's vtop and vdum and its vcm port share one node, held at 0.58 vref by a DC
*         source through 100 Ohm. No other plate, leg or bus load: the choice of the sampling
*         network seen on one leg.
* Drives: VIN through the specified 1 kOhm (one source: its dc value for the sweeps, a 1 mV ac
*         value, and a ramp for the transient). The sampler's and the leg's control inputs
*         from DC sources at vdda and 0, each through 200 Ohm (top_on, in_on, dac_enb high;
*         top_onb, in_onb, dac_en, d low). Every bench source drives through a resistor.
*         1. DC sweep of VIN 0..1 V in 0.05 V steps, 10 uA pushed into the plate: Ron of the
*            input TG plus the leg = (v(bp) - v(vin)) / 10 uA.
*         2. AC at 1 MHz at VIN = 0, 0.125, .., 1.0 V (one op and one ac run a level): the
*            small-signal capacitance on the node behind the 1 kOhm (definition beside it).
*         3. One transient, 2.52 us: VIN ramps at 1 V/us from -0.05 to 1.05 V, holds 200 ns
*            and ramps down again; the plate's lag behind the source (before the 1 kOhm) at the
*            same nine levels, the mean of the up and down ramps (as python/tulsar_meas/
*            blocks.py times the whole array's charge-weighted plates, here on one plate).
* Prints: ron_spread_kohm ron_max_kohm c_bus_min_pf c_bus_max_pf c_bus_spread_pf
*         tau_spread_ns tau_min_ns tau_max_ns, in this order, each from measures that must
*         succeed (their measures' own lines, m_*, stand beside them); C and tau at each
*         level as plain lines (no figure); then the CPU time.
*         No row uses them: `make sampler-leg` runs the bench at ss_cold and ff_hot.
* Rationale: doc/design-notes.md, Sampler, DAC switches and vcm.
* ==========================================================================================

* ---------------------------------------------------------------- include and options
* models, options, .temp, .param vdd and vref, and the leaf cells (sampler, dac_sw) come from
* the sign-off; cap_cmim is the kit's own
* ---------------------------------------------------------------- parameters
* the ramps: from vlo to vhi at 1 V/us from tr0, held thold, back to vlo
.param vlo=-0.05 vhi=1.05
.param tr0=100n thold=200n
.param tramp={(vhi - vlo) / 1e6}
.param tr1={tr0 + tramp}
.param tr2={tr1 + thold}
.param tr3={tr2 + tramp}
.param tstop={tr3 + 20n}

* ---------------------------------------------------------------- sources
* ---- supply and reference (the leg's vref driver is off while tracking)
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vref vref_s 0 {vref}
Rref vref_s vref 10

* ---- input through the specified 1 kOhm: dc for the DC sweep and each ac level's operating
*      point, ac 1 mV for the small-signal run, the ramps for the transient
Vin vsrc 0 dc 0 ac 1m pwl(0 {vlo} {tr0} {vlo} {tr1} {vhi} {tr2} {vhi} {tr3} {vlo})
Rin vsrc vin 1k

* ---- controls held in tracking: hi at vdda, lo at 0, each source through 200 Ohm
Vhi hi_s 0 {vdd}
Rhi hi_s hi 200
Vlo lo_s 0 0
Rlo lo_s lo 200

* ---- the top plates' node: vcm's level, 0.58 vref, through 100 Ohm
Vtop top_s 0 {0.58*vref}
Rtop top_s top 100

* ---- 10 uA pushed into the plate for the Ron sweep; set to 0 before the other analyses
Itest 0 bp dc 10u

* ---------------------------------------------------------------- device under test
* sampler: top switches and input TG on; vtop, vdum and vcm on the held node
Xsmp vdda 0 vin bus top top top hi lo hi lo sampler
* the MSB plate's leg, tracking: dac_en low, dac_enb high, d low
Xsw vdda 0 vref bus bp lo lo hi dac_sw k=16 kl=16
* the MSB plate: 16 unit capacitors, top plate (PLUS) on the held node, bottom plate on bp
XCu0 top bp cap_cmim w=7u l=7u
XCu1 top bp cap_cmim w=7u l=7u
XCu2 top bp cap_cmim w=7u l=7u
XCu3 top bp cap_cmim w=7u l=7u
XCu4 top bp cap_cmim w=7u l=7u
XCu5 top bp cap_cmim w=7u l=7u
XCu6 top bp cap_cmim w=7u l=7u
XCu7 top bp cap_cmim w=7u l=7u
XCu8 top bp cap_cmim w=7u l=7u
XCu9 top bp cap_cmim w=7u l=7u
XCu10 top bp cap_cmim w=7u l=7u
XCu11 top bp cap_cmim w=7u l=7u
XCu12 top bp cap_cmim w=7u l=7u
XCu13 top bp cap_cmim w=7u l=7u
XCu14 top bp cap_cmim w=7u l=7u
XCu15 top bp cap_cmim w=7u l=7u

* ---------------------------------------------------------------- probes and control
.csparam tstop_cs={tstop}
.save v(vsrc) v(vin) v(bus) v(bp) v(top)

.control
set noaskquit

* ---- 1. Ron(VIN) of the input TG plus the leg: the 10 uA from the plate to the source
*      through the leg, the input TG and the 1 kOhm; Ron = (v(bp) - v(vin)) / 10 uA
dc vin 0 1.0 0.05
let ron = (v(bp) - v(vin)) / 10u
meas dc m_ronmax max ron
meas dc m_ronmin min ron
let ron_max_kohm = m_ronmax / 1k
let ron_spread_kohm = (m_ronmax - m_ronmin) / 1k
echo "ron_spread_kohm = $&ron_spread_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
alter itest dc=0

* ---- 2. C(v) at the bus. At each level, the operating point with VIN's source at that dc
*      value, then one ac run, 0.5 to 1.5 MHz, 3 points (1 MHz the middle one). C is measured
*      at 1 MHz as Im(Y) / (2 pi f), Y = I / v(vin): I the current through the 1 kOhm,
*      (v(vsrc) - v(vin)) / 1 kOhm, which is the whole current into the sampler's vin port, and
*      v(vin) the node behind the 1 kOhm. Y is everything hanging on vin there: the input TG's
*      channels and overlaps on both sides (its gates held by their buffers), its PMOS well
*      (on vin, 50 fF estimated, in the sampler's netlist), the bus wire load, the leg's
*      channels, overlaps and well (on the bus), and the 16 units to the held top node. In
*      series with these: the TG's and the leg's Ron, and the top node's 100 Ohm (omega R C
*      under 4e-3 at every corner, so C reads low by under 2e-5 of itself). Gate tunnelling
*      and junction leakage add a real part, not read.
*      Every ac run opens a plot of its own, so the running minimum and maximum pass from
*      level to level in shell variables; a level whose measure fails leaves m_cb undefined in
*      its plot, and the lines that use it void the run.
set cmin_s = 1e9
set cmax_s = -1e9
foreach lv 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1.0
  alter vin dc = $lv
  ac lin 3 0.5meg 1.5meg
  let cbus = imag((v(vsrc) - v(vin)) / 1k / v(vin)) / (2 * pi * frequency) / 1p
  meas ac m_cb find cbus at=1meg
  echo "at VIN $lv V: C at the bus $&m_cb pF"
  let cmin = $cmin_s
  let cmax = $cmax_s
  let cmin = (m_cb lt cmin)*m_cb + (m_cb ge cmin)*cmin
  let cmax = (m_cb gt cmax)*m_cb + (m_cb le cmax)*cmax
  set cmin_s = "$&cmin"
  set cmax_s = "$&cmax"
end
let c_bus_min_pf = $cmin_s
let c_bus_max_pf = $cmax_s
let c_bus_spread_pf = c_bus_max_pf - c_bus_min_pf
echo "c_bus_min_pf = $&c_bus_min_pf"
echo "c_bus_max_pf = $&c_bus_max_pf"
echo "c_bus_spread_pf = $&c_bus_spread_pf"
alter vin dc = 0

* ---- 3. tracking lag at the plate: the time at which the plate (v(bp)) crosses each level
*      less the time at which the source before the 1 kOhm (v(vsrc)) crosses it, on the up
*      ramp and on the down ramp; tau = the mean of the two. Steps of 0.2 ns at most (the lag
*      is a few ns and its spread a few tenths). Each level's four measures are cleared after
*      use, so a crossing that is not found leaves no value behind and voids the run.
tran 0.1n $&tstop_cs 0 0.2n
let tmin = 1e9
let tmax = -1e9
foreach lv 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1.0
  meas tran m_su when v(vsrc)=$lv rise=1
  meas tran m_pu when v(bp)=$lv rise=1
  meas tran m_sd when v(vsrc)=$lv fall=1
  meas tran m_pd when v(bp)=$lv fall=1
  let tau = ((m_pu - m_su) + (m_pd - m_sd)) / 2 / 1n
  let lag_up = (m_pu - m_su) / 1n
  let lag_dn = (m_pd - m_sd) / 1n
  echo "at VIN $lv V: lag $&lag_up ns up, $&lag_dn ns down, tau $&tau ns"
  let tmin = (tau lt tmin)*tau + (tau ge tmin)*tmin
  let tmax = (tau gt tmax)*tau + (tau le tmax)*tmax
  unlet m_su m_pu m_sd m_pd tau lag_up lag_dn
end
let tau_spread_ns = tmax - tmin
let tau_min_ns = tmin
let tau_max_ns = tmax
echo "tau_spread_ns = $&tau_spread_ns"
echo "tau_min_ns = $&tau_min_ns"
echo "tau_max_ns = $&tau_max_ns"

* CPU time of this run (ngspice analysis time; CI prints it a bench)
rusage time
.endc
.end
