# ---------------------------------------------------------------------------
# topologies: op-amp circuits that Drylo can size
# ---------------------------------------------------------------------------
from drylo.errors import DryloError
from drylo.topologies import tia_ota

TOPOLOGIES = {tia_ota.NAME: tia_ota}


def get_topology(name, source="topology"):
    if name not in TOPOLOGIES:
        known = ", ".join(sorted(TOPOLOGIES))
        raise DryloError(source, "topology", f"'{name}' is not a known topology; expected one of {known}")
    return TOPOLOGIES[name]
