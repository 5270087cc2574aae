# ------------------------------------------------------------------------------
# conftest.py    shared fixtures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

# the gm-stage is drawn from the committed sizing record, so pytest needs no sizing run
RECORD = Path(__file__).parent / "cases" / "gm_stage" / "record.json"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell of the library, built once into a scratch folder."""
    from havsampler import cells

    folder = tmp_path_factory.mktemp("build")
    cells.build(list(cells.CELLS), folder, {"gm_stage": str(RECORD)})
    return folder
