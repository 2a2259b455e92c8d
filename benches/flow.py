"""flow bench: the controller rtl/tulsar_ctrl.sv through the kit's stock OpenROAD flow.

What it runs, on one core, all inside $SIGNOFF_DIR (nothing under the project's tree) but for
Yosys's scratch files, which go to a short folder under /tmp that is removed at the end:
  1. OpenROAD-flow-scripts, platform ihp-sg13g2, configured by flow/config.mk and
     flow/constraint.sdc: `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk finish` (synthesis
     by Yosys through slang, floorplan, placement, clock tree, global and detailed routing,
     filler cells, OpenRCX extraction, GDS by KLayout).
  2. The flow's KLayout deck (sg13g2_minimal) on the flow's GDS, twice: without its density
     rules (counted) and with them (printed, not counted; see below).
  3. OpenSTA (in openroad) on the routed database 6_final.odb with the flow's SPEF (OpenRCX,
     the platform's extraction rules, one nominal RC corner), the committed SDC, propagated
     clocks and a 5 % derate (early 0.95, late 1.05), one Liberty corner a session: slow
     (1.08 V, 125 C), then fast (1.32 V, -40 C).
Not run: LVS, the flow's metal fill (USE_FILL), IHP's full DRC deck (only the flow's minimal
one), and RC corners (the nominal SPEF serves both Liberty corners).

Figures (name = number on stdout; lines starting with '#' are comments):
  violations       : detailed routing's DRC count (5_route_drc.rpt, checked against the
                     router's final count) + nets violating the antenna rule (the flow's
                     check_antennas after routing) + the KLayout deck's count without density
                     rules + Liberty slew, capacitance and fanout violations at either corner
  worst_slack_ns   : worst of setup (recovery included) and hold (removal is false-pathed for
                     the asynchronous reset, flow/constraint.sdc) over both corners
  setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
  route_drc, antenna_nets, klayout_drc, electrical_violations: the parts of violations
  density_open     : the deck's global density rules (Activ, GatPoly, Metal1..TopMetal2 and
                     their fill rules), which the macro meets only with the chip's own fill
  cells, area_um2  : standard cells and their area after the flow, filler cells left out
  die_area_um2, utilization_pct, registers
Any failed step, time-out, missing report or unparsed figure exits non-zero.
"""
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import tempfile
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
PLATFORM_DIR = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")
DRC_DECK = os.path.join(PLATFORM_DIR, "drc", "sg13g2_minimal.lydrc")
LIBERTY = {   # timed in this order, one session each
    "slow": os.path.join(PLATFORM_DIR, "lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": os.path.join(PLATFORM_DIR, "lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
}
DERATE_EARLY, DERATE_LATE = 0.95, 1.05
# Time-outs within the 15 minutes that signoff gives the bench; the flow took about 3 min
FLOW_TIMEOUT_S = 540
DRC_TIMEOUT_S = 90
STA_TIMEOUT_S = 60
TMPDIR_MAX = 30         # Yosys's ABC hung with TMPDIR of 36 characters and more, not with 35


class BenchError(Exception):
    """A step failed, or a report is missing or cannot be read."""


def run(cmd, log, timeout, env, cwd):
    """Run cmd with its output in log; a non-zero exit or a time-out is an error. The command
    runs in a session of its own, so that a time-out ends its children too."""
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, stdin=subprocess.DEVNULL, stdout=f, stderr=subprocess.STDOUT,
                             env=env, cwd=cwd, start_new_session=True)
        try:
            p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise BenchError(f"{cmd[0]} timed out after {timeout} s (log {log})")
    if p.returncode != 0:
        raise BenchError(f"{' '.join(cmd[:3])} ... exited {p.returncode} (log {log})")
    with open(log) as f:
        return f.read()


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing report: {path}")
    with open(path) as f:
        return f.read()


def last_int(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise BenchError(f"{what}: not found")
    return int(found[-1])


def number(x, what, limit=1e6):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise BenchError(f"{what}: not a number: {x!r}")
    if not math.isfinite(v) or abs(v) > limit:
        raise BenchError(f"{what}: out of range: {x!r}")
    return v


def route_drc(reports, logs):
    """Detailed routing's violations: the report's entries, which must equal the router's
    final count in its log."""
    listed = len(re.findall(r"^\s*violation type:", read(os.path.join(reports, "5_route_drc.rpt")),
                            re.M))
    final = last_int(r"DRT-0199\]\s+Number of violations = (\d+)",
                     read(os.path.join(logs, "5_2_route.log")), "router's violation count")
    if listed != final:
        raise BenchError(f"5_route_drc.rpt lists {listed} violations, the router counted {final}")
    return final


def antenna_nets(logs):
    """Nets that break the antenna rule after routing (the flow's last check_antennas)."""
    return last_int(r"ANT-0002\] Found (\d+) net violations",
                    read(os.path.join(logs, "5_2_route.log")), "antenna check")


def klayout_drc(gds, out, env, density):
    """The flow's KLayout deck on the GDS; with density False, its density rules are off."""
    tag = "density" if density else "nodensity"
    log = run(["klayout", "-b", "-r", DRC_DECK, "-rd", f"in_gds={gds}",
               "-rd", f"report_file={os.path.join(out, f'drc_{tag}.lyrdb')}",
               "-rd", f"densityRules={'true' if density else 'false'}"],
              os.path.join(out, f"drc_{tag}.log"), DRC_TIMEOUT_S, env, out)
    return last_int(r"^Number of DRC errors: (\d+)", log, f"KLayout DRC ({tag})")


STA_TCL = r"""
# Timing of the routed tulsar controller at one Liberty corner (written by benches/flow.py)
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
read_spef {spef}

proc figure {{name value}} {{ puts "TULSAR_STA $name $value" }}

# Drivers without parasitics: only those whose net has no load (the tree's dummy loads) may be.
with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set loaded 0
set unread 0
foreach line [split $annotation "\n"] {{
    set name [string trim $line]
    if {{$name eq "" || [string match "Found *" $name]}} continue
    set pin [get_pins -quiet $name]
    if {{[llength $pin] == 0}} {{ incr unread; continue }}
    set net [get_nets -quiet -of_objects $pin]
    # an unconnected output gives the null object, spelt NULL
    if {{[llength $net] == 0 || $net eq "NULL"}} continue
    set ends [expr {{[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}}]
    if {{$ends > 1}} {{ incr loaded }}
}}
figure unannotated_loaded $loaded
figure unannotated_unread $unread

with_output_to_variable setup {{ check_setup -verbose }}
figure check_setup_lines [llength [lsearch -all -inline -not [split $setup "\n"] ""]]

figure setup_ns [sta::time_sta_ui [sta::worst_slack_cmd max]]
figure hold_ns [sta::time_sta_ui [sta::worst_slack_cmd min]]
figure setup_tns_ns [sta::time_sta_ui [sta::total_negative_slack_cmd max]]
figure hold_tns_ns [sta::time_sta_ui [sta::total_negative_slack_cmd min]]
figure setup_endpoints_failing [sta::endpoint_violation_count max]
figure hold_endpoints_failing [sta::endpoint_violation_count min]
# The counts below crash this OpenROAD unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators > {checks}
figure slew_violations [sta::max_slew_violation_count]
figure cap_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]
figure registers [llength [all_registers]]
report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {paths}
report_checks -path_delay min -group_path_count 3 -fields {{slew cap fanout}} -digits 3 >> {paths}
figure done 1
"""

STA_KEYS = ("unannotated_loaded", "unannotated_unread", "check_setup_lines", "setup_ns", "hold_ns",
            "setup_tns_ns", "hold_tns_ns", "setup_endpoints_failing", "hold_endpoints_failing",
            "slew_violations", "cap_violations", "fanout_violations", "registers", "done")


def sta(corner, results, out, env):
    """One OpenSTA session at one Liberty corner: {key: float}."""
    script = os.path.join(out, f"sta_{corner}.tcl")
    with open(script, "w") as f:
        f.write(STA_TCL.format(lib=LIBERTY[corner], odb=os.path.join(results, "6_final.odb"),
                               sdc=SDC, spef=os.path.join(results, "6_final.spef"),
                               early=DERATE_EARLY, late=DERATE_LATE,
                               checks=os.path.join(out, f"sta_{corner}_checks.rpt"),
                               paths=os.path.join(out, f"sta_{corner}_paths.rpt")))
    log = run(["openroad", "-no_init", "-exit", "-threads", "1", script],
              os.path.join(out, f"sta_{corner}.log"), STA_TIMEOUT_S, env, out)
    found = dict(re.findall(r"^TULSAR_STA (\w+) (\S+)\s*$", log, re.M))
    missing = [k for k in STA_KEYS if k not in found]
    if missing:
        raise BenchError(f"STA at {corner}: not printed: {', '.join(missing)}")
    fig = {k: number(found[k], f"STA {corner} {k}") for k in STA_KEYS}
    if fig["unannotated_loaded"] or fig["unannotated_unread"]:
        raise BenchError(f"STA at {corner}: loaded nets without parasitics "
                         f"({fig['unannotated_loaded']:.0f}, {fig['unannotated_unread']:.0f} unread)")
    if fig["check_setup_lines"]:
        raise BenchError(f"STA at {corner}: check_setup is not clean (log {log})")
    return fig


def metrics(logs):
    """The flow's own final figures (6_report.json)."""
    try:
        m = json.loads(read(os.path.join(logs, "6_report.json")))
    except json.JSONDecodeError as e:
        raise BenchError(f"6_report.json: {e}")
    keys = {"cells": "finish__design__instance__count__stdcell",
            "area_um2": "finish__design__instance__area__stdcell",
            "die_area_um2": "finish__design__die__area",
            "utilization": "finish__design__instance__utilization__stdcell"}
    missing = [v for v in keys.values() if v not in m]
    if missing:
        raise BenchError("6_report.json lacks " + ", ".join(missing))
    return {k: number(m[v], k, 1e9) for k, v in keys.items()}


def main():
    start = time.monotonic()
    out = os.environ.get("SIGNOFF_DIR")
    if not out:
        raise BenchError("SIGNOFF_DIR is not set")
    out = os.path.abspath(out)
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for path in (CONFIG, SDC, DRC_DECK, *LIBERTY.values()):
        if not os.path.isfile(path):
            raise BenchError(f"missing: {path}")
    work = os.path.join(out, "orfs")
    home = os.path.join(out, "home")
    shutil.rmtree(work, ignore_errors=True)    # never read a previous run's results
    os.makedirs(work)
    os.makedirs(home, exist_ok=True)
    # Yosys's ABC hangs when TMPDIR is 36 characters or longer (design notes), so its
    # scratch folders go to a short folder under /tmp, removed at the end.
    tmp = tempfile.mkdtemp(prefix="tulsar-flow-", dir="/tmp")
    if len(tmp) > TMPDIR_MAX:
        raise BenchError(f"scratch folder {tmp} is longer than {TMPDIR_MAX} characters")
    try:
        figures(out, work, home, tmp, start)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)


def figures(out, work, home, tmp, start):
    # A clean environment: no variable of the caller's can reach the flow's configuration.
    env = {"PATH": os.environ.get("PATH", "/usr/local/bin:/usr/bin:/bin"), "HOME": home,
           "LANG": "C.UTF-8", "LC_ALL": "C.UTF-8", "TMPDIR": tmp}

    run(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], os.path.join(out, "flow_make.log"), FLOW_TIMEOUT_S, env, out)
    t_flow = time.monotonic() - start
    sub = os.path.join("ihp-sg13g2", "tulsar_ctrl", "base")
    results = os.path.join(work, "results", sub)
    reports = os.path.join(work, "reports", sub)
    logs = os.path.join(work, "logs", sub)
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(results, name)):
            raise BenchError(f"the flow wrote no {name}")

    drc_route = route_drc(reports, logs)
    ant = antenna_nets(logs)
    gds = os.path.join(results, "6_final.gds")
    drc_kl = klayout_drc(gds, out, env, density=False)
    drc_all = klayout_drc(gds, out, env, density=True)
    if drc_all < drc_kl:
        raise BenchError(f"KLayout DRC: {drc_all} with density rules, {drc_kl} without")
    timing = {c: sta(c, results, out, env) for c in LIBERTY}
    m = metrics(logs)

    electrical = sum(int(timing[c][k]) for c in LIBERTY
                     for k in ("slew_violations", "cap_violations", "fanout_violations"))
    worst = min(min(f["setup_ns"], f["hold_ns"]) for f in timing.values())
    wall = time.monotonic() - start

    print("# flow: ORFS make finish, ihp-sg13g2, flow/config.mk, one core; "
          f"flow {t_flow:.0f} s")
    print("# timing: openroad on 6_final.odb + 6_final.spef (OpenRCX, nominal RC), "
          f"flow/constraint.sdc, derate {DERATE_EARLY}/{DERATE_LATE}, propagated clocks, "
          "one Liberty corner a session")
    print("# violations = route_drc + antenna_nets + klayout_drc (density rules off) "
          "+ electrical_violations (slew, cap, fanout at slow and fast)")
    print(f"violations = {drc_route + ant + drc_kl + electrical}")
    print(f"worst_slack_ns = {worst:.4f}")
    for c in LIBERTY:
        print(f"setup_slack_{c}_ns = {timing[c]['setup_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {timing[c]['hold_ns']:.4f}")
    print(f"route_drc = {drc_route}")
    print(f"antenna_nets = {ant}")
    print(f"klayout_drc = {drc_kl}")
    print(f"electrical_violations = {electrical}")
    print(f"density_open = {drc_all - drc_kl}")
    print(f"cells = {m['cells']:.0f}")
    print(f"registers = {timing['slow']['registers']:.0f}")
    print(f"area_um2 = {m['area_um2']:.1f}")
    print(f"die_area_um2 = {m['die_area_um2']:.1f}")
    print(f"utilization_pct = {100 * m['utilization']:.1f}")
    print(f"# wall time {wall:.0f} s ({wall / 60:.1f} min)")
    # CPU time of every tool the flow ran (make, Yosys, OpenROAD, KLayout), for make times
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s = {r.ru_utime + r.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        sys.exit(1)
