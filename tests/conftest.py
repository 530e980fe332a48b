# ---------------------------------------------------------------------------
# conftest.py: shared preconditions of the tests
# ---------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

import pytest

PDK_ROOT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"


# A test that draws fails, never skips, where KLayout or the kit is missing.
@pytest.fixture(scope="session")
def klayout_ready():
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert KLAYOUT_PATH.is_dir(), f"the kit's klayout folder {KLAYOUT_PATH} is missing"
    return KLAYOUT_PATH
