"""cal bench: start-up trim search of the comparator on transistors, and its offsets.

One ngspice session a sample (one mismatch draw), from a supply ramp (0 to VDDA in 1 us, RST_N
released as VDDA crosses 1.08 V, CLK running from 4 cycles before): comparator (core and trim
DAC), bias and the transistor clkgen, with the controller rtl/tulsar_ctrl.sv and the bench
sequencer benches/cal_wrap.sv in d_cosim (Icarus). clkgen's cmp_en comes from the sequencer:
the controller's own through its search, then high only before the cycles whose decision the
sequencer reads. After reset the controller searches the trim code with both inputs at vcm; the
sequencer then finds the input offset four times by successive approximation of inn, set by a
12-bit bench DAC (binary-weighted resistors from the bridges, 25 uV a code, about 1 kOhm source
resistance, 2.4 pF on each input like vtop and vdum):
  offset_after_mv  : the code found, half-step unit on (window +/-3.2 mV, 25 uV)
  offset_before_mv : code 63 with the half-step unit on, the code nearest zero (+/-51 mV, 25 uV)
  trim_range_mv    : smaller reach of codes 0 and 127, from the code-63 offset (200 uV each)
  trim_settled_pct : the unit current through the controller's first trial cycle against that
                     through the last cycle of its search, 100 |I(first) - I(end)| / I(end)
Offsets are inp - inn at the decision threshold, in mV. The unit current is that of the trim's
unit diode (every unit's gate is its node), over a clock cycle as above, and at each phase's
last decision. The comparator's input-referred noise, estimated from .noise at the corner
(python/tulsar_meas/noise.py), is added to inp as a seeded Gaussian (trrandom, repeatable with
the seed), held for a clock cycle and changing 1 ns after each rising CLK edge.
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
SETTLE = 2             # cal_wrap.sv SETTLE_CYCLES
NB0 = 8                # cal_wrap.sv NB0: phase 0's bits (window of 2^NB0 codes about the mid code)
NB1 = 12               # cal_wrap.sv NB1: phase 1, bits from the MSB (the offset before trim)
NB_WIDE = 9            # cal_wrap.sv NB_WIDE: phases 2 and 3, bits from the MSB
PHASE_BITS = (NB0, NB1, NB_WIDE, NB_WIDE)
# edges from CAL_DONE to the last decision of each phase: one hand-over edge, then each phase's
# settling cycles and trials
PHASE_END = tuple(1 + sum(SETTLE + n for n in PHASE_BITS[:k + 1]) for k in range(4))
CYCLES = 67 + PHASE_END[-1] + 4   # reset to CAL_DONE (controller), the four phases, margin
UNIT_DIODE = "@n.xcmp.xtrim.xb4.nsg13_lv_nmos[ids]"   # the trim's unit diode
UNIT_FINGERS = 30                                      # its unit fingers (spice/trim_dac.spice)
PARENTS = ("spice/comparator.spice",)
RESULT = re.compile(r"^cal_result phase=(\d) trim=(\d+) hs=(\d) code=(\d+) lsb=(\d+)\s*$")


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


def body():
    d = run.run_dir()
    vdd = float(run.env("SIGNOFF_VDD"))
    run.write_spiceinit(d)
    vvp = run.build_vvp(d, ["benches/cal_wrap.sv", "rtl/tulsar_ctrl.sv"], "tulsar_cal_bench")
    g0, vb, step = dac()
    # the comparator's input-referred noise from .noise at this corner and draw
    vn, gain, _ = noise.input_noise_v(d)
    vbits = [f"v{i}" for i in range(VBITS - 1, -1, -1)]
    tbits = [f"t{i}" for i in range(6, -1, -1)]
    hv = 0.5 * vdd
    lines = run.deck_head(f"* tulsar cal bench at {run.env('SIGNOFF_CORNER')} (deck written by benches/cal.py)",
                          PARENTS)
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
              *run.control_head(),
              "* only what the figures use",
              f"save v(cal) v(done) v(cmp_en) v(phi_lat) {UNIT_DIODE}",
              f"tran 0.1n {tcross + CYCLES * TCLK:.4e} 0 1n",
              "rusage everything",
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
                for k in range(4)],
              ".endc", ".end"]
    log = run.ngspice(d, "\n".join(lines) + "\n", "cal")
    names = ["tcal", "tdone", "tcen", "tfirst", "iu_first", "iu_end"] + [f"iu_p{k}" for k in range(4)]
    m = fg.parse_meas(log, names)
    res = {}
    for ln in log.splitlines():
        if ln.strip().startswith("cal_error"):
            raise run.BenchError(ln.strip())
        mm = RESULT.match(ln.strip())
        if mm:
            p, t, h, c, lsb = (int(x) for x in mm.groups())
            if p in res:
                raise run.BenchError(f"phase {p} reported twice")
            res[p] = (t, h, c, lsb)
    if sorted(res) != [0, 1, 2, 3]:
        raise run.BenchError(f"phases reported: {sorted(res)}, expected 0..3")
    want = {1: 63, 2: 0, 3: 127}
    for p, t in want.items():
        if res[p][0] != t or res[p][1] != 1:
            raise run.BenchError(f"phase {p} ran at trim {res[p][0]} hs {res[p][1]}, not {t} hs 1")
    mid = 2 ** (VBITS - 1)
    off = {}
    for p, (t, h, c, lsb) in res.items():
        want_lsb = 2 ** (VBITS - PHASE_BITS[p]) if p else 1
        if lsb != want_lsb or c % lsb:
            raise run.BenchError(f"phase {p}: code {c} on a grid of {lsb}, expected {want_lsb}")
        lo, hi = (mid - 2 ** (NB0 - 1), mid + 2 ** (NB0 - 1) - 1) if p == 0 else (0, 2 ** VBITS - lsb)
        if c in (lo, hi):
            raise run.BenchError(f"phase {p}: offset outside the bench's window "
                                 f"{fg.offset_from_code(hi, mid, step) * 1e3:+.3f} .. "
                                 f"{fg.offset_from_code(lo, mid, step) * 1e3:+.3f} mV")
        off[p] = fg.offset_from_code(c // lsb, mid // lsb, step * lsb)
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
    cpu = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    print(f"# ngspice analysis time {cpu.group(1) if cpu else '?'} s (one core)")
    print(f"# comparator noise on inp: {vn * 1e6:.1f} uV rms (.noise estimate)")
    print(f"offset_after_mv = {off[0] * 1e3:.4f}")
    print(f"offset_before_mv = {off[1] * 1e3:.4f}")
    print(f"trim_range_mv = {reach * 1e3:.3f}")
    print(f"trim_settled_pct = {settled:.4f}")


if __name__ == "__main__":
    run.main(body)
