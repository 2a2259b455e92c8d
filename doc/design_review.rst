Second design review of the plan
================================

Cases found by reading the plan of record and the specification (nothing was simulated by the
review). Each entry says why the case held for the plan and what the project now does about it.
Figures named here come from the runs listed in docs/review.md and the README.

R2-1. Trim set at one temperature, used at another
--------------------------------------------------
The trim step is 2 Iu/gm1; with the unit current mirrored from the beta multiplier, Iu/gm1 grows
with temperature while the pair's threshold mismatch stays nearly constant in millivolts. A code
found at -40 C then over- or under-corrects by 50 to 90% of the offset once the die warms to
85 C without a reset, and no row calibrates at one temperature and measures at another: every
bench calibrates and measures at its own corner. Held; **still open**: the trim unit is not yet
derived to keep Iu/gm1 constant, and no bench yet calibrates cold and measures hot (or the
reverse). Listed in signoff/pending as ``trim_temperature_hold``.

R2-2. Calibration before the bias has settled
---------------------------------------------
If the search started at reset release, its MSB decision would come about three cycles after
the supply crossed 1.08 V, while the bias (allowed 2 us) may still be low; a wrong MSB leaves up
to half the reach uncorrected until the next reset. Held for the plan; **fixed**: the controller
waits 40 cycles (2.5 us) after RST_N rises before the first trial, so calibration ends 67 cycles
after release (limit 128). The staircase and cal benches ramp VDDA from 0 in 2 us and release
RST_N as VDDA crosses 1.08 V, so calibration runs on the bias as it starts; calibration_time
and offset_after_trim are judged on those runs.

R2-3. The gated SNDR leaves out the sampler's tracking distortion
------------------------------------------------------------------
The specification's list of what the SNDR includes does not exclude distortion, but the plan
gates the SNDR without the input TG's tracking lag and only prints the one with it. A Ron spread
of 0.8 kOhm at ss_cold would cost about 4 dB near Nyquist and no row would see it. Held;
**not built yet**: the model is the part that computes both figures; its entry in
signoff/pending carries the rule (the gated sndr_db includes tracking with tau(v) measured
through the 1 kOhm source; the figure without it is printed beside it). The sampler bench
already prints Ron over 0..1 V and its spread at each corner.

R2-4. A bias that never starts passes the start-up row
------------------------------------------------------
Comparing the current 2 us after the crossing with the current at 40 us of the same run reads
0% for a bias stuck near zero, and for one still creeping at 40 us. Held for the plan;
**fixed**: the startup bench takes its reference from a separate run of the same bias at the
same corner placed in its running state, prints bias_error_pct = 100 when that reference is
below 10% of the design current, and the project row bias_running holds the reference above
0.3 uA at every corner.
