"""Test workspace"""
import contextlib
import fcntl
import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
# One folder a pytest-xdist worker ("main" when run without -n).
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
WORK = ROOT / "build" / "tests" / WORKER


def work(name):
    """This worker's own output folder under build/tests/."""
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@contextlib.contextmanager
def shared_build(name):
    """Hold a lock across workers while one of them writes files they all read in build/."""
    lock = ROOT / "build" / "tests" / "locks" / f"{name}.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
