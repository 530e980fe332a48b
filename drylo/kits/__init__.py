# ---------------------------------------------------------------------------
# kits: process kits that Drylo can draw on
# ---------------------------------------------------------------------------
from drylo.errors import DryloError
from drylo.kits import ihp_sg13g2

KITS = {ihp_sg13g2.NAME: ihp_sg13g2}


def get_kit(name, source="kit"):
    if not isinstance(name, str) or name not in KITS:
        known = ", ".join(sorted(KITS))
        raise DryloError(source, "kit", f"'{name}' is not a known kit; expected one of {known}")
    return KITS[name]
