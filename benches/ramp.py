#!/usr/bin/env python3
"""Ramp bench: start-up from zero with a 10 us supply ramp and en released at its end.

The run has two parts in the run's folder ($SIGNOFF_DIR), which holds signoff's
header.spice and cells.spice. ramp_supply.sp ramps the supplies with en low under
a 10 ns step cap, since nothing switches yet, and writes every node at every
point. Its last point becomes .ic lines for ramp_start.sp, which releases en and
pumps under the decks' 100 ps cap. The two tables are joined on one time axis,
10 us apart, and measured as one start-up.
"""

import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import measure

HERE = Path(__file__).resolve().parent
RAMP_S = 10e-6        # supply ramp, the first part's length
END_S = 14e-6         # end of the joined run
TOPS = "top,top_b0,top_a1,top_b1,top_a2,top_b2,top_a3,top_b3"
# Source nodes are set by the second deck itself, and KLU cannot hold an .ic on
# the nets of the feedback divider's resistor string
SKIP_PREFIXES = ("vin_supply", "vdd_supply", "vref_supply", "en_supply", "xdut.xdivider.")
# ngspice ends a failed run with these words but may still exit 0
FAILED_RUN = ("timestep too small", "simulation(s) aborted", "doanalyses")


class RampError(Exception):
    pass


def top_level(text):
    """The .subckt geldub block of the top-level netlist, without its includes."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt geldub ")]
    ends = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".ends", "geldub"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise RampError("the top level has no single .subckt geldub ... .ends geldub block")
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"


def read_raw_last(path):
    """Names, kinds and last point of a real binary ngspice raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RampError(f"cannot read {path}: {error.strerror}") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise RampError(f"{path}: no binary data section")
    header = data[:mark].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            variables = [entry.split() for entry in header[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RampError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RampError(f"{path}: no variable or point count") from None
    if len(variables) != count or any(len(entry) < 3 for entry in variables):
        raise RampError(f"{path}: {len(variables)} variables listed, not {count}")
    body = data[mark + len(b"Binary:\n"):]
    if points < 1 or len(body) != 8 * count * points:
        raise RampError(f"{path}: {len(body)} bytes of data, not {8 * count * points}")
    last = struct.unpack(f"<{count}d", body[-8 * count:])
    return [(entry[1], entry[2], value) for entry, value in zip(variables, last)]


def ic_lines(state):
    """.ic lines for every circuit node of a state, but source and divider nodes."""
    lines = []
    for name, kind, value in state:
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if kind != "voltage" or name == "time" or "#" in name or name.lower().startswith(SKIP_PREFIXES):
            continue
        if value != value or abs(value) > 10:
            raise RampError(f"node {name} ends the supply ramp at {value} V")
        lines.append(f".ic v({name})={value:.9g}")
    if not any(line.startswith(".ic v(vout)=") for line in lines):
        raise RampError("the state holds no vout")
    return lines


def join(first, second, offset):
    """Lines of two wrdata tables on one time axis, the second moved by offset."""
    head_a, *rows_a = [line.split() for line in Path(first).read_text().splitlines() if line.strip()]
    head_b, *rows_b = [line.split() for line in Path(second).read_text().splitlines() if line.strip()]
    if head_a != head_b:
        raise RampError(f"{first} and {second} have different columns")
    if not rows_a or not rows_b:
        raise RampError("a part of the run wrote no rows")
    try:
        end_a = float(rows_a[-1][0])
        if float(rows_b[0][0]) != 0:
            raise RampError(f"{second} does not start at 0 s")
        moved = [[f"{float(row[0]) + offset:.12e}"] + row[1:] for row in rows_b]
    except (ValueError, IndexError):
        raise RampError(f"{first} or {second} has a row that is not numbers") from None
    if abs(end_a - offset) > 1e-12:
        raise RampError(f"{first} ends at {end_a:g} s, not at {offset:g} s")
    return [" ".join(head_a)] + [" ".join(row) for row in rows_a[:-1] + moved]


def run(deck, folder):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace").lower()
    if code != 0 or any(words in text for words in FAILED_RUN):
        raise RampError(f"ngspice failed on {deck} (exit {code}); see {log}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("ramp: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        for name in ("header.spice", "cells.spice"):
            if not (folder / name).is_file():
                raise RampError(f"no {name} in {folder}")
        (folder / "geldub_top.spice").write_text(top_level((HERE.parent / "spice" / "geldub.spice").read_text()))
        for deck in ("ramp_supply.sp", "ramp_start.sp"):
            shutil.copy(HERE / deck, folder / deck)
        run("ramp_supply.sp", folder)
        (folder / "state.ic").write_text("\n".join(ic_lines(read_raw_last(folder / "supply.raw"))) + "\n")
        run("ramp_start.sp", folder)
        (folder / "ramp.txt").write_text("\n".join(join(folder / "supply.txt", folder / "start.txt", RAMP_S)) + "\n")
    except RampError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    return measure.main(["ramp", str(folder / "ramp.txt"), "--end", f"{END_S:g}", "--tops", TOPS])


if __name__ == "__main__":
    sys.exit(main())
