#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_search.py  lowest TRIM code of each mode on the slice
# ----------------------------------------------------------------------
# As the trim_search bench (no arguments, run by signoff at ss) it reads
# the slice through both mux legs with benches/slice_read.sp at -40 C and
# 85 C, in fast mode from SIGNOFF_VDD and in the low-voltage mode from
# SIGNOFF_VDD_LV, code by code from code 0 until a code meets the target
# at both temperatures, writes the table of splits to splits.table in
# SIGNOFF_DIR (codes above the pick as none) and prints the code picked
# for each mode. With --table FILE it picks from a table written earlier.
#
#   split table: one line a mode and temperature, then the split (mV) of
#   codes 0 to 7; '#' starts a comment
#     fast -40 159.1 179.0 217.8 237.7 265.8 277.5 295.0 300.5

import os
import re
import subprocess
import sys

TARGET_MV = 130.0
CODES = 8
TEMPS = (-40, 85)

# mode: (slice_read's lv, supply variable)
MODES = {
    "fast": (0, "SIGNOFF_VDD"),
    "lv":   (1, "SIGNOFF_VDD_LV"),
}

DECK = os.path.join("benches", "slice_read.sp")


class SearchError(Exception):
    pass


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def lowest_code(splits, target=TARGET_MV):
    """Lowest code whose split reaches target at every temperature.

    splits maps each temperature to the splits of codes 0 to 7; None marks
    a code that gave no split. A code without a split below the first that
    meets the target leaves the search undecided.
    """
    for code in range(CODES):
        values = [splits[temp][code] for temp in TEMPS]
        if None in values:
            raise SearchError("code %d has no split at %s C" % (
                code, ", ".join(str(t) for t, v in zip(TEMPS, values) if v is None)))
        if min(values) >= target:
            return code
    raise SearchError("no code reaches %g mV at both temperatures" % target)


def pick(table, target=TARGET_MV):
    codes = {}
    for mode in MODES:
        try:
            codes[mode] = lowest_code(table[mode], target)
        except SearchError as error:
            raise SearchError("%s mode: %s" % (mode, error))
    return codes


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def parse_split(text):
    if text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise SearchError("split '%s' is not a number" % text)
    if value != value:
        raise SearchError("split '%s' is not a number" % text)
    return value


def read_table(path):
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as error:
        raise SearchError("cannot read %s: %s" % (path, error.strerror))

    table = {mode: {} for mode in MODES}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = "%s:%d" % (path, number)
        if len(fields) != 2 + CODES:
            raise SearchError("%s: %d fields, not a mode, a temperature and %d splits"
                              % (where, len(fields), CODES))
        mode, temp = fields[0], fields[1]
        if mode not in MODES:
            raise SearchError("%s: unknown mode '%s'" % (where, mode))
        if not re.fullmatch(r"-?\d+", temp) or int(temp) not in TEMPS:
            raise SearchError("%s: temperature '%s' is not one of %s"
                              % (where, temp, ", ".join(map(str, TEMPS))))
        if int(temp) in table[mode]:
            raise SearchError("%s: %s mode at %s C given twice" % (where, mode, temp))
        try:
            table[mode][int(temp)] = [parse_split(text) for text in fields[2:]]
        except SearchError as error:
            raise SearchError("%s: %s" % (where, error))

    for mode in MODES:
        for temp in TEMPS:
            if temp not in table[mode]:
                raise SearchError("%s: no line for %s mode at %d C" % (path, mode, temp))
    return table


def write_table(path, table):
    with open(path, "w") as f:
        f.write("# written by benches/trim_search.py\n")
        f.write("# mode temp split (mV) of codes 0 to %d\n" % (CODES - 1))
        for mode in MODES:
            for temp in TEMPS:
                f.write("%-4s %3d %s\n" % (mode, temp, " ".join(
                    "none" if v is None else "%.2f" % v for v in table[mode][temp])))


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def split_deck(root):
    """Title, netlist body and the control block's lines of slice_read."""
    with open(os.path.join(root, DECK)) as f:
        lines = f.read().replace("$ROOT", root).splitlines()
    try:
        start = lines.index(".control")
        end = lines.index(".endc")
        run = lines.index("run", start, end)
    except ValueError:
        raise SearchError("%s has no control block with a run" % DECK)
    body = [line for line in lines[1:start] if line.strip() != ".end"]
    return lines[0], body, lines[start + 1:run], lines[run + 1:end]


