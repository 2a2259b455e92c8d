"""==========================================================================================
doc/plot_curves.py -- the datasheet's curves, drawn from the run folders of one sign-off run
Usage : python3 doc/plot_curves.py SPEC_DIR RUN_LABEL
        SPEC_DIR: build/signoff/tulsar/spec of that run (its benches' run folders)
Writes: doc/img/staircase.png, dnl_inl.png, spectrum.png, comparator.png, startup.png
        (generated; committed with this script). The core's layout, doc/img/comparator_core.png,
        is drawn by layout/plot_layout.py (make core-png).
==========================================================================================
Each plot names its run and view in its title. Needs numpy and matplotlib.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))
from tulsar_meas import adc  # noqa: E402

IMG = os.path.join(ROOT, "doc", "img")
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6.0, 3.6)


def need(path):
    if not os.path.isfile(path):
        sys.exit(f"plot_curves: missing {path}")
    return path


def wave(path):
    """wrdata columns: (t, v) pairs a vector; returns t and the values."""
    a = np.loadtxt(need(path))
    return a[:, 0], a[:, 1::2]


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(IMG, name), dpi=100)
    plt.close(fig)
    print(f"wrote doc/img/{name}")


def staircase(spec, label):
    fig, ax = plt.subplots(figsize=SIZE)
    pat = re.compile(r"^# level +([0-9.]+) LSB: code +(\d+)")
    for c, m in zip(CORNERS, ("o", "s", "^")):
        pts = [(float(a), int(b)) for a, b in
               (pat.match(ln).groups() for ln in open(need(os.path.join(spec, "staircase", c, "command.log")))
                if pat.match(ln))]
        x, y = zip(*pts)
        ax.plot(x, np.array(y) - np.floor(x), m, label=c, mfc="none")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("VIN (LSB of 1.0 V / 1024)")
    ax.set_ylabel("code - floor(1024 VIN / VREF)")
    ax.set_ylim(-1.5, 1.5)
    ax.set_title(f"staircase, 8 levels (transistors, extracted core); {label}", fontsize=8)
    ax.legend(fontsize=8)
    save(fig, "staircase.png")


def worst_seeds(log):
    m = None
    for ln in open(need(log)):
        m = re.match(r"^# worst draws: DNL (\d+), INL (\d+), SNDR (\d+) \(without the lag (\d+)\)", ln) or m
    if not m:
        sys.exit(f"plot_curves: no worst draws in {log}")
    return [int(g) for g in m.groups()]


def dnl_inl(spec, label):
    d = os.path.join(spec, "model", "tt")
    s_dnl, s_inl, _, _ = worst_seeds(os.path.join(d, "command.log"))
    fig, axs = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    for ax, seed, which in ((axs[0], s_dnl, 0), (axs[1], s_inl, 1)):
        t = [float(ln.split()[2]) for ln in open(need(os.path.join(d, f"dnl_{seed}.txt"))) if ln.startswith("trans")]
        v = adc.dnl_inl(t)[which]
        k = np.arange(1, 1023) if which == 0 else np.arange(1, 1024)
        ax.plot(k, v, lw=0.6)
        ax.set_ylabel(("DNL" if which == 0 else "INL") + f" (LSB), draw {seed}")
        ax.axhline(0, color="k", lw=0.5)
    axs[1].set_xlabel("code")
    axs[0].set_title(f"model at tt, worst capacitor draws, transitions by bisection; {label}", fontsize=8)
    save(fig, "dnl_inl.png")


def spectrum(spec, label):
    d = os.path.join(spec, "model", "tt")
    _, _, s_lag, s_nt = worst_seeds(os.path.join(d, "command.log"))
    fig, ax = plt.subplots(figsize=SIZE)
    for tag, seed, lw in (("notrack", s_nt, 0.8), ("lag", s_lag, 0.6)):
        c = [int(ln.split()[1]) for ln in open(need(os.path.join(d, f"sine_{tag}_{seed}.txt"))) if ln.startswith("code")]
        p = adc.spectrum_dbfs(c)
        f = np.arange(p.size) / len(c) * 1000.0
        ax.plot(f[1:], p[1:], lw=lw, label=f"{'with' if tag == 'lag' else 'without'} the tracking lag, "
                f"draw {seed}: SNDR {adc.sndr_db(c, 2039):.1f} dB")
    ax.set_xlabel("frequency (kHz), fs = 1 MHz")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-140, 5)
    ax.set_title(f"model at tt, 2039 cycles in 4096 conversions; {label}", fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    save(fig, "spectrum.png")


def comparator(spec, label):
    t, v = wave(os.path.join(spec, "comparator", "tt", "comparator_wave.txt"))
    sel = (t > 150e-9) & (t < 650e-9)
    fig, axs = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True)
    axs[0].plot(t[sel] * 1e9, (v[sel, 3] - v[sel, 4]) * 1e3, lw=0.8)
    axs[0].set_ylim(-1.5, 1.5)
    axs[0].set_ylabel("inp - inn (mV), clipped")
    axs[1].plot(t[sel] * 1e9, v[sel, 1] - v[sel, 2], lw=0.8, label="stage 2 out (s2p - s2n)")
    axs[1].plot(t[sel] * 1e9, v[sel, 0], lw=0.8, label="dcmp")
    axs[1].set_ylabel("V")
    axs[1].set_xlabel("time (ns)")
    axs[1].legend(fontsize=7)
    axs[0].set_title(f"comparator bench at tt, +/-0.5 mV trials after -/+0.5 V (extracted core); {label}", fontsize=8)
    save(fig, "comparator.png")


def startup(spec, label):
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        t, v = wave(os.path.join(spec, "startup", c, "startup_wave.txt"))
        i = (v[:, 1] - v[:, 2]) / 500e3
        ax.plot(t * 1e6, i * 1e6, lw=0.8, label=c)
    ax.set_xlabel("time (us); VDDA ramps 0 -> vdd in 10 us")
    ax.set_ylabel("NMOS mirror branch (uA)")
    ax.set_title(f"bias start-up (schematic); {label}", fontsize=8)
    ax.legend(fontsize=8)
    save(fig, "startup.png")


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    spec, label = argv[1], argv[2]
    os.makedirs(IMG, exist_ok=True)
    staircase(spec, label)
    dnl_inl(spec, label)
    spectrum(spec, label)
    comparator(spec, label)
    startup(spec, label)


if __name__ == "__main__":
    main(sys.argv)
