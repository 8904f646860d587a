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
#                                [--extra-benches p,q] [--styles DIR]
#
# The supply a deck reads is found in the deck itself: a deck that uses
# {vdd_lv} (the low-voltage mode) gets the crossing's supply as vdd_lv,
# any other deck as vdd. slice_read below 1.62 V runs its low-voltage mode
# (lv = 1: vdd_lv and the 40 ns period), and its fast mode otherwise.
#
# The short patterns: --extra-benches names benches of the configuration
# that `gen_pattern.tcl fast|lv -short` writes (--short-config, default
# build/short/short.toml: signoff/vasram.toml with pattern_fast and
# pattern_lv on their 11-cycle cuts). They run through build/crossings/
# short.toml, which includes it and adds the two corners of
# benches/crossings.toml. Each runs once per crossing like the others, and
# its supply is chosen the same way; its label in the table ends in _short.
# The fast mode's short pattern is not run below 1.62 V, where the fast
# mode is not specified.
#
# Every bench runs as one signoff sim with one ngspice (-j 1); --jobs of
# them run at once, the short patterns first.
#
# signoff sim can set vdd, temp and any deck parameter with --at, and a
# corner's process with --corner, but not res and cap, which only a corner
# sets. The two crossings of devices against passives therefore use the
# corners ss_rclow and ff_rchigh of benches/crossings.toml, which includes
# signoff/vasram.toml and adds them. That file stays outside signoff/, so
# make test never runs it.
#
# A corner's res and cap do not reach the slice's extracted wiring, which
# signoff writes as fixed capacitors. The wiring crossings therefore take
# the slice from `signoff extract` (build/extracted/slice.spice) and give
# each capacitor its value from Magic's extraction of the same layout in
# the kit's maximum (wiring high) or minimum (wiring low) capacitance
# style, written by make wiring-scale under --styles. The result goes to a
# copy of the configuration as the slice's netlist
# (build/crossings/wiring_LEVEL.toml, and wiring_LEVEL_short.toml for the
# short patterns). Only the benches that hold the slice run there:
# slice_read in both modes, and the short patterns. A run rewrites the
# sections of --table (corner crossings, wiring crossings) that it runs and
# keeps the other.

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time

CONFIG = "benches/crossings.toml"
MAIN = "signoff/vasram.toml"
SHORT_CONFIG = "build/crossings/short.toml"
EXTRACTED = "build/extracted/slice.spice"
SLICE_CONFIG = "signoff/slice.toml"

# the temperatures of the crossing corners that carry their own (the short
# patterns run at that temperature alone)
CORNER_TEMPS = {"ss_rclow": -40, "ff_rchigh": 85}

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

# wiring level: Magic's extraction style and its folder under --styles
STYLES = {"high": ("ngspice(hrhc)", "max"), "low": ("ngspice(lrlc)", "min")}
NOMINAL = "nominal"

# nets whose capacitance section 2 prints at each level
SHOWN_NETS = ["BL", "BLB", "BLN", "BLBN", "Q", "Q_N", "SAE", "PRE_N", "WL0"]

# name: (corner, temperature, fast-mode supply or None, low-voltage supply,
#        wiring, what it is)
WIRING_CROSSINGS = [
    ("ss_wire_high",      "ss", -40, 1.62, 1.40, "high",
     "ss devices, -40 C, 1.62 / 1.40 V, wiring high"),
    ("ss_wire_low",       "ss", -40, 1.62, 1.40, "low",
     "ss devices, -40 C, 1.62 / 1.40 V, wiring low"),
    ("ff_wire_high",      "ff",  85, 1.98, 1.98, "high",
     "ff devices, 85 C, 1.98 V, wiring high"),
    ("ff_wire_low",       "ff",  85, 1.98, 1.98, "low",
     "ff devices, 85 C, 1.98 V, wiring low"),
    ("fs_wire_high",      "fs",  85, 1.62, 1.40, "high",
     "fs devices, 85 C, 1.62 / 1.40 V, wiring high"),
    ("ff_1v40_wire_high", "ff",  85, None, 1.40, "high",
     "ff devices, 85 C, 1.40 V, wiring high"),
]

# what a run not yet ended shows in the table
RUNNING = "still running when the table was written"

# benches that hold the slice
WIRING_BENCHES = ["slice_read", "pattern_fast", "pattern_lv"]

