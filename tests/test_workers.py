# -----------------------------------------------------------------------------
# test_workers.py  Thread count of one command bench
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import workers  # noqa: E402


def test_quarter_of_the_cores():
    assert workers.bench_workers(4, environ={}, cores=8) == 2
    assert workers.bench_workers(4, environ={}, cores=16) == 4


def test_at_least_one_on_a_small_machine():
    assert workers.bench_workers(4, environ={}, cores=2) == 1
    assert workers.bench_workers(4, environ={}, cores=None) >= 1


def test_capped_by_the_bench():
    assert workers.bench_workers(3, environ={}, cores=64) == 3
    assert workers.bench_workers(2, environ={"BENCH_WORKERS": "6"}, cores=64) == 2


def test_environment_sets_the_count():
    assert workers.bench_workers(4, environ={"BENCH_WORKERS": "1"}, cores=64) == 1
    assert workers.bench_workers(4, environ={"BENCH_WORKERS": "3"}, cores=2) == 3


@pytest.mark.parametrize("text", ["", "two", "1.5", "0", "-2"])
def test_garbled_count_fails(text):
    with pytest.raises(workers.WorkerError):
        workers.bench_workers(4, environ={"BENCH_WORKERS": text}, cores=8)


def test_bench_without_workers_fails():
    with pytest.raises(workers.WorkerError):
        workers.bench_workers(0, environ={}, cores=8)
