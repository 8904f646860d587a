#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_sweep.py  table of slice_read over the eight TRIM codes
# ----------------------------------------------------------------------
# Reads the output of the signoff sim runs of make trim-sweep (one log
# for each supply) and writes a markdown table: one line for each supply,
# temperature and code, with the four reads' splits, SAE and DOUT.
#
#   python3 benches/trim_sweep.py OUT.md LOG [LOG ...]
#
# signoff sim prints one line per run:
#   slice_read ss t_period=4e-08 temp=-40 trim=3.0 vdd=1.4: name=value, ...

import re
import sys
import time

COLUMNS = [
    ("split_mv", "split (mV)"),
    ("split_leg0_0_mv", "leg 0, 0"),
    ("split_leg0_1_mv", "leg 0, 1"),
    ("split_leg1_0_mv", "leg 1, 0"),
    ("split_leg1_1_mv", "leg 1, 1"),
    ("sae_ns", "SAE (ns)"),
    ("access_ns", "DOUT (ns)"),
    ("read_errors", "errors"),
]


def main():
    out, logs = sys.argv[1], sys.argv[2:]
    rows = []
    failed = []
    for log in logs:
        for line in open(log):
            line = line.rstrip()
            m = re.match(r"slice_read (\S+)((?: \S+=\S+)*): (.*)$", line)
            if not m:
                continue
            corner = m.group(1)
            at = dict(kv.split("=", 1) for kv in m.group(2).split())
            text = m.group(3)
            figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", text))
            key = (float(at.get("vdd", "nan")), float(at.get("temp", "nan")),
                   int(float(at.get("trim", "0"))))
            if "split_mv" not in figures:
                failed.append((corner, key, text))
                continue
            rows.append((corner, key, figures))
    rows.sort(key=lambda r: r[1])
    with open(out, "w") as f:
        f.write("# TRIM sweep of slice_read\n\n")
        f.write("Written by `make trim-sweep` on %s: slice_read (the drawn slice from its extraction, as signoff/vasram.toml gives it) at ss, "
                "each code at -40 C and 85 C, at 1.62 V (10 ns period) and 1.40 V "
                "(40 ns period). The split is the smallest of the four reads, each "
                "at SAE's half-supply crossing; SAE and DOUT are the latest of the "
                "four reads from the clock's rise.\n\n"
                % time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()))
        f.write("| Corner | Supply (V) | Temp (C) | Code | "
                + " | ".join(c[1] for c in COLUMNS) + " |\n")
        f.write("|---|---|---|---|" + "---|" * len(COLUMNS) + "\n")
        for corner, (vdd, temp, code), figures in rows:
            cells = []
            for name, _ in COLUMNS:
                v = figures.get(name)
                cells.append("" if v is None else "%.4g" % float(v))
            f.write("| %s | %.2f | %g | %d | %s |\n"
                    % (corner, vdd, temp, code, " | ".join(cells)))
        for corner, key, text in failed:
            f.write("\nfailed: %s %s: %s\n" % (corner, key, text))
    print("wrote %s: %d runs, %d failed" % (out, len(rows), len(failed)))
    return 1 if failed or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
