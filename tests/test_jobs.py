# ----------------------------------------------------------------------------
# test_jobs.py    Local process pool
# ----------------------------------------------------------------------------

import multiprocessing
from concurrent.futures import ProcessPoolExecutor

from chops import jobs


def _square(value):
    return value * value


def _squares_in_a_worker(values):
    return jobs.run_all(_square, values, 2, label="inner")


def test_results_come_back_in_job_order():
    assert jobs.run_all(_square, [3, 1, 2], 2, label="squares") == [9, 1, 4]


def test_a_worker_of_the_pool_runs_its_own_jobs_in_turn():
    # The parent's pool exists before the fork, and a worker that inherits it must not use it
    jobs.run_all(_square, [1], 2, label="parent")
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("fork")) as outer:
        assert outer.submit(_squares_in_a_worker, [2, 3]).result(timeout=120) == [4, 9]
