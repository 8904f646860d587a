#!/usr/bin/env python3
# ----------------------------------------------------------------------
# step_check.py  windowed pattern cuts against a 10 ps maximum step
# ----------------------------------------------------------------------
# Runs the 11-cycle cut of each pattern bench (gen_pattern.tcl -short)
# twice at each corner: as the bench runs it, with its tolerance windows
# and its own maximum step, and as the reference, at the tight tolerances
# throughout with bypass off and a 10 ps maximum step. Every figure of
# measure_pattern.tcl must agree within 1% of its base, and the table
# goes to build/step_check.md. A run that fails, a figure missing from
# either run or one out of its 1% fails the check (exit status 1).
#
#   python3 benches/step_check.py [--jobs N] [--modes fast,lv]
#                                 [--corners tt,ss,ff] [--kinds windowed]
#                                 [--table FILE]
#
# --kinds windowed reruns the windowed cuts alone, after a window has
# moved, and compares them with the reference runs already in
# build/step_check/runs.

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = "build/step_check"

# temperature of each corner's one run
CORNERS = {"tt": 27, "ss": -40, "ff": 85}

KINDS = {
    "windowed":  [],
    "reference": ["-maxstep", "10p", "-reference"],
}

# Figure and the base of its 1%: the reference's own value, the run's
# supply, or the reference's wordline open time. bit_errors must match.
FIGURES = [
    ("split_mv",      "value"),
    ("access_ns",     "value"),
    ("energy_pj",     "value"),
    ("bit_errors",    "equal"),
    ("bl_min_mv",     "supply"),
    ("wl_open_ns",    "value"),
    ("rwl_lead_ps",   "wordline"),
    ("latch_min_pct", "value"),
    ("row_end_ps",    "wordline"),
]

