#!/usr/bin/env python3
# ----------------------------------------------------------------------
# wiring_scale.py  spread of the slice's wiring capacitance
# ----------------------------------------------------------------------
# Run with KLayout's Python ($PYTHON_EXE), after make layout:
#   $PYTHON_EXE layout/wiring_scale.py build/layout/slice.gds build/wiring_scale
#
# Magic extracts the flattened slice in the kit's nominal, maximum (hrhc)
# and minimum (lrlc) capacitance styles, and in the nominal style with
# local interconnect, metal 1 and metal 2 widened and narrowed by half the
# kit's width tolerance on each edge. The tolerance is read from the kit's
# res_high__cap_high corner and rounded up to Magic's 5 nm grid. Each net's
# capacitance (the sum of every capacitor on it) is compared with the
# nominal extraction, and the table goes to DIR/wiring_scale.md. The
# wiring crossings (benches/crossings.py) take their capacitors from the
# netlists left in DIR/nominal, DIR/max and DIR/min.

import math
import os
import re
import subprocess
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
TOLERANCES = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/rescap/res_high__cap_high.spice")
GRID = 0.005
SMALLEST_FF = 0.05

# drawing layer and the cuts that land on it, GDS layer/datatype
LAYERS = {
    "li": ((67, 20), [(66, 44), (67, 44)]),
    "m1": ((68, 20), [(67, 44), (68, 44)]),
    "m2": ((69, 20), [(68, 44)]),
}

# name: (Magic extraction style, width change, label)
VARIANTS = [
    ("nominal", "ngspice()",     0,  "nominal"),
    ("max",     "ngspice(hrhc)", 0,  "kit maximum, ngspice(hrhc)"),
    ("min",     "ngspice(lrlc)", 0,  "kit minimum, ngspice(lrlc)"),
    ("wide",    "ngspice()",     +1, "nominal, wires widened"),
    ("narrow",  "ngspice()",     -1, "nominal, wires narrowed"),
]

NETS = ["BL", "BLB", "BLN", "Q", "Q_N", "PRE_N", "SAE", "SEL0", "WL0"]

EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {top}
select top cell
expand
extract style {style}
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o extracted.spice
quit -noprompt
"""


def edge_bias():
    """Half the kit's width tolerance of each layer, rounded up to the grid (um)."""
    text = open(TOLERANCES).read()
    bias = {}
    for name in LAYERS:
        m = re.search(r"tol_%s\s*=\s*(-?[0-9.]+)u" % name, text)
        if not m:
            sys.exit("no tol_%s in %s" % (name, TOLERANCES))
        half = abs(float(m.group(1))) / 2
        bias[name] = (float(m.group(1)), math.ceil(half / GRID - 1e-9) * GRID)
    return bias


def write_variant(source, path, sign, bias):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    top.flatten(True)
    for name, ((layer, datatype), cuts) in LAYERS.items():
        if sign == 0:
            break
        index = layout.layer(layer, datatype)
        wire = db.Region(top.begin_shapes_rec(index))
        wire.merge()
        changed = wire.sized(int(round(sign * bias[name][1] / layout.dbu)))
        # narrowing keeps the landing under every cut, so no connection opens
        if sign < 0:
            for cut in cuts:
                landing = db.Region(top.begin_shapes_rec(layout.layer(*cut)))
                changed += landing.sized(int(round(0.06 / layout.dbu))) & wire
            changed.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(changed)
    layout.write(path)
    return top.name


def extract(folder, gds, top, style):
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as f:
        f.write(EXTRACT.format(gds=os.path.abspath(gds), top=top, style=style))
    with open(os.path.join(folder, "magic.log"), "w") as log:
        rc = subprocess.call(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                             cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    netlist = os.path.join(folder, "extracted.spice")
    if rc != 0 or not os.path.exists(netlist):
        sys.exit("magic failed in %s" % folder)
    return netlist


def read_netlist(path):
    """Device terminals in order, and each net's capacitance (fF)."""
    devices, capacitance = [], {}
    for line in open(path):
        if line.startswith("X"):
            devices.append(line.split()[1:5])
        elif line.startswith("C"):
            fields = line.split("$")[0].split()
            # Magic writes a capacitor that nets to nothing as a bare 0
            if len(fields) != 4 or not (fields[3].endswith("f") or fields[3] == "0"):
                sys.exit("unread capacitor in %s: %s" % (path, line.strip()))
            value = float(fields[3].rstrip("f"))
            for net in fields[1:3]:
                capacitance[net] = capacitance.get(net, 0.0) + value
    if not devices or not capacitance:
        sys.exit("no devices or no capacitors in %s" % path)
    return devices, capacitance


def on_nominal_names(devices, capacitance, nominal_devices):
    """The same nets under the nominal extraction's names, matched by device terminals."""
    if len(devices) != len(nominal_devices):
        sys.exit("device count differs from the nominal extraction")
    names = {}
    for terminals, nominal in zip(devices, nominal_devices):
        for net, name in zip(terminals, nominal):
            if names.setdefault(net, name) != name:
                sys.exit("net %s matches both %s and %s" % (net, names[net], name))
    renamed = {}
    for net, value in capacitance.items():
        name = names.get(net, net)
        renamed[name] = renamed.get(name, 0.0) + value
    return renamed


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: wiring_scale.py SLICE_GDS DIR")
    source, out = sys.argv[1:]
    bias = edge_bias()
    os.makedirs(out, exist_ok=True)

    # extractions
    results = {}
    nominal_devices = None
    for name, style, sign, label in VARIANTS:
        folder = os.path.join(out, name)
        os.makedirs(folder, exist_ok=True)
        gds = os.path.join(folder, "slice.gds")
        top = write_variant(source, gds, sign, bias)
        devices, capacitance = read_netlist(extract(folder, gds, top, style))
        if nominal_devices is None:
            nominal_devices = devices
            results[name] = capacitance
        else:
            results[name] = on_nominal_names(devices, capacitance, nominal_devices)
        if set(results[name]) != set(results["nominal"]):
            sys.exit("%s extraction has other nets than the nominal one" % name)

    # change of each net against nominal
    nominal = results["nominal"]
    lines = ["<!-- generated by layout/wiring_scale.py -->",
             "# Wiring capacitance of the slice", "",
             "Kit width tolerance and the change of each edge used (um): " +
             ", ".join("%s %.4f, %.3f" % (n, abs(t), b) for n, (t, b) in bias.items()) + ".", "",
             "Change of each net's capacitance against the nominal extraction, "
             "over the nets above %.2f fF:" % SMALLEST_FF, "",
             "| Extraction | Whole slice | Lowest net | Highest net | " + " | ".join(NETS) + " |",
             "|---" * (4 + len(NETS)) + "|"]
    total = sum(nominal.values()) / 2
    for name, style, sign, label in VARIANTS[1:]:
        change = {n: 100 * (results[name][n] / nominal[n] - 1) for n in nominal if nominal[n] > SMALLEST_FF}
        low = min(change, key=change.get)
        high = max(change, key=change.get)
        whole = 100 * (sum(results[name].values()) / 2 / total - 1)
        lines.append("| %s | %+.1f%% | %+.1f%% (%s) | %+.1f%% (%s) | " % (label, whole, change[low], low, change[high], high)
                     + " | ".join("%+.1f%%" % change[n] for n in NETS) + " |")
    lines += ["", "Nominal: %.2f fF on the whole slice; " % total +
              ", ".join("%s %.2f fF" % (n, nominal[n]) for n in NETS) + "."]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(out, "wiring_scale.md"), "w") as f:
        f.write(text)
    print(text, end="")


if __name__ == "__main__":
    main()
