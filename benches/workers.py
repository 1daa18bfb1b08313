# -----------------------------------------------------------------------------
# workers.py  Thread count of one command bench
# -----------------------------------------------------------------------------

import os


class WorkerError(ValueError):
    pass


def bench_workers(most, environ=None, cores=None):
    """Threads for one command bench: BENCH_WORKERS if set, else a quarter of the cores.

    signoff runs every bench and corner side by side, so one bench takes only a
    share of the machine. The count is at least one and at most `most`.
    """
    environ = os.environ if environ is None else environ
    if most < 1:
        raise WorkerError(f"a bench needs at least one worker, not {most}")
    text = environ.get("BENCH_WORKERS")
    if text is not None:
        try:
            count = int(text)
        except ValueError:
            raise WorkerError(f"BENCH_WORKERS={text!r} is not a whole number") from None
        if count < 1:
            raise WorkerError(f"BENCH_WORKERS={count} is less than one")
        return min(count, most)
    if cores is None:
        cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return max(1, min(most, (cores or 1) // 4))
