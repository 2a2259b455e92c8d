..  ========================================================================================
..  tulsar design review table: every finding of the plan's reviews and of the reviews of
..  the built design, with its case, severity, fix and the run or row that covers it
..  ========================================================================================

tulsar design review
====================

Four reviews are entered here: DR1 to DR9, the plan's design review (nothing simulated, hand
estimates), and DR10 to DR12, the same review's findings on the steps beyond the specification
(CI on two cores, the sampling network, the sampling edge); R2-1
to R2-4, the second review of the plan; R3-1 to R3-10, the review of the first cut on
transistors (netlists and benches read, and runs of the landed commit with ``signoff sim`` at
one bench and one corner); R4-1 to R4-7, the review of the commit on which every row was
first signed off (bc3c13c: its CI run repeated on a clean clone, and held-out levels and
conditions run on it). Severity: *high* where a binding row could pass
on a wrong design or fail on a good one, *medium* where a plan budget or a figure's meaning is
at stake, *low* for the rest. Rows named here are the sign-off rows (``signoff/tulsar.toml``
and the locked limits); their figures are in the README's results table, generated from the
CI run it names, and nowhere else. Runs named "bench" are ``signoff sim`` runs of that bench
(schematic unless the entry says extracted) recorded in doc/design-notes.md.

