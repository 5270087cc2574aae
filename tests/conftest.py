# ------------------------------------------------------------------------------
# conftest.py    shared fixtures
# ------------------------------------------------------------------------------

import fcntl
import os
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

# the gm-stage is drawn from the committed sizing record, so pytest needs no sizing run
RECORD = Path(__file__).parent / "cases" / "gm_stage" / "record.json"


@contextmanager
def locked(path):
    with open(path, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def shared_root(tmp_path_factory):
    """A scratch folder that every pytest-xdist worker of one run shares."""
    root = tmp_path_factory.getbasetemp()
    return root.parent if os.environ.get("PYTEST_XDIST_WORKER") else root


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of the library, built once into a scratch folder that the workers share."""
    from havsampler import cells

    root = shared_root(tmp_path_factory)
    folder = root / "built"
    done = folder / "built.done"
    with locked(root / "built.lock"):
        if not done.exists():
            cells.build(list(cells.CELLS), folder, {"gm_stage": str(RECORD)})
            done.write_text("every cell of havsampler.cells.CELLS\n")
    return folder
