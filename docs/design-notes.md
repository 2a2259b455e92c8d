# tulsar design notes

Each design failure met while building tulsar: what was seen, its cause, and the fix. Figures
come from schematic runs of `signoff sim` (a bench at one corner) unless a note says otherwise.

## Bias

**Beta-multiplier resistor too short.** The first rppd resistor set the branch current away from
the 2 uA design value (the figure of that first run was not kept). Cause: too few squares for the
dVgs of a K = 4 pair. Fix: 0.5 um x 78 um (156 squares, ~41 kOhm); unit current 1.12 uA at tt
(startup bench).

**Mirror bench at the wrong drain voltage.** A first bench read the unit current at a drain
voltage unlike the one in use, so channel-length modulation made the figure wrong. Fix: the
startup bench loads the bias by its mirrors with about half the supply across the NMOS unit.

**Bias without a start-up stuck at ss_cold.** Started from a supply ramp, the beta multiplier
stayed in its zero-current state at ss_cold. Fix: a self-releasing start-up (weak pull-up,
sense NMOS on vbn, injector vbp -> vbn whose Vgs is -V(vbn) once running). startup_off_pct at
40 us: 8e-8 % tt, 5e-13 % ss_cold, 7e-5 % ff_hot.

**A start-up row that a dead bias passes.** Comparing the current 2 us after the crossing with the
current at 40 us of the same run reads 0 % for a bias stuck near zero. Fix: the reference comes
from a separate run of the same bias placed in its running state, and the project row
bias_running holds that reference above 0.3 uA (second review, case 4).

## Clock generator

**True-to-complement skew.** In the first clkgen a pair's complement lagged its true output,
so a step of the sampling edge could start while the previous TG was half on. Fix: each step of
the sampling edge waits for both nets of the previous pair (true low and complement high, sensed
on the output nets). Pair skew under 30 ps at tt; step margins 0.69 / 1.05 / 0.52 ns
(tt / ss_cold / ff_hot, clkgen bench).

## Sampler, DAC switches and vcm

**Gate tunnelling offsets the sample.** Wide NMOS switches on the bus leak gate current (about
4.5 nA/um2 at ff_hot, 1.32 V, 85 C) that flows out through the 1 kOhm source and offsets the
sampled level. Fix: the bus leg's NMOS is sized with its plate (k) and carries only the low end;
the PMOS, which leaks about 30 times less, carries mid-scale.

**vcm slope at the sampling edge.** With 21.6 pF of decoupling, vcm was still slewing at the edge
after a large input step, and 2.4 pF x dvcm/dt through the 1 kOhm offset the sample by 0.2 LSB
(sampler bench, tt). Fix: 43 pF (8 cap_cmim of 60 x 60 um): about 0.1 LSB.

**vtop above its budget (open).** vtop reaches 1.36 V at tt and 1.44 V at ff_hot for about 1 ns
at the tracking edge, above the plan's [0.1, 1.06] V. Cause: charge injected by the bus leg's
wide PMOS as it turns on. Not fixed yet; the charge vtop loses in an MSB cycle at ff_hot stays
small (q_lost_fc 0.099 fC), so codes are not affected at the staircase's levels.

**Floating LSB-array top plate in the sampler bench.** vlsb has no DC path by design; at ss_cold
the bench's operating point failed without one. Fix (bench only): rshunt = 1e13 Ohm, 0.1 pA at
1 V, far below the charge the bench measures.

**Bench parameter names.** A bench parameter named `ln` clashed with ngspice's built-in
function of that name, and the supply was not visible in the control section. Fix: the
parameter renamed, and `.csparam vddc` carries the supply into the control section.

**Probe on an internal node.** A first sampler bench read a node inside a subcircuit by a name
the flattened netlist did not have. Fix: the plates are saved by their hierarchical names
(xdac.bp9 and so on).

**Transient step too small to finish in time.** A 10 ps transient step made the first benches
too slow for CI. Fix: 0.1 ns output points and a 0.5 ns maximum step; the sources' and bridges'
edges still set their own breakpoints.

## Comparator

**Operating point failed at ss_cold.** An `.ic` on the SR latch's nodes, with CLK starting high,
stopped the comparator bench's operating point from converging at ss_cold. Fix: `.nodeset` on
the SR latch instead of `.ic`, and CLK starting low with its rising edge 0.1 ns into the cycle.
The bench then runs at ss_cold: errors 0, valid_ns 35.1, on_ns 32.9.

## Whole macro and its benches

**Whole-macro transient killed by the 30-minute time-out.** The staircase bench at tt did not
finish within signoff's time-out. Causes: the DAC switch's closed-loop non-overlap logic (42
devices a switch, 11 switches), and ngspice's default truncation-error control on the XSPICE
bridges. Fix: a 24-device switch (cross-coupled NOR pair for leg against drivers, a NAND and a
NOR for vref against ground) with the same switches (sampler bench at tt unchanged: ron_spread
0.060 kOhm, settle_err_lsb 0.102), and a looser truncation tolerance on the bridges (next note).

**"Timestep too small" with a loose bridge tolerance.** With `set xtrtol=7` the staircase
transient stopped with "timestep too small; cause unrecorded" 2.8 ns after reset release at tt
(the same instant with the old and the new DAC switch, and with the release moved by 5 ns), and
with `xtrtol=5` at ss_cold 31 ns after calibration ended. ngspice's own default with XSPICE
bridges (trtol 1) ran through but too slowly for CI. Fix: `xtrtol=3` in the staircase bench
(the cal bench, with a fixed supply, runs at 7).

**d_cosim cannot run a second transient.** A bench that reset and ran a second `tran` in one
ngspice session lost the Verilog state. Fix: one transient a session; the cal bench runs one
session a mismatch sample.

**Every clock edge ran the controller twice.** With the bridge thresholds at 0.3 and 0.7 VDDA, a
rising CLK passes Icarus as 0 -> X -> 1, and a `posedge` block runs on both steps: the cal bench's
offset search kept each decision for two bits (codes 3072, 1023, 0), and the controller ran its
sequence at twice its rate. Fix: one threshold, in_low = in_high = VDDA/2, on the input bridges of
the cal and staircase benches. A small d_cosim test deck showed two executions an edge before and
one after.

**Cal bench too slow for CI.** One cal sample took about 8 minutes at tt (186 cycles, two cycles
a trial). Fix: one cycle a trial, two settling cycles a phase (128 cycles) and `set xtrtol=7`:
211 s for two samples run side by side at tt with five other runs on the machine.
