"""flip_ctrl through the kit's stock OpenROAD flow, timed on the routed layout at the slow and fast corners.

Run as `python3 -m sram.flow [FOLDER]` from the project root. The flow works in $SIGNOFF_DIR when
signoff runs it, otherwise in FOLDER. Every figure is printed as `name = value`.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CORNERS = ("slow", "fast")
THREADS = 1

OUTPUTS = (["tick"] + [f"row[{bit}]" for bit in range(4)]
           + ["rd", "wr", "wb", "inv", "load_dout", "load_flip"]
           + [f"wdata[{bit}]" for bit in range(16)] + ["done"])
# Each group must settle a margin after tick that the read bench measures: the row address
# through the decoder before wlen, rd and wr before wlen, the data pins before wen. done goes to
# the macro pin only.
GROUPS = {
    "tick_skew": [f"row[{bit}]" for bit in range(4)],
    "control_skew": ["rd", "wr"],
    "data_skew": ["wb", "inv", "load_dout", "load_flip"] + [f"wdata[{bit}]" for bit in range(16)],
}


class FlowError(RuntimeError):
    pass


@dataclass
class Corner:
    """What timing.tcl printed for one Liberty corner."""
    setup: float = None
    hold: float = None
    # port: (max rise, max fall, min rise, min fall) in ns, from clk at the pin
    arrivals: dict = field(default_factory=dict)
    # port: (cell, sequential)
    drivers: dict = field(default_factory=dict)
    # port: clock buffers between clk and its flop
    clock_buffers: dict = field(default_factory=dict)
    unrouted: int = None

    def latest(self, port):
        return max(self.arrivals[port][:2])

    def earliest(self, port):
        return min(self.arrivals[port][2:])


# report parsers

def drc_violations(text):
    """Entries in detailed_route's DRC report; each is a type, a srcs and a bbox line."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"DRC report: {len(lines)} lines, not whole entries of three")
    patterns = (r"violation type: \S.*", r"\s+srcs:.*", r"\s+bbox = \(.*\) - \(.*\) on Layer \S+")
    for index, line in enumerate(lines):
        if not re.fullmatch(patterns[index % 3], line):
            raise FlowError(f"DRC report: unread line {line!r}")
    return len(lines) // 3


def route_log(text):
    """Violations left by the last detailed route pass and net violations of the last antenna check."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise FlowError("route log: no violation count")
    if not antennas:
        raise FlowError("route log: no antenna check")
    return int(counts[-1]), int(antennas[-1])


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def timing_log(text):
    corner = Corner()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "slack" and len(words) == 3 and words[1] in ("setup", "hold"):
                if getattr(corner, words[1]) is not None:
                    raise FlowError(f"timing log: {words[1]} slack given twice")
                setattr(corner, words[1], number(words[2]))
            elif words[0] == "clock_to_output" and len(words) == 6:
                if words[1] in corner.arrivals:
                    raise FlowError(f"timing log: {words[1]} given twice")
                corner.arrivals[words[1]] = tuple(number(word) for word in words[2:])
            elif words[0] == "output_driver" and len(words) == 4 and words[3] in ("0", "1"):
                corner.drivers[words[1]] = (words[2], words[3] == "1")
            elif words[0] == "clock_buffers" and len(words) == 3:
                corner.clock_buffers[words[1]] = int(words[2])
            elif words[0] == "unrouted_nets" and len(words) == 2:
                corner.unrouted = int(words[1])
            elif words[0] in ("slack", "clock_to_output", "output_driver", "clock_buffers", "unrouted_nets"):
                raise FlowError(f"timing log: unread line {line!r}")
        except ValueError:
            raise FlowError(f"timing log: unread line {line!r}") from None
    if corner.setup is None or corner.hold is None:
        raise FlowError("timing log: setup or hold slack missing")
    if corner.unrouted is None:
        raise FlowError("timing log: no count of unrouted nets")
    missing = [port for port in OUTPUTS if port not in corner.arrivals or port not in corner.drivers]
    if missing:
        raise FlowError(f"timing log: no clock-to-output or driver for {', '.join(missing)}")
    extra = set(corner.arrivals) - set(OUTPUTS)
    if extra:
        raise FlowError(f"timing log: outputs that the core does not take: {', '.join(sorted(extra))}")
    unclocked = [port for port in OUTPUTS if corner.drivers[port][1] and port not in corner.clock_buffers]
    if unclocked:
        raise FlowError(f"timing log: no clock buffer count for {', '.join(unclocked)}")
    return corner


# figures

def figure_name(port):
    return port.replace("[", "").replace("]", "")


def figures(corners, drc, antennas):
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"corners {sorted(corners)}, expected {list(CORNERS)}")
    unrouted = max(corner.unrouted for corner in corners.values())
    result = {
        "violations": drc + antennas + unrouted,
        "setup_slack_ns": min(corner.setup for corner in corners.values()),
        "hold_slack_ns": min(corner.hold for corner in corners.values()),
    }
    for name in CORNERS:
        for port in OUTPUTS:
            result[f"c2o_{name}_{figure_name(port)}_ns"] = corners[name].latest(port)
    depths = [depth for corner in corners.values() for depth in corner.clock_buffers.values()]
    if not depths:
        raise FlowError("no output comes from a flop, so the clock tree has no depth")
    result["clock_tree_depth"] = max(depths)
    for name in CORNERS:
        corner = corners[name]
        for group, ports in GROUPS.items():
            result[f"{group}_{name}_ns"] = max(corner.latest(port) for port in ports) - corner.earliest("tick")
    result["unregistered_outputs"] = sum(not corners["slow"].drivers[port][1] for port in OUTPUTS)
    return result


# flow

def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not installed")
    return path


def make_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return [
        tool("make"), f"--file={flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}", f"RESULTS_DIR={work}/results", f"LOG_DIR={work}/logs",
        f"REPORTS_DIR={work}/reports", f"OBJECTS_DIR={work}/objects", f"NUM_CORES={THREADS}",
    ]


def run(command, log, folder, extra=None):
    # A calling make's flags would reach the flow's make as command-line variables, so they are dropped.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(extra or {})
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} stopped with status {status}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) == 2 else None)
    if not folder:
        sys.exit("usage: python3 -m sram.flow FOLDER (or run under signoff)")
    folder = Path(folder).resolve()
    work = folder / "orfs"

    # The flow's make rules skip steps whose files are newer, so every run starts empty.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = make_command(work)

    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    run(make + ["check-yosys", "check-openroad", "finish"], work / "flow.log", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"note: flow took {time.monotonic() - start:.0f} s of wall time and {cpu:.0f} s of CPU",
          file=sys.stderr)
    for path in ("results/6_final.odb", "results/6_final.spef", "results/6_final.gds", "logs/6_report.log"):
        if not (work / path).is_file():
            raise FlowError(f"the flow stopped before its final step: no {path}")

    drc = drc_violations(read(work / "reports" / "5_route_drc.rpt"))
    logged, antennas = route_log(read(work / "logs" / "5_2_route.log"))
    if logged != drc:
        raise FlowError(f"the route log counts {logged} violations and the DRC report {drc}")

    corners = {}
    for name in CORNERS:
        text = run(make + ["run", f"RUN_SCRIPT={TIMING_SCRIPT}", f"RUN_LOG_NAME_STEM=timing_{name}"],
                   work / f"timing_{name}.log", folder, {"TIMING_CORNER": name})
        corners[name] = timing_log(text)

    for name, value in figures(corners, drc, antennas).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        sys.exit(f"flow: {error}")
