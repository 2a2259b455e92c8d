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

**Trim held over temperature, clocked (one draw misses).** `make temphold-clocked` (outside CI;
benches/temphold_clocked.py) runs the cal bench's deck three times a draw, on one seed, so
that each session draws the same mismatch: the controller's search at -40 C (code_cold), the
search at 85 C (code_hot) and then the clocked bisection of the offset with code_cold forced,
and the clocked offset at -40 C with code_hot forced. Extracted comparator core, schematic
elsewhere, 5 draws a corner (seeds 1 to 5, the same at every corner), run on this tree over
two sessions (tt and ss_cold, then ff_hot; about 250 s of one core a draw at tt and ff_hot,
300 s at ss_cold). Hold offsets in mV against the plan's +/-0.6 mV:

| corner | draw | code_cold | code_hot | at 85 C, code_cold | at -40 C, code_hot |
|---|---|---|---|---|---|
| tt | 1 | 72 | 70 | **0.7875** | -0.0625 |
| tt | 2 | 69 | 67 | 0.4375 | -0.3875 |
| tt | 3 | 59 | 59 | -0.0375 | -0.4125 |
| tt | 4 | 61 | 59 | 0.5125 | -0.2875 |
| tt | 5 | 58 | 58 | 0.0125 | 0.0125 |
| ss_cold | 1 | 74 | 72 | 0.5875 | -0.2625 |
| ss_cold | 2 | 69 | 69 | 0.1875 | -0.0125 |
| ss_cold | 3 | 59 | 58 | 0.3625 | -0.4375 |
| ss_cold | 4 | 60 | 59 | 0.3125 | 0.0125 |
| ss_cold | 5 | 57 | 57 | 0.2125 | 0.0125 |
| ff_hot | 1 | 70 | 68 | 0.5375 | -0.4125 |
| ff_hot | 2 | 67 | 67 | -0.1125 | -0.3125 |
| ff_hot | 3 | 60 | 60 | -0.0375 | -0.0375 |
| ff_hot | 4 | 61 | 59 | 0.5125 | -0.2875 |
| ff_hot | 5 | 59 | 59 | 0.0125 | 0.0125 |

29 of 30 directions hold within 0.6 mV; tt draw 1 reads 0.79 mV at 85 C. Cause: the search at
-40 C left +0.39 mV there (a residual that the 0.6 mV of offset_after_trim allows), and
the clocked offset at that code moves by +0.40 mV from -40 to 85 C (code_hot is two codes
lower); the two add. The static row (the preamplifier's share) holds 0.21 mV worst; the clocked drift is
larger by the latch's share. Not mended here (it is the trim's step and the latch's drift,
not a bench fault); trim_hold_clocked stays in signoff/pending with these figures.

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

## The sampling network sized for its array

The design notes' tracking-lag entry (Real-number model, below) left the SNDR row met by
0.09 dB at ss_cold and missed at fast and hot at the low supply (52.24 dB at ff, 1.08 V, 85 C):
the bus carried 15 to 21 pF for a 2.4 pF array, mostly a 9.6 pF bus capacitor and PMOS channels
(the input TG's 433 um and the legs' k x 25 um at 0.3 um) that switched in as the bus passed
|Vtp|, held flat by five PMOS compensators whose turn-off points could not follow |Vtp| over the
corners. Design review DR11 and DR12 give the plan for this work.

**One budget at the plates.** tau(v) is now measured where the sample is taken: the model
bench's tracking run forms the charge-weighted plate voltage (each of the 11 plates by its
weight in the conversion, 512 down to 1) and takes its lag behind the source at nine levels, up
and down ramps averaged; it prints the table and its spread (tau_spread_ns). The lag that
distorts is dtau = dRon_TG C_bus + dRon_leg C_k + 1 kOhm dC.

