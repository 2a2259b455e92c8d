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

## Trim DAC

**Trim current not settled at the first trial.** 153 unit fingers of 0.3 x 40 um (about
1,840 um2 on vbt) on a 24-finger diode at 1 uA: a static deck on a 2 us supply ramp at ss_cold
read the unit current 46 % low at the first trial (2.6 us after VDDA crosses 1.08 V). Fix:
0.3 x 14 um units and a 30-finger diode fed about 1.5 uA by the replica below: -0.0003 % there;
cal bench trim_settled_pct 0.04 to 0.26 % at tt, ss_cold and ff_hot (two draws each).

**Trim step followed kT/q.** The step rose x1.46 to x1.48 from -40 to 85 C (operating points,
code 63 -> 64). Cause: gm1 = Id / (n kT/q) stays nearly flat (309 to 321 uS at tt) because the
beta multiplier's current rises with temperature, while a unit copied from vbn rises with Id.
A VREF-over-rppd current would follow gm1 only if the beta multiplier ran in weak inversion;
its pair runs in moderate inversion. Fix: the unit current from a quarter-size replica of the
input pair on a quarter of its tail, gates VREF/25 (40 mV) apart from an rppd divider: step
x1.04 to x1.05 over temperature; temphold bench 0.21 mV worst, against 1.36 mV before.

**Replica with the unit diode on its drain.** The first replica sent its difference current
straight into the unit diode on one drain: vbt sat 15 to 50 mV above the replica's tail, that
device ran in triode and the step still rose x1.7 over temperature. Fix: both drains on PMOS
diodes, the difference formed by half copies and an NMOS mirror.

**Replica mismatch spread the step.** With 20 mV across the replica and L = 2 um mirrors,
Iu/gm1 had 7.6 % sigma over 16 draws (tt). Fix: 40 mV and L = 4 um PMOS: 4.2 % at ss_cold.
L = 8 um left the replica 0.1 V of Vds at ss, 85 C and the step 9 % low.

**Unit current depends on clock density (open).** It reads about 1 % lower in the cal bench's
measuring phases than in the search: vbn carries about 12 mV peak to peak of stage-2 switching
ripple (tt), which the replica's tail rectifies. trim_settled therefore compares the first and
last search cycles. Decoupling vbn would cut it; not done.

**Noise level counted twice.** A trrandom source given the input's 0.58 V as both its DC value
and its mean sat near 1.16 V, and every offset phase ended at the top of its range. Fix: the
noise source is zero-mean (python/tulsar_meas/noise.py), in series with the level's own source.

**Cal bench too slow for CI (open).** 187 to 467 s a draw before; with fewer trial bits in the
phases (8 / 12 / 9 / 9), a 1 us supply ramp, only the nodes used saved and a 1 ns maximum step,
117 to 142 s of one core a draw (two draws at each corner, shared machine), against 90 s. A
profile at tt: 90 % device evaluation; time points 8 % ramp, 17 % wait, 22 % search, 53 %
phases, about 100 points within 4 ns of every clock edge of a clocked cycle.

**The temperature-hold bench is static.** temphold runs the controller's search and a secant
offset search on the preamplifier held in its amplify state (one session a draw, about 10 s),
calibrating at -40 C and measuring at 85 C and the reverse. At tt the code-63 offset reads
2.672 against 2.688 mV clocked for draw 70001, but 2.185 against 1.388 mV for draw 70002: the
clocked comparator adds the latch's share, which the static check lacks. The row judges the
preamplifier's share only; a clocked check would need two d_cosim sessions a direction.

## Clock generator

**True-to-complement skew.** In the first clkgen a pair's complement lagged its true output,
so a step of the sampling edge could start while the previous TG was half on. Fix: each step of
the sampling edge waits for both nets of the previous pair (true low and complement high, sensed
on the output nets). Pair skew under 30 ps at tt; step margins 0.69 / 1.05 / 0.52 ns
(tt / ss_cold / ff_hot, clkgen bench).

**Comparator clocked in every cycle.** The comparator decided in every cycle, also in the
40-cycle bias wait and the tracking cycles, where its inputs sit shorted at vcm: each such cycle
was a balanced decision that nothing read, costing stage 2's and the latch's current, and the
converter benches' "timestep too small" stops fell on such decisions. Fix: the controller's
cmp_en, registered one cycle ahead, and in clkgen a latch transparent while CLK is low (gates
phi_amp) followed by one transparent while CLK is high (gates phi_lat), with a delay cell in
front of each, so each phase sees an enable that cannot move while it can be on. clkgen bench
(schematic, `signoff sim ... clkgen`, every corner): idle_phase_v 0.5 to 0.6 mV in the cycles
left idle, 12 amplify and 11 latch phases in the clocked ones, as scheduled.