# the slice as signoff/vasram.toml draws it
SLICE_CELL = re.compile(r'\[\[cell\]\][ \t]*\nname[ \t]*=[ \t]*"slice"[ \t]*\n'
                        r'layout[ \t]*=[ \t]*"[^"]*"[ \t]*\nparasitics[ \t]*=[ \t]*"c"[ \t]*\n')


def bench_decks(path):
    """Bench name to deck path, from the [[bench]] entries of a configuration."""
    decks = {}
    name = None
    for line in open(path):
        m = re.match(r'\s*name\s*=\s*"([^"]+)"', line)
        if m:
            name = m.group(1)
        m = re.match(r'\s*deck\s*=\s*"([^"]+)"', line)
        if m and name:
            decks[name] = m.group(1)
    return decks


def write_short_config(short_config):
    """The short patterns' configuration with the two crossing corners."""
    corners = open(CONFIG).read().split('include = "signoff/vasram.toml"', 1)[1]
    os.makedirs(os.path.dirname(SHORT_CONFIG), exist_ok=True)
    with open(SHORT_CONFIG, "w") as f:
        f.write("# generated by benches/crossings.py: %s with the corners of %s\n"
                % (short_config, CONFIG))
        f.write('include = "%s"\n%s' % (short_config, corners))


def extract_slice():
    """The slice's extraction, written by signoff extract."""
    rc = subprocess.call(["signoff", "extract", MAIN, "slice"])
    if rc != 0 or not os.path.exists(EXTRACTED):
        sys.exit("signoff extract %s slice failed (exit %d)" % (MAIN, rc))
    return EXTRACTED


def farads(text):
    """A capacitance as signoff (3.2e-16) or Magic (0.32f, a bare 0) writes it."""
    scale = 1e-15 if text.endswith("f") else 1.0
    try:
        value = float(text[:-1] if scale != 1.0 else text) * scale
    except ValueError:
        return None
    return value if 0 <= value < float("inf") else None


def read_netlist(path):
    """Ports, devices and capacitors of one flat subcircuit."""
    ports, devices, capacitors = None, [], []
    for number, line in enumerate(open(path), 1):
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0][0].upper()
        if fields[0].lower() == ".subckt" and ports is None and len(fields) >= 2:
            ports = fields[2:]
        elif fields[0].lower() == ".ends" and ports is not None:
            break
        elif key == "X" and len(fields) >= 6 and "=" not in "".join(fields[1:6]):
            devices.append((fields[0], tuple(fields[1:5]), tuple(fields[5:])))
        elif key == "C" and len(fields) == 4 and farads(fields[3]) is not None:
            capacitors.append((fields[0], fields[1], fields[2], farads(fields[3])))
        else:
            sys.exit("%s:%d: unread line: %s" % (path, number, line.strip()))
    if ports is None or not devices or not capacitors:
        sys.exit("%s: no subcircuit, devices or capacitors" % path)
    return ports, devices, capacitors


def pair_values(path, capacitors, names=None, against=EXTRACTED):
    """Capacitance of each unordered net pair, under NAMES if given."""
    values = {}
    for _, first, second, value in capacitors:
        if names is not None:
            if first not in names or second not in names:
                sys.exit("%s: net %s of a capacitor matches no net of %s"
                         % (path, first if first not in names else second, against))
            first, second = names[first], names[second]
        pair = tuple(sorted((first, second)))
        values[pair] = values.get(pair, 0.0) + value
    return values


def match_nets(ports, devices, magic_devices, path, against=EXTRACTED):
    """Each net of Magic's flat extraction named as in signoff's.

    The ports keep their label in both netlists. A device of signoff's
    extraction is bound to the one device of Magic's with the same model and
    sizes whose terminals agree with every net bound so far, and its other
    terminals are bound with it; parallel copies (the same terminals) are
    interchangeable. Device order plays no part, and a device with no or
    several candidates that differ stops the match.
    """
    names = dict((port, port) for port in ports)
    taken = set(ports)
    left = list(devices)
    spare = list(magic_devices)

    def binding(terminals, candidate):
        local = {}
        for net, other in zip(terminals, candidate):
            known = names.get(other, local.get(other))
            if known is None:
                if net in taken or net in local.values():
                    return None
                local[other] = net
            elif known != net:
                return None
        return local

    while left:
        progress = False
        for device in list(left):
            fits = [(other, binding(device[1], other[1])) for other in spare
                    if other[2] == device[2]]
            fits = [(other, local) for other, local in fits if local is not None]
            if not fits or len(set(other[1] for other, _ in fits)) > 1:
                continue
            other, local = fits[0]
            names.update(local)
            taken.update(local.values())
            left.remove(device)
            spare.remove(other)
            progress = True
        if not progress:
            sys.exit("%s: %d devices of %s match no single device, first %s %s"
                     % (path, len(left), against, left[0][0], " ".join(left[0][1])))
    if spare:
        sys.exit("%s: %d devices more than %s" % (path, len(spare), against))
    return names