**The choice on one leg.** `make sampler-leg` (benches/sampler_leg.sp, outside CI) holds the
input TG and the MSB plate's leg (k = kl = 16) with its 16 units through the specified 1 kOhm:
Ron of TG plus leg (DC, 10 uA), the capacitance that the source sees (.ac at 1 MHz at nine
levels) and the plate's lag on 1 V/us ramps. The network as committed, and the earlier one
(its 9.6 pF bus capacitor sized for all 11 plates, so its one-leg lag is not the array's):

| one leg | ss_cold: Ron spread, C min / max (pF), lag min / max, spread (ns) | ff_hot: the same |
|---|---|---|
| as committed (`make sampler-leg` on this work's netlists) | 0.203 kOhm; 2.60 / 2.81; 2.72 / 3.15, 0.44 | 0.015 kOhm; 2.53 / 2.84; 2.62 / 2.93, 0.32 |
| earlier network (a scratch copy of the landed netlists, same deck) | 0.223 kOhm; 15.24 / 16.04; 15.79 / 16.85, 1.06 | 0.038 kOhm; 13.84 / 14.31; 13.87 / 14.59, 0.72 |

**A network of four kinds of channel, sized together (scratch runs).** A scratch deck of the
tracking path alone (the sampler's input TG and the 11 legs with the array and vcm, ramps
through 1 kOhm, the weighted plate lag as above, and Ron of TG plus MSB leg at 10 uA), then the
model's sine record on that table (tt capacitor draws 1016, 1001, 1010; worst of the three),
at tt, ss_cold, ff_hot and ff 1.08 V 85 C; not committed. What it showed:

| network | Ron spread ss_cold (kOhm) | tau spread (ns), tt / ss_cold / ff_hot / ff 1.08 V | model SNDR (dB), same |
|---|---|---|---|
| as committed before (bus capacitor, compensators) | 0.223 | 1.15 / 1.64 / 1.65 / 2.72 | 57.0 at tt |
| the same without bus capacitor and compensators | 0.223 | 3.30 / 3.12 / 3.50 / 3.32 | - |
| matched N and P channel areas (TG 180 / 0.3 and 270 / 0.2 um, legs k x 5 / 0.3 and 7.5 / 0.2 um, LSB legs a quarter unit), wells on vdda | 0.235 | 0.76 / 0.68 / 0.75 / 0.79 | 57.9 / 58.6 / 57.2 / 57.7 |
| NMOS-heavy TG (240 / 180 um) | 0.239 | 0.90 / 0.81 / 0.58 / 0.93 | 58.4 / 58.7 / 58.2 / 57.9 |
| TG 100 / 0.3 and 200 / 0.2 um, legs k x 2.5 / 0.3 and 6 / 0.2 um, PMOS wells on their source side (TG's on vin, legs' on the bus; on the plates since, the same lag) | 0.203 | 0.49 / 0.50 / 0.45 / 0.51 | 58.9 / 58.7 / 59.2 / 59.0 |
| the same with the charge-cancelling dummies of the next paragraph but one (committed; the scratch deck's top switches 4/8 um) | 0.203 | 0.53 / 0.56 / 0.43 / 0.56 | 59.31 / 58.95 / 59.58 / 59.15 |

The step in the second line is the channel the PMOS devices bring in as the bus passes |Vtp|
(3 pF of it). With equal N and P channel areas the NMOS's channel leaves about where the PMOS's
arrives, but at ff_hot both conduct over most of the range (a bump in C) and at ss_cold neither
does at mid-scale (a dip in C under a peak in Ron, which partly cancel). What closed the gap:
the PMOS wells on their source side (the TG's on vin, the legs' on their plates) remove the body effect, so the PMOS turns on at a lower
|Vtp|: at ss_cold the mid-scale gap closes (Ron spread 0.203 kOhm with a third less gate), and
at every corner the PMOS's step moves below mid-scale, where the sine's slope, and so the lag's
cost, is smaller. The NMOS area stays at 54 um2 (61 before), since its gate tunnels into the bus
at ff_hot. The NMOS-heavy sizes did better on SNDR but would have doubled that area. Longer
NMOS (L 0.4 to 0.5 um) and wider devices read worse; shorter L (0.18 to 0.25 um) within
0.1 dB (records below, stretch row).

A well on a signal node is a junction that can be forward-biased when the bus floats in the
conversion. The legs' wells were first on the bus, one well for all: a plate driven to vref then
forward-biases its leg's plate-side p+ into the floating bus, and the input TG's bus-side p+
into its well on vin carries that current on to VIN's source for the whole conversion. The
legs' wells are on their plates now: a plate at vref reverse-biases the bus-side p+, and a
plate below the floating bus by over a diode drop only clamps the bus (charge from the isolated
bus into that plate's driver). The TG's bus-side p+ clamps the bus to vin only if VIN falls by
over a diode drop during a conversion. Neither touches the sampled charge, which the top plates
hold. The scratch deck read the same lag with the legs' wells on the bus and on the plates
(within 0.01 ns at every level; SNDR within 0.1 dB). The wells' junctions to the substrate are
estimated loads (cparasitic) in the netlists, since the kit has no n-well diode model.

**The sampling edge in order (DR12).** dac_sw's order is now: leg NMOS off, leg PMOS off, then
the ground driver (through an inverter of high threshold, so it waits for the PMOS's gate to be
near vdda, not at half the swing), then the vref driver; at the tracking edge the ground driver
lets go at once and the vref driver with the leg's NMOS. Without the 13 pF on the bus the plates
then float between the input TG's opening and their drivers: the input TG's and the legs'
released channel charge lifted the bus and plates (the sampler bench's first edge at tt,
VIN 1.0 V: MSB plate to 1.48 V, bus to 1.50 V, vtop to 1.05 V, against vtop_ceiling's 1.06).
Tried on that edge (scratch decks, tt / ff_hot / ss_cold): half-size top switches alone, no
change (vtop 1.05 / 1.05 / 1.03 V); a 1 pF bus capacitor, vtop 0.88 V and the MSB plate 1.29 to
1.31 V, but 0.3 dB of SNDR at ss_cold; charge-cancelling dummies (half the devices, driven by
the other device's gate, off while tracking) on each leg's plate: vtop 0.77 to 0.78 V, MSB
plate 1.17 to 1.21 V; and on the bus for the input TG as well (committed): vtop 0.69 to 0.71 V,
MSB plate 1.08 to 1.11 V, bus 1.09 to 1.14 V. What remains at the edge is the drivers' own
transient: the vref plate dips while the others fall (to 0.83 to 0.86 V for 1 ns).

**Top switches: smaller read better on one bench and failed the staircase (tried, reverted).**
Without a bus capacitor, vtop's array reaches plates held only through the legs, the TG and
1 kOhm, while vdum's dummy goes straight to vssa, so the top switches' released charge splits
differently on the two: the sampler bench's code offset at VIN 1.0 V read -0.38, -0.21 and
-0.14 LSB at tt with 8/16, 4/8 and 2/4 um top switches (-0.46 and -0.32 LSB at ff_hot with 4/8
and 2/4 um). With 2/4 um, though, the staircase at ff_hot read level 31.70 LSB as code 32
(staircase_exact missed) in three runs, while the same network with 8/16 um read every level
exactly, and so did the earlier network (scratch copies, `signoff sim ... staircase --corner
ff_hot`). The cause was not isolated: a sampler-bench case at 31.7 LSB with code 31 (a scratch
deck) read +0.07 LSB on the 2/4 um network against +0.08 on the earlier one, so the sampled
charge is not it, and the trim code that the start-up search found was not recorded. The top
switches stay at 8/16 um, where the sampler bench reads -0.76 LSB at ff_hot at VIN 1.0 V (-0.24
at VIN 0; -0.36 and -0.15 at tt and ss_cold), yet the staircase at ff_hot reads 1020.4 LSB as
1020 (a shift under 0.4 LSB there). That bench's figure is vtop - vdum at a decision instant with
the trim held at code 63, not the converter's reading; why the two differ by this much was not
isolated (pending key sampler_leak_offset). The VIN-dependent part at ff_hot is the input
current (gate tunnelling and the off drivers' leakage) through 1 kOhm.

**The sampler bench's DC sweep at ss_cold.** With the PMOS wells on the bus and on vin the
sweep's first point failed (gmin and source stepping gave up, "trouble with node vdda"), while
the transient's operating point converged. Fix: nodesets of 0 V on both buses and the Ron
path's plate, where the sweep starts.

## Comparator

**The comparator bench held its inputs through 200 Ohm.** Ideal sources behind 200 Ohm erase
the kickback and leakage that a floating top plate shows. Fix: the bench drives the core as the
converter does: inn on a 2.4 pF cap_cmim whose bottom plate is stepped through 200 Ohm, inp on
an equal cap to ground, both sampled at vcm by kit TGs and left floating for 24 cycles, and it
prints gain_per_mv, memory_mv (from pairs of neighbouring small trials, which cancel offset and
drift) and drift_mv. With the core as it was: memory_mv 0.009 at tt, 0.06 at ss_cold, 0.04 at
ff_hot (schematic).

**Comparator bench trials at most 0.5 mV.** The bench then printed one trial size,
trial_mv, the smaller of the two quiet-preceded trials (0.39 mV at tt, 0.43 at ss_cold, 0.25 at
ff_hot in the CI run of aea8b95), not the ten that comparator_sign counts: with a 0.5 mV
bottom-plate step, a coupling of 0.83 to 0.87 and the floating inputs' pedestal and drift
added, a counted trial could have reached the comparator above 0.5 mV, which proves nothing
about a decision at 0.5 mV. Fix: each counted trial is measured 1 ns before its latch starts
(trial_min_mv, trial_max_mv), one over 0.5 mV or of the wrong sign counts as an error
(trials_bad), the memory is split into the comparator's part and the inputs' part from the
measured inputs (mem_cmp_mv, mem_in_mv), drift_mv comes from the measured inputs, and the
step is ds = tsm / kc with tsm = 0.27 mV and kc = 0.85. Comparator bench, extracted core
(`signoff sim signoff/tulsar.toml comparator --corner C --out build/try/cmp_C`, one corner a
run):

| corner | trial_min_mv | trial_max_mv | trials_bad | errors | margin_mv | memory_mv | mem_cmp_mv | mem_in_mv | drift_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.236 | 0.309 | 0 | 0 | 1.88 | 0.0015 | -0.0001 | 0.0015 | -0.0017 |
| ss_cold | 0.270 | 0.286 | 0 | 0 | 1.88 | 0.0148 | -0.0158 | 0.0010 | -0.0012 |
| ff_hot | 0.146 | 0.442 | 0 | 0 | 0.84 | 0.0321 | 0.0016 | 0.0309 | -0.207 |

At ff_hot the inputs' own drift (-0.21 mV over 1 us, leakage of the floating 2.4 pF) spreads
the trials from 0.15 to 0.44 mV; the smaller ones, which still resolve, are the stricter test.
At tt the memory (0.0015 mV) is so far under the row's 0.1 mV that the sign-off took it for
another unit; the bench declares memory_mv as printed in mV (as_printed).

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

**Cal bench on 2 cores.** CI of aea8b95 spent 12,464 s of ngspice CPU on the cal bench's 60
draws (208 core-minutes), more than a 2-core machine can give the whole of CI in its 100
minutes. Measured first, on one tt draw of the bench as it was (scratch run with the
sequencer printing each phase's start, rusage at each): 139.5 s in all, of which the supply ramp
5.8 s, the controller's 40-cycle bias wait 18.3 s, its 27-cycle trim search 35.3 s, and the
bench's four offset phases 16.6 / 23.0 / 19.2 / 19.8 s (phase 0 the code found, 1 code 63, 2
code 0, 3 code 127), the tail 1.5 s; 117,917 iterations over 34,268 time points (7,061
rejected), 92 % of it in device loads. The clocked cycles cost about 1.3 to 1.8 s each and the
idle bias wait about 0.46 s, so the cuts went to the number of clocked cycles and to the cost
of each:
- Narrower windows (benches/cal_wrap.sv): each phase bisects a window about the code that the
  earlier phases predict, 8 / 9 / 7 / 6 trials for phases 0 to 3 (from 8 / 12 / 9 / 9), with
  the settling cycles of the widest trim changes kept (11 cycles from the trim change to
  phases 2 and 3's last decisions); 112 cycles a draw (from 121). A result on a window's end
  is refused, so a wrong prediction fails the bench rather than reading a clipped offset;
  tests/rtl/run_cal_search.sh checks the windows on a behavioural comparator (offsets near
  the windows' ends, a step that is low, high and far from the nominal one, and a garbled
  case that must fail).
- The solver's relative tolerance in the cal deck at 3e-4 (the configuration's 1e-4 elsewhere):
  about 0.74 of the CPU, every phase on the same code on the three tt draws compared. At 1e-3 the
  CPU halved but one tt draw stopped with "timestep too small"; not used.
- Same offsets as before at tt (offset_after_mv 0.0625, -0.1875, -0.4125) and ss_cold (0.3625,
  -0.0125, -0.2125) on the draws compared (scratch runs). trim_range_mv came out about 1 mV
  lower at tt (19.24 to 19.31 against 20.29 and 20.49): phase 2 now starts from code 0 after
  fewer cycles at other codes, and the trim's history shifts the reach by 0.5 to 1 mV; the
  shorter history reads lower, the side that the row's 13.5 mV cannot pass wrongly.
- Not cut: the bias wait and the controller's search, which the rows calibration_time and
  offset_after_trim judge as the controller runs them; a 5 ns maximum step (in scratch runs
  before, it saved 7 to 9 % but stopped gear at ss_cold, and first_setting_cal missed).
The model bench's long runs (20 capacitor draws of 1023 bisections and the sine records) now run
in Verilator, compiled in the run folder from the same model/ and rtl/ sources (about 25 to 30 s
of CPU at tt against 120 s in Icarus); the reset test stays in Icarus. The planted fault
stage2_switch_on moved from the comparator bench (three 200 s runs) to the core's own bench in
signoff/comparator_core.toml (three runs of a few seconds), where the row core_powered reads
stage 2's rail current as the comparator bench does (on_ns 33.1 to 33.2 ns on the extracted
core, 500 ns under the fault, `signoff run signoff/comparator_core.toml` in the project's
folder); the first try sensed vss2 without the comparator bench's 100 pF and read 62.35 ns
under the fault, too close to 62.5 to be caught.

The 2-core run, `taskset -c 0,1 bash .ci/run` on a clean clone of e2b9517 with an empty HOME
(nproc 2): SIGNOFF PASS for comparator_core and for tulsar (spec 31 of 31), make test 6110 s,
the whole of .ci/run 6113 s (101 minutes with the installs), against the 100 minutes asked:
over by about a minute, inside the 120 in which a run lands. Its CPU by bench (make times):
cal 7484 s over 60 draws (longest 149 s), staircase 2543 s (longest 860 s), comparator 517 s,
sampler 469 s, temphold 282 s, flow 126 s, clkgen 106 s, model 96 s and its fault 95 s, the
core's bench 58 s and its fault 65 s, rtl and its fault 4 s each, startup 1 s: 11,851 s (198
core-minutes); the shell's own count of every process it waited for, 198 minutes of user and
2 of system time. For deck benches make times takes ngspice's analysis time, which is elapsed
time (ngspice gives no CPU time of its own in batch mode; two runs sharing one core each read
about twice their CPU), so a loaded machine inflates it: this run shared the machine with a
second 2-core CI on cores 2 and 3 (the trial below) and, in its first half hour, with scratch
cal runs on cores 2 to 7. The same commit on 8 cores (`bash .ci/run` on a clean clone, the
machine to itself): SIGNOFF PASS for both, make test 1566 s (26 minutes, within the 30 aimed
at), 11,440 s of bench CPU (191 core-minutes). The 2-core run again, on a clean clone of
44ca272 (the same benches; its commit changed only the docs) with the machine to itself:
SIGNOFF PASS for both (spec 31 of 31, faults 2 of 2; every figure as in the run of e2b9517),
make test 5906 s, the whole of .ci/run 5909 s (98.5 minutes with the installs): within the 100
minutes asked, by 1.5 minutes only. CPU by bench: cal 7357 s over 60 draws (longest 139 s),
staircase 2227 s (longest 767 s), sampler 544 s, comparator 443 s, temphold 315 s, flow 150 s,
clkgen 115 s, model 97 s and its fault 100 s, the core's bench 56 s and its fault 52 s, rtl and
its fault 4 s each, startup 1 s: 11,467 s (191 core-minutes); the shell's count 191 minutes
user, 2 system. The margin is thin: a shared machine added 2.5 minutes to the first run, and
the later steps' benches must find their time inside it.
The trapezoidal rule in the cal deck (method=trap over the configuration's gear), tried after
the scratch runs above showed every code and offset the same on two draws at each corner
(seed 7) and 12 to 22 % less time a draw: a CI run of that change on a clean clone, on cores 2
and 3 beside the run above, took 5388 s (89 minutes; cal 5893 s over 60 draws, longest 109 s)
but failed the sign-off: one tt draw (sample 6) stopped at 5.68 us with "timestep too small"
and needed the third integration setting, so first_setting_cal missed. The tool notes' trap;
not applied, the cal deck stays on gear.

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

The comparator bench again at the two supply and temperature crossings after its trial step
changed (trials measured at the comparator, at most 0.5 mV), on eb175e0 with the comparator
core extracted and the rest schematic (`signoff sim signoff/tulsar.toml comparator --corner
ss_cold --at temp=85` and `--corner ff_hot --at vdd=1.08`, each with `--out build/try/...`):

| crossing | errors | trials_bad | trial_min_mv | trial_max_mv | margin_mv | valid_ns | on_ns | memory_mv | drift_mv |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | 0 | 0 | 0.253 | 0.303 | 2.08 | 35.5 | 33.65 | 0.0006 | 0.0041 |
| ff, 1.08 V, 85 C | 0 | 0 | 0.140 | 0.438 | 0.77 | 33.8 | 33.5 | 0.0252 | 0.034 |

Every comparator row met at both. Not rerun in this work: the staircase, sampler and model
benches at these crossings and any bench with the passives opposite the transistors (no
circuit changed; they are the next step's runs on its redesigned sampling network).

The crossings again on the sampling network sized for its array, on this work's netlists as
committed (comparator core extracted, the rest schematic; the passives' corner opposite the
transistors' in an uncommitted copy of the limits with two corners of its own, ss_bcs_cold: ss,
1.08 V, -40 C, bcs passives, and ff_wcs_hot: ff, 1.32 V, 85 C, wcs passives; commands
`signoff sim signoff/tulsar.toml BENCH --corner ss_cold --at temp=85`, `--corner ff_hot_lo`
(the same as `--corner ff_hot --at vdd=1.08`), and `signoff sim COPY BENCH --corner
ss_bcs_cold,ff_wcs_hot`):

| crossing | model: sndr_db, sndr_notrack_db, tau_spread_ns, dnl_lsb | sampler: ron_spread_kohm, vtop_min_v, vtop_max_v, q_lost_fc, code_offset_lsb, dvcm_err_mv |
|---|---|---|
| ss, 1.08 V, 85 C | 58.96, 59.94, 0.562, 0.425 | 0.115, 0.162, 1.017, 0.114, -0.19, 1.62 |
| ff, 1.08 V, 85 C (ff_hot_lo) | 58.95, 59.85, 0.562, 0.424 | 0.037, 0.167, 1.013, 0.089, -0.43, 1.22 |
| ss, bcs passives, 1.08 V, -40 C | 59.07, 60.23, 0.526, 0.423 | 0.203, 0.164, 1.010, 0.104, -0.15, 1.62 |
| ff, wcs passives, 1.32 V, 85 C | 59.49, 60.00, 0.427, 0.425 | 0.015, 0.161, 1.025, 0.099, -0.67, 1.34 |

Staircase (`staircase`, the same commands): ff, 1.08 V, 85 C, every level exact (code_error_max
0, exact_misses 0); ss, 1.08 V, 85 C, every level exact (the same two figures 0; also on the
network with 2/4 um top switches). Comparator: the bench
holds none of the blocks this work changed; at ss 1.08 V 85 C and ff 1.08 V 85 C it read errors
0, trials_bad 0, valid_ns 35.5 / 33.8, on_ns 33.65 / 33.5, memory_mv 0.0006 / 0.025, the same
as on eb175e0 above. Every row met at each crossing; sndr_margin (58 dB) met at each, the
stretch row's 59 dB missed by 0.04 and 0.05 dB at ss 1.08 V 85 C and ff 1.08 V 85 C. The
sampler bench now runs at ss with bcs passives at -40 C, where the earlier network's bench
stopped at its operating point (the DC sweep's nodesets, above). The earlier network at the
same conditions (held-out runs of the landed design): model_sndr 52.24, 56.53, 56.11 and
56.10 dB at ff 1.08 V 85 C, ss 1.08 V 85 C, ss bcs -40 C and ff wcs 1.32 V 85 C; code offset
0.61 LSB at ff 1.08 V 85 C.

Further conditions inside the specified ranges, model bench only (`signoff sim
signoff/tulsar.toml model --corner ff_hot --at temp=-40`, `--corner ss_cold --at vdd=1.32`,
`--corner tt --at vdd=1.08,1.32`): sndr_db 59.47 (ff, 1.32 V, -40 C), 59.34 (ss, 1.32 V,
-40 C), 59.02 (tt, 1.08 V) and 59.46 dB (tt, 1.32 V); tau_spread_ns 0.51 to 0.54.

The CI run of d1ce303 (`.ci/run` on a clean clone, 8 cores, empty HOME): SIGNOFF PASS for
comparator_core and tulsar, 73 min of wall time and 521 core-minutes on a host that ran the
unchanged benches 1.9 to 2.6 times slower than the previous CI's (cal 301 s a draw against 123);
scaled by the cal, about 212 core-minutes against the previous 191, over the plan's 2-core
budget (pending key ci_time). The model at each corner: sndr_db 59.28 / 58.97 / 59.47 / 58.95 dB
at tt / ss_cold / ff_hot / ff_hot_lo, tau_spread_ns 0.526 / 0.559 / 0.433 / 0.562; the sampler
bench: msb_dip_hi_v 0.14 / 0.10 / 0.14 V and msb_dip_lo_v 0.24 / 0.23 / 0.25 V at tt / ss_cold /
ff_hot (the low one is the leg NMOS's released charge, ahead of its dummy by a gate), vtop at the
edge 0.161 to 1.019 V; the input capacitance 4.4 to 4.5 pF (20.9 pF before).

## Real-number model and its benches

The model (model/tulsar_analog.sv, model/tulsar_model.sv) takes every number from a parameter
file that a bench writes from block runs at its corner (python/tulsar_meas/blocks.py); the
model bench (benches/model.py) makes 20 capacitor draws, the staircase bench one nominal set.

- **Tracking lag: the bus capacitance sets tau(v), and the SNDR row is missed.** The first model
  bench run at tt (schematic, comparator core extracted) read tau = 15.2 / 18.8 / 20.9 ns at
  VIN 0 / 0.5 / 1.0 V and sndr_db 42.0 dB, against 60.0 dB on the same draw without the lag.
  The plan's budget took tau = (1 kOhm + Ron) x 2.4 pF and bounded only Ron's spread (row
  sampler_ron_flatness, met); the sampler since carries a 9.6 pF bus capacitor (the input TG's
  charge at its opening) and a 1000 um PMOS in the input TG, so tau is about five times the
  plan's and its spread over VIN about 5.7 ns, where the HD3 budget A w dtau / 4 <= 150 uV
  allows about 0.4 ns.
  Cause, from an AC split of the bus's capacitance by device at nine levels (scratch deck, tt):
  C rises from 15.2 to 21.3 pF over VIN 0 to 1 V, 5.7 pF of it the PMOS channels (the input
  TG's 1000 um and the bus legs' k x 25 um) inverting as the bus passes |Vtp| (0.4 to 0.6 V);
  Ron x C is 0.1 to 0.4 ns of tau, and the linear 9.6 pF MIM makes tau long but adds no spread.
  Attempt 1 (scratch): every signal-path PMOS at L = 0.13 um with its W/L kept (5.3x less
  gate): tau spread 0.63 ns, SNDR 59.1 dB at tt, but Ron spread 0.38 kOhm at ss_cold against
  the 0.23 of sampler_ron_flatness: rejected. Attempt 2 (adopted): the input TG's PMOS at
  433 / 0.13 um, the legs kept, and in each dac_sw two PMOS capacitors with the gate on the bus
  and the channel on vref (an lv one, well on vdda, and an hv one, well on vref), inverted at
  low VIN and off above vref - |Vtp|, so their capacitance falls where the legs' rises. Model
  bench (`signoff sim`, scratch runs of this design): tau 20.7 / 21.2 / 20.0 ns at tt, SNDR
  57.5 dB at tt, 57.3 dB at ss_cold, and 53.4 dB at ff_hot, where tau bulges by 2.4 ns at
  0.5 V; sampler bench at every corner: ron_spread_kohm 0.223 at ss_cold, vtop_max_v 1.018 V
  at most; staircase at every corner: every level exact.
  Why ff_hot: the legs' step sits at |Vtp| (its middle 0.415 V at ff_hot, 0.485 V at tt, 0.535 V
  at ss_cold, from the AC split), while a compensator whose channel is on a fixed node X turns
  off at X - |Vtp|, which moves the other way from corner to corner. Attempt 3 (rejected):
  four compensators with their turn-off points spread (lv on vdda at L = 0.13 um, lv on vref
  at 0.2 and 0.3 um, hv on vref), sized by a fit of tau(v) at the three corners at once: SNDR
  56.6 / 56.5 / 56.2 dB (model bench, worst of 20 draws), but the staircase at ff_hot read
  level 31.70 LSB as code 32 (staircase_exact missed): the lv device on vdda sees 1.32 V across
  its thin gate with VIN near 0, and its tunnelling current, out through the 1 kOhm source,
  raised the sampler's code offset at ff_hot from +0.39 to +0.47 LSB. Attempt 4 (adopted): every
  compensator's channel on vref, so no thin gate sees more than 1.0 V, and thin-oxide gate area
  under attempt 2's (298 um2 over the 41 k, at first): two hv devices (L 0.45 and 0.6 um) and
  four lv (L 0.2 to 0.3 um), fitted the same way (scratch runs on draws 1001, 1010, 1018: SNDR 57.4 /
  56.3 / 56.4 dB at worst at tt / ss_cold / ff_hot; the sampler's code offset +0.386 LSB at
  ff_hot); model bench (`signoff sim`, worst of 20 draws): 57.06 / 56.22 / 56.09 dB. With six
  devices the sampler bench's operating point at ss_cold did not converge (gmin and source
  stepping and the transient start all failed); without the smallest (k x 0.6 um, well on
  vref) it converged, and the five that are committed read, in scratch runs: model bench
  57.2 / 56.09 / 56.23 dB, sampler bench ron_spread_kohm 0.223 at ss_cold, vtop_max_v 1.018 V at
  most, code offset +0.38 LSB at ff_hot. The fit's window is narrow (0.05 dB); without a thin gate on vdda the worst corner
  stays near 56.3 dB. A channel node that follows 2 |Vtp| (a replica bias) would track the
  legs' step; it is not built.
- **Icarus: a `case` on a string compares widths and fails at run time** ("%cmp/u operand width
  mismatch"); the parameter reader uses an if-else chain of string compares.
- **`$itor` of a 53-bit value truncates it to 32 bits**: the uniform draw of the first noise
  source was wrong (a trim search ran to code 19 with noise on). A real cast replaced it.
- **A negative delay in the bench's clock (`#(20 - 31.25)`) stalled the clock**: the bench
  waited for CAL_DONE for ever. The clock now starts with a plain `#20`.
- **The lag was not integrated up to the sampling edge**: the ODE step at trk's fall saw trk
  already low and skipped the integration, so the bus never followed VIN in the DNL runs (the
  bisection did not end). A flag set at trk's rise and cleared after the sampling step fixed it.
- **Speed**: the first cut took 17 s a draw for the 1023 bisections (9 s for a sine record).
  Precomputed weights and a 1024-entry table of the DAC's weight by code (no function call a
  decision), the lower end of each bisection taken from the last transition, and the sine
  written only while the model tracks: 6.2 s and 4.1 s. The rest is the controller's own
  event cost in Icarus (about 10 us a clock cycle).
- **A plate name the reader did not check** (`unit 9x C` went to plate 9) would have changed the
  DAC silently; the reader now refuses it (tests/rtl/run_model.sh, garbled cases).
- **Two benches building the core's GDS at once** (`make typ` and `make model-sndr` started
  together) left a truncated GDS that the second sign-off could not read; run one make target
  at a time, or `signoff sim` directly once the GDS is built.

## Controller's bench and flow

- **Yosys's ABC hangs with a long TMPDIR**: under the sign-off, synthesis waited on the
  `yosys-abc` pipe until the time-out once TMPDIR had 36 characters or more (35 worked). The flow
  bench sets a short TMPDIR under /tmp and removes it at the end.
- **Clock root over the fanout limit**: with CTS_BUF_DISTANCE = 100 on this 130 um core the root
  buffer drove all 16 leaf buffers (fanout 16 against the Liberty's 8); 50 um gives depth 3 and
  no fanout violation.
- **The flow's minimal KLayout deck reports 15 global density errors** on the bare controller
  (Activ, GatPoly, Metal1 to TopMetal2 and their fill rules), met only with the chip's own fill.
  The counted DRC runs without density rules; the 15 are printed as density_open.
- **`sta::max_fanout_violation_count` crashes a fresh openroad session**; the bench runs
  `report_check_types` first.
- **Six clock-tree dummy loads have no parasitics after the SPEF is read** (their outputs drive
  nothing); the bench accepts an unannotated driver only where its net has no load.
- **Not run in the flow**: LVS, metal fill, IHP's full DRC deck, RC corners (the nominal SPEF
  serves both Liberty corners).
- **The rtl bench's trim checks alone could not see a broken majority vote**: a noiseless model
  gives three equal decisions. The bench also runs searches with one of the three decisions
  inverted at the controller's input; throwaway edits of the controller (one cycle more of
  wait, early first conversion, outputs not reset, hs left off, DRDY two cycles wide, wrong
  votes) were all caught by it (scratch runs, not committed).

## Block notes (moved from the netlists' opening comments)

The design rationale that opened each netlist, moved here so that each file opens with a short
banner. The netlists keep each device's reason for its size beside it.

### bias

NMOS beta multiplier (K = 4) with an rppd resistor and a self-releasing start-up. Branch
current Ib = 2 uA: an sg13_lv_nmos w=1u l=2u with its gate at vbn sinks Ib/2 = 1 uA, an
sg13_lv_pmos w=4u l=2u with its gate at vbp sources 1 uA (typical). Supply current: 2 x Ib +
the start-up sense branch (well under 1 uA).

Loop: branch A = XM3 (PMOS mirror) -> XM1 (NMOS diode, vbn); branch B = XM4 (PMOS diode, vbp)
-> XM2 (K = 4 x XM1) -> XR1 -> vssa. One diode per branch, so the loop keeps headroom at 1.08 V
and -40 C (Vgs_n + Vsd_p). Start-up: with vbn at vssa, XMPD is off and XMPU pulls ns high; XMS
then draws current from vbp (turns the PMOS on) into vbn (turns the NMOS on). Once running,
XMPD (gate at vbn) sinks more than XMPU can source, ns falls to vssa and XMS sits at
Vgs = -V(vbn): fully off, so it adds no current to the loop after release.

No cascodes (no headroom for them at 1.08 V): the unit current moves about +/-4% over 1.08 to
1.32 V at tt (channel-length modulation of XM2 and XM3).

Run (startup bench, schematic): unit current 1.12 uA tt, 0.72 uA ss_cold, 1.59 uA ff_hot (NMOS
mirror with about half the supply across it); bias alone 4.2 / 2.7 / 6.2 uA.

### sampler

Bottom-plate CMOS transmission-gate sampler (sg13_lv devices).

Input TG vin -> bus, on while in_on = 1: its Ron plus the bus leg in dac_sw is held flat
(max - min <= 0.23 kOhm over VIN 0..1 V, plan budget for tracking distortion). At 1.08 V and
-40 C both devices are near threshold at mid-scale, so flatness is bought with width: the TG's
mid-scale peak falls as 1/W. The width goes mostly to the PMOS: an sg13_lv NMOS gate tunnels
~4.5 nA/um2 at ff_hot (1.32 V, 85 C) when on, a PMOS ~30x less, and that current flows out
through the 1 kOhm source and offsets the sample near VIN = 0. L = 0.3 um sits above minimum,
where the halo implant lowers Vth; at equal width L = 0.3 to 0.5 um gave the lowest Ron spread
at ss_cold, and 0.3 um the least gate (swept 0.13 to 1 um, scratch runs).

Top TGs vtop -> vcm and vdum -> vcm and the short TG vtop -> vdum, on while top_on = 1. The
three are identical, so the charge they release at the sampling edge lands nearly alike on vtop
and vdum (the dummy array matches vtop's capacitance); the short makes vtop and vdum one node at
the edge, so a moving vcm is common mode (design review DR3). Not exactly alike: at the edge
vtop's array still reaches the plates, which the source holds only through 1 kOhm, while
vdum's dummy goes straight to vssa, so vtop moves more for the same charge.

Bus capacitor: the bus and the plates float from the input TG's opening until the drivers take
the plates, and the input TG's PMOS (then 1000 um x 0.3 um) dumps its channel charge there as it turns off
(VIN = 1.0 V: the bus rose 0.38 V at ff_hot, and vtop with it). 9.6 pF of cap_cmim on the bus
(80 x 80 um) cuts that lift to 0.16 V, and holds the plates' node at the top switches' opening,
so their released charge lands more alike on vtop and vdum (the top switches' share of the code
offset 0.1 to 0.15 LSB smaller at ff_hot; 113 x 113 um gained under 0.02 LSB more; scratch runs
of the sampler bench). It loads the source while tracking: (1 kOhm + Ron) x ~13 pF ~ 14 ns,
over 25 time constants in the 375 ns of tracking. (This note said settle_move_lsb stayed under
0.05 at every corner; the CI run of f8b417a read 0.04 tt, 0.02 ss_cold and 0.18 ff_hot, and the
design with the tracking-lag compensation 0.06, 0.03 and 0.19 in scratch runs.)
Its bottom plate (MINUS) is on vssa.

Each control input goes through two inverters (polarity kept) so the block loads clkgen with a
few fF; the input TG's buffer is the larger and slower one, which only widens the causal order
top TGs first, then the input TG.

Bodies: NMOS to vssa, PMOS to vdda.

### dac_sw

Three-way bottom-plate switch of one capacitor group, with its drivers.

- dac_en = 0: bp -> bus through a TG (tracking, the bus leg)
- dac_en = 1: bp -> vref (PMOS) if d = 1, bp -> vssa (NMOS) if d = 0

Sampling edge (dac_enb falls), in this order, each step one gate after the last:

1. ground driver on (d = 0): gn = NOR(dac_enb, d), straight from the input;
2. leg NMOS off: bn = INV(en_ok), en_ok = INV(dac_enb);
3. leg PMOS off: bpg = INV(bn);
4. vref driver on (d = 1): rp = NAND(bpg, d), so it waits for the leg's PMOS gate itself.

A grounded plate is held by its driver when its leg's wide PMOS turns off and dumps its channel
charge; a vref plate's leg is off before vref reaches it, so vref never drives the bus (which
would lift the grounded plates through their legs). With the earlier cross-coupled NOR pair
(leg off, then both drivers), every plate floated for a gate delay and the legs' charge lifted
them to 1.5 V, vtop to 1.39 V at ff_hot (sampler bench); with both drivers on before the leg,
vref lifted the bus and vtop reached 1.12 V at ss_cold. Tracking edge (dac_enb rises): ground
off first, then the leg closes (NMOS, then PMOS), and vref releases one gate after the leg's
PMOS is on (the top plate is still open then, so the short-lived path from vref to the bus
moves no sampled charge).

While d toggles (successive approximation): rp = NAND(bpg, d) = NOT d drives the vref PMOS,
gn = NOR(dac_enb, d) = NOT d the ground NMOS. Each switch turns off through the fast network of
its gate (rp rises through parallel PMOS, gn falls through parallel NMOS) and on through the
slow, series one, so the one turning off leads by the series-stack delay.

dac_en is not used inside (kept so the port list matches clkgen's pair); dac_enb alone times
the switch.

Parameter k scales the switches and their gate drivers with the plate they serve (the cdac
gives 16 8 4 2 1 on the MSB array), so every plate tracks with about the same R x C and no
small plate carries a switch sized for the MSB: the bus leg's NMOS gate tunnelling current
(4.5 nA/um2 at ff_hot, 1.32 V, 85 C) flows out through the 1 kOhm source and offsets the
sample, so NMOS gate area on the bus is kept to what flatness needs.

18 devices (an earlier closed-loop version with 42 made the whole-macro transient too slow for
CI; see "Whole macro and its benches" above). Bodies: NMOS to vssa, PMOS to vdda.

### clkgen

Comparator phases and the sampling-edge sequence, from sg13_lv gates. Inputs clk (16 MHz,
50%), trk (from the controller: high while tracking) and cmp_en (from the controller: clock the
comparator in the next cycle), all at vdda levels. All gates are static CMOS built from
sg13_lv devices.

Phases: phi_amp high while clk is high (comparator stage 2 on), phi_lat high while clk is low
(latch regenerates), in the cycles that the controller reads only. Each phase is gated by the
other pair being fully off (true output low AND complement high, sensed on the output nets),
so neither pair of one phase moves towards "on" before both nets of the other phase are off:
non-overlap by construction, its width being the gate delays.

Comparator clock enable: cmp_en comes from the controller's register one cycle ahead (high
through cycle k-1 when cycle k is read) and changes just after rising clk edges. A latch
transparent while clk is low (en_a) takes it in the low half before cycle k and holds it
through cycle k's high half, where it gates phi_amp; a second latch, transparent while clk is
high (en_l), takes en_a through cycle k's high half and holds it through the low half, where
it gates phi_lat. Each phase so sees an enable that cannot move while the phase can be on: no
runt pulse, whatever the controller's clock-to-output delay. The delay cells on cmp_en and
between the latches give each latch a hold margin of a delay cell (~0.3 ns at ff_hot) over its
closing edge. With cmp_en low, stage 2 stays off and the latch stays in reset (dcmp holds), so
cycles that nothing reads cost no decision and no current.

Equalisation: phi_eq is high for the first 12 to 24 ns of each amplify phase (the DAC's
settling time; eq_ns 16.5 / 23.6 / 12.3 at tt / ss_cold / ff_hot, clkgen bench, schematic),
while the comparator shorts its stage-1 and stage-2 outputs.

Sampling edge (trk falls); each step starts only when the previous pair has FULLY switched
(true output low AND complement high, sensed on the output nets):

- top_on falls, top_onb rises (top TGs and short switch open) <- trk
- in_on falls, in_onb rises (input TG opens) <- top pair open, through a delay cell
- dac_en rises, dac_enb falls (drivers released) <- input pair open, through a delay cell

Tracking edge (trk rises): dac_en falls first (<- trk), then top_on rises once the dac pair has
fully switched back, and in_on follows the top pair. The delay cells set each step's margin
(>= 0.3 ns at ff_hot); the order itself comes from the gates, not from the sizing.

Run (clkgen bench, schematic, loads as capacitors): step margins 0.69 / 0.52 / 1.05 ns and
phase non-overlap 0.33 / 0.22 / 0.56 ns at tt / ff_hot / ss_cold; 4.7 uA average at tt,
16 MHz, one sampling edge a microsecond. Pair skew (true to complement) under 30 ps at tt.

### comparator_core

Switched-opamp comparator (preamplifier of two stages, dynamic latch, SR latch), after the
switched-opamp comparator of Vega de la Cruz, "A Switched Opamp Comparator to Improve the
Conversion Rate of Low-Power Low-Voltage Successive Approximation ADCs", chapter 5.3: the output
stage of the preamplifier is switched on only while the latch is in reset, and it drives the
latch directly (no switches between them).

dcmp = 1 when inp > inn. ldp/ldn are stage 1's load nodes: ldp rises with inp - inn. The trim
DAC sinks its currents at ldp/ldn (current into ldp lowers ldp, like lowering inp).

- Stage 1 (static): NMOS pair 64u/1u in weak inversion (gm1 ~ Id/(n kT/q), so the trim step
  tracks kT/q), 24 uA tail from vbn. Load: PMOS diode (10 fingers) in parallel with a
  cross-coupled PMOS (5 fingers): positive-loop gain 5/10 = 0.5 at balance, set by the finger
  ratio at equal Vsg, so it holds at every corner (bench: loop_gain 0.501 at tt and ff_hot).
- Stage 2 (class A, switched): PMOS common-source drivers, gates at ldn/ldp, sources on the
  PMOS rail switch (phi_ampb) to vdda. Loads: NMOS diode (sets the output common mode) in
  parallel with an NMOS current sink (2 uA of each driver's ~8 uA at tt, so the diode's gm is
  lower than it would be alone and the stage gains more). The sinks mirror a diode fed from
  vbp. All NMOS sources meet at s2s, which the NMOS rail switch (phi_amp) returns to pin vss2:
  with phi_amp low the whole stage, its bias branch too, draws nothing. While stage 2 is off
  its outputs float and hold the amplified difference on their capacitance for the latch.
- Latch: NMOS-input StrongARM on s2p/s2n (common mode ~0.6 V), tail on phi_lat (regenerates
  while CLK is low), PMOS reset of all four internal nodes while phi_lat is low (CLK high). The
  input pair is L = 0.5 um for a lower Vth at ss, -40 C.
- SR: cross-coupled NOR pair on the buffered latch outputs lpb/lnb (both low in reset: holds),
  so dcmp keeps its value through the next rising CLK edge; inverters buffer dcmp/dcmpb.
- phi_latb is not used inside the core (the PMOS reset devices take phi_lat directly).
- Equalisation: phi_eq/phi_eqb short ldp to ldn and s2p to s2n at the start of each amplify
  phase, while the DAC settles, so a decision carries no memory of the previous trial
  (comparator bench memory_mv; without it, added capacitance on s2p/s2n left mV of memory).

Currents (schematic, comparator bench at tt, signoff sim): stage 1 24.5 uA static; stage 2
18.8 uA while on.

Drawn in layout/comparator_core.tcl: its benches simulate the extracted core, so the schematic
carries no estimated wire loads.

### trim_dac

7-bit offset-binary current trim at the comparator's stage-1 load, plus a half step. Code
k = t6..t0 steers k unit currents Iu into ldp and 127 - k into ldn, so the total (127 Iu) and
the load's common mode stay fixed. A current into ldp pulls ldp down, as lowering inp does:
raising the code makes dcmp = 1 less likely. hs steers a half unit into ldp (hs = 1) or ldn
(hs = 0): hs = 1 shifts the offset by half a step in the direction of a higher code. One step
(k -> k + 1) moves 2 Iu of differential current: 2 Iu / gm1 at the input.

Units: sg13_lv_nmos fingers of 0.3u x 14u (4.2 um2, the plan's 4 um2 at least), in moderate
inversion (gm/Id ~14 at tt). Each binary group is ONE device of 2^i such fingers. Their gate
vbt comes from a unit diode of 30 fingers fed by a replica of stage 1's input pair (described
beside its devices in the netlist), so that Iu/gm1 and the step 2 Iu/gm1 are a fixed fraction
of VREF: 0.311 / 0.286 / 0.326 mV at tt / ss_cold / ff_hot, and x1.04 to x1.05 from -40 to
85 C at each process (operating points at code 63 -> 64, nominal devices, schematic; the step
of the earlier unit copied from vbn rose x1.46 to x1.48). Reach 63.5 steps.

Current (operating point at tt, nominal devices): 9.0 uA from vdda (replica 6.0 uA, half
copies 3.0 uA) + 127.5 Iu = 6.3 uA through the stage-1 load = 15.3 uA; 1.04 uA from vref (the
divider).

### vcm

Comparator common-mode / top-plate reference, 0.58 x vref.

rppd divider of 19 equal units, 8 from vref to vcm and 11 from vcm to vssa: vcm = 11/19 vref =
0.579 vref (the plan's 0.58: vtop stays in [0.1, 1.06] V through the MSB trial). Equal units in
series keep the ratio to unit matching; the sheet resistance and its corner spread cancel in the
ratio.

Each unit w = 1 um, l = 20 um: ~5.3 kOhm (260 Ohm/sq x 20 sq plus heads), so the string is
~100 kOhm: ~10 uA from vref at typical, under the 20 uA budget at the low-resistance corner.
Output resistance 8 x 11 / 19 units ~ 24 kOhm. The divider can be this weak because the
sampler's short switch joins vtop and vdum while tracking, so vcm still settling at the edge is
common mode (design review DR3).

Decoupling: 8 cap_cmim of 60 x 60 um, ~43 pF. The array's draw when tracking starts (2.4 pF x
the input step) moves vcm by ~56 mV for a full-scale step (~14 mV for a quarter scale); it
recovers with ~24 kOhm x 43 pF ~ 1 us. What matters at the sampling edge is vcm's slope, not
its level: vtop follows vcm, and the current 2.4 pF x dvcm/dt flows through the plates and the
1 kOhm source and offsets the sampled plates. 43 pF keeps that slope near 0.04 mV/ns at the
edge (~0.1 LSB); 21.6 pF left 0.2 LSB (bench run, tt).

### cdac_array

Split capacitor array (cap_cmim), typed out by spice/gen_cdac_array.py; the computed sizes
(unit, bridge target and drawn, vtop's array capacitance, dummy) are printed in the netlist's
own header, from the script.

Unit Cu: cap_cmim, each its own instance (each draws its own mismatch, sigma 0.14%). PLUS is
the top plate. MSB array 16 8 4 2 1 units (bp9..bp5), top plates on vtop. LSB array 16 8 4 2 1
units (bp4..bp0) plus one termination unit (bpt), top plates on the internal node vlsb.

Bridge Cb between vlsb (PLUS) and vtop (MINUS). An LSB plate of k units moves vtop by
k Cu Cb / (Cb + C_L) of what an MSB unit would, with C_L = 32 Cu + Cp on vlsb. For the LSB
array to weigh exactly one MSB unit in 32 steps, Cb / (Cb + C_L) = 1/32, so
Cb = C_L / 31 = 32/31 Cu + Cp/31. The plain 32/31 Cu ignores Cp, the LSB-side parasitic (here
the estimated vlsb wire load); Cp/31 restores the ratio. With Cb too small every LSB code
weighs less than 1/32 of an MSB unit and each 32-code boundary gets a DNL step. Cb's bottom
plate (MINUS) is on vtop, where its substrate parasitic only scales the gain (common to every
code) instead of upsetting the bridge ratio on vlsb.

Dummy on vdum: vdum is the comparator's reference; it sees the same switch charge and the same
wire load as vtop, so its capacitance is made equal to vtop's array capacitance (31 Cu plus Cb
in series with C_L) and the charge released at the sampling edge moves vtop and vdum alike. Its
bottom plate is on vssa.

Estimated wire loads (kit cparasitic, follows the corner) on vtop, vlsb and vdum.

### sampler bench

Plain ngspice deck, run by the sign-off (it supplies models, .temp, .param vdd and vref, and
the leaf cells). What it runs:

1. DC sweep of VIN 0..1 V (21 points) on a copy of the tracking path (a second sampler and one
   dac_sw, tracking, the plate node reachable from the bench), 10 uA pushed into the plate: Ron
   of the input TG plus the bus leg = (v(bpr) - v(vinr)) / 10 uA.
2. One transient, 3.38 us: three conversions of 10 cycles (625 ns) after 375 ns of tracking, as
   in the converter. CLK 16 MHz. The sampling and tracking edges come from the transistor
   clkgen, whose outputs drive the sampler's and the DAC's control inputs (top_on/top_onb,
   in_on/in_onb, dac_en/dac_enb): the bench drives clkgen's trk as the controller does (through
   200 Ohm, 0.15 ns edges, vdda levels), high while tracking; it starts to fall 0.25 ns after
   a rising CLK edge, 0.25 ns (clkgen's delay from trk to top_on at tt) before each sampling
   instant ts, so that top_on falls at about ts, 0.5 ns after the CLK edge, and rises 0.25 ns
   before each conversion's end te = ts + 625 ns (conversion 3's included, where the bench's
   own sources held the conversion to the run's end). clkgen orders the steps itself, each once
   the previous pair has fully switched: at tt top_on falls at ts + 0.08 ns, in_on at
   ts + 0.74 ns, dac_enb at ts + 1.48 ns; at the end dac_en falls at te + 0.07 ns, top_on rises
   at te + 0.51 ns and in_on at te + 1.05 ns (dac_enb at ts + 2.19 ns at ss_cold, ts + 1.13 ns
   at ff_hot). The bench reads each edge off top_on's fall through vdd/2, since clkgen's delay
   from trk follows the corner; the plates' settling error (settle_err_lsb) is read 80 ps
   before that crossing, as top_on starts to fall, where the bench's own 0.15 ns source used
   to start it (at ff_hot the plates and vtop - vdum move by some 0.5 LSB in those 80 ps).
   Each conversion starts with the MSB trial (d9 = 1, the other bits 0), and some hold it:
   - conversion 1: VIN 0 -> 1.0 V at 5 ns (full-scale step), sampled at ts1 = 380 ns; the MSB
     trial in cycle 0, then code 1023 (the one nearest the input), as at the end of a
     conversion
   - conversion 2: VIN 1.0 -> 0 V when tracking starts, sampled at ts2 = 1380 ns; the MSB
     trial in cycles 0 to 5, then code 0
   - conversion 3: VIN 0 -> 1.0 V when tracking starts, sampled at ts3 = 2380 ns; 10 ns before
     ts3 a 0.25 V step through 2.4 pF and 1 kOhm draws 0.6 pC from vcm (the array's draw for a
     quarter-scale step); the MSB trial throughout

   A held MSB trial is the extreme vtop for the longest of a conversion's trials; its drift is
   read one whole cycle apart at the same clock phase once the comparator's own nodes have
   settled (they pull vtop through the input pair's gate by a few tenths of a mV a cycle in the
   trial's first cycles, decaying by about 3x a cycle: a displacement that returns, not a
   loss).

   vtop and vdum carry the comparator (core and trim DAC, trim code 63 with hs = 1) with its
   bias block, clocked by the transistor clkgen (cmp_en as the controller drives it): stage 2
   amplifies while CLK is high, the latch regenerates while it is low (stages 1 and 2
   equalised through phi_eq early in each amplify phase), in the ten cycles of each
   conversion.

   At the sampling edge itself the bench prints, with no row: msb_dip_hi_v and msb_dip_lo_v,
   how far the MSB plate (bp9) goes outside the band between its tracked level just before
   the edge and vref (its driven level, d9 = 1) in the 10 ns after the top switches' opening,
   at VIN 1.0 V (conversion 1) and 0 (conversion 2); and vtop_edge_min_v, vtop_edge_max_v,
   vtop's extremes over the same windows, worst of the two edges.

Every bench source drives through a resistor; edges 0.15 ns. VIN through the specified 1 kOhm.
The figures and their definitions stay in the deck.
