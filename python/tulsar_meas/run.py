"""Running ngspice for the command benches: the sign-off's environment, the controller built
from source, and one ngspice session in the run's own folder."""
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# The XSPICE bridges' truncation tolerance for the benches with the controller in d_cosim.
# ngspice's default with bridges (1) made the transients too slow for CI; 7 and 5 stopped with
# "timestep too small; cause unrecorded" 1 to 3 ns after a CLK edge (staircase at tt and ss_cold,
# cal at ss_cold with mismatch); 3 ran through (design notes).
XTRTOL = 3
# Settings tried in turn, each placed right after '.control', when ngspice stops with
# "timestep too small" (and only then); gear with the Sparse solver is the configuration's.
# With gear alone, 5 of 60 cal runs and the staircase at ss_cold stopped so, each while the
# latch resolved a near-balanced decision 1 to 3 ns after a falling CLK edge. Each setting
# moves the time points, and with them where such a decision lands: trap ran 3 of the 4 cal
# decks tried through, gear with a 1e12 Ohm shunt on every node (1 pA at 1 V) 4 of 5, trap with
# the KLU solver the one that both stopped on (design notes).
ATTEMPTS = (
    ("gear", []),
    ("trap", ["option method=trap"]),
    ("trap, KLU", ["option method=trap", "option klu"]),
    ("gear, rshunt 1e12", ["option rshunt=1e12"]),
)
# The same settings with the shunts first, for the staircase bench (design notes).
SHUNT_FIRST = ATTEMPTS[3:] + ATTEMPTS[:3]


def control_head():
    """First lines of a d_cosim bench's control section."""
    return [".control", f"set xtrtol={XTRTOL}"]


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


def build_vvp(d, sources, top, out="ctrl.vvp", params=None):
    """Compile SystemVerilog sources (project-relative) with Icarus into the run folder; params:
    {NAME: value} overrides of the top module's parameters."""
    vvp = os.path.join(d, out)
    cmd = ["iverilog", "-g2012", "-s", top, "-o", vvp]
    cmd += [f"-P{top}.{k}={v}" for k, v in (params or {}).items()]
    cmd += [os.path.join(ROOT, s) for s in sources]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError("iverilog failed:\n" + r.stdout + r.stderr)
    return vvp


def with_control_lines(deck_text, extra):
    """The deck with lines added right after its '.control' line."""
    if not extra:
        return deck_text
    lines = deck_text.split("\n")
    if ".control" not in lines:
        raise BenchError("the deck has no .control line")
    k = lines.index(".control") + 1
    return "\n".join(lines[:k] + list(extra) + lines[k:])


def ngspice(d, deck_text, name="run", attempts=ATTEMPTS):
    """Run the deck in folder d with ngspice; returns the log text of the run that went through.
    A stop with "timestep too small" runs it again with the next setting of attempts (its deck
    and log named NAME_tryK); any other failure, or the last setting's, raises BenchError. A
    retry is printed as a '#' line naming what stopped before."""
    stops = []
    for k, (label, extra) in enumerate(attempts, 1):
        stem = name if k == 1 else f"{name}_try{k}"
        deck = os.path.join(d, stem + ".cir")
        log = os.path.join(d, stem + ".log")
        with open(deck, "w") as fh:
            fh.write(with_control_lines(deck_text, extra))
        with open(log, "w") as lf:
            r = subprocess.run(["ngspice", "-b", deck], cwd=d, stdout=lf, stderr=subprocess.STDOUT)
        text = open(log).read()
        lines = text.replace("\r", "\n").splitlines()
        small = [ln.strip() for ln in lines if "timestep too small" in ln.lower()]
        bad = [ln for ln in lines if ln.lower().startswith(("error", "fatal"))] + small
        if r.returncode == 0 and not bad:
            if stops:
                print(f"# ngspice ran through with {label} (attempt {k}); before: " + "; ".join(stops))
            # the setting it ran through on, 1 for the configuration's own (a project row)
            print(f"setting = {k}")
            return text
        if not small or k == len(attempts):
            raise BenchError(f"ngspice failed (exit {r.returncode}) in {log}:\n" + "\n".join(bad[:10]))
        # in the bench's own words: ngspice's message stays in that attempt's log
        at = re.search(r"time = ([0-9.eE+-]+)", small[0])
        stops.append(f"{label} stopped at t = {at.group(1) if at else '?'} s, its step below "
                     f"ngspice's least ({stem}.log)")
    raise BenchError("no ngspice attempt was given")


def cpu_children_s():
    """CPU time (user + system, s) of every process this one has run and waited for."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(body):
    """Run a bench body; any failure to measure exits non-zero with the reason. A run that goes
    through ends with a comment line '# cpu_s = S': the CPU time of the simulators it ran
    (ngspice, Icarus, Verilator and its compiler, the flow's tools), which make times adds up."""
    try:
        body()
    except Exception as e:  # noqa: BLE001 - every failure must fail the bench
        print(f"bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"# cpu_s = {cpu_children_s():.1f}")