def wiring_slice(extracted, nominal, style, level, out):
    """signoff's extraction with each capacitor's value from STYLE.

    signoff's extraction and Magic's flat extractions come from the same
    GDS, but only the ports carry the same names, so the nets are bound
    through the devices (match_nets) and the capacitors by net pair. The
    nominal style's capacitors must then give signoff's own values, pair
    for pair, which proves the binding and the extraction settings; the
    kit style must hold the same devices and net pairs as the nominal one,
    under the same names, since Magic names a net by its position.
    """
    ports, devices, capacitors = read_netlist(extracted)
    _, nominal_devices, nominal_capacitors = read_netlist(nominal)
    _, style_devices, style_capacitors = read_netlist(style)
    names = match_nets(ports, devices, nominal_devices, nominal, extracted)
    if sorted(style_devices) != sorted(nominal_devices):
        sys.exit("%s: the devices differ from %s" % (style, nominal))

    own = pair_values(extracted, capacitors)
    if len(own) != len(capacitors):
        sys.exit("%s: a net pair has more than one capacitor" % extracted)
    nominal_values = pair_values(nominal, nominal_capacitors, names, extracted)
    style_values = pair_values(style, style_capacitors, names, extracted)
    if set(style_values) != set(nominal_values):
        sys.exit("%s: net pairs differ from %s: %s" % (style, nominal, " ".join(
            "-".join(p) for p in sorted(set(style_values) ^ set(nominal_values))[:3])))

    # Magic writes a capacitor that nets to nothing as a bare 0, and signoff
    # leaves it out; a kit style must not give such a pair a value.
    for pair, value in sorted(nominal_values.items()):
        if pair in own:
            if abs(value - own[pair]) > 1e-4 * own[pair] + 1e-21:
                sys.exit("%s: %s-%s is %.6g F against %.6g F in %s"
                         % (nominal, pair[0], pair[1], value, own[pair], extracted))
        elif value > 0 or style_values[pair] > 0:
            sys.exit("%s: %s-%s has no capacitor in %s" % (
                nominal if value > 0 else style, pair[0], pair[1], extracted))
    missing = [pair for pair in own if pair not in nominal_values]
    if missing:
        sys.exit("%s: %s-%s has no capacitor in %s" % (extracted, missing[0][0], missing[0][1], nominal))

    path = os.path.join(out, "wiring", "slice_%s.spice" % level)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("* generated by benches/crossings.py: %s with each capacitor from %s\n"
                % (extracted, style))
        for line in open(extracted):
            fields = line.split()
            if fields and fields[0][0] in "Cc":
                line = "%s %s %s %.6g\n" % (fields[0], fields[1], fields[2],
                                             style_values[tuple(sorted(fields[1:3]))])
            f.write(line)
    return path, own, dict((pair, style_values[pair]) for pair in own)


def net_totals(values):
    """Each net's capacitance, the sum over the pairs it is in."""
    totals = {}
    for pair, value in values.items():
        for net in pair:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def slice_row():
    """The slice's own row on slice_read, as its configuration gives it."""
    rows = re.findall(r'(?ms)^\[\[spec\]\]\nname\s*=\s*"slice_split"\n.*?(?=^\s*$|^#|\Z)',
                      open(SLICE_CONFIG).read())
    if len(rows) != 1:
        sys.exit("%s: the row slice_split found %d times" % (SLICE_CONFIG, len(rows)))
    return rows[0].rstrip("\n") + "\n"


