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

RESULTS_TABLE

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
| python/ | the benches' measurements (code error, offsets, trim reach) and their tests |
| tests/ | staircase levels (cases), the offset-search test in Icarus (rtl), planted faults (faults) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/, docs/ | second review of the plan, design notes, the design-review findings and their runs |
