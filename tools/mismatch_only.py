#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_only.py - netlists with mismatch on one block's devices only
# ----------------------------------------------------------------------------
"""Copy build/xschem/*.spice to OUT, switching off the mismatch draw
(mm_ok=0) of every device outside the chosen group.

    python3 tools/mismatch_only.py OUT CELL[:PATTERN] [SOURCE]

CELL names the leaf whose devices keep their mismatch. PATTERN, a regular
expression on the instance name, narrows it to some of them (for example
servo_ota:^XMO). The word none keeps no device's mismatch. SOURCE is the
folder of netlists to copy, build/xschem by default.
"""
import pathlib
import re
import sys

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")


def filtered(text, keep):
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if (fields and fields[0][:1].upper() == "X"
                and any(device in fields for device in DEVICES)
                and not keep(fields[0])):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    out = pathlib.Path(sys.argv[1])
    cell, _, pattern = sys.argv[2].partition(":")
    folder = pathlib.Path(sys.argv[3] if len(sys.argv) == 4 else "build/xschem")
    sources = sorted(folder.glob("*.spice"))
    if not sources:
        sys.exit(f"mismatch_only: no netlists in {folder} (run make netlists)")
    names = [source.stem for source in sources]
    if cell != "none" and cell not in names:
        sys.exit(f"mismatch_only: no leaf named {cell}")
    out.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if source.stem == cell:
            regex = re.compile(pattern or ".", re.IGNORECASE)
            keep = lambda name: bool(regex.search(name))
        else:
            keep = lambda name: False
        (out / source.name).write_text(filtered(source.read_text(), keep))


if __name__ == "__main__":
    main()
