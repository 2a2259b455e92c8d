"""==========================================================================================
model bench -- the real-number model's figures at one corner, from this corner's block runs
Blocks  : bias, comparator_core, trim_dac (comparator offset, step, .noise); sampler, dac_sw,
          cdac_array, vcm (tracking lag); cdac_array (20 capacitor draws)
Prints  : dnl_lsb, inl_lsb, sndr_db, sndr_notrack_db; sfdr_db, thd_db, enob_bits near Nyquist
          and sndr_lf_db, sfdr_lf_db, thd_lf_db, enob_lf_bits at a low frequency; each
          parameter the model took, with the tracking lag's table as a comment line and its
          spread tau_spread_ns (and, from run.main, '# cpu_s': the CPU time of its runs)
==========================================================================================
1. Block runs at the corner the sign-off gives (python/tulsar_meas/blocks.py): the comparator's
   offset at zero trim current and its trim step (preamplifier held in its amplify state), its
   input-referred noise (.noise of the same, python/tulsar_meas/noise.py: an estimate), the
   tracking lag tau(v) through the 1 kOhm source, measured at the DAC's plates, charge-weighted
   (the plates' voltages weighted as the conversion weighs them, against the source; nine
   levels 0 .. 1 V, mean of a 1 V/us ramp up and down; tau_spread_ns is the largest minus the
   smallest of the nine), and 20 runs of cdac_array with the kit's capacitor mismatch on
   (seeds 1001 to 1020), each reading every unit, the bridge, the dummy and the wire loads.
   Each draw makes one parameter file (model/tulsar_analog.sv reads it, the lag as tau(v)).
2. The model (model/tulsar_model.sv: the controller rtl/tulsar_ctrl.sv and the analog part),
   built once with Verilator 5 in the run folder (python/tulsar_meas/model.py; it writes the
   same records as Icarus, some 20 times quicker), for each draw, after its own start-up trim
   search:
     DNL, INL  every transition 1..1023 by bisection of VIN, noise off (+tulsar_noiseless);
               endpoint fit (python/tulsar_meas/adc.py); worst |DNL| and |INL| of the draws
     SNDR      a sine of 2039 cycles in 4096 conversions (497.8 kHz at 1 MS/s), amplitude 0.98
               of half the reference about VREF / 2, with kT/C, comparator noise and 10 ps of
               jitter (seeded with the draw's seed), with the tracking lag: the worst of the
               draws (sndr_db); and that draw again, with the same noise, without the lag
               (sndr_notrack_db)
     SFDR, THD, ENOB  of the same records: the worst of the draws each (lowest SFDR and ENOB,
               highest THD; adc.py gives their definitions: THD over harmonics 2 to 5, aliased)
     *_lf      the same four figures of a sine of 67 cycles in 4096 conversions (16.4 kHz),
               with the same amplitude, noise and lag: the worst of the draws each
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from tulsar_meas import adc  # noqa: E402
from tulsar_meas import blocks  # noqa: E402
from tulsar_meas import figures  # noqa: E402
from tulsar_meas import model  # noqa: E402
from tulsar_meas import noise  # noqa: E402
from tulsar_meas import run  # noqa: E402

N_FFT = 4096
CYCLES = 2039           # near Nyquist: 497.8 kHz at 1 MS/s
CYCLES_LF = 67          # low frequency, prime: 16.4 kHz
AMP = 0.98


def sine(d, sim, params, seed, tag, cycles=CYCLES, *extra):
    """Spectral figures (adc.spectral) of the model's sine record of the given cycles on one
    draw (noise seeded with the draw's seed)."""
    _, codes = model.parse_codes(model.simulate(
        d, sim, params, f"sine_{tag}_{seed}.txt", "sine", f"+n={N_FFT}", f"+cycles={cycles}",
        f"+amp={AMP}", f"+tulsar_seed={seed}", *extra))
    if len(codes) != N_FFT:
        raise run.BenchError(f"sine run of draw {seed}: {len(codes)} codes")
    return adc.spectral(codes, cycles)


def body():
    d = run.run_dir()
    corner = run.env("SIGNOFF_CORNER")
    run.write_spiceinit(d)
    x0, step, x63 = blocks.comparator(d)
    vn, gain, _ = noise.input_noise_v(d)
    taus = blocks.tracking(d)
    spread = figures.tau_spread(taus)      # checked now: a bad table fails before the model runs
    temp_k = blocks.kelvin()
    sim = model.build_verilator(d)
    draws = []
    for seed in blocks.UNIT_SEEDS:
        caps = blocks.read_caps(d, f"caps_{seed}", seed)
        p = f"params_{seed}.txt"
        model.write_params(os.path.join(d, p), caps, x0, step, vn, taus, temp_k, [
            f"tulsar model parameters at {corner}, capacitor draw {seed} (written by benches/model.py)",
            "capacitors: cdac_array with the capacitor library's mismatch on (caps_%d.log)" % seed,
            "comparator: cmpoffset.log (offset, step), cmpnoise.log (.noise estimate); tracking: tracking.log"])
        trim, trans = model.parse_transitions(model.simulate(d, sim, p, f"dnl_{seed}.txt", "dnl",
                                                             "+tulsar_noiseless"))
        dnl, inl = adc.dnl_inl(trans)
        units = [c for _, c in caps["units"]]
        hf = sine(d, sim, p, seed, "lag")
        lf = sine(d, sim, p, seed, "lf", CYCLES_LF)
        draws.append({"seed": seed, "dnl": adc.worst(dnl), "inl": adc.worst(inl), "trim": trim,
                      "sndr": hf["sndr"], "hf": hf, "lf": lf, "caps": caps, "params": p,
                      "unit_mean": sum(units) / len(units), "n_units": len(units)})
        print(f"# draw {seed}: {len(units)} units, trim {trim}, DNL {draws[-1]['dnl']:+.3f} LSB, "
              f"INL {draws[-1]['inl']:+.3f} LSB, SNDR {draws[-1]['sndr']:.2f} dB")
        print(f"# draw {seed} spectra: {CYCLES}/{N_FFT} SFDR {hf['sfdr']:.2f} dB, THD {hf['thd']:.2f} dBc, "
              f"ENOB {hf['enob']:.3f}; {CYCLES_LF}/{N_FFT} SNDR {lf['sndr']:.2f} dB, "
              f"SFDR {lf['sfdr']:.2f} dB, THD {lf['thd']:.2f} dBc, ENOB {lf['enob']:.3f}")
    w_dnl = max(draws, key=lambda r: abs(r["dnl"]))
    w_inl = max(draws, key=lambda r: abs(r["inl"]))
    w_sndr = draws[adc.worst_index([r["sndr"] for r in draws], low_is_worse=True)]
    # the same draw, the same noise, without the tracking lag: what the lag costs
    nt = sine(d, sim, w_sndr["params"], w_sndr["seed"], "notrack", CYCLES, "+tulsar_notrack")["sndr"]
    # the spectral figures: the worst of the draws, each on its own
    spec = {}
    for band in ("hf", "lf"):
        for k, low in (("sndr", True), ("sfdr", True), ("thd", False), ("enob", True)):
            r = draws[adc.worst_index([x[band][k] for x in draws], low_is_worse=low)]
            spec[band, k] = (r[band][k], r["seed"])
    print(f"# worst draws: DNL {w_dnl['seed']}, INL {w_inl['seed']}, SNDR {w_sndr['seed']} "
          f"(without the lag {w_sndr['seed']})")
    print(f"dnl_lsb = {abs(w_dnl['dnl']):.4f}")
    print(f"inl_lsb = {abs(w_inl['inl']):.4f}")
    print(f"sndr_db = {w_sndr['sndr']:.2f}")
    print(f"sndr_notrack_db = {nt:.2f}")
    print("# spectral figures, each the worst of the draws (draw): "
          + ", ".join(f"{k}{'_lf' if b == 'lf' else ''} {spec[b, k][1]}" for b, k in spec))
    print(f"sfdr_db = {spec['hf', 'sfdr'][0]:.2f}")
    print(f"thd_db = {spec['hf', 'thd'][0]:.2f}")
    print(f"enob_bits = {spec['hf', 'enob'][0]:.3f}")
    print(f"sndr_lf_db = {spec['lf', 'sndr'][0]:.2f}")
    print(f"sfdr_lf_db = {spec['lf', 'sfdr'][0]:.2f}")
    print(f"thd_lf_db = {spec['lf', 'thd'][0]:.2f}")
    print(f"enob_lf_bits = {spec['lf', 'enob'][0]:.3f}")
    print("# the model's parameters at this corner (capacitors: mean of the 20 draws)")
    n = len(draws)
    print(f"unit_ff = {sum(r['unit_mean'] for r in draws) / n * 1e15:.3f}")
    for k in ("bridge", "dummy", "cpar_top", "cpar_lsb", "cpar_dum"):
        print(f"{k}_ff = {sum(r['caps'][k] for r in draws) / n * 1e15:.3f}")
    print(f"units = {draws[0]['n_units']}")
    print(f"offset_mv = {x0 * 1e3:.4f}")
    print(f"# offset at code 63 with the half step on: {x63 * 1e3:+.4f} mV")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"noise_uv = {vn * 1e6:.1f}")
    print(f"# preamplifier gain in the noise run: {gain:.2f}")
    print(f"jitter_ps = {model.JITTER_S * 1e12:.1f}")
    print("# tau table at the plates (charge-weighted), ns: "
          + ", ".join(f"{v:.3f} V {t * 1e9:.3f}" for v, t in sorted(taus.items())))
    for v, tag in ((0.0, "0"), (0.5, "05"), (1.0, "1")):
        print(f"tau{tag}_ns = {taus[v] * 1e9:.3f}")
    print(f"tau_spread_ns = {spread * 1e9:.3f}")


if __name__ == "__main__":
    run.main(body)
