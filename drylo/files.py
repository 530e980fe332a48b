# ---------------------------------------------------------------------------
# files.py: outputs written whole or not at all
# ---------------------------------------------------------------------------
import json
import os
import tempfile
from pathlib import Path

from drylo.errors import DryloError


def write_atomic(path, data):
    """Write under a temporary name beside `path`, then rename over it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "w" if isinstance(data, str) else "wb"
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, mode) as stream:
            stream.write(data)
        # mkstemp makes the file private; a finished output is readable by all.
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise



def read_json(path, what):
    """The JSON document at `path`, or one line that says why not."""
    path = Path(path)
    if not path.is_file():
        raise DryloError(path, "file", f"missing; expected {what}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DryloError(path, "json", f"not readable ({error})") from None
