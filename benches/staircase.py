"""staircase bench: the whole tulsar macro on transistors converting an 8-step staircase.

Every analog block is a transistor subcircuit (spice/tulsar.spice); the controller
rtl/tulsar_ctrl.sv runs in ngspice through d_cosim (Icarus), joined by bridges with 0.15 ns
edges and 100 Ohm drivers. The supply ramps from 0 to vdd in 2 us and RST_N is released as
VDDA crosses 1.08 V, so calibration runs while the bias settles (the controller's 40-cycle
wait covers it). VIN is driven through 1 kOhm; each level changes two cycles after the
previous sampling instant and is held through its conversion. Levels: tests/cases.

The comparator's input-referred noise, estimated from a .noise run of its preamplifier at this
corner (python/tulsar_meas/noise.py), is injected as a seeded Gaussian current into stage 1's
load node, a new value each cycle, so that a balanced decision resolves as in silicon.

Prints: code_error_max (LSB), exact_misses (levels 0.3 LSB or more from a transition that did
not read exactly their ideal code), cal_cycles (reset release to CAL_DONE), i_vdda_ua and
i_vref_ua (averages over seven whole conversions, from the transient), noise_uv (the injected
noise, input-referred), and setting (1 when ngspice ran through on its first integration
setting).

model_diff_max: the same levels through the real-number model (model/tulsar_model.sv), whose
parameters come from block runs that this bench makes itself at its corner
(python/tulsar_meas/blocks.py: cdac_array's capacitors, the comparator's offset and trim step,
the tracking lag; the noise estimate above); the largest |model code - transistor code|.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from tulsar_meas import blocks  # noqa: E402
from tulsar_meas import codes as cd  # noqa: E402
from tulsar_meas import figures as fg  # noqa: E402
from tulsar_meas import model  # noqa: E402
from tulsar_meas import noise  # noqa: E402
from tulsar_meas import run  # noqa: E402

TCLK = 62.5e-9
T_EDGE0 = 20e-9        # first rising clock edge
T_RAMP = 2e-6          # supply ramp 0 -> vdd
WAIT_CAL = 68          # controller: 40 wait + 4 x 3 + 3 x 5 search edges to CAL_DONE, 2 more to the first sample
CONV = 16              # cycles a conversion
LEVELS = os.path.join(run.ROOT, "tests", "cases", "staircase_levels.txt")
PARENTS = ("spice/comparator.spice", "spice/cdac.spice", "spice/tulsar.spice")


def read_levels():
    vals = []
    for ln in open(LEVELS):
        ln = ln.split("#")[0].strip()
        if ln:
            vals.append(float(ln))
    if len(vals) != 8:
        raise run.BenchError(f"{LEVELS}: expected 8 levels, got {len(vals)}")
    return vals


def body():
    d = run.run_dir()
    vdd = float(run.env("SIGNOFF_VDD"))
    vref = float(run.env("SIGNOFF_VREF"))
    run.write_spiceinit(d)
    vvp = run.build_vvp(d, ["rtl/tulsar_ctrl.sv"], "tulsar_ctrl")
    # the comparator's noise, estimated from .noise at this corner, injected as a seeded current
    # into stage 1's load node (design notes: comparator noise)
    vn, gain, i_rms = noise.input_noise_v(d)
    levels = [x * vref / 1024 for x in read_levels()]
    n = len(levels)

    tcross = T_RAMP * 1.08 / vdd
    # first clock edge after the release, then the edge where the first conversion samples
    k0 = int((tcross - T_EDGE0) // TCLK) + 1
    t_samp0 = T_EDGE0 + (k0 + WAIT_CAL) * TCLK
    tstop = t_samp0 + n * CONV * TCLK + 2 * TCLK
    pwl = [(0.0, levels[0])]
    for i in range(1, n):
        t = t_samp0 + (i - 1) * CONV * TCLK + 2 * TCLK
        pwl += [(t, levels[i - 1]), (t + 5e-9, levels[i])]
    pwl_txt = " ".join(f"{t:.4e} {v:.6f}" for t, v in pwl)

    hv = 0.5 * vdd
    tbits = [f"t{i}" for i in range(6, -1, -1)]
    dbits = [f"d{i}" for i in range(9, -1, -1)]
    obits = [f"o{i}" for i in range(9, -1, -1)]
    drv = ["trk", "cmp_en"] + dbits + tbits + ["hs"]
    lines = run.deck_head(f"* tulsar staircase at {run.env('SIGNOFF_CORNER')} (deck written by benches/staircase.py)",
                          PARENTS)
    lines += [
        f"* bench supply 0 -> {vdd} V in 2 us through 0.5 Ohm; reference 1 Ohm; VIN through 1 kOhm",
        f"vvdda vdda_s 0 pwl(0 0 {T_RAMP:.4e} {vdd})",
        "rvdda vdda_s vdda 0.5",
        f"vvref vref_s 0 {vref}",
        "rvref vref_s vref 1",
        f"vvin vin_s 0 pwl({pwl_txt})",
        "rvin vin_s vin 1k",
    ] + run.clock_reset_lines(vdd, T_EDGE0, TCLK, tcross)
    lines += [
        "actl [dclk drst ddcmp] [" + " ".join("q" + x for x in drv) + " "
        + " ".join("q" + x for x in obits) + " qdrdy qcal] ctrl",
        # the compiled design by its name in the run folder, where ngspice runs: ngspice
        # lowercases the .model line, and a path with capitals would then name no file
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"]',
        "adrv [" + " ".join("q" + x for x in drv) + "] [" + " ".join("b" + x for x in drv) + "] dacb",
        "aout [" + " ".join("q" + x for x in obits) + " qdrdy qcal] [" + " ".join(obits) + " drdy cal] dacb",
        f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n)",
    ]
    lines += [f"r{x} b{x} {x} 100" for x in drv]
    lines += [f"rl{x} {x} 0 1meg" for x in obits + ["drdy", "cal"]]
    lines += ["xdut vdda 0 vref vin clk " + " ".join(drv) + " dcmp tulsar"]
    lines += [f"* comparator noise: {vn * 1e6:.1f} uV rms at the input (.noise estimate, preamplifier gain "
              f"{gain:.2f}), as {i_rms * 1e9:.3f} nA rms into ldp, a new value 1 ns after each rising CLK edge",
              noise.trrandom_source("inz", "0", "xdut.xcmp.ldp", i_rms, T_EDGE0 + 1e-9, TCLK)]
    meas = ["treset", "tcal"] + [f"ts{k}" for k in range(1, n + 1)] + [f"td{k}" for k in range(1, n + 1)]
    meas += [f"b{k}_{j}" for k in range(1, n + 1) for j in range(10)] + ["idd", "iref"]
    save = ["v(rst_n)", "v(cal)", "v(btrk)", "v(drdy)", "i(vvdda)", "i(vvref)"] + [f"v({x})" for x in obits]
    ctl = [*run.control_head(), "save " + " ".join(save), f"tran 0.1n {tstop:.4e} 0 0.5n",
           f"meas tran treset when v(rst_n)={hv} rise=1",
           f"meas tran tcal when v(cal)={hv} rise=1"]
    for k in range(1, n + 1):
        ctl += [f"meas tran ts{k} when v(btrk)={hv} fall={k}",
                f"meas tran td{k} when v(drdy)={hv} rise={k}",
                f"let tq = td{k} + 20n"]
        ctl += [f"meas tran b{k}_{j} find v(o{9 - j}) at=$&tq" for j in range(10)]
    ctl += [f"meas tran idd avg i(vvdda) from=$&ts1 to=$&ts{n}",
            f"meas tran iref avg i(vvref) from=$&ts1 to=$&ts{n}",
            "rusage time totiter traniter tranpoints accept rejected", ".endc", ".end"]
    # gear with the node shunts first: with plain gear this deck stops at ss_cold every time
    # (12.1 us, "timestep too small"), which cost a whole corner's run before the retry
    log = run.ngspice(d, "\n".join(lines + ctl) + "\n", "staircase", attempts=run.SHUNT_FIRST)
    v = fg.parse_meas(log, meas)

    samples = [v[f"ts{k}"] for k in range(1, n + 1)]
    strobes = [v[f"td{k}"] for k in range(1, n + 1)]
    pairs = fg.pair_conversions(samples, strobes)
    vins = [fg.pwl_value(pwl, s) for s, _ in pairs]
    codes = [fg.bits_to_code([v[f"b{k}_{j}"] for j in range(10)], vdd) for k in range(1, n + 1)]
    errs = fg.code_errors(vins, codes, vref)
    for vi, c, e in zip(vins, codes, errs):
        print(f"# level {vi * 1024 / vref:8.2f} LSB: code {c:4d}, error {e:+d}")
    print(f"code_error_max = {max(abs(e) for e in errs)}")
    misses, judged = cd.exact_misses(vins, codes, vref)
    print(f"# {judged} levels {cd.GUARD_LSB} LSB or more from a transition")
    print(f"exact_misses = {misses}")
    print(f"noise_uv = {vn * 1e6:.1f}")
    print(f"cal_cycles = {fg.cycles(v['treset'], v['tcal'], TCLK):.2f}")
    span = (n - 1) * CONV
    print(f"# current averages over {span} cycles, from the first to the last sampling instant")
    print(f"i_vdda_ua = {-v['idd'] * 1e6:.2f}")
    print(f"i_vref_ua = {-v['iref'] * 1e6:.2f}")

    # the real-number model on the same levels, from this bench's own block runs
    x0, step, _ = blocks.comparator(d)
    taus = blocks.tracking(d)
    caps = blocks.read_caps(d, "caps")
    model.write_params(os.path.join(d, "params.txt"), caps, x0, step, vn, taus, blocks.kelvin(), [
        f"tulsar model parameters at {run.env('SIGNOFF_CORNER')} (written by benches/staircase.py)",
        "capacitors: caps.log; comparator: cmpoffset.log, cmpnoise.log; tracking: tracking.log"])
    with open(os.path.join(d, "levels.txt"), "w") as fh:
        fh.write("".join(f"{x:.9f}\n" for x in vins))
    mvvp = model.build(d)
    trim, mcodes = model.parse_codes(model.simulate(d, mvvp, "params.txt", "model_levels.txt", "levels",
                                                    "+levels=levels.txt", "+tulsar_seed=1"))
    if len(mcodes) != len(codes):
        raise run.BenchError(f"the model converted {len(mcodes)} levels of {len(codes)}")
    print(f"# model: trim code {trim}; codes " + " ".join(str(c) for c in mcodes))
    print(f"model_diff_max = {max(abs(a - b) for a, b in zip(mcodes, codes))}")


if __name__ == "__main__":
    run.main(body)
