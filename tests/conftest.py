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


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
@pytest.fixture(scope="session")
def kit_environment():
    """Sets the kit's environment on a MonkeyPatch, for a build outside a test's own patch."""
    def set_on(patch):
        patch.setenv("PDK_ROOT", str(PDK_ROOT))
        patch.setenv("PDK", "ihp-sg13g2")
        patch.setenv("KLAYOUT_PATH", str(KLAYOUT_PATH))
    return set_on


@pytest.fixture(scope="session")
def build_cells(klayout_ready, kit_environment, tmp_path_factory):
    """Draws the cells of a record, or only those named, into a new temporary folder with build/ and netlists/."""
    from drylo.layout import cells

    def build(record, name, only=None):
        folder = tmp_path_factory.mktemp(name)
        with pytest.MonkeyPatch.context() as patch:
            kit_environment(patch)
            cells.build(record, folder / "build", folder / "netlists", only=only, log=lambda line: None)
        return folder
    return build


@pytest.fixture(scope="session")
def load_error():
    """The error that a bad cell record raises in cells.load, which must be one line."""
    from drylo.errors import DryloError
    from drylo.layout import cells

    def load(path):
        with pytest.raises(DryloError) as caught:
            cells.load(path)
        assert "\n" not in str(caught.value)
        return caught.value
    return load