SHARE = 0.01


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def read_figures(text):
    """Figures printed as 'name = number' by measure_pattern.tcl."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^(\w+) = (\S+)$", line)
        if not match:
            raise ValueError("line %d: '%s' is not 'name = number'" % (number, line))
        figures[match.group(1)] = float(match.group(2))
    return figures


def compare(reference, windowed, supply):
    """Rows of (figure, reference, windowed, difference, allowed, base,
    verdict) for every figure; supply in V."""
    rows = []
    for name, base in FIGURES:
        ours = windowed.get(name)
        theirs = reference.get(name)
        if ours is None or theirs is None:
            missing = "reference" if theirs is None else "windowed"
            rows.append((name, theirs, ours, None, None, "no figure in the %s run" % missing,
                         "FAIL"))
            continue
        difference = ours - theirs
        if base == "equal":
            rows.append((name, theirs, ours, difference, 0.0, "equal counts",
                         "ok" if difference == 0 else "FAIL"))
            continue
        if base == "value":
            allowed = SHARE * abs(theirs)
            text = "1% of the reference"
        elif base == "supply":
            allowed = SHARE * 1e3 * supply
            text = "1%% of the supply, %.2f V" % supply
        else:
            if "wl_open_ns" not in reference:
                rows.append((name, theirs, ours, difference, None,
                             "no wl_open_ns in the reference run", "FAIL"))
                continue
            allowed = SHARE * 1e3 * reference["wl_open_ns"]
            text = "1%% of wl_open, %.1f ps" % (1e3 * reference["wl_open_ns"])
        verdict = "ok" if abs(difference) <= allowed else "FAIL"
        rows.append((name, theirs, ours, difference, allowed, text, verdict))
    return rows


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def generate(mode, kind):
    folder = "%s/%s" % (BUILD, kind)
    subprocess.run(["tclsh", "benches/gen_pattern.tcl", mode, "-short", "-dir", folder]
                   + KINDS[kind], cwd=ROOT, check=True)
    return folder


def simulate(mode, kind, corner):
    """One signoff sim of a cut."""
    folder = "%s/%s" % (BUILD, kind)
    name = "%s_%s_%s" % (kind, mode, corner)
    out = "%s/runs/%s" % (BUILD, name)
    log = os.path.join(ROOT, BUILD, "runs", name + ".log")
    usage = os.path.join(ROOT, BUILD, "runs", name + ".time")
    command = ["/usr/bin/time", "-f", "%U %S", "-o", usage,
               "signoff", "sim", "%s/%s.toml" % (folder, kind), "pattern_" + mode,
               "--corner", corner, "--at", "temp=%g" % CORNERS[corner], "--out", out]
    # signoff sim exits with 1 on a missed row (read_energy at every fast
    # run), so the run is judged by its waveform, which ngspice writes only
    # after the transient, and by measure_pattern.tcl, which fails on a
    # cut-short one.
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    try:
        return measure(mode, kind, corner)
    except Exception as error:
        raise RuntimeError("%s (signoff sim exit %d, see %s)" % (error, status, log))


def measure(mode, kind, corner):
    """Figures, supply in V, time points and CPU seconds (user and system
    of signoff sim and its ngspice) of one finished run."""
    folder = "%s/%s" % (BUILD, kind)
    name = "%s_%s_%s" % (kind, mode, corner)
    out = "%s/runs/%s" % (BUILD, name)
    usage = os.path.join(ROOT, BUILD, "runs", name + ".time")
    waves = glob.glob(os.path.join(ROOT, out, "spec", "pattern_" + mode, "*", "pattern.wave"))
    if len(waves) != 1:
        raise RuntimeError("%s: %d waveforms, not one" % (name, len(waves)))
    vectors = os.path.join(ROOT, folder, "pattern_%s.vec" % mode)
    measured = subprocess.run(["tclsh", "benches/measure_pattern.tcl", vectors, waves[0]],
                              cwd=ROOT, capture_output=True, text=True)
    if measured.returncode != 0:
        raise RuntimeError("%s: measure_pattern.tcl: %s" % (name, measured.stderr.strip()))

    # header line, then one line a time point; the supply from the last
    with open(waves[0]) as handle:
        names = handle.readline().split()
        points = 0
        last = ""
        for line in handle:
            if line.strip():
                points += 1
                last = line
    supply = float(last.split()[names.index("vdd")])
    with open(usage) as handle:
        user, system = handle.read().split()[-2:]
    return read_figures(measured.stdout), supply, points, float(user) + float(system)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def number(value):
    return "" if value is None else "%.6g" % value


def write_table(path, results, failures):
    lines = [
        "# Step check of the pattern benches",
        "",
        "Each pattern bench's 11-cycle cut (gen_pattern.tcl -short) ran as the bench "
        "runs it, with its tolerance windows, and as a reference at the tight "
        "tolerances throughout with bypass off and a 10 ps maximum step, on the "
        "same circuit. "
        "The runs are written by benches/step_check.py (make step-check).",
        "",
        "The runs took these time points and CPU seconds (user and system of signoff "
        "sim, nearly all of it ngspice).",
        "",
        "| Mode | Corner | Windowed points | Windowed CPU s | Reference points | "
        "Reference CPU s |",
        "|---|---|---|---|---|---|",
    ]
    for (mode, corner), result in sorted(results.items()):
        lines.append("| %s | %s | %d | %.0f | %d | %.0f |" % (
            mode, corner, result["windowed"][2], result["windowed"][3],
            result["reference"][2], result["reference"][3]))
    lines += [
        "",
        "Every figure is compared with the reference below. Difference is windowed "
        "less reference, and Allowed is 1% of the base given.",
        "",
        "| Mode | Corner | Figure | Reference | Windowed | Difference | Allowed | Base | "
        "Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (mode, corner), result in sorted(results.items()):
        for row in result["rows"]:
            name, theirs, ours, difference, allowed, base, verdict = row
            lines.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                mode, corner, name, number(theirs), number(ours), number(difference),
                number(allowed), base, verdict))
    if failures:
        lines += ["", "These runs failed:", ""] + ["- %s" % failure for failure in failures]
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--modes", default="fast,lv")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--kinds", default="windowed,reference")
    parser.add_argument("--table", default="build/step_check.md")
    args = parser.parse_args()

    modes = args.modes.split(",")
    corners = args.corners.split(",")
    kinds = args.kinds.split(",")
    for corner in corners:
        if corner not in CORNERS:
            parser.error("unknown corner '%s'" % corner)
    for kind in kinds:
        if kind not in KINDS:
            parser.error("unknown kind '%s'" % kind)
    os.makedirs(os.path.join(ROOT, BUILD, "runs"), exist_ok=True)
    for mode in modes:
        for kind in kinds:
            generate(mode, kind)

    # the low-voltage references first, as the longest runs
    jobs = [(mode, kind, corner) for mode in modes for kind in kinds for corner in corners]
    jobs.sort(key=lambda job: (job[1] != "reference", job[0] != "lv"))
    outcome = {}
    failures = []
    for mode in modes:
        for kind in set(KINDS) - set(kinds):
            for corner in corners:
                try:
                    outcome[(mode, kind, corner)] = measure(mode, kind, corner)
                except Exception as error:
                    failures.append("%s %s %s kept: %s" % (mode, kind, corner, error))
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(simulate, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                outcome[job] = future.result()
                print("%s %s %s done" % job, flush=True)
            except Exception as error:
                failures.append(str(error))
                print("%s %s %s failed: %s" % (job + (error,)), flush=True)

    results = {}
    for mode in modes:
        for corner in corners:
            windowed = outcome.get((mode, "windowed", corner))
            reference = outcome.get((mode, "reference", corner))
            if windowed is None or reference is None:
                continue
            results[(mode, corner)] = {
                "windowed": windowed, "reference": reference,
                "rows": compare(reference[0], windowed[0], reference[1])}
    write_table(args.table, results, failures)

    bad = [row for result in results.values() for row in result["rows"] if row[-1] != "ok"]
    print("%s: %d comparisons, %d out, %d runs failed" % (
        args.table, sum(len(r["rows"]) for r in results.values()), len(bad), len(failures)))
    return 1 if bad or failures else 0


if __name__ == "__main__":
    sys.exit(main())
