"""Run `signoff run` on every configuration in signoff/, as many jobs at a time as the machine holds.

The configurations differ in what one of their runs holds at its peak, so each gets its jobs from
the cores and the free memory that are left when it starts:

* the configurations whose runs are small (under 1 GB) run one after another in a chain that starts
  at once, with the cores and memory that the macro's jobs leave over;
* the core's, the decoder's and the replica's configurations, whose runs hold the extracted core or
  load their block with the 16 extracted columns, run side by side beside that chain;
* the macro's configuration runs after them, beside the chain if it still runs.

At every moment the jobs together use no more cores than the machine has, and no more memory than
it had free at the start, counted at each configuration's peak a run, except that a configuration
gets one job where the memory left does not hold even one of its runs. Every log is printed when all
have ended, the macro's last, then signoff/pending, the wall time and the CPU time of all runs.
The exit status is 1 if any `signoff run` ended with a non-zero status.

    python3 scripts/signoff_all.py [--cores N] [--free-mb N] [--plan]

--plan prints the jobs that each configuration would get and runs nothing.
"""

import argparse
import os
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

MACRO = "signoff/sram16x16.toml"

# Peak resident memory of one run of each configuration, in MB, read as the maximum resident set
# of `/usr/bin/time -v` around `signoff run CONFIG -j 3` (the blocks) and around `signoff sim
# signoff/sram16x16.toml BENCH --corner tt_27C_1v80` for every bench of the macro (2026-12-25, every
# block drawn), and rounded up by 10 % or more.
PEAK_MB = {
    # 3,593 MB, the read at ss_n40C_1v62 with the controller's 28 output flops (2026-12-26,
    # resident set of the run in ps): every kit MOS instance carries its own copy of its model, and
    # the core and the flops have about 4,600 of them. 3,700 keeps six runs inside this machine's
    # memory, 3 % over the measured figure.
    MACRO: 3700,
    "signoff/sram16x16_core.toml": 3500,  # 3,170 MB: the extracted core's standby and pin runs
    "signoff/sram_rowdec.toml": 3300,  # 2,969 MB: the decoder loaded with 16 extracted columns
    "signoff/sram_replica.toml": 3100,  # 2,741 MB: the replica beside 16 extracted columns
    "signoff/sram_column.toml": 500,  # 413 MB: one column's offset bench
    "signoff/sram_timing.toml": 500,  # 412 MB
    "signoff/sram_ctrl_buf.toml": 500,  # 410 MB
}
SMALL_MB = 1000  # a configuration whose runs hold less than this goes into the chain

# CPU time of the configurations that run side by side, in s, from the same kind of runs: the
# decoder's and the replica's (2026-12-25, -j 3) and the core's (2026-12-26, -j 1, beside three
# read runs). Each job goes
# to the configuration with the most CPU time left a job, so that they end about together.
CPU_S = {
    "signoff/sram_rowdec.toml": 635,
    "signoff/sram_replica.toml": 239,
    "signoff/sram16x16_core.toml": 297,
}


def free_mb():
    """Memory that the kernel counts as available, in MB."""
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) // 1024
    raise SystemExit("signoff_all: /proc/meminfo has no MemAvailable line")


