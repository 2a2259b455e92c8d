"""==========================================================================================
tulsar_meas.cputime -- CPU time of every bench run of a sign-off, for CI's report
Usage : python3 -m tulsar_meas.cputime DIR [DIR ...]   (from python/; DIR: a sign-off's output,
        build/signoff/NAME)
==========================================================================================
A run folder is one that holds run.log (a deck bench: ngspice's own 'Total analysis time', one
thread; ngspice times it by the clock, so it is the run's elapsed time, equal to its CPU time
only while no other job shares its core: two runs sharing one core each read twice their CPU
time) or command.log (a command bench: its last '# cpu_s = S' line, the CPU time (rusage) of
every simulator it ran, ngspice, Icarus, Verilator and the flow's tools;
python/tulsar_meas/run.py and benches/flow.py print it). Runs are grouped by their path below DIR less the run folder's
own name and the word 'spec' (so 'spec/cal/tt_sample_3' counts under 'cal', and a planted
fault's runs under the fault's folders). A run folder with no such figure is an error (the
report would leave a run out), except under a planted fault (faults/ in its path), where a
bench that the fault stopped is how it may be caught: such a run is counted and listed as
having no figure.
"""
import os
import re
import sys

_CPU = re.compile(r"^# cpu_s = ([0-9.]+)\s*$", re.M)
_NGSPICE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


class CpuError(Exception):
    """A run folder gave no CPU figure."""


def run_cpu(folder):
    """CPU seconds of one run folder (see the banner)."""
    cmd = os.path.join(folder, "command.log")
    deck = os.path.join(folder, "run.log")
    if os.path.isfile(cmd):
        found = _CPU.findall(open(cmd, errors="replace").read())
        if not found:
            raise CpuError(f"{cmd}: no '# cpu_s' line")
        return float(found[-1])
    if os.path.isfile(deck):
        found = _NGSPICE.findall(open(deck, errors="replace").read())
        if not found:
            raise CpuError(f"{deck}: no 'Total analysis time' line")
        return sum(float(x) for x in found)
    raise CpuError(f"{folder}: neither command.log nor run.log")


def collect(top):
    """{group: [seconds of each run]} for every run folder below top."""
    groups = {}
    for dirpath, _, files in os.walk(top):
        if "command.log" not in files and "run.log" not in files:
            continue
        rel = os.path.relpath(dirpath, top).split(os.sep)
        if "spec" not in rel[:-1]:
            continue    # not a bench's run (the sign-off's own tools write elsewhere)
        key = "/".join(x for x in rel[:-1] if x != "spec")
        try:
            cpu = run_cpu(dirpath)
        except CpuError:
            if rel[0] != "faults":
                raise
            cpu = None     # a planted fault's run that stopped before its figure
        groups.setdefault(key, []).append(cpu)
    return groups


def report(tops):
    """Report lines and the total seconds over every top folder; a top folder with no run, or
    one that is missing, is an error."""
    lines = ["seconds of one core a bench: command benches their CPU time (rusage), deck benches "
             "ngspice's analysis time (elapsed: CPU time while no other job shares the core)",
             f"{'bench':40s} {'runs':>5s} {'CPU s':>9s} {'longest s':>10s}"]
    total = 0.0
    for top in tops:
        if not os.path.isdir(top):
            raise CpuError(f"no sign-off output at {top}")
        groups = collect(top)
        if not groups:
            raise CpuError(f"no bench run below {top}")
        name = os.path.basename(os.path.normpath(top))
        for key in sorted(groups):
            runs = [x for x in groups[key] if x is not None]
            missing = len(groups[key]) - len(runs)
            total += sum(runs)
            line = (f"{name + ': ' + key:40s} {len(groups[key]):5d} {sum(runs):9.0f} "
                    f"{max(runs, default=0):10.0f}")
            if missing:
                line += f"   ({missing} run(s) stopped by the fault, no CPU figure)"
            lines.append(line)
    lines.append(f"{'sum':40s} {'':5s} {total:9.0f}   ({total / 60:.0f} core-minutes)")
    return lines, total


def main(argv):
    if not argv:
        print("usage: python3 -m tulsar_meas.cputime DIR [DIR ...]", file=sys.stderr)
        return 2
    try:
        lines, _ = report(argv)
    except (CpuError, ValueError) as e:
        print(f"cputime: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
