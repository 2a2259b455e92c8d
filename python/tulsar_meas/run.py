"""Running ngspice for the command benches: the sign-off's environment, the controller built
from source, and one ngspice session in the run's own folder."""
import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# The XSPICE bridges' truncation tolerance for the benches with the controller in d_cosim.
# ngspice's default with bridges (1) made the transients too slow for CI; 7 and 5 stopped with
# "timestep too small; cause unrecorded" 1 to 3 ns after a CLK edge (staircase at tt and ss_cold,
# cal at ss_cold with mismatch); 3 ran through (design notes).
XTRTOL = 3


class BenchError(Exception):
    """The bench could not run; the caller exits non-zero."""


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return v


def run_dir():
    d = env("SIGNOFF_DIR")
    os.makedirs(d, exist_ok=True)
    return d


def header_lines():
    """The sign-off's model, seed, temperature and parameter lines (a file, or the lines)."""
    h = env("SIGNOFF_HEADER")
    if os.path.isfile(h):
        return f".include {h}\n"
    return h.rstrip("\n") + "\n"


def netlist_lines():
    n = env("SIGNOFF_NETLIST")
    if not os.path.isfile(n):
        raise BenchError(f"SIGNOFF_NETLIST is not a file: {n}")
    return f".include {n}\n"


def deck_head(title, parents):
    """First lines of a command bench's deck: title, the sign-off's header and netlist, and the
    parent subcircuits (project-relative paths)."""
    lines = [title, header_lines().rstrip("\n"), netlist_lines().rstrip("\n")]
    return lines + [f".include {os.path.join(ROOT, p)}" for p in parents]


def clock_reset_lines(vdd, t_edge0, tclk, t_rst):
    """CLK (0.2 ns edges through 50 Ohm, first rising edge at t_edge0), RST_N released at t_rst,
    and the input bridge that carries clk, rst_n and dcmp to the controller in d_cosim."""
    return [
        f"vclk clk_s 0 pulse(0 {vdd} {t_edge0 - 0.1e-9:.4e} 0.2n 0.2n {tclk / 2 - 0.2e-9:.4e} {tclk:.4e})",
        "rclk clk_s clk 50",
        f"vrst rst_n 0 pwl(0 0 {t_rst:.4e} 0 {t_rst + 0.2e-9:.4e} {vdd})",
        "aadc [clk rst_n dcmp] [dclk drst ddcmp] adcb",
        "* one threshold at half the supply: an adc_bridge with in_low < in_high passes a rising",
        "* edge as 0 -> X -> 1, and Icarus runs every posedge block twice (0 -> X and X -> 1)",
        f".model adcb adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f})",
    ]


def write_spiceinit(d):
    """ngspice start-up file of the run: one thread, and the kit's compiled device models."""
    osdi_dir = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set noinit"]
    for o in OSDI:
        p = os.path.join(osdi_dir, o)
        if not os.path.isfile(p):
            raise BenchError(f"compiled model missing: {p}")
        lines.append(f"osdi {p}")
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def build_vvp(d, sources, top, out="ctrl.vvp"):
    """Compile SystemVerilog sources (project-relative) with Icarus into the run folder."""
    vvp = os.path.join(d, out)
    cmd = ["iverilog", "-g2012", "-s", top, "-o", vvp] + [os.path.join(ROOT, s) for s in sources]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError("iverilog failed:\n" + r.stdout + r.stderr)
    return vvp


def ngspice(d, deck_text, name="run"):
    """Run one ngspice session on a deck in folder d; returns its log text."""
    deck = os.path.join(d, name + ".cir")
    log = os.path.join(d, name + ".log")
    with open(deck, "w") as fh:
        fh.write(deck_text)
    with open(log, "w") as lf:
        r = subprocess.run(["ngspice", "-b", deck], cwd=d, stdout=lf, stderr=subprocess.STDOUT)
    text = open(log).read()
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice failed (exit {r.returncode}) in {log}:\n" + "\n".join(bad[:10]))
    return text


def main(body):
    """Run a bench body; any failure to measure exits non-zero with the reason."""
    try:
        body()
    except Exception as e:  # noqa: BLE001 - every failure must fail the bench
        print(f"bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
