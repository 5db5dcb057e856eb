# ----------------------------------------------------------------------------
# jobs.py    Shared local process pool for simulation jobs
# ----------------------------------------------------------------------------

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
    executor = pool(count)
    results = [None] * len(jobs)
    show = sys.stderr.isatty() or os.environ.get("CHOPS_PROGRESS") == "1"
    futures = {executor.submit(function, job): position for position, job in enumerate(jobs)}
    with tqdm(total=len(jobs), desc=label, unit="job", disable=not show, file=sys.stderr,
              mininterval=1.0 if sys.stderr.isatty() else 30.0) as bar:
        for future in as_completed(futures):
            error = future.exception()
            if error is not None:
                for pending in futures:
                    pending.cancel()
                raise error
            results[futures[future]] = future.result()
            bar.update(1)
    return results