def write_deck(path, root, lv, temp, codes):
    title, body, setup, measure = split_deck(root)
    deck = [title,
            ".include %s" % os.environ["SIGNOFF_HEADER"],
            ".temp %d" % temp,
            ".include %s" % os.environ["SIGNOFF_NETLIST"]]
    deck += body
    deck += [".control"] + setup
    deck += ["alterparam lv = %d" % lv,
             "foreach code %s" % " ".join(str(c) for c in codes),
             "alterparam trim = $code",
             "reset",
             "echo trim_search code $code",
             "run"]
    deck += measure
    # each code's measures start from a clean plot
    deck += ["destroy all", "end", ".endc", ".end"]
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")


def read_splits(log):
    """Split of each code from one deck's output; None where none was measured."""
    splits = [None] * CODES
    code = None
    failed = False
    for line in log.splitlines():
        m = re.match(r"trim_search code (\d+)$", line.strip())
        if m:
            code = int(m.group(1))
            failed = False
            continue
        if code is None:
            continue
        if re.match(r"\s*error\b", line, re.IGNORECASE) or \
                re.search(r"\bfailed\b|no such vector", line, re.IGNORECASE):
            failed = True
            splits[code] = None
        m = re.match(r"split_mv\s*=\s*(\S+)$", line.strip())
        if m and not failed:
            splits[code] = parse_split(m.group(1))
    return splits


def simulate(root, folder):
    """Splits of each mode, code by code, up to the first code that meets
    the target at both temperatures; the codes above it stay None."""
    table = {}
    for mode, (lv, supply) in MODES.items():
        table[mode] = {temp: [None] * CODES for temp in TEMPS}
        for code in range(CODES):
            for temp in TEMPS:
                name = "%s_%s_code%d" % (mode, "cold" if temp < 0 else "hot", code)
                deck = os.path.join(folder, name + ".sp")
                write_deck(deck, root, lv, temp, [code])
                result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                        capture_output=True, text=True)
                with open(os.path.join(folder, name + ".log"), "w") as f:
                    f.write(result.stdout + result.stderr)
                if result.returncode != 0:
                    raise SearchError("ngspice ended with %d on %s (%s.log)"
                                      % (result.returncode, deck, name))
                split = read_splits(result.stdout)[code]
                if split is None:
                    raise SearchError("no split for code %d in %s.log" % (code, name))
                table[mode][temp][code] = split
            if min(table[mode][temp][code] for temp in TEMPS) >= TARGET_MV:
                break
        for temp in TEMPS:
            print("# %s mode at %s V, %d C: %s" % (
                mode, os.environ[supply], temp, " ".join(
                    "none" if v is None else "%.1f" % v for v in table[mode][temp])))
    return table


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def report(table, codes):
    for mode in MODES:
        for temp in TEMPS:
            for code, value in enumerate(table[mode][temp]):
                if value is not None:
                    print("split_%s_%s_code%d_mv = %.2f" % (
                        mode, "cold" if temp < 0 else "hot", code, value))
    for mode in MODES:
        print("trim_code_%s = %d" % (mode, codes[mode]))


def main(argv):
    try:
        if argv[1:2] == ["--table"] and len(argv) == 3:
            table = read_table(argv[2])
        elif len(argv) == 1:
            root = os.getcwd()
            folder = os.environ["SIGNOFF_DIR"]
            table = simulate(root, folder)
            write_table(os.path.join(folder, "splits.table"), table)
        else:
            sys.stderr.write("usage: trim_search.py [--table FILE]\n")
            return 2
        codes = pick(table)
    except SearchError as error:
        sys.stderr.write("trim_search: %s\n" % error)
        return 1
    except KeyError as error:
        sys.stderr.write("trim_search: %s is not set\n" % error)
        return 1
    report(table, codes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