def plan(configs, cores, memory):
    """Jobs of each configuration: (chain, chain_jobs, alone, big, big_jobs, side_by_side,
    macro_jobs).

    The chain runs beside the rest with what the macro's jobs leave over, or first and alone when
    they leave no core or memory. The big block configurations run side by side when the cores
    and the memory hold one run of each, and otherwise one after another.
    """
    missing = [c for c in configs if c not in PEAK_MB]
    if missing:
        raise SystemExit(f"signoff_all: no peak memory known for {', '.join(missing)}")
    chain = [c for c in configs if c != MACRO and PEAK_MB[c] < SMALL_MB]
    big = sorted((c for c in configs if c != MACRO and PEAK_MB[c] >= SMALL_MB),
                 key=lambda c: -PEAK_MB[c])
    chain_peak = max((PEAK_MB[c] for c in chain), default=0)

    def fit(slots, room, peak):
        return max(1, min(slots, room // peak))

    macro_jobs = fit(cores, memory, PEAK_MB[MACRO])
    chain_jobs = 0
    if chain:
        chain_jobs = max(0, min(cores - macro_jobs,
                                (memory - macro_jobs * PEAK_MB[MACRO]) // chain_peak))
    alone = bool(chain) and chain_jobs == 0
    if alone:
        chain_jobs = fit(cores, memory, chain_peak)
    cores_b = cores if alone else cores - chain_jobs
    memory_b = memory if alone else memory - chain_jobs * chain_peak

    big_jobs = {}
    side_by_side = len(big) <= cores_b and sum(PEAK_MB[c] for c in big) <= memory_b
    if side_by_side:
        big_jobs = {c: 1 for c in big}
        used_cores, used_memory = len(big), sum(PEAK_MB[c] for c in big)
        while used_cores < cores_b:
            room = [c for c in big if used_memory + PEAK_MB[c] <= memory_b]
            if not room:
                break
            c = max(room, key=lambda c: CPU_S.get(c, 0) / big_jobs[c])
            big_jobs[c] += 1
            used_cores += 1
            used_memory += PEAK_MB[c]
    else:
        big_jobs = {c: fit(cores_b, memory_b, PEAK_MB[c]) for c in big}

    macro_jobs = fit(cores_b, memory_b, PEAK_MB[MACRO])
    return chain, chain_jobs, alone, big, big_jobs, side_by_side, macro_jobs


def start(config, jobs):
    log = Path("build") / (Path(config).stem + ".signoff.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    handle = open(log, "w")
    proc = subprocess.Popen(["signoff", "run", config, "-j", str(jobs)],
                            stdout=handle, stderr=subprocess.STDOUT)
    return proc, handle, log


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--free-mb", type=int, default=None)
    parser.add_argument("--plan", action="store_true")
    args = parser.parse_args()
    memory = args.free_mb if args.free_mb is not None else free_mb()

    configs = sorted(str(p) for p in Path("signoff").glob("*.toml")
                     if not p.name.endswith(".limits.toml"))
    if MACRO not in configs:
        raise SystemExit(f"signoff_all: {MACRO} is missing")
    chain, chain_jobs, alone, big, big_jobs, side_by_side, macro_jobs = \
        plan(configs, args.cores, memory)

    print(f"sign-off on {args.cores} cores and {memory} MB free:")
    if chain:
        where = "first and alone" if alone else "beside the rest"
        print(f"  {', '.join(Path(c).stem for c in chain)} one after another "
              f"with {chain_jobs} jobs, {where}")
    for c in big:
        how = "side by side" if side_by_side else "one after another"
        print(f"  {Path(c).stem} with {big_jobs[c]} jobs, {how}")
    print(f"  then {Path(MACRO).stem} with {macro_jobs} jobs")
    sys.stdout.flush()
    if args.plan:
        return 0

    began = time.time()
    status = []
    logs = {}

    def run(config, jobs):
        proc, handle, log = start(config, jobs)
        status.append(proc.wait())
        handle.close()
        logs[config] = log

    def run_chain():
        for c in chain:
            run(c, chain_jobs)

    beside = None
    if alone:
        run_chain()
    elif chain:
        beside = threading.Thread(target=run_chain)
        beside.start()
    if side_by_side:
        threads = [threading.Thread(target=run, args=(c, big_jobs[c])) for c in big]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    else:
        for c in big:
            run(c, big_jobs[c])
    run(MACRO, macro_jobs)
    if beside is not None:
        beside.join()

    for c in chain + big + [MACRO]:
        print(f"== {logs[c]}")
        print(logs[c].read_text(), end="")
    print("== signoff/pending")
    print(Path("signoff/pending").read_text(), end="")
    print(f"sign-off wall time: {round(time.time() - began)} s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sign-off CPU time of all runs (user, system): {usage.ru_utime:.0f} s, "
          f"{usage.ru_stime:.0f} s")
    return 1 if any(status) else 0


if __name__ == "__main__":
    sys.exit(main())
