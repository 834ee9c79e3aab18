#!/usr/bin/env python3
#==============================================================================
# box_record.py  Table of the calibrated bench over the box
#==============================================================================
"""Writes one line for each run folder of `make box`.

Usage: python3 benches/box_record.py OUT
       python3 benches/box_record.py --table RECORD

OUT is the --out folder of `signoff sim`. Each run folder below
OUT/spec/calibrated gives its process and passives from the header that
signoff wrote, its supply and temperature, and the figures that the bench
printed. A run without every figure is listed with the reason it gave, and
every limit that a run misses is named on its line. With --table, a
written record is folded into a Markdown table of the cutoff, one row for
each process and passives and one column for each temperature.
"""

import re
import sys
from pathlib import Path

FIGURES = ("code", "fc_mhz", "hd3_dbc", "noise_uvrms", "cm_error_mv")
# figure: least, greatest (None where the specification sets no bound)
LIMITS = {"code": (4, 59), "fc_mhz": (0.95, 1.05), "hd3_dbc": (None, -38.0), "noise_uvrms": (None, 200.0),
          "cm_error_mv": (None, 80.0)}


class RecordError(Exception):
    pass


def condition(header):
    """Process, passives, supply and temperature from a run's header.spice."""
    process = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", header)
    passives = re.search(r"cornerRES\.lib\s+res_(\w+)", header)
    vdd = re.search(r"(?m)^\.param vdd=([0-9.]+)\s*$", header)
    temp = re.search(r"(?m)^\.temp ([-0-9.]+)\s*$", header)
    if not (process and passives and vdd and temp):
        raise RecordError("the header names no process, passives, supply or temperature")
    return process.group(1), passives.group(1), float(vdd.group(1)), float(temp.group(1))


def figures(log):
    found = {}
    for name in FIGURES:
        match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log)
        if match:
            found[name] = float(match.group(1))
    return found


def misses(found):
    missed = []
    for name, (least, greatest) in LIMITS.items():
        value = found[name]
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            missed.append(name)
    return missed


def line(folder):
    header = folder / "header.spice"
    if not header.exists():
        raise RecordError(f"{folder.name}: no header.spice")
    process, passives, vdd, temp = condition(header.read_text())
    where = f"{process:<3} {passives:<4} {vdd:4.2f} V {temp:3.0f} C"
    log = folder / "command.log"
    text = log.read_text() if log.exists() else ""
    found = figures(text)
    if len(found) < len(FIGURES):
        reason = re.search(r"(?m)^error: (.*)$", text)
        return where, f"{where}  no figures: {reason.group(1) if reason else 'the bench printed too few figures'}"
    code, fc, hd3, noise, cm = (found[name] for name in FIGURES)
    missed = misses(found)
    status = "met" if not missed else "missed " + " ".join(missed)
    return where, (f"{where}  code {code:2.0f}  fc {fc:.4f} MHz  hd3 {hd3:6.1f} dBc  noise {noise:5.1f} uVrms  "
                   f"cm {cm:5.1f} mV  {status}")


def record(out):
    runs = sorted(path for path in (Path(out) / "spec" / "calibrated").glob("*") if path.is_dir())
    if not runs:
        raise RecordError(f"no run folders below {out}/spec/calibrated")
    lines = sorted(line(folder) for folder in runs)
    return [text for _, text in lines]


LINE = re.compile(r"^(\w+)\s+(\w+)\s+([0-9.]+) V\s+([-0-9]+) C\s+(.*)$")


def table(text):
    """Markdown table of the cutoff from a written record; a run that misses
    any limit is starred, and one with no figures reads 'none'."""
    cells, temps = {}, set()
    for row in text.splitlines()[2:-1]:
        match = LINE.match(row)
        if not match:
            raise RecordError(f"unreadable record line: {row!r}")
        process, passives, vdd, temp, rest = match.groups()
        fc = re.search(r"fc ([0-9.]+) MHz", rest)
        value = "none" if not fc else fc.group(1) + ("" if rest.endswith(" met") else "*")
        cells.setdefault((process, passives), {}).setdefault(int(temp), {})[float(vdd)] = value
        temps.add(int(temp))
    if not cells:
        raise RecordError("the record has no runs")
    order = sorted(temps)
    lines = ["| process, passives | " + " | ".join(f"{temp} C" for temp in order) + " |",
             "|---|" + "---|" * len(order)]
    for (process, passives), by_temp in sorted(cells.items()):
        row = [" / ".join(by_temp.get(temp, {}).get(vdd, "not run") for vdd in (1.08, 1.2, 1.32)) for temp in order]
        lines.append(f"| {process}, {passives} | " + " | ".join(row) + " |")
    return lines


def main(argv):
    if len(argv) == 3 and argv[1] == "--table":
        try:
            print("\n".join(table(Path(argv[2]).read_text())))
        except (RecordError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2:
        print(f"usage: {argv[0]} OUT | --table RECORD", file=sys.stderr)
        return 2
    try:
        lines = record(argv[1])
    except (RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("Generated by make box (benches/box_record.py) from the calibrated bench on the schematic;")
    print("each line is one run: process, passives, supply, temperature, then its figures.")
    print("\n".join(lines))
    met = sum(text.endswith(" met") for text in lines)
    print(f"{met} of {len(lines)} runs meet every limit")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
