# ----------------------------------------------------------------------------
# jobs.py    Shared local process pool for simulation jobs
# ----------------------------------------------------------------------------

import multiprocessing
import os
import sys
import threading
from concurrent.futures import ProcessPoolExecutor, as_completed

from tqdm import tqdm

_pool = None
_lock = threading.Lock()


def workers(requested=None):
    if requested:
        return requested
    return max(1, len(os.sched_getaffinity(0)))


def pool(count=None):
    """One process pool for the whole run, so that cells characterised side by side share it."""
    global _pool
    with _lock:
        if _pool is None:
            _pool = ProcessPoolExecutor(max_workers=workers(count))
        return _pool


def run_all(function, jobs, count=None, label="jobs"):
    """Run function(job) for every job; results in job order. The first failure stops the run."""
    # A worker of the pool runs its own jobs in turn, because it is one of the pool's workers already
    # and the pool object it inherited by fork cannot be used
    if multiprocessing.parent_process() is not None:
        results = []
        with _progress(len(jobs), label) as bar:
            for job in jobs:
                results.append(function(job))
                bar.update(1)
        return results
    executor = pool(count)
    results = [None] * len(jobs)
    futures = {executor.submit(function, job): position for position, job in enumerate(jobs)}
    with _progress(len(jobs), label) as bar:
        for future in as_completed(futures):
            error = future.exception()
            if error is not None:
                for pending in futures:
                    pending.cancel()
                raise error
            results[futures[future]] = future.result()
            bar.update(1)
    return results


class _Lines:
    # A log without a terminal gets one line when a step ends, not a redrawn bar
    def __init__(self, total, label):
        self.total, self.label, self.done = total, label, 0

    def __enter__(self):
        return self

    def __exit__(self, *error):
        if error[0] is None:
            print(f"{self.label}: {self.done}/{self.total} jobs", file=sys.stderr, flush=True)

    def update(self, count):
        self.done += count


def _progress(total, label):
    if sys.stderr.isatty():
        return tqdm(total=total, desc=label, unit="job", file=sys.stderr)
    return _Lines(total, label)