**A plain AND gate on the enable would race.** With cmp_en registered in the cycle it enables,
phi_amp = CLK AND cmp_en gives a runt pulse as long as the controller's clock-to-output delay
whenever cmp_en falls just after a rising edge. Fix: the enable is registered a cycle ahead and
latched as above (no runt at any delay below half a cycle).

## Sampler, DAC switches and vcm

**Gate tunnelling offsets the sample.** Wide NMOS switches on the bus leak gate current (about
4.5 nA/um2 at ff_hot, 1.32 V, 85 C) that flows out through the 1 kOhm source and offsets the
sampled level. Fix: the bus leg's NMOS is sized with its plate (k) and carries only the low end;
the PMOS, which leaks about 30 times less, carries mid-scale.

**vcm slope at the sampling edge.** With 21.6 pF of decoupling, vcm was still slewing at the edge
after a large input step, and 2.4 pF x dvcm/dt through the 1 kOhm offset the sample by 0.2 LSB
(sampler bench, tt). Fix: 43 pF (8 cap_cmim of 60 x 60 um): about 0.1 LSB.

**vtop above VDDA at the sampling edge (fixed).** The sampler bench read vtop_max_v 1.357 V at
tt (1.431 V at ff_hot) for about 1 ns. Cause: the bus and the plates floated between the input
TG's opening and the drivers taking the plates; the input TG's 1000 um PMOS dumped its channel
charge there (+0.38 V at VIN 1.0 V, ff_hot), each leg's PMOS then lifted its floating plate to
1.5 V, and vtop followed. Fix: a 9.6 pF cap_cmim on the bus (the lift falls to 0.16 V) and a
new order in dac_sw, one gate a step: ground driver on, leg NMOS off, leg PMOS off, then the
vref driver. vtop_max_v 1.021 / 1.023 / 1.020 V at tt / ss_cold / ff_hot (sampler bench).

**Both drivers before the leg (tried, replaced).** Enabling both drivers before the leg opened
let vref reach the bus through the MSB plate's leg; it lifted the grounded plates and vtop
reached 1.12 V at VIN 0, ss_cold. Fix: only the ground driver leads the leg.

**Stand-in comparator on vtop and vdum.** With the real 64 um pair (and its trim, bias and
clkgen phases) on the bench, vtop is pulled through the pair's gate while its unbalanced nodes
settle: 0.34, 0.13, 0.04 mV in successive cycles of a held MSB trial at ss_cold. A drift read
within one cycle showed this as 11 to 13 fC "lost", a displacement and not a loss. Fix: the
drift is read one whole cycle apart after four cycles of a held trial: q_lost_fc 0.074 /
0.084 / 0.138 fC; vtop - vdum drift over a conversion (vdiff_drift_lsb) -0.005 to -0.008 LSB.

**DAC settling timed on the MSB trial.** With the comparator on vtop, vtop moves a few mV for
22 to 27 ns after the MSB plates settle: the comparator's large-signal recovery, 0.43 V from
balance, where nothing is decided. Fix: dac_settle_ns times trials that end near balance (MSB
trial to code 1023 and to code 0): 1.06 / 4.09 / 0.80 ns; msb_settle_ns printed beside it.

**Operating point at ss_cold with the comparator on the sampler bench.** gmin and source
stepping failed for the DC sweep. Fix: nodesets on the bias, stage 1 and the top plates, and
rshunt 1e12 instead of 1e13.

**Less NMOS on the bus (tried, reverted).** Halving the input TG's and the legs' NMOS cut the
VIN 0 offset from +0.33 to +0.2 LSB at ff_hot, but ron_spread read 0.36 kOhm at ss_cold; the
same Ron at L = 0.13 or 0.2 um read 0.79 and 0.34 kOhm. Reverted.

