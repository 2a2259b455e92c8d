"""==========================================================================================
cal bench -- start-up trim search of the comparator on transistors, and its offsets
Blocks  : bias, clkgen, comparator (comparator_core and trim_dac); the controller and the
          bench sequencer (benches/cal_wrap.sv) in d_cosim (Icarus)
Prints  : offset_after_mv, offset_before_mv, trim_range_mv, trim_settled_pct, setting
==========================================================================================
One ngspice session a sample (one mismatch draw), from a supply ramp (0 to VDDA in 1 us, RST_N
released as VDDA crosses 1.08 V, CLK running from 4 cycles before): comparator (core and trim
DAC), bias and the transistor clkgen, with the controller rtl/tulsar_ctrl.sv and the bench
sequencer benches/cal_wrap.sv in d_cosim (Icarus). clkgen's cmp_en comes from the sequencer:
the controller's own through its search, then high only before the cycles whose decision the
sequencer reads. After reset the controller searches the trim code with both inputs at vcm; the
sequencer then finds the input offset four times by successive approximation of inn, set by a
12-bit bench DAC (binary-weighted resistors from the bridges, 25 uV a code, about 1 kOhm source
resistance, 2.4 pF on each input like vtop and vdum), each in a window about the code that the
earlier phases predict (benches/cal_wrap.sv; a result on a window's end is refused):
  offset_after_mv  : the code found, half-step unit on (window +/-3.2 mV, 25 uV)
  offset_before_mv : code 63 with the half-step unit on, the code nearest zero (window
                     +/-6.4 mV, 25 uV)
  trim_range_mv    : smaller reach of codes 0 and 127, from the code-63 offset (windows
                     +/-12.8 and +/-6.4 mV, 200 uV; their last decisions 11 cycles after the
                     trim change)
  trim_settled_pct : the unit current through the controller's first trial cycle against that
                     through the last cycle of its search, 100 |I(first) - I(end)| / I(end)
Offsets are inp - inn at the decision threshold, in mV. The unit current is that of the trim's
unit diode (every unit's gate is its node), over a clock cycle as above, and at each phase's
last decision. The comparator's input-referred noise, estimated from .noise at the corner
(python/tulsar_meas/noise.py), is added to inp as a seeded Gaussian (trrandom, repeatable with
the seed), held for a clock cycle and changing 1 ns after each rising CLK edge.
Solver: the deck sets reltol = 3e-4 (RELTOL below) over the configuration's 1e-4, which cuts
the draw's CPU time by about a quarter; on the draws compared in the design notes ("Cal bench
on 2 cores") every phase ended on the same code at 1e-4, 3e-4 and 1e-3 (1e-3 stopped one tt
draw with "timestep too small", so it is not used).
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from tulsar_meas import figures as fg  # noqa: E402
from tulsar_meas import noise  # noqa: E402
from tulsar_meas import run  # noqa: E402

TCLK = 62.5e-9
CLK_LEAD = 4           # CLK starts this many cycles before RST_N rises (nothing runs before)
T_RAMP = 1e-6          # supply ramp 0 -> vdd; RST_N released as VDDA crosses 1.08 V
VBITS = 12
VSTEP = 25e-6          # bench input step
VH = 1.2               # bench DAC bridge level (its own supply, every corner)
RB = 1e3               # bench DAC: resistor to the offset source
VCM = 0.58             # input common mode (the macro's vcm)
# cal_wrap.sv's phases: settling cycles after the trim change (SETTLE_CYCLES, SETTLE_WIDE),
# window bits (NB0, NB1, NBW2, NBW3) and code step of the trials
SETTLE = {0: 2, 1: 2, 2: 4, 3: 5}
PHASE_BITS = {0: 8, 1: 9, 2: 7, 3: 6}
PHASE_LSB = {0: 1, 1: 1, 2: 8, 3: 8}
# edges from CAL_DONE to the last decision of each phase: one hand-over edge, then each phase's
# settling cycles and trials
PHASE_END = {p: 1 + sum(SETTLE[q] + PHASE_BITS[q] for q in range(p + 1)) for p in range(4)}
CYCLES = 67 + max(PHASE_END.values()) + 1   # reset to CAL_DONE (controller), the phases, margin
RELTOL = 3e-4          # the deck's solver tolerance (see the banner)
UNIT_DIODE = "@n.xcmp.xtrim.xb4.nsg13_lv_nmos[ids]"   # the trim's unit diode
UNIT_FINGERS = 30                                      # its unit fingers (spice/trim_dac.spice)
PARENTS = ("spice/comparator.spice",)
RESULT = re.compile(r"^cal_result phase=(\d) trim=(\d+) hs=(\d) code=(\d+) lsb=(\d+) lo=(\d+) hi=(\d+)\s*$")


def instance(inst, path, subckt, nets, other=lambda p: p):
    """Instance line of a subcircuit, its ports connected by name: port p to nets[p], or to
    other(p) where nets has none (by default the net of the port's own name).

    The port list is read from the subcircuit's own file (project-relative path), so a port
    added there reaches a net of the same name here instead of shifting the others."""
    text = open(os.path.join(run.ROOT, path)).read().replace("\n+", " ")
    for ln in text.splitlines():
        f = ln.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == subckt:
            ports = [x for x in f[2:] if "=" not in x]
            return " ".join([inst] + [nets.get(x, other(x)) for x in ports] + [subckt])
    raise run.BenchError(f"no subcircuit {subckt} in {path}")


def dac():
    """Binary-weighted bench DAC: conductances, offset source and the exact step."""
    gb = 1.0 / RB
    # step = VH g0 / gtot with gtot = gb + (2^VBITS - 1) g0
    g0 = gb / (VH / VSTEP - (2 ** VBITS - 1))
    gtot = gb + (2 ** VBITS - 1) * g0
    vb = (VCM * gtot - 2 ** (VBITS - 1) * g0 * VH) / gb
    return g0, vb, VH * g0 / gtot


def deck(d, vdd, vvp, cycles, title, temp_c=None, profile=(), phases=(0, 1, 2, 3)):
    """The cal deck's text: the blocks, the controller and sequencer compiled in vvp (a file
    in d), a transient of cycles clock cycles after the RST_N release and the measures. temp_c
    runs it at that temperature instead of the corner's (option temp in the control section);
    phases: the sequencer's phases whose last decision's unit current is measured; profile:
    times (s) at which the transient pauses to print the CPU time spent since the last (one
    profile run, design notes)."""
    g0, vb, step = dac()
    # the comparator's input-referred noise from .noise at this corner and draw
    vn, gain, _ = noise.input_noise_v(d)
    vbits = [f"v{i}" for i in range(VBITS - 1, -1, -1)]
    tbits = [f"t{i}" for i in range(6, -1, -1)]
    hv = 0.5 * vdd
    lines = run.deck_head(title, PARENTS)
    lines += [f".options reltol={RELTOL:g}"]
    # the supply ramps from 0 as at power-up and RST_N rises as VDDA crosses 1.08 V, so the
    # search runs on the bias as it starts (and the operating point is the unpowered one: at
    # ss_cold with mismatch, ngspice found none with the supply already up; design notes)
    tcross = T_RAMP * 1.08 / vdd
    lines += [f"vvdda vdda_s 0 pwl(0 0 {T_RAMP:.4e} {vdd})", "rvdda vdda_s vdda 0.5"]
    # CLK starts a few cycles before RST_N rises: the controller is held in reset until then,
    # and a clock through the supply ramp only cost time
    t_edge0 = tcross - CLK_LEAD * TCLK
    lines += run.clock_reset_lines(vdd, t_edge0, TCLK, tcross)
    lines += [
        "actl [dclk drst ddcmp] [" + " ".join("q" + x for x in tbits) + " qhs "
        + " ".join("q" + x for x in vbits) + " qcal qcmpen qdone] ctrl",
        # the compiled design by its name in the run folder, where ngspice runs: ngspice lowercases
        # the .model line, and a path with capitals would then name no file
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"]',
        "atr [" + " ".join("q" + x for x in tbits) + " qhs qcal qcmpen qdone] ["
        + " ".join("b" + x for x in tbits) + " bhs cal bcmpen done] dacb",
        f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n)",
        "avb [" + " ".join("q" + x for x in vbits) + "] [" + " ".join(vbits) + "] dacv",
        # the bench DAC's bits: 1 ns edges (the bench instrument feeds 1 kOhm and 2.4 pF, 2.4 ns)
        f".model dacv dac_bridge(out_low=0 out_high={VH} t_rise=1n t_fall=1n)",
        "* trim lines through 100 Ohm drivers",
    ]
    lines += [f"r{x} b{x} {x} 100" for x in tbits + ["hs"]]
    lines += ["rlcal cal 0 1meg", "rldone done 0 1meg",
              f"* bench input DAC on inn: bit i through {1 / g0:.6g} / 2^i Ohm, {RB:g} Ohm to {vb:.6f} V",
              f"vb vb_s 0 {vb:.9f}", f"rb vb_s inn {RB:g}"]
    lines += [f"rv{i} v{i} inn {1 / (g0 * 2 ** i):.9g}" for i in range(VBITS)]
    lines += [f"* inp: vcm plus the comparator's noise, {vn * 1e6:.1f} uV rms at the input (.noise estimate,",
              f"* preamplifier gain {gain:.2f}), a new Gaussian value 1 ns after each rising CLK edge",
              f"vinp inp_s 0 {VCM}",
              noise.trrandom_source("vinz", "inp_z", "inp_s", vn, t_edge0 + 1e-9, TCLK),
              "rinp inp_z inp 1k",
              "* inputs loaded like vtop and vdum", "cinn inn 0 2.4p", "cinp inp 0 2.4p",
              "xbias vdda 0 vbn vbp bias",
              "rtrk vdda trk 100",
              "* clkgen's enable from the sequencer (the controller's through the search)",
              "rcen bcmpen cmp_en 100",
              instance("xclk", "spice/clkgen.spice", "clkgen", {"vssa": "0"}),
              "* the sampler's and the DAC's switch gates stand as loads on clkgen's outputs",
              "ctop top_on 0 60f", "ctopb top_onb 0 60f", "cin in_on 0 80f", "cinb in_onb 0 80f",
              "cde dac_en 0 100f", "cdeb dac_enb 0 100f",
              "vvref vref_s 0 1.0", "rvref vref_s vref 1",
              instance("xcmp", "spice/comparator.spice", "comparator", {"vssa": "0", "vss2": "0"}),
              "cdc dcmpb 0 5f",
              *run.control_head()]
    if temp_c is not None:
        lines += [f"option temp={temp_c:g}"]
    lines += ["* only what the figures use",
              f"save v(cal) v(done) v(cmp_en) v(phi_lat) {UNIT_DIODE}"]
    tran = f"tran 0.1n {tcross + cycles * TCLK:.4e} 0 1n"
    if profile:
        lines += [f"stop when time > {profile[0]:.4e}", tran, "rusage time"]
        for tp in list(profile[1:]) + [None]:
            lines += ["delete all"] + ([f"stop when time > {tp:.4e}"] if tp else []) + ["resume", "rusage time"]
    else:
        lines += [tran]
    lines += ["rusage everything",
              f"let iu = {UNIT_DIODE} / {UNIT_FINGERS}",
              f"meas tran tcal when v(cal)={hv} rise=1",
              f"meas tran tdone when v(done)={hv} rise=1",
              # the first cycle that the controller clocks (the one after its enable first rises)
              # and the last one of its search; the unit current is averaged over each (a whole
              # cycle, so that the clocked comparator's ripple on vbn and vbt weighs the same in
              # both: in the sequencer's phases, clocked on every cycle they read, it is about
              # 1 % lower)
              f"meas tran tcen when v(cmp_en)={hv} rise=1 from={tcross:.4e}",
              f"meas tran tfirst when v(phi_lat)={hv} rise=1 from=$&tcen",
              f"let tf0 = tfirst - {0.5 * TCLK:.4e}",
              f"let tf1 = tfirst + {0.5 * TCLK:.4e}",
              "meas tran iu_first avg iu from=$&tf0 to=$&tf1",
              f"let te0 = tcal - {TCLK:.4e}",
              "meas tran iu_end avg iu from=$&te0 to=$&tcal",
              *[f"let tp{k} = tcal + {PHASE_END[k] * TCLK:.4e}\nmeas tran iu_p{k} find iu at=$&tp{k}"
                for k in phases],
              ".endc", ".end"]
    return "\n".join(lines) + "\n", step, vn


def results(log, phases, bits=None):
    """The sequencer's results in an ngspice log: {phase: (trim, hs, code, lsb, lo, hi)} for
    exactly the phases named, each window 2^bits[p] trials wide (default PHASE_BITS). A phase
    reported twice, a missing one, an unknown decision or a phase on the wrong grid raises
    BenchError."""
    bits = bits or PHASE_BITS
    res = {}
    for ln in log.splitlines():
        if ln.strip().startswith("cal_error"):
            raise run.BenchError(ln.strip())
        mm = RESULT.match(ln.strip())
        if mm:
            p, t, h, c, lsb, lo, hi = (int(x) for x in mm.groups())
            if p in res:
                raise run.BenchError(f"phase {p} reported twice")
            if lsb != PHASE_LSB[p] or c % lsb or lo % lsb or hi - lo != (2 ** bits[p] - 1) * lsb:
                raise run.BenchError(f"phase {p}: code {c} in {lo}..{hi} on a grid of {lsb}, expected "
                                     f"{2 ** bits[p]} codes {PHASE_LSB[p]} apart")
            res[p] = (t, h, c, lsb, lo, hi)
    if sorted(res) != sorted(phases):
        raise run.BenchError(f"phases reported: {sorted(res)}, expected {sorted(phases)}")
    return res


def offset_of(r, step):
    """Offset (V) of one phase's result; a code on either end of its window is refused (the
    offset lay outside it)."""
    _, _, c, lsb, lo, hi = r
    mid = 2 ** (VBITS - 1)
    if c in (lo, hi):
        raise run.BenchError(f"code {c} on an end of its window {lo}..{hi}: the offset lay outside "
                             f"{fg.offset_from_code(hi // lsb, mid // lsb, step * lsb) * 1e3:+.3f} .. "
                             f"{fg.offset_from_code(lo // lsb, mid // lsb, step * lsb) * 1e3:+.3f} mV")
    return fg.offset_from_code(c // lsb, mid // lsb, step * lsb)


def cpu_line(log):
    cpu = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    return f"# ngspice analysis time {cpu.group(1) if cpu else '?'} s (one core)"


def body():
    d = run.run_dir()
    vdd = float(run.env("SIGNOFF_VDD"))
    run.write_spiceinit(d)
    vvp = run.build_vvp(d, ["benches/cal_wrap.sv", "rtl/tulsar_ctrl.sv"], "tulsar_cal_bench")
    text, step, vn = deck(d, vdd, vvp, CYCLES,
                          f"* tulsar cal bench at {run.env('SIGNOFF_CORNER')} (deck written by benches/cal.py)")
    log = run.ngspice(d, text, "cal")
    names = ["tcal", "tdone", "tcen", "tfirst", "iu_first", "iu_end"] + [f"iu_p{k}" for k in range(4)]
    m = fg.parse_meas(log, names)
    res = results(log, (0, 1, 2, 3))
    want = {1: 63, 2: 0, 3: 127}
    for p, t in want.items():
        if res[p][0] != t or res[p][1] != 1:
            raise run.BenchError(f"phase {p} ran at trim {res[p][0]} hs {res[p][1]}, not {t} hs 1")
    off = {p: offset_of(r, step) for p, r in res.items()}
    reach = fg.trim_reach(off[2], off[3], off[1])
    if not m["tcen"] < m["tfirst"] < m["tcal"] < m["tdone"]:
        raise run.BenchError(f"events out of order: first enable {m['tcen']}, first trial {m['tfirst']}, "
                             f"CAL_DONE {m['tcal']}, done {m['tdone']}")
    settled = fg.settled_pct(m["iu_first"], m["iu_end"])
    iu = " ".join(f"{m[f'iu_p{k}'] * 1e9:.3f}" for k in range(4))
    print(f"# trim code found {res[0][0]} (half step {res[0][1]}); input step {step * 1e6:.3f} uV")
    print(f"# offsets at code 0: {off[2] * 1e3:+.3f} mV, code 127: {off[3] * 1e3:+.3f} mV")
    print(f"# unit current (nA): first trial {m['iu_first'] * 1e9:.3f} (cycle about {m['tfirst'] * 1e6:.3f} us), "
          f"last search cycle {m['iu_end'] * 1e9:.3f}, at the phases' last decisions 0..3 {iu}")
    print(f"# mean step over the trim (reach of both ends / 127): "
          f"{(off[3] - off[2]) / 127 * 1e3:.4f} mV")
    print(cpu_line(log))
    print(f"# comparator noise on inp: {vn * 1e6:.1f} uV rms (.noise estimate)")
    print(f"offset_after_mv = {off[0] * 1e3:.4f}")
    print(f"offset_before_mv = {off[1] * 1e3:.4f}")
    print(f"trim_range_mv = {reach * 1e3:.3f}")
    print(f"trim_settled_pct = {settled:.4f}")


if __name__ == "__main__":
    run.main(body)
