# ==============================================================================================
# constraint.sdc -- timing constraints of the tulsar controller (rtl/tulsar_ctrl.sv)
# One clock, CLK at 16 MHz (62.5 ns, 16 cycles a conversion). Port budgets count from the
# clock at the CLK port: the macro's analog blocks (clkgen, comparator, DAC switches) take CLK
# from the same net, and the controller's own tree (well under 1 ns) is small beside them.
# Read by the flow (ORFS SDC_FILE) and by benches/flow.py, which times the routed design.
# ==============================================================================================
current_design tulsar_ctrl

# (the platform's config.mk also reads this line, for ABC's clock period in synthesis)
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
# External clock's jitter and the tree's variation not modelled elsewhere.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on every cell and net delay, early and late (the sign-off derate).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a 4x buffer, loaded by 10 fF (a DAC switch driver's or clkgen's gate and
# the wire to it).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# dcmp: the comparator's SR output changes only after the latch regenerates, in the low half of
# CLK; its worst valid time was 35.1 ns after the rising edge (comparator bench, ss_cold).
# -max 40 ns covers it with margin. -min 0 takes no credit for the latch holding dcmp through
# the high half, so hold is met however the comparator is clocked.
set_input_delay -clock clk -max 40.0 [get_ports dcmp]
set_input_delay -clock clk -min 0.0 [get_ports dcmp]

# rst_n: asynchronous, active low, no glitch filter. Its assertion clears every register
# whatever the clock does. Its release is timed as recovery from a release at the clock edge
# (-max 0), which bounds the reset net so that every register sees the release within the
# same cycle. Removal (the hold-side check) cannot be met by a source that is asynchronous to
# CLK, and is not needed: on the first edge after the release only cnt[0] changes (every
# other register's next value equals its reset value), so a register that leaves reset one
# edge late only shifts the 40-cycle bias wait by one cycle.
set_input_delay -clock clk -max 0.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
# the release is asynchronous to CLK: no removal (hold) check, see above
set_false_path -hold -from [get_ports rst_n]

# Outputs: valid within 10 ns of the rising edge (-max 52.5), well before clkgen latches
# cmp_en in the low half of CLK and early in the DAC's settling time; they change no earlier
# than the edge (-min 0).
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
