#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings.py  each block's shortest bench at the corner crossings
# ----------------------------------------------------------------------
# The specification asks, before the corners count as closed, for one run
# of each block's shortest bench at the crossings that its ranges allow:
# slow and cold, fast and hot at low supply, and passives against
# transistors. This runs them with signoff sim, outside CI, and writes
# every figure and row line that signoff prints to build/crossings.md.
#
#   python3 benches/crossings.py [--jobs N] [--benches a,b] [--crossings x,y]
#                                [--extra-benches p,q]
#
# The supply a deck reads is found in the deck itself: a deck that uses
# {vdd_lv} (the low-voltage mode) gets the crossing's supply as vdd_lv,
# any other deck as vdd. slice_read at a low-voltage supply (below 1.62 V)
# runs the low-voltage mode's 40 ns period.
#
# Hook for the short patterns: pass their bench names with --extra-benches
# (make crossings SHORT_PATTERNS="name_fast name_lv"), once they have a
# [[bench]] entry in signoff/vasram.toml. Each runs once per crossing like
# the others, and its supply is chosen the same way.
#
# signoff sim can set vdd, temp and any deck parameter with --at, and a
# corner's process with --corner, but not res and cap, which only a corner
# sets. The two crossings of devices against passives therefore use the
# corners ss_rclow and ff_rchigh of benches/crossings.toml, which includes
# signoff/vasram.toml and adds them. That file stays outside signoff/, so
# make test never runs it.

import argparse
import os
import re
import subprocess
import sys
import time

CONFIG = "benches/crossings.toml"
MAIN = "signoff/vasram.toml"

BENCHES = ["snm", "offset", "trim_step", "slice_read", "standby"]

# benches whose rows take mismatch samples; signoff sim would otherwise
# draw samples for every bench it is given --samples for
SAMPLED = {"snm", "offset"}

# name: (corner, temperature or None for the corner's own, supply or None,
#        what it is)
CROSSINGS = [
    ("ss_cold_1v62", "ss", -40, 1.62, "ss, -40 C, 1.62 V"),
    ("ss_cold_1v40", "ss", -40, 1.40, "ss, -40 C, 1.40 V"),
    ("ff_hot_1v40",  "ff",  85, 1.40, "ff, 85 C, 1.40 V"),
    ("fs_hot_1v40",  "fs",  85, 1.40, "fs, 85 C, 1.40 V"),
    ("sf_cold_1v98", "sf", -40, 1.98, "sf, -40 C, 1.98 V"),
    ("ss_rclow",     "ss_rclow",  None, None,
     "ss devices, res and cap low, -40 C, 1.62 V (vdd_lv 1.40 V)"),
    ("ff_rchigh",    "ff_rchigh", None, None,
     "ff devices, res and cap high, 85 C, 1.98 V"),
]


def bench_decks():
    """Bench name to deck path, from the [[bench]] entries of the main file."""
    decks = {}
    name = None
    for line in open(MAIN):
        m = re.match(r'\s*name\s*=\s*"([^"]+)"', line)
        if m:
            name = m.group(1)
        m = re.match(r'\s*deck\s*=\s*"([^"]+)"', line)
        if m and name:
            decks[name] = m.group(1)
    return decks


def supply_name(deck):
    try:
        text = open(deck).read()
    except OSError:
        return "vdd"
    return "vdd_lv" if "{vdd_lv}" in text else "vdd"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", default="2")
    ap.add_argument("--samples", default="30")
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--crossings", default=",".join(c[0] for c in CROSSINGS))
    ap.add_argument("--extra-benches", default="")
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--table", default="build/crossings.md")
    args = ap.parse_args()

    decks = bench_decks()
    benches = [b for b in args.benches.split(",") if b]
    benches += [b for b in args.extra_benches.split(",") if b]
    wanted = set(c for c in args.crossings.split(",") if c)
    crossings = [c for c in CROSSINGS if c[0] in wanted]
    os.makedirs(args.out, exist_ok=True)

    results = []
    for cname, corner, temp, vdd, about in crossings:
        for bench in benches:
            if bench not in decks:
                results.append((cname, about, bench, "", 0.0,
                                ["not run: no [[bench]] of this name in " + MAIN]))
                continue
            supply = supply_name(decks[bench])
            cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner,
                   "-j", args.jobs,
                   "--out", os.path.join(args.out, cname, bench)]
            if bench in SAMPLED:
                cmd += ["--samples", args.samples]
            if temp is not None:
                cmd += ["--at", "temp=%g" % temp]
            if vdd is not None:
                cmd += ["--at", "%s=%.2f" % (supply, vdd)]
                if bench == "slice_read" and vdd < 1.62:
                    cmd += ["--at", "t_period=40e-9"]
            log = os.path.join(args.out, cname, bench + ".log")
            os.makedirs(os.path.dirname(log), exist_ok=True)
            print("+ " + " ".join(cmd), flush=True)
            start = time.time()
            with open(log, "w") as f:
                rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
            took = time.time() - start
            lines = []
            for line in open(log):
                line = line.rstrip()
                # the bench's own figures, a summary of samples, row verdicts
                if line.startswith(bench + " ") and "sample" not in line.split(":")[0]:
                    lines.append(line)
                elif line.startswith("row ") or line.startswith("SIGNOFF"):
                    lines.append(line)
            if rc != 0:
                lines.append("signoff sim exit %d; see %s" % (rc, log))
            results.append((cname, about, bench, " ".join(cmd[2:]), took, lines))
            print("  %.0f s, exit %d" % (took, rc), flush=True)

    with open(args.table, "w") as f:
        f.write("# Crossing runs\n\n")
        f.write("Written by `make crossings` (benches/crossings.py) on %s. "
                "Each bench once at each crossing; the slice is simulated from its extraction, every other block from its schematic; snm and offset "
                "with %s mismatch samples (their rows' statistic).\n\n"
                % (time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), args.samples))
        f.write("| Crossing | Bench | Run time (s) | Figures and rows |\n")
        f.write("|---|---|---|---|\n")
        for cname, about, bench, cmd, took, lines in results:
            cell = "<br>".join(l.replace("|", "/") for l in lines) or "nothing printed"
            f.write("| %s (%s) | %s | %.0f | %s |\n" % (cname, about, bench, took, cell))
        f.write("\nCommands: `signoff sim %s BENCH --corner C --at ...` as logged "
                "under %s/CROSSING/BENCH.log.\n" % (CONFIG, args.out))
    print("wrote " + args.table)


if __name__ == "__main__":
    sys.exit(main())
