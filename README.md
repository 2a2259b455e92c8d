# tulsar

tulsar is a 10-bit, 1 MS/s successive-approximation ADC macro on IHP SG13G2 (sg13_lv devices,
cap_cmim, rppd) for the housekeeping channel of a power-management chip. VDDA 1.2 V (1.08 to
1.32 V), -40 to 85 C, VIN 0 to 1.0 V against a 1.0 V VREF, 16 MHz clock, 16 cycles a
conversion. Its comparator is a switched-opamp preamplifier (static NMOS-pair first stage,
class-A second stage switched off while the latch regenerates) with a 7-bit current trim and a
half-step unit, searched by the controller after every reset; the sampler is a bottom-plate
transmission-gate sampler; the DAC is a split cap_cmim array; a beta multiplier biases it all.
The controller is synthesisable SystemVerilog.

This is a first cut: every analog block is hand-written transistors with the reason for each
size beside the device, judged on its schematic (nothing is drawn yet).

## Block diagram

```
VIN -[1k, bench]-> sampler TG -> bus --+-> bottom plates: bus | VREF | VSSA (dac_sw, one a group)
VREF --------------------------------->+
             MSB array 16 8 4 2 1 Cu == bridge Cb == LSB array 16 8 4 2 1 +1 Cu   (cdac_array)
                        | vtop                                vdum (dummy cap)
vcm (0.58 VREF) -> top TG ----- short switch (vtop-vdum) ----- top TG <- vcm      (sampler, vcm)
                        v                                      v
      comparator_core: stage 1 NMOS pair, PMOS diode + cross-coupled load <- trim_dac (7 bits + half step)
                       stage 2 class A, rail switches open while the latch regenerates
                       StrongARM latch driven directly by stage 2 -> SR -> dcmp
CLK -> clkgen: amplify/latch phases; sampling edge = top TGs + short, then input TG, then dac_en
bias (beta multiplier + start-up) -> stage 1 tail, stage 2, trim unit
controller (rtl/tulsar_ctrl.sv) -> d9..d0, t6..t0, hs, trk;  DOUT, DRDY, CAL_DONE
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 0c54fab
(2026-12-25; `make test` took 2396 s on 8 cores; the run of 4945ce4, which changed only the
docs and this list's reasons, gave every figure again unchanged in 2298 s), `signoff run` on the schematic of every block
(nothing is drawn yet, so no figure is from an extracted layout, and the real-number model is
not built, so none is from the model). The verdict was SIGNOFF OPEN: every row that failed stands
in signoff/pending. "Worst" is the worst value over the corners tt, ss_cold and ff_hot (and
over the 20 mismatch draws a corner for the cal rows).

| row | limit | worst figure | where | view | status |
|---|---|---|---|---|---|
| comparator_sign | 0 decisions at most | 0 | every corner | schematic | met |
| comparator_valid | 62.5 ns at most | 35.0 ns | ss_cold | schematic | met |
| comparator_powered | 62.5 ns at most | 33.35 ns | ff_hot | schematic | met |
| staircase_typ | 1 LSB at most | 0 LSB | tt | schematic | met |
| staircase_corners | 1 LSB at most | 1 LSB | ff_hot (0 at tt and ss_cold) | schematic | met |
| calibration_time | 128 cycles at most | 66.55 cycles | tt | schematic | met |
| supply_current | 200 uA at most | 54.86 uA | tt | schematic | met |
| reference_current | printed | 13.41 uA | tt | schematic | printed |
| offset_after_trim | -0.6 to 0.6 mV | -0.5875 mV | ss_cold, sample 5 | schematic | met (60 draws: -0.5875 to 0.4375) |
| offset_sigma (stretch) | 3 mV at most | 1.186 mV | ss_cold | schematic | met |
| trim_range (stretch) | 13.5 mV at least | 12.4 mV | ss_cold, sample 20 | schematic | missed, pending (3 of 60 draws) |
| goal trim_range / offset_sigma | 4.5 at least | 10.455 | | schematic | met |
| bias_startup | 5 % at most | 0.0041 % | ff_hot | schematic | met |
| model_agreement, model_dnl, model_inl, model_sndr | | | | | not built yet (pending) |
| logic_bench, logic_reset | | | | | not built yet (pending) |
| flow_violations, flow_slack | | | | | not built yet (pending) |
| startup_released (project, DR9) | 1 % at most | 6.7e-5 % | ff_hot | schematic | met |
| sampling_order_margin (project, DR4) | 0.3 ns at least | 0.520 ns | ff_hot | schematic | met |
| bias_running (project) | 0.3 uA at least | 0.721 uA | ss_cold | schematic | met |
| sampler_ron_flatness (project, DR1) | 0.23 kOhm at most | 0.202 kOhm | ss_cold | schematic | met |
| vtop_floor (project, DR2) | 0.1 V at least | 0.1445 V | ff_hot | schematic | met |
| vtop_ceiling (project, DR2) | 1.06 V at most | 1.431 V | ff_hot | schematic | missed, pending (a 1 ns spike at the sampling edge) |
| vtop_charge_kept (project, DR2) | 0.6 fC at most | 0.127 fC | tt | schematic | met |

The planted fault (stage 2's NMOS rail switch held on) was caught in the same run:
comparator_powered read 1262.55 ns at every corner. The design-review runs are listed one a
finding in docs/review.md, and what is not met yet, with its figure and reason, in
signoff/pending.

## Use

    make typ      # the 8-step staircase through the whole macro on transistors, at tt
    make test     # builds from source, runs the project's tests and `signoff run`, prints signoff/pending

Also `make corners` (the staircase at every corner) and `make cal SEED=7` (start-up calibration
with mismatch; `signoff sim` draws at least two samples, so it runs the two draws 70001 and
70002 that seed 7 gives, and prints the offset before and after the trim for each).

The project needs `signoff`, its sign-off tool, on PATH, with ngspice 45 (d_cosim), Icarus
Verilog 13, Yosys with read_slang, and the IHP SG13G2 kit under $PDK_ROOT. `.ci/run` installs
make and python3 from Debian's packages, checks that ngspice, iverilog, vvp, yosys and signoff
are on PATH and that $PDK_ROOT holds the kit (a missing one fails), and runs `make test`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off; `SIGNOFF OPEN` means that everything that fails stands in signoff/pending, which CI
prints.

## Files

| folder | what |
|---|---|
| spice/ | one hand-written subcircuit a leaf block (bias, clkgen, vcm, sampler, dac_sw, cdac_array, comparator_core, trim_dac) and the parents comparator, cdac and tulsar; cdac_array.spice is typed out by gen_cdac_array.py |
| rtl/ | the controller: sequencer and one SAR register for conversion and trim search |
| benches/ | ngspice decks (comparator, startup, sampler, clkgen) and command benches (staircase, cal) |
| python/ | the benches' measurements (code error, offsets, trim reach), their ngspice runner (a rerun with other integration settings on a "step too small" stop only) and their tests |
| tests/ | staircase levels (cases), the offset-search test in Icarus (rtl), planted faults (faults) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/, docs/ | second review of the plan, design notes, the design-review findings and their runs |
