import os

import pytest

THREADS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS")


def loose_threads(environ):
    return [f"{name}={environ[name]!r}" if name in environ else f"{name} unset"
            for name in THREADS if environ.get(name) != "1"]


# numpy and scipy size their thread pools when the solver package is imported, before this file runs,
# so the caller sets them. Unset, the lossy tests spun a thread per core against the ngspice workers
# and took 2,700 CPU-seconds instead of 15.
def pytest_configure(config):
    loose = loose_threads(os.environ)
    if loose:
        raise pytest.UsageError("the solver self-tests run single-threaded, with "
                                + " ".join(f"{name}=1" for name in THREADS) + " (found " + ", ".join(loose) + ")")
