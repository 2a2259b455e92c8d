"""cal bench: start-up trim search of the comparator on transistors, and its offsets.

One ngspice session a sample (one mismatch draw), from a supply ramp (0 to VDDA in 2 us, RST_N
released as VDDA crosses 1.08 V): comparator (core and trim DAC), bias and the
transistor clkgen, with the controller rtl/tulsar_ctrl.sv and the bench sequencer
benches/cal_wrap.sv in d_cosim (Icarus). After reset the controller searches the trim code
with both inputs at vcm; the sequencer then finds the input offset four times by successive
approximation of inn, set by a 12-bit bench DAC (binary-weighted resistors from the bridges,
25 uV a code, about 1 kOhm source resistance, 2.4 pF on each input like vtop and vdum):
  offset_after_mv  : the code found, half-step unit on
  offset_before_mv : code 63 with the half-step unit on, the code nearest zero
  trim_range_mv    : smaller reach of codes 0 and 127, from the code-63 offset
Offsets are inp - inn at the decision threshold, in mV.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from tulsar_meas import figures as fg  # noqa: E402
from tulsar_meas import run  # noqa: E402

TCLK = 62.5e-9
T_EDGE0 = 20e-9
T_RAMP = 2e-6          # supply ramp 0 -> vdd; RST_N released as VDDA crosses 1.08 V
VBITS = 12
VSTEP = 25e-6          # bench input step
VH = 1.2               # bench DAC bridge level (its own supply, every corner)
RB = 1e3               # bench DAC: resistor to the offset source
VCM = 0.58             # input common mode (the macro's vcm)
SETTLE = 2             # cal_wrap.sv SETTLE_CYCLES
CYCLES = 67 + 1 + 4 * (SETTLE + VBITS) + 4   # controller search, hand-over, four phases, margin
PARENTS = ("spice/comparator.spice",)
RESULT = re.compile(r"^cal_result phase=(\d) trim=(\d+) hs=(\d) code=(\d+)\s*$")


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
    lines += run.clock_reset_lines(vdd, T_EDGE0, TCLK, tcross)
    lines += [
        "actl [dclk drst ddcmp] [" + " ".join("q" + x for x in tbits) + " qhs "
        + " ".join("q" + x for x in vbits) + " qcal qdone] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "atr [" + " ".join("q" + x for x in tbits) + " qhs qcal qdone] ["
        + " ".join("b" + x for x in tbits) + " bhs cal done] dacb",
        f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=0.15n t_fall=0.15n)",
        "avb [" + " ".join("q" + x for x in vbits) + "] [" + " ".join(vbits) + "] dacv",
        f".model dacv dac_bridge(out_low=0 out_high={VH} t_rise=0.15n t_fall=0.15n)",
        "* trim lines through 100 Ohm drivers",
    ]
    lines += [f"r{x} b{x} {x} 100" for x in tbits + ["hs"]]
    lines += ["rlcal cal 0 1meg", "rldone done 0 1meg",
              f"* bench input DAC on inn: bit i through {1 / g0:.6g} / 2^i Ohm, {RB:g} Ohm to {vb:.6f} V",
              f"vb vb_s 0 {vb:.9f}", f"rb vb_s inn {RB:g}"]
    lines += [f"rv{i} v{i} inn {1 / (g0 * 2 ** i):.9g}" for i in range(VBITS)]
    lines += [f"vinp inp_s 0 {VCM}", "rinp inp_s inp 1k",
              "* inputs loaded like vtop and vdum", "cinn inn 0 2.4p", "cinp inp 0 2.4p",
              "xbias vdda 0 vbn vbp bias",
              "rtrk vdda trk 100",
              "rcen vdda cmp_en 100",
              "xclk vdda 0 clk trk cmp_en phi_amp phi_ampb phi_lat phi_latb top_on top_onb in_on in_onb dac_en dac_enb clkgen",
              "* the sampler's and the DAC's switch gates stand as loads on clkgen's outputs",
              "ctop top_on 0 60f", "ctopb top_onb 0 60f", "cin in_on 0 80f", "cinb in_onb 0 80f",
              "cde dac_en 0 100f", "cdeb dac_enb 0 100f",
              "vvref vref_s 0 1.0", "rvref vref_s vref 1",
              "xcmp vdda 0 0 vref inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb "
              + " ".join(tbits) + " hs dcmp dcmpb comparator",
              "cdc dcmpb 0 5f",
              *run.control_head(), f"tran 0.1n {tcross + CYCLES * TCLK:.4e} 0 0.5n",
              f"meas tran tcal when v(cal)={hv} rise=1",
              f"meas tran tdone when v(done)={hv} rise=1",
              ".endc", ".end"]
    log = run.ngspice(d, "\n".join(lines) + "\n", "cal")
    fg.parse_meas(log, ["tcal", "tdone"])
    res = {}
    for ln in log.splitlines():
        m = RESULT.match(ln.strip())
        if m:
            p, t, h, c = (int(x) for x in m.groups())
            if p in res:
                raise run.BenchError(f"phase {p} reported twice")
            res[p] = (t, h, c)
    if sorted(res) != [0, 1, 2, 3]:
        raise run.BenchError(f"phases reported: {sorted(res)}, expected 0..3")
    want = {1: 63, 2: 0, 3: 127}
    for p, t in want.items():
        if res[p][0] != t or res[p][1] != 1:
            raise run.BenchError(f"phase {p} ran at trim {res[p][0]} hs {res[p][1]}, not {t} hs 1")
    off = {}
    for p, (t, h, c) in res.items():
        if c in (0, 2 ** VBITS - 1):
            raise run.BenchError(f"phase {p}: offset outside the bench's +/-{VSTEP * 2 ** (VBITS - 1) * 1e3:.1f} mV")
        off[p] = fg.offset_from_code(c, 2 ** (VBITS - 1), step)
    reach = fg.trim_reach(off[2], off[3], off[1])
    print(f"# trim code found {res[0][0]} (half step {res[0][1]}); input step {step * 1e6:.3f} uV")
    print(f"# offsets at code 0: {off[2] * 1e3:+.3f} mV, code 127: {off[3] * 1e3:+.3f} mV")
    print(f"offset_after_mv = {off[0] * 1e3:.4f}")
    print(f"offset_before_mv = {off[1] * 1e3:.4f}")
    print(f"trim_range_mv = {reach * 1e3:.3f}")


if __name__ == "__main__":
    run.main(body)