def write_wiring_config(source, path, netlist, about, row=""):
    """A copy of SOURCE with the slice given as NETLIST, and ROW added."""
    text = open(source).read()
    cells = SLICE_CELL.findall(text)
    if len(cells) != 1:
        sys.exit("%s: the slice's [[cell]] (layout, parasitics c) found %d times" % (source, len(cells)))
    text = SLICE_CELL.sub('[[cell]]\nname    = "slice"\nnetlist = "%s"\n' % netlist, text)
    with open(path, "w") as f:
        f.write("# generated by benches/crossings.py: %s with %s\n" % (source, about))
        f.write(text)
        if row:
            f.write("\n# the slice's own row, from %s\n%s" % (SLICE_CONFIG, row))


def supply_name(deck):
    try:
        text = open(deck).read()
    except OSError:
        return "vdd"
    return "vdd_lv" if "{vdd_lv}" in text else "vdd"


def corner_jobs(crossings, benches, extra, decks, short_decks, args):
    jobs = []
    for cname, corner, temp, vdd, about in crossings:
        for bench in benches:
            short = bench in extra
            config = SHORT_CONFIG if short else CONFIG
            deck_of = short_decks if short else decks
            if bench not in deck_of:
                jobs.append((cname, about, bench, None,
                             "not run: no [[bench]] of this name in "
                             + (args.short_config if short else MAIN)))
                continue
            supply = supply_name(deck_of[bench])
            label = bench + ("_short" if short else "")
            if short and supply == "vdd" and vdd is not None and vdd < 1.62:
                jobs.append((cname, about, label, None,
                             "not run: the fast mode is specified from 1.62 V"))
                continue
            cmd = ["signoff", "sim", config, bench, "--corner", corner,
                   "-j", "1",
                   "--out", os.path.join(args.out, cname, label)]
            if bench in SAMPLED:
                cmd += ["--samples", args.samples]
            if temp is not None:
                cmd += ["--at", "temp=%g" % temp]
            elif short:
                # the corner's own temperature only, not the rows' other ends
                cmd += ["--at", "temp=%g" % CORNER_TEMPS[corner]]
            if vdd is not None and bench == "slice_read":
                # lv selects the deck's mode, and with it supply and period
                if vdd < 1.62:
                    cmd += ["--at", "lv=1", "--at", "vdd_lv=%.2f" % vdd]
                else:
                    cmd += ["--at", "vdd=%.2f" % vdd]
            elif vdd is not None:
                cmd += ["--at", "%s=%.2f" % (supply, vdd)]
            log = os.path.join(args.out, cname, label + ".log")
            jobs.append((cname, about, label, cmd, log))
    return jobs


def wiring_jobs(crossings, benches, extra, configs, short_configs, args):
    """slice_read in both modes and the short patterns, at each wiring crossing."""
    jobs = []
    for cname, corner, temp, fast, low, level, about in crossings:
        runs = []
        if "slice_read" in benches:
            runs.append(("slice_read", "slice_read", configs[level],
                         None if fast is None else ["--at", "lv=0", "--at", "vdd=%.2f" % fast]))
            runs.append(("slice_read", "slice_read_lv", configs[level],
                         ["--at", "lv=1", "--at", "vdd_lv=%.2f" % low]))
        for bench in extra:
            supply = "vdd_lv" if bench == "pattern_lv" else "vdd"
            volts = low if supply == "vdd_lv" else fast
            runs.append((bench, bench + "_short", short_configs[level],
                         None if volts is None else ["--at", "%s=%.2f" % (supply, volts)]))
        for bench, label, config, at in runs:
            if at is None:
                jobs.append((cname, about, label, None,
                             "not run: the fast mode is specified from 1.62 V"))
                continue
            cmd = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1",
                   "--out", os.path.join(args.out, cname, label),
                   "--at", "temp=%g" % temp] + at
            jobs.append((cname, about, label, cmd, os.path.join(args.out, cname, label + ".log")))
    return jobs


def figures(lines, bench):
    """name = value pairs of the bench's own lines."""
    found = []
    for line in lines:
        if line.startswith(bench + " ") and ":" in line:
            pairs = {}
            for item in line.split(":", 1)[1].split(","):
                name, _, value = item.strip().partition("=")
                try:
                    pairs[name] = float(value)
                except ValueError:
                    pass
            found.append(pairs)
    return found


