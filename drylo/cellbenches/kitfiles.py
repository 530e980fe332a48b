# ---------------------------------------------------------------------------
# kitfiles.py: parameters read from the kit's SPICE libraries
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

from drylo.errors import DryloError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def logical_lines(text):
    """SPICE lines with their + continuations joined and ; comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def assignments(line):
    return {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}


def number(path, field, text):
    """A plain positive number, or a one-line error naming the file and field."""
    if not re.fullmatch(NUMBER, text or ""):
        raise DryloError(path, field, f"{text!r}; expected a plain number")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise DryloError(path, field, f"{text!r}; expected a number above 0")
    return value


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise DryloError(path, "file", f"missing; expected the kit's {what}")
    return path.read_text(errors="replace")


def section_parameter(path, what, section, name, field):
    """A .param of one .LIB section of a corner library, as a number."""
    inside = None
    for line in logical_lines(read(path, what)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) > 1:
            inside = words[1].lower()
        elif keyword == ".endl":
            inside = None
        elif keyword == ".param" and inside == section.lower():
            text = assignments(line).get(name.lower())
            if text is not None:
                return number(path, field, text)
    raise DryloError(path, field, f"not found; expected a .param line in the section {section}")
