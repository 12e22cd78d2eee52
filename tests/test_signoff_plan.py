"""The sign-off's plan of jobs never asks for more cores or memory than the machine has."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import signoff_all  # noqa: E402

CONFIGS = sorted(signoff_all.PEAK_MB)
PEAK = signoff_all.PEAK_MB


def phases(cores, memory):
    """Cores and memory in use in each phase: the big blocks, then the macro."""
    chain, chain_jobs, alone, big, big_jobs, side_by_side, macro_jobs = \
        signoff_all.plan(CONFIGS, cores, memory)
    chain_peak = max(PEAK[c] for c in chain)
    beside = (0, 0) if alone else (chain_jobs, chain_jobs * chain_peak)
    out = []
    if alone:
        out.append((chain_jobs, chain_jobs * chain_peak))
    if side_by_side:
        out.append((beside[0] + sum(big_jobs.values()),
                    beside[1] + sum(big_jobs[c] * PEAK[c] for c in big)))
    else:
        for c in big:
            out.append((beside[0] + big_jobs[c], beside[1] + big_jobs[c] * PEAK[c]))
    out.append((beside[0] + macro_jobs, beside[1] + macro_jobs * PEAK[signoff_all.MACRO]))
    return out


@pytest.mark.parametrize("cores", [1, 2, 3, 4, 6, 8, 16, 32])
@pytest.mark.parametrize("memory", [8000, 12000, 16000, 23700, 32000, 64000])
def test_jobs_fit_the_cores_and_the_memory(cores, memory):
    for used_cores, used_memory in phases(cores, memory):
        assert 1 <= used_cores <= cores
        assert used_memory <= memory


def test_this_machine_kind_gives_the_macro_six_jobs():
    # 8 cores and 23.7 GB free: memory, not cores, bounds the macro
    plan = signoff_all.plan(CONFIGS, 8, 23700)
    assert plan[-1] == 6


def test_every_configuration_has_a_peak():
    root = Path(__file__).resolve().parent.parent
    configs = sorted(str(p.relative_to(root)) for p in (root / "signoff").glob("*.toml")
                     if not p.name.endswith(".limits.toml"))
    assert configs == CONFIGS


def test_the_most_work_a_job_takes_the_next_job():
    # 8 cores, two for the chain: the decoder's 635 s of CPU takes three jobs, the core's 297 s two
    # and the replica's 239 s one, where an even share would leave the decoder last by a whole wave
    _, _, _, big, big_jobs, side_by_side, _ = signoff_all.plan(CONFIGS, 8, 23700)
    assert side_by_side
    assert big_jobs == {"signoff/sram_rowdec.toml": 3, "signoff/sram_replica.toml": 1,
                        "signoff/sram16x16_core.toml": 2}


def test_the_next_job_follows_the_cpu_time_not_the_order(monkeypatch):
    monkeypatch.setattr(signoff_all, "CPU_S", {"signoff/sram_rowdec.toml": 155,
                                               "signoff/sram_replica.toml": 239,
                                               "signoff/sram16x16_core.toml": 635})
    _, _, _, _, big_jobs, _, _ = signoff_all.plan(CONFIGS, 8, 23700)
    assert big_jobs == {"signoff/sram_rowdec.toml": 1, "signoff/sram_replica.toml": 2,
                        "signoff/sram16x16_core.toml": 3}