.. list-table::
   :header-rows: 1
   :widths: 7 28 7 34 24

   * - id
     - case
     - severity
     - fix
     - run or row
   * - DR1
     - Input TG tracking distortion: Ron varying with VIN lags the held sample by a
       signal-dependent tau near fs/2.
     - high
     - Flatness budget 0.23 kOhm for TG plus bus leg at every corner; long-L TG, kn ~ kp.
     - row sampler_ron_flatness; the model bench's sndr_db (row model_sndr, with the lag
       tau(v) measured through 1 kOhm at each corner) and sndr_notrack_db beside it. Ron's
       flatness alone did not hold the SNDR row: the PMOS channels' capacitance, switched in
       as the bus passes |Vtp|, set tau(v); a bus capacitor and PMOS compensators held it at
       one corner (design notes, tracking lag), and the network sized for its array replaced
       them (DR11).
   * - DR2
     - Top plate below ground opens the off top switch.
     - high
     - NMOS long-L pair, vcm = 0.58 V, top switches as TGs.
     - rows vtop_floor, vtop_ceiling, vtop_charge_kept; staircase level 1020.4.
   * - DR3
     - vcm moving at the sampling edge is not common mode.
     - medium
     - Short switch joining vtop and vdum while tracking; it opens with the top TGs.
     - sampler bench dvcm_err_mv (pending key sampler_vcm_step); staircase order of levels.
   * - DR4
     - MSB trial not ordered after the top switches open.
     - high
     - clkgen releases dac_en only after the input TG has opened, which follows the top TGs.
     - row sampling_order_margin.
   * - DR5
     - Comparator bench and on_ns could not tell a switched stage from a static one.
     - high
     - Bench clocked by the transistor clkgen, on_ns as the longest unbroken stage-2 current;
       planted fault with stage 2's NMOS rail switch held on.
     - row comparator_powered; fault stage2_switch_on.
   * - DR6
     - Trim step, reach and residual don't fit.
     - high
     - Reach >= 13.5 mV at ss_cold, step <= 0.4 mV at ff_hot, half-step unit after the search,
       units in strong inversion.
     - rows offset_after_trim, trim_range (stretch), offset_sigma; goal trim_coverage_sigma.
   * - DR7
     - DNL from a coarse, noisy ramp overstates the worst code.
     - medium
     - Transitions by bisection on the noiseless model.
     - model bench: all 1023 transitions by bisection of VIN through the whole model (its
       controller included), noise off, 20 capacitor draws, endpoint fit; rows model_dnl,
       model_inl; tests of the measurement in python/tests/test_adc.py (a known wide and a
       known narrow code, offset and gain removed, garbled input); planted fault
       lsb_termination, caught by model_dnl.
   * - DR8
     - CI time has no margin.
     - medium
     - Trim groups as kit devices with m = 2^i, offsets by bisection in one transient, shorter
       staircase.
     - see R3-8.
   * - DR9
     - Start-up bench misses ss_cold and a start-up that never releases.
     - high
     - tcross from the ramp itself; measured against a separate running-state run.
     - rows bias_startup, startup_released, bias_running.
   * - DR10
     - CI on 2 cores cannot hold a clocked temperature hold: cal alone took 208 core-minutes
       against a budget of about 190, and a clocked hold adds three runs a draw.
     - medium
     - Each cal phase's CPU measured before cutting (design notes, "Cal bench on 2 cores");
       the clocked hold is a make target outside CI (R4-2); the cuts are R4-1's.
     - the 2-core CI run (README, results; make times); ``make temphold-clocked``.
   * - DR11
     - Bus, tau and flatness targets fight each other, and tau was measured at the bus: the
       legs' and the input TG's PMOS channels switched in as the bus passed |Vtp|, a 9.6 pF
       bus capacitor and PMOS compensators held tau(v) flat at one corner only (52.24 dB at
       ff, 1.08 V, 85 C).
     - high
     - One budget at the plates: tau(v) measured charge-weighted at the 11 plates (model
       bench, nine levels, spread printed); bus capacitor and compensators removed; input TG
       100 / 0.3 um NMOS and 200 / 0.2 um PMOS, legs kl x 2.5 / 0.3 and 6 / 0.2 um (LSB legs
       a quarter unit), N and P channel areas about equal and the PMOS wells on their source
       side (no body effect), charge-cancelling dummies off while tracking (design notes, the
       sampling network sized for its array).
     - row sndr_margin (model.sndr_db at least 58 dB at tt, ss_cold, ff_hot and the project's
       corner ff_hot_lo), row model_sndr there too; the model bench's tau_spread_ns; row
       sampler_ron_flatness; ``make sampler-leg`` (one leg at ss_cold and ff_hot); the
       crossings in the design notes.
   * - DR12
     - Without the bus capacitor the sampling edge pulls vtop below its floor: dac_sw turned
       the ground driver on before the leg's PMOS was off.
     - high
     - dac_sw's order: leg NMOS off, leg PMOS off, then the ground driver (through an
       inverter of high threshold), then the vref driver; charge-cancelling dummies on each
       leg's plate and on the bus bound the charge the legs and the input TG release into the
       floating plates.
     - rows vtop_floor and vtop_ceiling (sampler bench, edges from the transistor clkgen at
       VIN 1.0 V and 0, every corner); the bench's msb_dip_hi_v, msb_dip_lo_v,
       vtop_edge_min_v and vtop_edge_max_v (datasheet, section 3).
   * - R2-1
     - Trim set at one temperature, used at another.
     - high
     - See R3-3.
     - row trim_temperature_hold.
   * - R2-2
     - Calibration before the bias has settled.
     - high
     - 40-cycle wait after RST_N; benches ramp the supply and release RST_N at 1.08 V.
     - row calibration_time; cal and staircase benches.
   * - R2-3
     - The gated SNDR leaves out the sampler's tracking distortion.
     - medium
     - The model's sndr_db includes the TG's tracking lag; the figure without it beside it.
     - model bench: row model_sndr judges sndr_db (a continuous lag dv/dt = (vin - v)/tau(v)
       in model/tulsar_analog.sv, tau(v) from the sampler's block run at each corner);
       sndr_notrack_db printed beside it (datasheet, section 3).
   * - R2-4
     - A bias that never starts passes the start-up row.
     - high
     - Reference from a separate running-state run, held by a row.
     - row bias_running.
   * - R3-1
     - Trim current not settled when the search decides.
     - high
     - Units of 0.3 x 14 um (less gate on vbt) on a 30-finger diode fed by the replica below;
       the unit current is within 0.0003 % of its final value at the first trial at ss_cold
       (static deck) and the cal bench prints it.
     - row trim_settled.
   * - R3-2
     - The cal bench measures offset_after while the trim current moves; the startup bench
       loads the bias with mirrors only.
     - medium
     - offset_before and offset_after measured after the search, at the settled unit current,
       printed beside them; the startup bench loads the bias with the macro's own gates on
       vbn and vbp (core tail, replica tail, stage-2 bias).
     - cal bench (offsets and unit current printed); row bias_startup.
   * - R3-3
     - The trim step follows kT/q.
     - high
     - Unit current from a quarter-size replica of the input pair with its gates VREF/25
       apart, so the step is a fixed fraction of VREF: x1.04 to x1.05 from -40 to 85 C at
       each process (x1.46 to x1.48 before). The temphold bench calibrates at one end and
       measures at the other on the same draw; it is a static check of the preamplifier's
       share (see below).
     - row trim_temperature_hold; stretch row trim_range.
   * - R3-4
     - The sampler bench loads vtop and vdum with a stand-in comparator.
     - high
     - The sampler bench carries the real comparator with its bias, trim and clkgen phases and
       prints vtop - vdum drift over a conversion; the vtop spike is fixed at its cause (a
       9.6 pF bus capacitor, and the ground driver before the leg opens, vref after it).
     - rows vtop_charge_kept, vtop_ceiling; sampler bench dac_settle_ns.
   * - R3-5
     - Codes low at ff_hot; a 1 LSB row cannot tell a 0.7 LSB offset from a good converter.
     - high
     - The uniform 0.6 to 0.7 LSB offset is gone: the staircase reads every level exactly at
       ff_hot with the comparator's equalisation and the sampler fix in. What the sampler
       still leaves at ff_hot is +/-0.35 LSB of gate tunnelling through the 1 kOhm source
       (sampler bench code_offset_lsb; pending key sampler_leak_offset). New row staircase_exact from the same staircase run.
     - row staircase_exact.
   * - R3-6
     - The comparator bench held its inputs through 200 Ohm from ideal sources; no figure of
       the memory of the previous large trial.
     - high
     - The bench drives the core as the converter does (inputs floating on 2.4 pF, trials by
       bottom-plate steps) and prints memory_mv, gain_per_mv and drift_mv. With the inputs
       floating the memory was already small (0.06 mV at ss_cold); it grew to millivolts
       once stage 2's outputs carried the noise-limiting capacitance that the noise budget
       needed, so both stages are now equalised by phi_eq while the DAC settles; on the
       extracted core the stage-1 equaliser was widened and the pulse lengthened (design
       notes).
     - row comparator_memory.
   * - R3-7
     - Controller: wait counter of 6 bits; majority vote pessimistic on unknowns; first
       conversion one settling cycle short; RST_N has no glitch filter.
     - medium
     - Counter sized from the parameters; majority v1 v2 | v1 d | v2 d; first sampling edge
       SETTLE_CYCLES edges after the half step; the pin table says RST_N has no filter.
     - ``make rtltest``: tests/rtl/run_ctrl.sh (wait of 70, an unknown third vote, the first
       decision's settling, the enable schedule, a garbled case that must fail).
   * - R3-8
     - CI time 38 to 40 minutes on 8 cores; too long for 2 cores.
     - medium
     - Comparator clocked only when read, the staircase saving only the vectors it measures
       (about 11 minutes a corner), the cal bench with fewer phase bits, a shorter ramp and a
       coarser step (117 to 142 s a draw, against the 90 s aimed at). Still open: CI took
       47 minutes on 8 cores and would not finish on 2 (pending key ci_time, closed by
       R4-1).
     - CI run's per-bench times (README).
   * - R3-9
     - d_cosim benches fail under a capitalised run folder (ngspice lowercases sim_args).
     - medium
     - The compiled controller is named relative to the run folder.
     - python/tests/test_run.py runs a d_cosim deck from a capitalised folder.
   * - R3-10
     - The comparator is clocked in every cycle, and balanced decisions stop the benches.
     - high
     - cmp_en from the controller, one cycle ahead, gates both phases through two latches in
       clkgen; the comparator's noise, estimated from .noise, injected as a seeded source in
       the converter benches; each run prints the setting it ran through on.
     - rows phases_gated, first_setting_staircase, first_setting_cal; supply_current.
   * - R4-1
     - CI would take about 165 minutes on a 2-core machine (about 330 core-minutes), past
       the 120 minutes in which a run lands.
     - high
     - The cal draw profiled phase by phase and cut where the time went (design notes, "Cal
       bench on 2 cores"): solver reltol 3e-4 in the cal deck (the same codes), narrower
       windows for the bench phases from the earlier phases' results (112 cycles a draw, from
       121); the model
       bench's long runs in Verilator (the reset test stays in Icarus); the planted fault
       stage2_switch_on moved to the core's own short bench (row core_powered). CI prints
       its wall time and every bench's CPU time with their sum (make times). Runs: 98.5
       minutes on 2 cores with the machine to itself (191 core-minutes of benches), within
       the 100 asked by 1.5; 101 minutes on a shared machine; 26 minutes on 8 cores. The
       trapezoidal rule in the cal deck (89 minutes) stopped one draw and was not applied.
     - the 2-core CI run of 44ca272 (README, results; design notes, "Cal bench on 2 cores").
   * - R4-2
     - trim_temperature_hold is judged on the preamplifier held in its amplify state; what the
       row promises is a property of the clocked comparator.
     - high
     - ``make temphold-clocked``, outside CI: on each of 5 draws a corner, the controller's
       search at -40 C on the clocked comparator, the clocked offset at 85 C with that code
       forced, and the reverse, one seed in all three runs. The static row stays in CI, its
       about-line naming it the preamplifier's share. Run: 29 of 30 directions within
       +/-0.6 mV; tt draw 1 reads 0.79 mV (search residual 0.39 mV plus the clocked drift
       0.40 mV), still open.
     - ``make temphold-clocked`` (design notes, "Trim held over temperature, clocked"); pending
       key trim_hold_clocked while a figure is outside +/-0.6 mV.
   * - R4-3
     - The one requirement not built (a script of the project's own for LU.b and the
       wide-line spacing) was written down nowhere; the layout script asserted both rules in
       a comment.
     - low
     - The README's "Not built" says so, with the reason (the sign-off's drc runs the kit's
       deck with LU.b, M1.e, M1.f, M2.e to M5.f and TM2.bR, and the project writes no copy of
       a check its sign-off makes); the layout script says it is designed for both rules and
       measures neither. Ties and spacing unchanged.
     - the sign-off's drc check of comparator_core (its log lists each rule as executed).
   * - R4-4
     - The comparator bench's small trials reached the comparator at 0.25 to 0.43 mV, and the
       ten that comparator_sign counts were not printed, so their sizes were unknown.
     - high
     - Each of the ten counted trials is measured 1 ns before its latch starts and printed as
       trial_min_mv and trial_max_mv; one over 0.5 mV or of the wrong sign counts as an error
       (trials_bad). The bottom-plate step is tsm / kc (tsm 0.27 mV, kc 0.85, the measured
       coupling), so that no counted trial exceeds 0.5 mV at tt, ss_cold and ff_hot (design
       notes, "Comparator bench trials at most 0.5 mV").
     - rows comparator_sign (errors, with trials_bad), comparator_memory.
   * - R4-5
     - Held-out levels and conditions: 16 staircase levels beside the array's and the
       bridge's transitions and at both ends; the comparator at +/-0.3 mV on the extracted
       core; the comparator bench at four crossings; the bias at four crossings.
     - low
     - None needed: every case passed (every level exact at tt, ss_cold and ff_hot on the
       first integration setting, the model agreeing on every code; the comparator resolving
       at all three corners; the comparator's rows met at the crossings, memory 0.061 mV at
       worst; the bias starting). The crossings that miss elsewhere are the next step's work.
     - the fourth review's runs on bc3c13c (passed).
   * - R4-6
     - The datasheet's slack line gave only the worst of setup and hold.
     - low
     - Setup and hold slack at each Liberty corner on their own lines, from the flow bench's
       log, generated by doc/gen_results.py.
     - datasheet, section 3 (the flow bench of the CI run it names); row flow_slack.
   * - R4-7
     - What a user looks for and the datasheet did not give: input capacitance and charge at
       the sampling edge, supply current at every corner, ENOB, SFDR and THD near Nyquist and
       at a low frequency, a figure of merit, each block's area.
     - medium
     - The sampler bench prints the bus capacitance VIN's source charges going up and down
       (cin_up_pf, cin_dn_pf), the charge it delivers at the sampling edge (q_edge_hi_fc,
       q_edge_lo_fc) and the settled input current (i_track_hi_ua, i_track_lo_ua); the model
       bench prints SFDR, THD and ENOB near Nyquist and at a low frequency; the datasheet's
       generated table gives them, the supply current at every corner and a Walden figure of
       merit at tt (VDDA and VREF); doc/gen_area.py gives each block's area (the core drawn,
       the rest estimated, said so).
     - datasheet, sections 1 and 3 (the CI run they name).

Notes
-----

R3-3. The temphold bench runs the controller's search on the preamplifier held in its amplify
state, and a secant offset search on it, in one ngspice session a draw: a clocked search in
d_cosim cannot run a second transient. It agrees with the clocked cal bench on one tt draw
(2.672 against 2.688 mV at code 63) and not on the other (2.185 against 1.388 mV): the clocked
comparator adds the latch's share, which a static check cannot see. The row therefore judges
the step's hold over temperature on the preamplifier's share of the offset.

R3-10. The node whose time step collapsed was not isolated. With the comparator clocked only in
the cycles read and its noise injected, no converter run of this work stopped: every staircase
and cal run printed setting = 1 (rows first_setting_staircase and first_setting_cal). The
retry with other integration settings stays in the runner for a stop that comes back, and is
printed when it is used.
