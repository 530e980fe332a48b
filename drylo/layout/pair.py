# ---------------------------------------------------------------------------
# pair.py: interdigitated NMOS differential pair
# ---------------------------------------------------------------------------
from drylo.errors import DryloError
from drylo.layout.row import Role, Row

PORTS = ("GA", "GB", "DA", "DB", "S", "VSS")

# Side A contacts its gates below the row and its drains above; side B is its mirror image.
ROLES = {
    "A": Role(gate="GA", gate_side="bottom", drain="DA", drain_side="top"),
    "B": Role(gate="GB", gate_side="top", drain="DB", drain_side="bottom"),
}


def sequence(units):
    """ABBA order with one dummy at each end."""
    if units < 2 or units % 2:
        raise DryloError("pair", "units", f"{units}; expected an even number of units a side, 2 or more")
    return "D" + "ABBA" * (units // 2) + "D"


def row(name, units):
    return Row(name=name, sequence=sequence(units), roles=ROLES, source="S",
               top=("DA", "GB"), bottom=("DB", "GA"), ring="ptap", ring_net="VSS", ports=PORTS)


def terminals(letter):
    """Drain, gate, source and bulk of a unit."""
    if letter == "D":
        return ("VSS", "VSS", "VSS", "VSS")
    role = ROLES[letter]
    return (role.drain, role.gate, "S", "VSS")
