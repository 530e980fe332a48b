# ---------------------------------------------------------------------------
# mirror.py: common-centroid PMOS current mirror
# ---------------------------------------------------------------------------
from drylo.errors import DryloError
from drylo.layout.row import Role, Row

PORTS = ("IN", "OUT", "VDD")

# All gates leave above the row to G, which a Metal3 strap ties to IN.
ROLES = {
    "A": Role(gate="G", gate_side="top", drain="IN", drain_side="bottom"),
    "B": Role(gate="G", gate_side="top", drain="OUT", drain_side="bottom"),
}


def sequence(inputs, outputs):
    """Input units A and output units B about a common centroid, with one dummy at each end."""
    for field, value in (("inputs", inputs), ("outputs", outputs)):
        if value < 2 or value % 2:
            raise DryloError("mirror", field, f"{value}; expected an even number of units, 2 or more")
    half_a, half_b = inputs // 2, outputs // 2
    half = []
    placed = {"A": 0, "B": 0}
    for _ in range(half_a + half_b):
        # place the letter that is furthest behind its share; A first on a tie
        behind_a = (placed["A"] + 0.5) / half_a if placed["A"] < half_a else 2.0
        behind_b = (placed["B"] + 0.5) / half_b if placed["B"] < half_b else 2.0
        letter = "A" if behind_a <= behind_b else "B"
        placed[letter] += 1
        half.append(letter)
    half = "".join(half)
    return "D" + half + half[::-1] + "D"


def row(name, inputs, outputs):
    return Row(name=name, sequence=sequence(inputs, outputs), roles=ROLES, source="VDD",
               top=("G",), bottom=("IN", "OUT"), ring="ntap", ring_net="VDD", ports=PORTS)


def terminals(letter):
    """Drain, gate, source and bulk of a unit."""
    if letter == "D":
        return ("VDD", "VDD", "VDD", "VDD")
    role = ROLES[letter]
    return (role.drain, "IN", "VDD", "VDD")
