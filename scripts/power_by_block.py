#!/usr/bin/env python3
"""Supply current of each block of the core, from a power run folder of signoff.

The core's instances are fed from one 0 V source a block, so that the power bench's
average over whole cycles splits by block. The folder is copied, not changed.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

GROUPS = (("timing", "xtiming"), ("decoder", "xrowdec"), ("replica", "xreplica"),
          ("control buffers", "xbuf_"), ("columns", "xcol"))


def group_of(instance):
    for name, prefix in GROUPS:
        if instance.lower().startswith(prefix):
            return name
    raise ValueError(f"instance {instance} belongs to no block group")


def source_name(group):
    return "vsupply_" + group.replace(" ", "_")


def split_core(cells):
    """The deck with every core instance's vdd pin on its block's own source."""
    lines = cells.split("\n")
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt sram16x16_core ")), None)
    if start is None:
        raise ValueError("no sram16x16_core subcircuit")
    header = lines[start]
    while lines[start + 1].startswith("+"):
        start += 1
        header += " " + lines[start][1:]
    ports = header.split()[2:]
    if "vdd" not in ports:
        raise ValueError("sram16x16_core has no vdd port")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    used = []
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            group = group_of(fields[0])
            node = "vdd_" + group.replace(" ", "_")
            fields = [node if field == "vdd" else field for field in fields]
            if group not in used:
                used.append(group)
            line = " ".join(fields)
        body.append(line)
    if len(used) != len(GROUPS):
        missing = [name for name, _ in GROUPS if name not in used]
        raise ValueError(f"no instance of {missing} in the core")
    sources = [f"{source_name(group)} vdd vdd_{group.replace(' ', '_')} 0" for group in used]
    return "\n".join(lines[:start + 1] + sources + body + lines[end:])


def average_deck(run, groups):
    """The power deck with one average measure a block in place of the core's."""
    match = re.search(r"meas tran core_current avg i\(vcore\) from=(\S+) to=(\S+)", run)
    if not match:
        raise ValueError("the deck has no core_current measure")
    start, stop = match.groups()
    if ".control\n" not in run:
        raise ValueError("the deck has no control section")
    branches = " ".join(f"v.xcore.{source_name(group)}#branch" for group in groups)
    run = run.replace(".control\n", f".control\nsave {branches}\n", 1)
    measures = [match.group(0)]
    for group in groups:
        name = source_name(group)
        measures.append(f"meas tran {name} avg i(v.xcore.{name}) from={start} to={stop}")
    return run.replace(match.group(0), "\n".join(measures))


def measures(output):
    """Values of ngspice's measure lines; a name of 20 characters or more leaves no space before =."""
    return dict(re.findall(r"^(\w+)\s*=\s+(\S+)", output, re.MULTILINE))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a power run folder of signoff, with run.sp")
    parser.add_argument("--work", type=Path, default=Path("build/power_by_block"))
    arguments = parser.parse_args()
    if arguments.work.exists():
        shutil.rmtree(arguments.work)
    shutil.copytree(arguments.folder, arguments.work)
    # signoff keeps its ngspice settings beside the run folders; without them set-up takes minutes
    settings = arguments.folder.parent.parent.parent / "spice" / ".spiceinit"
    if settings.exists():
        shutil.copy(settings, arguments.work / ".spiceinit")
    deck = arguments.work / "run.sp"
    deck.write_text(average_deck(split_core(deck.read_text()), [name for name, _ in GROUPS]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=arguments.work, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = measures(result.stdout)
    if "core_current" not in values:
        sys.exit("no core_current in the run's output")
    total = -float(values["core_current"]) * 1e3
    parts = 0.0
    for name, _ in GROUPS:
        key = source_name(name)
        if key not in values:
            sys.exit(f"no {key} in the run's output")
        current = float(values[key]) * 1e3
        parts += current
        print(f"{name} = {current:.4f} mA")
    print(f"core = {total:.4f} mA")
    print(f"sum of the blocks = {parts:.4f} mA")


if __name__ == "__main__":
    main()