def wiring_summary(results):
    """One line a wiring crossing: the figures that rows judge, and every miss."""
    table = ["| Crossing | slice_read split, fast / lv (mV) | read errors | "
             "slice_read access, fast / lv (ns) | pattern split, fast / lv (mV) | "
             "bit errors, fast / lv | pattern access, fast / lv (ns) | Rows missed, runs failed |",
             "|---|---|---|---|---|---|---|---|"]
    crossings = []
    for result in results:
        if result[0] not in crossings:
            crossings.append(result[0])
    for cname in crossings:
        runs = {r[2]: r for r in results if r[0] == cname}

        def figure(label, name, pick):
            if label not in runs:
                return "not run"
            bench = runs[label][2].replace("_short", "").replace("slice_read_lv", "slice_read")
            values = [f[name] for f in figures(runs[label][5], bench) if name in f]
            if not values:
                if runs[label][5] == [RUNNING]:
                    return "running"
                return "not run" if runs[label][3] == "" else "no figure"
            return "%g" % pick(values)

        def pair(name, pick, first, second):
            return "%s / %s" % (figure(first, name, pick), figure(second, name, pick))

        misses = []
        for label, run in runs.items():
            items = [l.split(":")[0][4:] for l in run[5] if l.startswith("row ") and ", met" not in l]
            items += [l.split(";")[0] for l in run[5] if l.startswith("signoff sim exit")]
            if items:
                misses.append("%s: %s" % (label, "; ".join(items)))
        table.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
            cname,
            pair("split_mv", min, "slice_read", "slice_read_lv"),
            pair("read_errors", max, "slice_read", "slice_read_lv"),
            pair("access_ns", max, "slice_read", "slice_read_lv"),
            pair("split_mv", min, "pattern_fast_short", "pattern_lv_short"),
            pair("bit_errors", max, "pattern_fast_short", "pattern_lv_short"),
            pair("access_ns", max, "pattern_fast_short", "pattern_lv_short"),
            "<br>".join(misses) or "none"))
    return "\n".join(table) + "\n"


def wiring_misses(results):
    """Sentences on the runs that printed no figure and the rows missed."""
    silent = []
    missed = {}
    for cname, about, label, cmd, took, lines in results:
        if not cmd:
            continue
        bench = label.replace("_short", "").replace("slice_read_lv", "slice_read")
        if not figures(lines, bench):
            silent.append("%s at %s" % (label, cname))
        for line in lines:
            m = re.match(r"row (\S+), (?!met)[^:]*: (\S+ \S+) \(([^)]*)\)", line)
            if m:
                missed.setdefault(m.group(1), []).append(
                    "%s (%s, %s against %s)" % (cname, label, m.group(2), m.group(3)))
            elif line.startswith("row ") and ", met" not in line:
                missed.setdefault(line.split(",")[0][4:], []).append("%s (%s)" % (cname, label))
    running = ["%s at %s" % (label, cname) for cname, about, label, cmd, took, lines in results
               if lines == [RUNNING]]
    text = ("Every run printed its figures. " if not silent else
            "No figure was printed by %s. " % ", ".join(silent))
    if running:
        text = ("Still running when this table was written: %s. " % ", ".join(running)
                + text.replace("Every run", "Every run that ended"))
    if missed:
        text += "Rows missed: " + "; ".join(
            "%s at %s" % (row, ", ".join(places)) for row, places in sorted(missed.items())) + "."
    else:
        text += "No row was missed in the runs that ended." if running else "No row was missed."
    return text + "\n"


def run_table(results):
    rows = ["| Crossing | Bench | Run time (s) | Figures and rows |", "|---|---|---|---|"]
    for cname, about, bench, cmd, took, lines in results:
        cell = "<br>".join(l.replace("|", "/") for l in lines) or "nothing printed"
        rows.append("| %s (%s) | %s | %.0f | %s |" % (cname, about, bench, took, cell))
    return "\n".join(rows) + "\n"


def corner_section(results, args):
    return ("## 1. Corner crossings\n\n"
            "Written by `make crossings` (benches/crossings.py) on %s. "
            "Each bench once at each crossing; the slice is simulated from its extraction, every other block from its schematic; snm and offset "
            "with %s mismatch samples (their rows' statistic).\n\n"
            % (time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), args.samples)
            + run_table(results)
            + "\nCommands: `signoff sim %s BENCH --corner C --at ...` (the short "
            "patterns through %s) as logged under %s/CROSSING/BENCH.log.\n"
            % (CONFIG, SHORT_CONFIG, args.out))