**Sample offset from gate tunnelling at ff_hot (open).** code_offset_lsb, the reading shift
that vtop - vdum at a conversion's last decision predicts, is +0.35 LSB at VIN 0 and -0.35 at
1.0 V at ff_hot (-0.13 / +0.07 at tt, -0.06 / +0.04 at ss_cold): bus NMOS gate tunnelling
through the 1 kOhm source +0.33 LSB, PMOS gate tunnelling and ground-switch leakage
-0.15 LSB, vcm's recovery slope +/-0.07, top-switch charge about -0.1 at 1.0 V. It is not the
uniform 0.6 to 0.7 LSB low that the ff_hot staircase read before, and that staircase now reads
every level exactly (schematic). No cure with sg13_lv devices alone kept flatness at ss_cold.

**vcm stepped 10 ns before the edge is not common mode (open).** The DR3 case (0.6 pC drawn
from vcm 10 ns before the edge, now at VIN 1.0 V) reads dvcm_err_mv 0.85 / 0.61 / 0.86 at tt /
ss_cold / ff_hot (sampler bench, schematic; 1.65 / 1.97 / 1.57 before). The error is on the
plates, not in vtop - vdum: vcm dips 12 mV from the kick and the plates are still 1.04 mV
below VIN at the edge (tt), recovering through the 1 kOhm source. Doubling vcm's decoupling
(16 cap_cmim of 60 x 60 um, scratch run) read 0.46 mV at tt; not applied, as it costs about
29,000 um2 and doubles vcm's time constant to about 2 us, too slow for the bias wait before
calibration.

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

**The comparator bench held its inputs through 200 Ohm.** Ideal sources behind 200 Ohm erase
the kickback and leakage that a floating top plate shows. Fix: the bench drives the core as the
converter does: inn on a 2.4 pF cap_cmim whose bottom plate is stepped through 200 Ohm, inp on
an equal cap to ground, both sampled at vcm by kit TGs and left floating for 24 cycles, and it
prints gain_per_mv, memory_mv (from pairs of neighbouring small trials, which cancel offset and
drift), drift_mv and trial_mv (the small trials as they reach the inputs: 0.24 to 0.44 mV, as
the array couples 0.87 to 0.98 of a bottom-plate step and the sampling edge leaves a pedestal).
With the core as it was: memory_mv 0.009 at tt, 0.06 at ss_cold, 0.04 at ff_hot (schematic).

