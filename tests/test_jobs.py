# Signoff job count tests

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# peak resident memory of one whole-DAC run (VmHWM of the startup bench at tt), in kB
RUN_PEAK_KB = 3720644


def jobs(*prefix, extra=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_JOBS"}
    environment.update(extra or {})
    done = subprocess.run([*prefix, "make", "-s", "jobs"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=True)
    return int(done.stdout.strip())


def memory_kb():
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemTotal:"):
            return int(line.split()[1])
    pytest.fail("/proc/meminfo has no MemTotal")


def memory_jobs():
    return memory_kb() // 4000000


def test_job_count_follows_cores_and_memory():
    count = jobs()
    print(f"jobs: {count} on {os.cpu_count()} cores and room for {memory_jobs()} whole-DAC runs")
    assert count == max(1, min(len(os.sched_getaffinity(0)), memory_jobs()))


def test_the_job_count_fits_in_memory():
    count = jobs()
    assert count == 1 or count * RUN_PEAK_KB < memory_kb()


def test_two_cores_give_two_jobs():
    assert jobs("taskset", "-c", "0,1") == min(2, max(1, memory_jobs()))
    assert jobs("taskset", "-c", "0") == 1


def test_a_set_job_count_is_kept():
    assert jobs(extra={"SIGNOFF_JOBS": "3"}) == 3
