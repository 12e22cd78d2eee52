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