**Comparator noise over the plan's budget.** A .noise estimate of the preamplifier in its
amplify state (python/tulsar_meas/noise.py) gave 237 / 224 / 245 uV rms input-referred at tt /
ss_cold / ff_hot against the plan's 150 uV, and in the staircase a level 0.3 LSB from a
transition would then flip about one time in ten. Cause: kT/C of stage 2's outputs (about 10 fF)
over a preamplifier gain of 11.6. Tried (comparator bench, schematic, scratch copies of the
core): 100 fF on each output gave 114 uV but 4.5 mV of memory and 10 wrong decisions at tt
(stage 2, driven to its rails by the old trial during the DAC's 12 ns, did not recover); a
stage-1 load loop gain of 0.75 (gain 21.6, 154 uV) gave 0.25 mV of memory at tt; 0.67 with
30 fF gave 4.6 mV and 10 errors at ss_cold. Fix: equalise both stages while the DAC settles
(next note), then 40 fF MIM on each stage-2 output: 147 / 134 / 158 uV, loop gain kept at 0.5.

**Memory of the previous trial once the outputs are loaded.** With any added capacitance the
stages, driven to their rails by the previous 0.5 V trial in the first 12 ns of the cycle (the
bench applies each trial 12 ns in, the DAC's settling budget), had not recovered by the latch's
start. Fix: phi_eq from clkgen (an RC delay of rppd and cap_cmim on phi_amp: 13.7 / 19.6 /
10.2 ns at tt / ss_cold / ff_hot, clkgen bench eq_ns) shorts ldp to ldn (PMOS) and s2p to s2n
(TG) for the DAC's settling; stage 1 alone equalised still left 0.26 to 0.67 mV at ss_cold.
Comparator bench with the fix (schematic): memory_mv 0.0008 / 0.015 / 0.014, errors 0,
valid_ns 32.55 / 33.6 / 32.2 at tt / ss_cold / ff_hot.

**Memory of the extracted core at ss_cold and ff_hot.** With the core drawn and extracted, the
comparator bench read memory_mv 0.173 at ss_cold and 0.260 at ff_hot (0.0003 at tt), and at
ff_hot a stage-2 margin of -0.70 mV at the latch's start (errors still 0), against 0.015 /
0.014 mV and +2.7 mV on the schematic. Deleting extracted capacitors from the deck put most of
it on ldp and ldn (34 fF each drawn). Two causes: at ss_cold the PMOS equaliser of stage 1,
its gate at 0 and its source at the load's ~0.55 V, sits near threshold and did not short
the loaded nodes; at ff_hot the pulse (10.2 ns) ended before the bench's trial at 12 ns, so
stage 1 saturated again on the old trial. A 4x wider equaliser alone, at ff_hot, did not help.
Fix: the equaliser 8 um wide and the pulse's resistor 125 um long (eq_ns 16.5 / 23.6 / 12.3):
memory_mv 0.019 at ss_cold and 0.032 at ff_hot, margins 3.08 and 2.83 mV (extracted, scratch
copy of this change).

**Operating point of the floating-input bench at ss_cold.** With the inputs on capacitors and
the new core, gmin and source stepping failed at ss_cold for some variants. Fix: .nodeset on
the bias lines, stage 1's load nodes and its tail (ngspice found the point at once with them).

**Operating point failed at ss_cold.** An `.ic` on the SR latch's nodes, with CLK starting high,
stopped the comparator bench's operating point from converging at ss_cold. Fix: `.nodeset` on
the SR latch instead of `.ic`, and CLK starting low with its rising edge 0.1 ns into the cycle.
The bench then runs at ss_cold: errors 0, valid_ns 35.1, on_ns 32.9.

## Comparator core layout

**One-sided gate via on the rail switch.** The first extracted core decided the same way at
+/-1 mV: XSP had its gate via on one side only, so phi_ampb coupled 0.45 fF to s2p and 0.04 fF
to s2n; stage 2 floats while the latch fires, so that edge acted as about 1 mV of offset. Fix:
gate vias at both ends of the devices on the axis, and XSN split into mirrored halves at the
row ends.

**Latch offset from unequal tracks.** The cross-coupled lp/ln and the SR's state nets shared
channels, so lp and ln coupled unequally to lpb, q and phi_lat: 0.1 to 0.2 mV of offset. Fix:
the SR in rows of its own, lp/ln between supply shields, their order swapped between the two
latch rows; afterwards +/-0.05 mV still decided right (core bench, tt, extracted).

**LVS short between s2p and s2n.** A row with an extra device at one end was not centred, so
the two halves of a shared "s2p|s2n" track overlapped. Fix: each row centred on a named device.

**DRC: M2.b, M1.d, M1.b.** A gate via 0.5 um from a drain on the same track left a 0.2 um
Metal2 gap; fingers of 0.3 to 0.5 um had too little Metal1 area; a tie's via stack sat too
close to the guard ring's side. Fix: gate vias at 0.55 um, Metal1 grown on narrow contacts,
ring sides 0.6 um further out.

**Loads not exactly common-centroid.** XM5/XM6 have five fingers each, drawn as 3 + 2 on the
two sides of the axis, so their centroids sit off the axis by a finger; XM3/XM4 (5 + 5) and
the pair (a cross-quad of four nf = 4 devices a side, dummies at the row ends) are centred.
An even finger count for XM5/XM6 would centre them; not changed.

**The stage-2 fault once the core is drawn.** With the layout key set, the benches simulate
the extracted core, so a fault patched into the schematic alone no longer reaches them. Fix:
the planted fault ties one half of XSN's gate to VDDA in the schematic and in the layout alike
and redraws the GDS; LVS matches the faulted pair and comparator_powered sees it.

## Whole macro and its benches

**d_cosim benches failed under a capitalised run folder.** ngspice lowercases the .model line,
so an absolute sim_args path with capitals named no file; with such a path a small test deck
hung instead of failing. Fix: the compiled controller is named by its file name in the run
folder, where ngspice runs; python/tests/test_run.py runs a d_cosim deck from a folder with
capitals in its path.

**Balanced decisions with no noise.** ngspice's devices are silent in a transient, so a latch
given an exactly balanced input regenerated from numerical noise alone. Fix: the staircase (and
the cal bench) inject the comparator's noise from the .noise estimate as a seeded trrandom
current into stage 1's load node ldp, a new value each cycle, sized by the noise deck's own ac
transfer from that node (an estimate of a clocked circuit's noise, from .noise).

**Staircase too slow for CI.** A staircase corner took 17 to 19 minutes. With only the
vectors its measures use saved and the comparator clocked only in the cycles read, the tt run
took 663 s of analysis on a machine running seven other simulations (`signoff sim ...
staircase --corner tt`, schematic, rusage: 66,039 accepted and 15,885 rejected time points).

**Whole-macro transient killed by the 30-minute time-out.** The staircase bench at tt did not
finish within signoff's time-out. Causes: the DAC switch's closed-loop non-overlap logic (42
devices a switch, 11 switches), and ngspice's default truncation-error control on the XSPICE
bridges. Fix: a 24-device switch (cross-coupled NOR pair for leg against drivers, a NAND and a
NOR for vref against ground) with the same switches (sampler bench at tt unchanged: ron_spread
0.060 kOhm, settle_err_lsb 0.102), and a looser truncation tolerance on the bridges (next note).

**"Timestep too small" with a loose bridge tolerance.** With `set xtrtol=7` the staircase
transient stopped with "timestep too small; cause unrecorded" 2.8 ns after reset release at tt
(the same instant with the old and the new DAC switch, and with the release moved by 5 ns), and
with `xtrtol=5` at ss_cold 31 ns after calibration ended. The cal bench at 7 stopped the same way
at ss_cold with mismatch (seed 70001), 2 ns after a falling CLK edge. ngspice's own default with
XSPICE bridges (trtol 1) ran through but too slowly for CI. Fix: `xtrtol=3` in both benches
(one constant, python/tulsar_meas/run.py).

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
211 s for two samples run side by side at tt with five other runs on the machine (the
tolerance later went to 3, the supply ramp added 2 us; the times of the CI run are in the
README).

**Cal bench without an operating point at ss_cold.** With VDDA already at 1.08 V at time 0 and
mismatch drawn, ngspice found no operating point at ss_cold (gmin and source stepping failed,
both seeds), though it did at tt and ff_hot. Fix: the cal bench starts from a supply ramp, 0 to
VDDA in 2 us, and releases RST_N as VDDA crosses 1.08 V, as the staircase bench does; the search
then also runs on the bias as it starts (second review, case 2).

**Trim reach short at ss_cold.** With the unit current at 1 uA / 26 (38 nA), the cal bench read
trim_range_mv 13.1 and 13.3 at ss_cold (seeds 70001, 70002; limit 13.5), while ff_hot read 22.3
to 22.5 (step about 0.35 mV). Cause: the step 2 Iu / gm1 shrinks by x1.7 from ff_hot to ss_cold,
and the reach had no margin left at the cold end. Fix: the unit diode cut from 26 to 24 fingers
(Iu = 42 nA, +8 %): trim_range_mv 14.15 and 14.33 at ss_cold with the same seeds; the step at
ff_hot grows to about 0.38 mV, still under the plan's 0.4 mV.

**"Timestep too small" while the latch resolves (worked around in the benches, cause open).**
Even at `xtrtol=3`, a full sign-off run in the project's folder (not CI) lost 5 of its 60 cal
runs (tt seed 13, ss_cold seeds 3, 11, 15, 16) and the staircase at ss_cold to "timestep too
small; cause unrecorded", each 1 to 3 ns after a falling CLK edge. A waveform of the tt cal case
shows the latch resolving a near-balanced decision (lp and ln 2 mV apart 0.8 ns into
regeneration; the offset at that trim code is 0.15 mV) while dcmp and the bridges were still.
Tried on that deck (gear, to 2.3 us): 100 iterations a time point (itl4) and gmin 1e-10 stopped
at the same instant; trap, a 1e12 Ohm shunt on every node (rshunt), or a looser abstol and vntol
ran it through. Over the five cal decks, trap ran 3 of the 4 tried through, rshunt 4 of
5; seed 15 at ss_cold stopped with gear, trap and rshunt alike (at 9.43, 4.62 and 5.68 us) and
ran through with trap and the KLU solver, or trap and pivrel 1e-2; gear with KLU stopped at
5.74 us, and a hysteresis band or minbreak 1 ps did not help. The staircase at tt with trap
stopped the same way at 4.05 us; with rshunt all three staircase corners ran through. Each
setting moves the time points and so where the next near-balanced decision lands; none removed
the stop. Fix in the benches: run with gear as configured, and only on a "timestep too small"
stop run the same deck again with trap, then trap and KLU, then gear and rshunt 1e12
(python/tulsar_meas/run.py, with tests); a retry is printed in the run's log in the bench's
own words (the time the attempt stopped and its log file), since the first CI run showed that a
run whose output repeats ngspice's message is void even where a later attempt ran through. The
staircase tries gear with rshunt first: plain gear stops at ss_cold every time (the decks are
deterministic), which cost a whole corner's run (17 minutes) before the retry. Where they ran
through, the settings gave the same offset codes to within one 25 uV bench step (tt seed 13:
phases 1 to 3 equal with gear and trap, the search's own code 64 against 63 at an offset
between the two; ss_cold seed 15: trap and KLU against gear, 2581 against 2582 at code 0).
The circuit's own cause (a node that only off devices hold while stage 2 is switched off is
the suspect) is not found yet.

**Trim reach still short at ss_cold over 20 draws (open).** With Iu = 42 nA, the CI run of
0c54fab (clean clone, 20 mismatch draws a corner) read trim_range_mv 12.4 to 15.9 at ss_cold
(three draws under 13.5: 12.4, 13.05, 13.125), 17.7 to 20.7 at tt and 22.6 to 25.3 at ff_hot.
The two draws of the first fix were not enough to see the spread. Raising Iu again would take
the step at ff_hot (25.3 mV / 63.5 = 0.40 mV) past the plan's 0.4 mV; the reach has to vary less
from corner to corner instead (a unit current that tracks gm1 over temperature). Listed in
signoff/pending; trim_range is a stretch row, and the goal trim_range / offset_sigma reads
10.5 (at least 4.5).

**Trim search residual at ss_cold (met, little margin).** offset_after_mv spans -0.26 to 0.24 at
tt and -0.16 to 0.14 at ff_hot, but -0.59 to 0.44 at ss_cold (same CI run), where the step is
about 0.22 mV. In the worst draw (ss_cold sample 5: offset +2.61 mV at code 63, -11.34 at code
0, +17.39 at code 127) a straight line through the three puts zero near code 51, but the
search kept 47. Cause not found yet (candidates: a decision taken before stage 1 settled at
ss_cold, or the comparator's memory of the previous decision at inputs under 1 mV).

**Codes low at ff_hot (met, no margin).** In the same CI run the staircase at ff_hot gave the
code one below floor(1024 vin / vref) at 6 of its 8 levels (3.3, 32.3, 255.6, 512.3, 767.5,
1020.4) and the right code at 31.7 and 511.7: as a pure offset, the converter reads 0.6 to 0.7
LSB low there, while tt and ss_cold read every level right. Candidates, not yet separated: the
bus switches' gate tunnelling current through the 1 kOhm source (the sampler's settle_err_lsb,
which includes it, is 0.36 at ff_hot against 0.10 at tt), and vtop's spike at the sampling
edge. staircase_corners is met at 1 LSB with no margin.

## Crossings of the specification's ranges (run once, outside CI)

Slow devices and slow passives at 1.08 V and 85 C (`--corner ss_cold --at temp=85`), and fast
devices and fast passives at 1.08 V and 85 C (`--corner ff_hot --at vdd=1.08`), on the schematic
of the design as committed at 883bc97 with the comparator core's schematic:

| run | figures | limits |
|---|---|---|
| `signoff sim signoff/tulsar.toml comparator --corner ss_cold --at temp=85` | errors 0, valid_ns 33.25, on_ns 33.15, memory_mv 0.0007, gain_per_mv 0.0111 (11.1 mV/mV) | 0; 62.5; 62.5; 0.1 |
| `signoff sim signoff/tulsar.toml comparator --corner ff_hot --at vdd=1.08` | errors 0, valid_ns 32.5, on_ns 33.2, memory_mv 0.016, gain_per_mv 0.0122 | 0; 62.5; 62.5; 0.1 |
| `signoff sim signoff/tulsar.toml staircase --corner ss_cold --at temp=85` | code_error_max 0, exact_misses 0, setting 1, cal_cycles 66.35, i_vdda_ua 56.79, noise_uv 157 | 1; 0; 1; 128 |
| `signoff sim signoff/tulsar.toml staircase --corner ff_hot --at vdd=1.08` | code_error_max 0, exact_misses 0, setting 1, cal_cycles 66.35, i_vdda_ua 78.34, noise_uv 156.8 | 1; 0; 1; 128 |

Nothing failed at the crossings; no row was added for them. All four runs simulated the
comparator core's schematic, before the core was given its layout key, before the stage-1
equaliser was widened and the equalisation pulse lengthened (c8e8d5b); the comparator runs were
repeated at 08:25 with the trim DAC as committed (b3ac04a) and gave the same figures. The
crossings were not run again on the extracted core.
