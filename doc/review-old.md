# tulsar: the design-review findings and the runs that show them

One line a finding of the plan's design review (DR1 to DR9): the bench or test that shows it,
its figure and the corner it ran at. All figures are from the schematic (nothing is drawn yet),
from the CI run named in the README's results table: `.ci/run` on a clean clone of 0c54fab.

| finding | bench or test | figure (schematic, CI run of 0c54fab) | corner | status |
|---|---|---|---|---|
| DR1 input TG tracking distortion | sampler bench: Ron of input TG plus bus leg over VIN 0..1 V (DC sweep, 10 uA), row sampler_ron_flatness | ron_spread_kohm 0.060 / 0.202 / 0.037; dtau_ns 0.14 / 0.49 / 0.09 | tt / ss_cold / ff_hot | met (budget 0.23 kOhm). The model's two SNDRs (with and without tracking): not run yet, the model is not built |
| DR2 top plate below ground | sampler bench, rows vtop_floor, vtop_ceiling, vtop_charge_kept; staircase level 1020.4 | vtop_min_v 0.1447 / 0.1447 / 0.1445; vtop_max_v 1.357 / 1.281 / 1.431 (a spike of about 1 ns at the sampling edge; settled 1.039 V at tt); q_lost_fc 0.099 at ff_hot (0.127 worst, tt); level 1020.4 gives code 1019 at ff_hot (error -1), 1020 at tt and ss_cold | tt / ss_cold / ff_hot | floor and charge met; ceiling missed, in signoff/pending |
| DR3 vcm moving at the sampling edge | sampler bench, cycle with 0.6 pC drawn from vcm 10 ns before the edge; staircase with large steps before 511.7 and 512.3 | dvcm_err_mv 1.65 / 1.97 / 1.57; codes 511 and 512 at tt and ss_cold, 511 and 511 at ff_hot (errors 0 and -1) | tt / ss_cold / ff_hot | the bench case is not met (the short switch holds vtop = vdum; the plates sit below VIN while vcm recovers), in signoff/pending; the staircase rows are met |
| DR4 MSB trial before the top switches open | clkgen bench, row sampling_order_margin | margin_min_ns 0.692 / 1.052 / 0.520 (top switches to input switch 0.852 / 1.182 / 0.678, input switch to dac_en 0.692 / 1.052 / 0.520) | tt / ss_cold / ff_hot | met (0.3 ns at least) |
| DR5 comparator bench and on_ns | comparator bench, clocked by the transistor clkgen, 10 and more back-to-back decisions; planted fault stage2_switch_on (faults check) | errors 0 at every corner; on_ns 33.25 / 32.90 / 33.35; valid_ns 32.90 / 35.00 / 32.35; with the fault, on_ns 1262.55 (the whole run) at every corner | tt / ss_cold / ff_hot | met; the fault is caught |
| DR6 trim step, reach and residual | cal bench, 20 mismatch draws at each corner, half-step unit on after the search | offset_after_mv -0.26..0.24 / -0.59..0.44 / -0.16..0.14; trim_range_mv 17.7..20.7 / 12.4..15.9 / 22.6..25.3 (step at ff_hot up to 0.40 mV); offset_sigma 1.16 / 1.19 / 1.17 mV; goal trim_range / offset_sigma 10.5 | tt / ss_cold / ff_hot | offset_after_trim met, with little margin at ss_cold; reach at ss_cold missed on 3 of 20 draws (stretch row), in signoff/pending |
| DR7 DNL from a coarse ramp | python tests with a known DAC error, on the model's DNL measurement | none | | not run yet: the model and its DNL measurement are not built |
| DR8 CI time | CI log and run folders of the same run (and of 4945ce4: 2298 s, the same figures) | make test 2396 s; cal 189 to 464 s a draw (60 draws), staircase 1048 to 1110 s a corner, comparator about 105 s, clkgen 40 s, sampler 20 s, startup 2 s a corner, faults 100 s | 8 cores | not met (30 minutes aimed at; plan: cal 60 s a draw, staircase 8 minutes a corner), in signoff/pending |
| DR9 start-up at every corner | startup bench, tcross from its own ramp (10 us x 1.08 / vdd), rows bias_startup, startup_released, bias_running | bias_error_pct 0.0002 / 0.0005 / 0.0041; startup_off_pct 8.5e-8 / 4.8e-13 / 6.7e-5; running-state reference 1.118 / 0.721 / 1.594 uA | tt / ss_cold / ff_hot | met |