def level_table(levels):
    """Capacitance of the whole slice and of its main nets at each level."""
    nominal = levels["nominal"]
    totals = dict((level, net_totals(values)) for level, values in levels.items())
    rows = ["| Net | Nominal (fF) | Wiring high (fF) | Change | Wiring low (fF) | Change |",
            "|---|---|---|---|---|---|"]

    def row(name, base, high, low):
        rows.append("| %s | %.2f | %.2f | %+.1f%% | %.2f | %+.1f%% |" % (
            name, base * 1e15, high * 1e15, 100 * (high / base - 1),
            low * 1e15, 100 * (low / base - 1)))

    row("whole slice", *[sum(levels[level].values()) for level in ("nominal", "high", "low")])
    for net in SHOWN_NETS:
        row(net, *[totals[level][net] for level in ("nominal", "high", "low")])

    text = "\n".join(rows) + "\n\n"
    for level in ("high", "low"):
        ratios = [levels[level][pair] / value for pair, value in nominal.items()
                  if value > 0 and levels[level][pair] > 0]
        zero = [pair for pair, value in levels[level].items() if value == 0 and nominal[pair] > 0]
        text += ("At wiring %s the %d capacitors take %.2f to %.2f times their nominal value"
                 % (level, len(nominal), min(ratios), max(ratios)))
        if zero:
            text += (", except %s (%.2f aF nominal), which the %s style writes as 0" % (
                ", ".join("-".join(pair) for pair in zero),
                sum(nominal[pair] for pair in zero) * 1e18, STYLES[level][0]))
        text += ". "
    return text.rstrip() + "\n"


def wiring_section(results, levels, args):
    return ("## 2. Wiring crossings\n\n"
            "Written by `make crossings` (benches/crossings.py) on %s. "
            "The slice's extraction (%s, from `signoff extract`) is simulated at two wiring levels "
            "against the devices of the corners below, each at one temperature and the supplies given. "
            "At wiring high each of its capacitors takes the value that Magic extracts for the same net pair "
            "of the same layout in the PDK's maximum capacitance style, %s, and at wiring low in the minimum "
            "style, %s (make wiring-scale). No value is scaled or rounded. "
            "The nets are matched through the devices, and the nominal style must reproduce every capacitor "
            "of signoff's extraction before a level is written. Every other block is the schematic. "
            "slice_read runs in both modes (lv = 0 from vdd with a 10 ns period, lv = 1 from vdd_lv with 40 ns), "
            "and the 11-cycle cuts of both pattern benches run in their own modes. "
            "slice_read is held to the slice's own row (slice_split of %s, at least 100 mV), "
            "which the wiring configurations add. "
            "The other short benches hold no slice and are not run here.\n\n"
            "The capacitance of the whole slice and of its main nets at each level, each net's being the sum "
            "of every capacitor on it, is given in the following table.\n\n"
            % (time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), EXTRACTED,
               STYLES["high"][0], STYLES["low"][0], SLICE_CONFIG)
            + level_table(levels)
            + "\nThe figures that the specification's rows judge are summarised in the following table. "
            "read_energy is specified at tt alone (1.8 V, 27 C), so wherever a short fast-mode pattern runs here "
            "its figure is printed as missed without being a case of the specification.\n\n"
            + wiring_summary(results)
            + "\n" + wiring_misses(results)
            + "\nEvery figure and row line of each run is given in the following table.\n\n"
            + run_table(results)
            + "\nCommands: `signoff sim %s BENCH --corner C --at temp=T --at ...` "
            "(the short patterns through %s), LEVEL being high or low, "
            "as logged under %s/CROSSING/BENCH.log.\n"
            % (os.path.join(args.out, "wiring_LEVEL.toml"), os.path.join(args.out, "wiring_LEVEL_short.toml"),
               args.out))


