import pytest

from .conftest import THREADS, loose_threads


def test_single_threads_pass():
    assert loose_threads({"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "8"}) == []


@pytest.mark.parametrize("name", THREADS)
@pytest.mark.parametrize("value", ["2", "0", "", "one", " 1", "1.0"])
def test_any_other_count_is_refused(name, value):
    environ = {other: "1" for other in THREADS}
    environ[name] = value
    assert loose_threads(environ) == [f"{name}={value!r}"]


def test_unset_counts_are_named():
    assert loose_threads({}) == [f"{name} unset" for name in THREADS]
    assert loose_threads({"OMP_NUM_THREADS": "1"}) == ["OPENBLAS_NUM_THREADS unset"]
