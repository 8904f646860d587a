#!/usr/bin/env python3
# ----------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from the benches' runs
# ----------------------------------------------------------------------
#   python3 benches/datasheet_plots.py READ_RUN SIGNOFF_RUN OUT_DIR
#
# READ_RUN is the run folder of slice_read at tt (signoff sim), whose deck
# is run again here to write the waves. SIGNOFF_RUN is the folder of a
# whole `signoff run signoff/vasram.toml`, from which come the pattern
# benches' access at each corner and the trim search's table of splits.

import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ss_temp_85", "ff", "sf", "fs"]
CORNER_LABELS = ["tt\n27 C", "ss\n-40 C", "ss\n85 C", "ff\n85 C", "sf\n-40 C", "fs\n85 C"]
READ_NODES = ["v(wl0)", "v(bl)", "v(blb)", "v(xslice.dl)", "v(xslice.dlb)",
              "v(sae)", "v(dout)"]
# first read of slice_read: its clock edge is at t0 = 1 ns
READ_WINDOW = (1e-9, 11e-9)
SIZE = (6.4, 3.6)


def fail(message):
    sys.stderr.write("datasheet_plots: %s\n" % message)
    sys.exit(1)


def save(figure, axes, out, name):
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------
# Read at tt
# ----------------------------------------------------------------------

def read_waves(run):
    with open(os.path.join(run, "run.sp")) as f:
        deck = f.read()
    start, end = deck.find(".control"), deck.find(".endc")
    if start < 0 or end < 0:
        fail("%s/run.sp has no control block" % run)
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "save " + " ".join(READ_NODES),
        "run",
        "set wr_singlescale",
        "wrdata read_waves.txt " + " ".join(READ_NODES),
        ""])
    with open(os.path.join(run, "read_waves.sp"), "w") as f:
        f.write(deck[:start] + control + deck[end:])
    result = subprocess.run(["ngspice", "-b", "read_waves.sp"], cwd=run,
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail("ngspice ended with %d on %s/read_waves.sp" % (result.returncode, run))

    columns = [[] for _ in range(len(READ_NODES) + 1)]
    with open(os.path.join(run, "read_waves.txt")) as f:
        for line in f:
            fields = line.split()
            if len(fields) != len(columns):
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                continue
            for column, value in zip(columns, values):
                column.append(value)
    if not columns[0]:
        fail("%s/read_waves.txt holds no waves" % run)
    return columns[0], dict(zip(READ_NODES, columns[1:]))


def plot_read(run, out):
    time, waves = read_waves(run)
    first = [i for i, t in enumerate(time) if READ_WINDOW[0] <= t <= READ_WINDOW[1]]
    ns = [1e9 * (time[i] - READ_WINDOW[0]) for i in first]

    def wave(node):
        return [waves[node][i] for i in first]

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    top, bottom = axes
    top.plot(ns, wave("v(wl0)"), label="WL0")
    top.plot(ns, wave("v(sae)"), label="SAE")
    top.plot(ns, wave("v(dout)"), label="DOUT")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=7)
    bottom.plot(ns, wave("v(bl)"), label="BL")
    bottom.plot(ns, wave("v(blb)"), label="BLB")
    bottom.plot(ns, wave("v(xslice.dl)"), label="DL")
    bottom.plot(ns, wave("v(xslice.dlb)"), label="DLB")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from the clock edge (ns)")
    bottom.legend(loc="lower right", fontsize=7, ncol=2)
    top.set_title("Read of a 0 through mux leg 0, tt, 1.80 V, 27 C (slice_read, extracted)",
                  fontsize=9)
    save(figure, axes, out, "read_tt.png")


# ----------------------------------------------------------------------
# Split against trim code, access against corner
# ----------------------------------------------------------------------

def plot_split(signoff_run, out):
    path = os.path.join(signoff_run, "spec", "trim_search", "ss", "splits.table")
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import trim_search
    try:
        table = trim_search.read_table(path)
    except trim_search.SearchError as error:
        fail(str(error))
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, label in (("fast", "fast, 1.62 V"), ("lv", "low-voltage, 1.40 V")):
        for temp, style in ((-40, "o-"), (85, "s--")):
            axis.plot(range(trim_search.CODES), table[mode][temp], style,
                      label="%s, %d C" % (label, temp))
    axis.axhline(trim_search.TARGET_MV, color="grey", linewidth=1)
    axis.axhline(100, color="red", linewidth=1)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("smallest split (mV)")
    axis.set_title("Split at SAE against TRIM code, ss (trim_search, extracted)", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, [axis], out, "split_trim.png")


def access(signoff_run, bench, corner):
    path = os.path.join(signoff_run, "spec", bench, corner, "post.log")
    try:
        with open(path) as f:
            text = f.read()
    except OSError:
        fail("cannot read %s" % path)
    found = re.findall(r"^access_ns = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail("%s holds %d access_ns lines" % (path, len(found)))
    return float(found[0])


def plot_access(signoff_run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    # no row runs the low-voltage mode at ss, 85 C
    for bench, label, skipped in (("pattern_fast", "fast mode", ()),
                                  ("pattern_lv", "low-voltage mode", ("ss_temp_85",))):
        places = [place for place, corner in enumerate(CORNERS) if corner not in skipped]
        values = [access(signoff_run, bench, CORNERS[place]) for place in places]
        axis.plot(places, values, "o-", label=label)
    axis.axhline(5.0, color="red", linewidth=1, label="fast-mode limit")
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNER_LABELS, fontsize=8)
    axis.set_ylabel("access, CLK to DOUT (ns)")
    axis.set_ylim(bottom=0)
    axis.set_title("Read access against corner (pattern benches, extracted slice)", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, [axis], out, "access_corners.png")


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: datasheet_plots.py READ_RUN SIGNOFF_RUN OUT_DIR\n")
        return 2
    read_run, signoff_run, out = argv[1:]
    plot_read(read_run, out)
    plot_split(signoff_run, out)
    plot_access(signoff_run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