def kept_sections(path):
    """Numbered sections of an earlier table file, by number."""
    if not os.path.exists(path):
        return {}
    text = open(path).read()
    body = text.split("# Crossing runs\n", 1)[-1].strip("\n")
    first = re.search(r"(?m)^## \d+\. ", body)
    if first:
        body = body[first.start():]
    else:
        # a file written before the wiring crossings holds the corner crossings alone
        body = "## 1. Corner crossings\n\n" + body
    sections = {}
    for part in re.split(r"(?m)^(?=## \d+\. )", body):
        if part.strip():
            sections[part[3]] = part.strip("\n") + "\n"
    return sections


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", default="2")
    ap.add_argument("--samples", default="30")
    ap.add_argument("--benches", default=",".join(BENCHES))
    ap.add_argument("--crossings", default=",".join(
        [c[0] for c in CROSSINGS] + [c[0] for c in WIRING_CROSSINGS]))
    ap.add_argument("--extra-benches", default="")
    ap.add_argument("--short-config", default="build/short/short.toml")
    ap.add_argument("--styles", default="build/wiring_scale")
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--table", default="build/crossings.md")
    args = ap.parse_args()

    decks = bench_decks(MAIN)
    benches = [b for b in args.benches.split(",") if b]
    extra = [b for b in args.extra_benches.split(",") if b]
    wanted = set(c for c in args.crossings.split(",") if c)
    known = set(c[0] for c in CROSSINGS) | set(c[0] for c in WIRING_CROSSINGS)
    if wanted - known:
        sys.exit("unknown crossing: " + ", ".join(sorted(wanted - known)))
    crossings = [c for c in CROSSINGS if c[0] in wanted]
    wiring = [c for c in WIRING_CROSSINGS if c[0] in wanted]
    short_decks = {}
    if extra:
        short_decks = bench_decks(args.short_config)
        write_short_config(args.short_config)
    os.makedirs(args.out, exist_ok=True)

    jobs = corner_jobs(crossings, benches + extra, extra, decks, short_decks, args)
    corner_count = len(jobs)

    # the slice at each wiring level, and a configuration for each
    levels = {}
    if wiring:
        for bench in extra:
            if bench not in WIRING_BENCHES or bench not in short_decks:
                sys.exit("wiring crossings: no short pattern %s in %s" % (bench, args.short_config))
        extracted = extract_slice()
        nominal = os.path.join(args.styles, NOMINAL, "extracted.spice")
        row = slice_row()
        configs, short_configs = {}, {}
        for level, (style, folder) in STYLES.items():
            source = os.path.join(args.styles, folder, "extracted.spice")
            for path in (nominal, source):
                if not os.path.exists(path):
                    sys.exit("no %s: run make wiring-scale first" % path)
            netlist, own, levels[level] = wiring_slice(extracted, nominal, source, level, args.out)
            levels["nominal"] = own
            about = "the slice's extracted capacitors from Magic's %s style (%s)" % (style, netlist)
            configs[level] = os.path.join(args.out, "wiring_%s.toml" % level)
            write_wiring_config(MAIN, configs[level], netlist, about, row)
            if extra:
                short_configs[level] = os.path.join(args.out, "wiring_%s_short.toml" % level)
                write_wiring_config(args.short_config, short_configs[level], netlist, about)
        jobs += wiring_jobs(wiring, benches, extra, configs, short_configs, args)

    def run(job):
        cname, about, label, cmd, log = job
        if cmd is None:
            return (cname, about, label, "", 0.0, [log])
        bench = cmd[3]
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
        print("  %s %s: %.0f s, exit %d" % (cname, label, took, rc), flush=True)
        return (cname, about, label, " ".join(cmd[2:]), took, lines)

    # One ngspice run a job; the longest (the short patterns) start first.
    # The table is rewritten as each run ends, so a long run can be read
    # before it is over.
    shorts = set(b + "_short" for b in extra)
    order = sorted(range(len(jobs)), key=lambda i: jobs[i][2] not in shorts)
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(int(args.jobs)) as pool:
        futures = dict((pool.submit(run, jobs[i]), i) for i in order)
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
            write_table(args, jobs, results, corner_count, crossings, wiring, levels)
    print("wrote " + args.table)


def write_table(args, jobs, results, corner_count, crossings, wiring, levels):
    shown = [result or (job[0], job[1], job[2], "", 0.0, [RUNNING])
             for job, result in zip(jobs, results)]
    sections = kept_sections(args.table)
    if crossings:
        sections["1"] = corner_section(shown[:corner_count], args)
    if wiring:
        sections["2"] = wiring_section(shown[corner_count:], levels, args)
    with open(args.table, "w") as f:
        f.write("<!-- generated by benches/crossings.py (make crossings) -->\n")
        f.write("# Crossing runs\n\n")
        f.write("Each block's shortest bench, run once outside CI at the crossings of the "
                "specification's ranges of process, supply, temperature and wiring.\n\n")
        f.write("\n".join(sections[k] for k in sorted(sections)))


if __name__ == "__main__":
    sys.exit(main())
